* ramp_full: the ramp bench over the whole range in one window each way (written by make from benches/ramp.sp)

Vdd vdd 0 {vdd}
Vss vss 0 0

* clk is the sum of one pulse train for each pass of the ramp, held low between passes; the
* control block places them, and each starts past the end of the run until then
Vclk1 clk clk1 PULSE(0 {vdd} 1 100p 100p 4.9n 10n 1)
Vclk2 clk1 clk2 PULSE(0 {vdd} 1 100p 100p 4.9n 10n 1)
Vclk3 clk2 clk3 PULSE(0 {vdd} 1 100p 100p 4.9n 10n 1)
Vclk4 clk3 clk4 PULSE(0 {vdd} 1 100p 100p 4.9n 10n 1)
Vclk5 clk4 clk5 PULSE(0 {vdd} 1 100p 100p 4.9n 10n 1)
Vclk6 clk5 clk6 PULSE(0 {vdd} 1 100p 100p 4.9n 10n 1)
Vclk7 clk6 clk7 PULSE(0 {vdd} 1 100p 100p 4.9n 10n 1)
Vclk8 clk7 clk8 PULSE(0 {vdd} 1 100p 100p 4.9n 10n 1)
Vclk9 clk8 clk9 PULSE(0 {vdd} 1 100p 100p 4.9n 10n 1)
Vclk10 clk9 clk10 PULSE(0 {vdd} 1 100p 100p 4.9n 10n 1)
Vclk11 clk10 clk11 PULSE(0 {vdd} 1 100p 100p 4.9n 10n 1)
Vclk12 clk11 clk12 PULSE(0 {vdd} 1 100p 100p 4.9n 10n 1)
Vclk13 clk12 clk13 PULSE(0 {vdd} 1 100p 100p 4.9n 10n 1)
Vclk14 clk13 clk14 PULSE(0 {vdd} 1 100p 100p 4.9n 10n 1)
Vclk15 clk14 clk15 PULSE(0 {vdd} 1 100p 100p 4.9n 10n 1)
Vclk16 clk15 clk16 PULSE(0 {vdd} 1 100p 100p 4.9n 10n 1)
Vclk17 clk16 clk17 PULSE(0 {vdd} 1 100p 100p 4.9n 10n 1)
Vclk18 clk17 clk18 PULSE(0 {vdd} 1 100p 100p 4.9n 10n 1)
Vclk19 clk18 clk19 PULSE(0 {vdd} 1 100p 100p 4.9n 10n 1)
Vclk20 clk19 clk20 PULSE(0 {vdd} 1 100p 100p 4.9n 10n 1)
Vclk21 clk20 clk21 PULSE(0 {vdd} 1 100p 100p 4.9n 10n 1)
Vclk22 clk21 clk22 PULSE(0 {vdd} 1 100p 100p 4.9n 10n 1)
Vclk23 clk22 clk23 PULSE(0 {vdd} 1 100p 100p 4.9n 10n 1)
Vclk24 clk23 clk24 PULSE(0 {vdd} 1 100p 100p 4.9n 10n 1)
Vclk25 clk24 clk25 PULSE(0 {vdd} 1 100p 100p 4.9n 10n 1)
Vclk26 clk25 clk26 PULSE(0 {vdd} 1 100p 100p 4.9n 10n 1)
Vclk27 clk26 clk27 PULSE(0 {vdd} 1 100p 100p 4.9n 10n 1)
Vclk28 clk27 clk28 PULSE(0 {vdd} 1 100p 100p 4.9n 10n 1)
Vclk29 clk28 clk29 PULSE(0 {vdd} 1 100p 100p 4.9n 10n 1)
Vclk30 clk29 0 PULSE(0 {vdd} 1 100p 100p 4.9n 10n 1)

* vin is a piecewise-linear source that the control block rewrites for each pass
Vin vin 0 PWL(0 0.45 1n 0.45)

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

* The latch and the ROM hold state, so an operating point from scratch rarely converges by plain
* Newton iteration. noopiter goes straight to gmin stepping and saves about a third of the
* iterations. Each of the three transients solves only its first point from scratch.
option noopiter

let supply = @vdd[dc]
set supply = "$&supply"

* COARSE PRE-PASS
* A DC sweep of the whole converter needs gmin or source stepping at nearly every step, so the
* levels come from triangles of vin with clk low. This one runs from 0.50 V to 1.10 V and back,
* which holds T1 to T15 at every locked corner with more than 75 mV to spare, fast enough to
* place the next to within about 5 mV.
alter @vin[pwl] = [ 0 0.50 0.1u 0.50 1.3u 1.10 2.5u 0.50 ]
save vin vdd xdut.t1 xdut.t2 xdut.t3 xdut.t4 xdut.t5 xdut.t6 xdut.t7 xdut.t8 xdut.t9 xdut.t10 xdut.t11 xdut.t12 xdut.t13 xdut.t14 xdut.t15
tran 10n 2.5u 0 20n
wrdata ramp_coarse.txt v(vdd) v(vin) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7) v(xdut.t8) v(xdut.t9) v(xdut.t10) v(xdut.t11) v(xdut.t12) v(xdut.t13) v(xdut.t14) v(xdut.t15)
destroy all

* FINE PRE-PASS
* The same triangle over the levels alone, at the ramp's own slope of 1/32 LSB a period, with a
* time step short enough to place each crossing within 1/64 LSB. The rising crossings lie where
* the lag moves the ramp's rising transitions, and the falling ones where it moves the falling.
* The plan scripts print their own error and write no plan, so the load that follows fails.
shell PYTHONPATH=$ROOT $ROOT/build/venv/bin/python -m addunit.checks.ramp_plan prepass .
load ramp_prepass.raw
let count = length(points)
let tstop = points[count - 2]
alter @vin[pwl] = [ $&points ]
save vin vdd xdut.t1 xdut.t2 xdut.t3 xdut.t4 xdut.t5 xdut.t6 xdut.t7 xdut.t8 xdut.t9 xdut.t10 xdut.t11 xdut.t12 xdut.t13 xdut.t14 xdut.t15
tran 10n $&tstop 0 5n
wrdata ramp_prepass.txt v(vdd) v(vin) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7) v(xdut.t8) v(xdut.t9) v(xdut.t10) v(xdut.t11) v(xdut.t12) v(xdut.t13) v(xdut.t14) v(xdut.t15)
destroy all

* WINDOWS
* Each transition gets a window rising and one falling, placed where the fine pre-pass puts it
* and holding the pre-pass's error and one step on either side. The rising windows are passed
* in rising order and then the falling ones in falling order. Before each, vin moves in 1 ns and
* runs up at the ramp's slope for three times the largest lag, with clk low.
shell PYTHONPATH=$ROOT $ROOT/build/venv/bin/python -m addunit.checks.ramp_plan ramp . --error-lsb 2
load ramp_clock.raw
foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  let delay = delays[$n - 1]
  let pulses = delays[$n + 29]
  alter @vclk{$n}[pulse] = [ 0 $supply $&delay 100p 100p 4.9n 10n $&pulses ]
end
load ramp_vin.raw
let count = length(points)
let tstop = points[count - 2]
alter @vin[pwl] = [ $&points ]

* SLOW RAMP
save vin clk vdd d0 d1 d2 d3
tran 100p $&tstop 0 1n
wrdata ramp.txt v(vdd) v(vin) v(clk) v(d0) v(d1) v(d2) v(d3)
.endc
