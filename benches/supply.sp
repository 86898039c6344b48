* supply: mean current from vdd of the extracted tiq_flash4 on a full-scale triangle at 100 MS/s

Vdd vdd 0 {vdd}
Vss vss 0 0

* clk rises through half the supply at 5.05 ns and every 10 ns after; the pre-pass holds it low
Vclk clk 0 PULSE(0 {vdd} 5n 100p 100p 4.9n 10n)

* vin is a piecewise-linear source that the control block rewrites for each pass
Vin vin 0 PWL(0 0.50 1n 0.50)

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

* PRE-PASS
* T1 and T15 where t1 and t15 rise through half the supply on a ramp from 0.50 V to 1.10 V in
* 6 us, with clk held low by a pulse that starts after the pass. The front end's lag puts them a
* few mV high, which moves the full-scale range by much less than its 2 LSB margins.
alter @vclk[pulse] = [ 0 0 1m 1n 1n 1m 2m ]
alter @vin[pwl] = [ 0 0.50 1u 0.50 7u 1.10 ]
save vin vdd xdut.t1 xdut.t15
tran 10n 7u 0 20n
let half = v(vdd)[0] / 2
meas tran first_time when v(xdut.t1)=$&half rise=1
meas tran last_time when v(xdut.t15)=$&half rise=1
let first = 0.50 + 0.1e6 * (first_time - 1u)
let last = 0.50 + 0.1e6 * (last_time - 1u)
let lsb = (last - first) / 14
let low = first - 2 * lsb
let high = last + 2 * lsb
let supply = v(vdd)[0]
set supply = "$&supply"

* TRIANGLE
* Two periods at the lower end, then one input period of 48 clock periods: 24 up to T15 + 2 LSB
* and 24 back down to T1 - 2 LSB, about four samples in three LSB. The mean is taken over that
* input period.
set low = "$&low"
set high = "$&high"
alter @vin[pwl] = [ 0 $low 20n $low 260n $high 500n $low 510n $low ]
alter @vclk[pulse] = [ 0 $supply 5n 100p 100p 4.9n 10n ]
save vin clk vdd i(vdd)
tran 100p 510n 0 1n
wrdata supply.txt i(vdd) v(vin)

setplot new
let start_time = 20n
let stop_time = 500n
let input_period = 480n
setscale start_time
wrdata supply_period.txt start_time stop_time input_period
.endc
