* hand-written test case: a cell as Magic writes it after extraction, with a continued line
.subckt small vin out vdd vss
X0 out vin vss vss sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.35
C0 vin vdd 2e-15
C1 vss vin 3f
C2 vin out
+ 0.5e-15
C3 out vdd 7e-15
.ends small
