* written by python -m addunit.sizing designs/tiq_flash4.toml: threshold of comparator 14, the largest estimated sigma

Vdd vdd 0 {vdd}
Vss vss 0 0
Vin vin 0 0
X14 vin c14 vdd vss tiq_comp_n1p10
Xg0n14 g14 c14 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xg0p14 g14 c14 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
Xg1n14 t14 g14 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xg1p14 t14 g14 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42

.control
set num_threads=1
dc vin 0.6543 1.0157 0.0001
let half = v(vdd)[0] / 2
meas dc t14 when v(t14) = half cross=1
.endc
.end
