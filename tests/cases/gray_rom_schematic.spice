* hand-written test case: the Gray ROM as the netlister writes it
.subckt gray_rom clk w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 d0 d1 d2 d3 vdd vss
* clock delay
Xdn1 clkb clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xdp1 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84
Xdn2 pre clkb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xdp2 pre clkb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84
* bit line 0
Xpc0 bl0 pre vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84
Xft0 f0 pre vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
Xkp0 bl0 bb0 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42
Xin0 bb0 bl0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xip0 bb0 bl0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84
* bit line 1
Xpc1 bl1 pre vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84
Xft1 f1 pre vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
Xkp1 bl1 bb1 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42
Xin1 bb1 bl1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xip1 bb1 bl1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84
* bit line 2
Xpc2 bl2 pre vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84
Xft2 f2 pre vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
Xkp2 bl2 bb2 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42
Xin2 bb2 bl2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xip2 bb2 bl2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84
* bit line 3
Xpc3 bl3 pre vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84
Xft3 f3 pre vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
Xkp3 bl3 bb3 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42
Xin3 bb3 bl3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xip3 bb3 bl3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84
* pull-downs
Xw1b0 bl0 w1 f0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xw2b0 bl0 w2 f0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xw2b1 bl1 w2 f1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xw3b1 bl1 w3 f1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xw4b1 bl1 w4 f1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xw4b2 bl2 w4 f2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xw5b0 bl0 w5 f0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xw5b1 bl1 w5 f1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xw5b2 bl2 w5 f2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xw6b0 bl0 w6 f0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xw6b2 bl2 w6 f2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xw7b2 bl2 w7 f2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xw8b2 bl2 w8 f2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xw8b3 bl3 w8 f3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xw9b0 bl0 w9 f0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xw9b2 bl2 w9 f2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xw9b3 bl3 w9 f3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xw10b0 bl0 w10 f0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xw10b1 bl1 w10 f1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xw10b2 bl2 w10 f2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xw10b3 bl3 w10 f3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xw11b1 bl1 w11 f1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xw11b2 bl2 w11 f2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xw11b3 bl3 w11 f3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xw12b1 bl1 w12 f1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xw12b3 bl3 w12 f3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xw13b0 bl0 w13 f0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xw13b1 bl1 w13 f1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xw13b3 bl3 w13 f3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xw14b0 bl0 w14 f0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xw14b3 bl3 w14 f3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xw15b3 bl3 w15 f3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
.ends
