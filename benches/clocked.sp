* clocked: one ramp of the extracted tiq_flash4 at 100 MS/s, T1 - 1 LSB to T15 + 1 LSB at 4 samples per LSB

* v_start, v_stop and t_start of this ramp, written by python -m addunit.checks.clocked_run from
* the levels of its DC sweep
.include clocked_ramp.spice

Vdd vdd 0 {vdd}
Vss vss 0 0

* clk rises through half the supply at 5.05 ns and every 10 ns after
Vclk clk 0 PULSE(0 {vdd} 5n 100p 100p 4.9n 10n)

* 16 LSB in 64 periods
Vin vin 0 PWL(0 {v_start} {t_start} {v_start} {t_start + 640n} {v_stop})

Xdut vin clk d0 d1 d2 d3 vdd vss tiq_flash4

* a minimum inverter on each output, as the user's register
.subckt register_input d vdd vss
Xn q d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xp q d vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
.ends
Xload0 d0 vdd vss register_input
Xload1 d1 vdd vss register_input
Xload2 d2 vdd vss register_input
Xload3 d3 vdd vss register_input

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
option klu

* The latch and the ROM hold state, so the operating point goes straight to gmin stepping.
option noopiter

* A relative tolerance of 2e-3 in place of 1e-3 takes a fifth off the run. Every sample's code
* and every crossing's delay came out the same with both at ss_1v71_85 (doc/tiq_flash4.md).
option reltol=2e-3

* The run ends just past 655.05 ns, where the sample taken at 645.05 ns is captured. That
* sample's period holds the end of the ramp at the first phase, and the crossing of the last level
* at every phase lies at least 31 ns before it.
save vin clk vdd d0 d1 d2 d3
tran 100p 656n 0 1n
wrdata clocked.txt v(vdd) v(vin) v(clk) v(d0) v(d1) v(d2) v(d3)
.endc
.end
