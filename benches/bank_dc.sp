* written by python -m addunit.sizing designs/tiq_flash4.toml: thresholds of the sized comparators with the gain-stage inverters

Vdd vdd 0 {vdd}
Vss vss 0 0
Vin vin 0 0
X1 vin c1 vdd vss tiq_comp_n12p2
Xg0n1 g1 c1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xg0p1 g1 c1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
Xg1n1 t1 g1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xg1p1 t1 g1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
X2 vin c2 vdd vss tiq_comp_n13p3
Xg0n2 g2 c2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xg0p2 g2 c2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
Xg1n2 t2 g2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xg1p2 t2 g2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
X3 vin c3 vdd vss tiq_comp_n9p3
Xg0n3 g3 c3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xg0p3 g3 c3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
Xg1n3 t3 g3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xg1p3 t3 g3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
X4 vin c4 vdd vss tiq_comp_n15p7
Xg0n4 g4 c4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xg0p4 g4 c4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
Xg1n4 t4 g4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xg1p4 t4 g4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
X5 vin c5 vdd vss tiq_comp_n6p4
Xg0n5 g5 c5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xg0p5 g5 c5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
Xg1n5 t5 g5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xg1p5 t5 g5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
X6 vin c6 vdd vss tiq_comp_n11p10
Xg0n6 g6 c6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xg0p6 g6 c6 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
Xg1n6 t6 g6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xg1p6 t6 g6 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
X7 vin c7 vdd vss tiq_comp_n4p5
Xg0n7 g7 c7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xg0p7 g7 c7 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
Xg1n7 t7 g7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xg1p7 t7 g7 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
X8 vin c8 vdd vss tiq_comp_n7p12
Xg0n8 g8 c8 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xg0p8 g8 c8 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
Xg1n8 t8 g8 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xg1p8 t8 g8 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
X9 vin c9 vdd vss tiq_comp_n3p7
Xg0n9 g9 c9 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xg0p9 g9 c9 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
Xg1n9 t9 g9 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xg1p9 t9 g9 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
X10 vin c10 vdd vss tiq_comp_n4p13
Xg0n10 g10 c10 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xg0p10 g10 c10 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
Xg1n10 t10 g10 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xg1p10 t10 g10 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
X11 vin c11 vdd vss tiq_comp_n3p13
Xg0n11 g11 c11 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xg0p11 g11 c11 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
Xg1n11 t11 g11 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xg1p11 t11 g11 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
X12 vin c12 vdd vss tiq_comp_n2p12
Xg0n12 g12 c12 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xg0p12 g12 c12 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
Xg1n12 t12 g12 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xg1p12 t12 g12 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
X13 vin c13 vdd vss tiq_comp_n2p16
Xg0n13 g13 c13 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xg0p13 g13 c13 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
Xg1n13 t13 g13 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xg1p13 t13 g13 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
X14 vin c14 vdd vss tiq_comp_n2p22
Xg0n14 g14 c14 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xg0p14 g14 c14 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
Xg1n14 t14 g14 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xg1p14 t14 g14 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
X15 vin c15 vdd vss tiq_comp_n1p15
Xg0n15 g15 c15 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xg0p15 g15 c15 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
Xg1n15 t15 g15 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xg1p15 t15 g15 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42

.control
set num_threads=1
dc vin 0.5531 0.9857 0.0001
let half = v(vdd)[0] / 2
meas dc t01 when v(t1) = half cross=1
meas dc t02 when v(t2) = half cross=1
meas dc t03 when v(t3) = half cross=1
meas dc t04 when v(t4) = half cross=1
meas dc t05 when v(t5) = half cross=1
meas dc t06 when v(t6) = half cross=1
meas dc t07 when v(t7) = half cross=1
meas dc t08 when v(t8) = half cross=1
meas dc t09 when v(t9) = half cross=1
meas dc t10 when v(t10) = half cross=1
meas dc t11 when v(t11) = half cross=1
meas dc t12 when v(t12) = half cross=1
meas dc t13 when v(t13) = half cross=1
meas dc t14 when v(t14) = half cross=1
meas dc t15 when v(t15) = half cross=1
.endc
.end
