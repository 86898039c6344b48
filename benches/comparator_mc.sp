* written by python -m addunit.sizing designs/tiq_flash4.toml: threshold of comparator 15, the largest estimated sigma in LSB

Vdd vdd 0 {vdd}
Vss vss 0 0
Vin vin 0 0
X15 vin c15 vdd vss tiq_comp_n1p15
Xg0n15 g15 c15 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xg0p15 g15 c15 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
Xg1n15 t15 g15 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xg1p15 t15 g15 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42

.control
set num_threads=1
dc vin 0.6414 0.9957 0.0001
let half = v(vdd)[0] / 2
meas dc t15 when v(t15) = half cross=1
.endc
.end
