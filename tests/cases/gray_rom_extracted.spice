* hand-written test case: the Gray ROM as Magic writes it after extraction, flat, with
* unlabelled nets, swapped drain and source and continued lines
.subckt gray_rom clk w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 d0 d1 d2 d3 vdd vss
X0 a_602_530# w12 bl3 vss sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X1 a_690_820# bl3 vss vss sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X2 a_472_530# w7 bl2 vss sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X3 bl0 w10 a_212_530# vss sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X4 bl1 w3 a_342_530# vss sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X5 bl2 w11 a_472_530# vss sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37
+ as=0.1113 ps=1.37 w=0.42 l=0.15
X6 bl2 w10 a_472_530# vss sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X7 bl3 a_60_742# vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2226 pd=2.21 as=0.2226 ps=2.21 w=0.84 l=0.15
X8 bl2 w6 a_472_530# vss sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X9 bl0 w5 a_212_530# vss sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X10 a_560_820# bl2 vss vss sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X11 a_212_530# w13 bl0 vss sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X12 a_342_530# w12 bl1 vss sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X13 a_602_530# a_60_742# vss vss sky130_fd_pr__nfet_01v8 ad=0.2226 pd=2.21 as=0.2226 ps=2.21 w=0.84 l=0.15
X14 a_602_530# w8 bl3 vss sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X15 a_342_530# w11 bl1 vss sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X16 bl0 w6 a_212_530# vss sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X17 bl0 w2 a_212_530# vss sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37
+ as=0.1113 ps=1.37 w=0.42 l=0.15
X18 bl1 w10 a_342_530# vss sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X19 a_472_530# w4 bl2 vss sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X20 bl1 w2 a_342_530# vss sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X21 bl2 a_60_742# vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2226 pd=2.21 as=0.2226 ps=2.21 w=0.84 l=0.15
X22 a_602_530# w15 bl3 vss sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X23 bl0 a_300_820# vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X24 bl3 w13 a_602_530# vss sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X25 bl0 w14 a_212_530# vss sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X26 a_342_530# w5 bl1 vss sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X27 vdd a_430_820# bl1 vdd sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X28 bl1 w13 a_342_530# vss sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X29 bl3 w10 a_602_530# vss sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X30 bl0 a_60_742# vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2226 pd=2.21 as=0.2226 ps=2.21 w=0.84 l=0.15
X31 vdd clk a_88_610# vdd sky130_fd_pr__pfet_01v8 ad=0.2226 pd=2.21 as=0.2226 ps=2.21 w=0.84 l=0.15
X32 vss bl0 a_300_820# vss sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X33 bl2 w8 a_472_530# vss sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X34 a_212_530# w9 bl0 vss sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X35 bl3 w9 a_602_530# vss sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X36 a_472_530# a_60_742# vss vss sky130_fd_pr__nfet_01v8 ad=0.2226 pd=2.21 as=0.2226 ps=2.21 w=0.84 l=0.15
X37 a_212_530# w1 bl0 vss sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X38 bl2 a_560_820# vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X39 bl1 w4 a_342_530# vss sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X40 vdd a_690_820# bl3 vdd sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X41 a_430_820# bl1 vss vss sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X42 bl3 w14 a_602_530# vss sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X43 a_342_530# a_60_742# vss vss sky130_fd_pr__nfet_01v8 ad=0.2226 pd=2.21 as=0.2226 ps=2.21 w=0.84 l=0.15
X44 a_602_530# w11 bl3 vss sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X45 a_472_530# w5 bl2 vss sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X46 vss a_60_742# a_212_530# vss sky130_fd_pr__nfet_01v8 ad=0.2226 pd=2.21 as=0.2226 ps=2.21 w=0.84 l=0.15
X47 vdd a_60_742# bl1 vdd sky130_fd_pr__pfet_01v8 ad=0.2226 pd=2.21 as=0.2226 ps=2.21 w=0.84 l=0.15
X48 a_472_530# w9 bl2 vss sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
C0 bl0 vss 1.52f
C1 bl1 vss 1.48f
C2 bl2 vss 1.61e-15
C3 bl3 vss 1.57e-15
C4 w3 bl1 2.1e-17
C5 w7 bl2 0.19f
C6 a_212_530# vss 3.1e-16
C7 a_60_742# clk 4.4e-17
C8 bl2 w11
+ 8.3e-17
C9 d0 bl0 1.2e-18
.ends gray_rom
