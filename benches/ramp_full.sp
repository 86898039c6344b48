* ramp_full: the ramp bench over T1 - 2 LSB to T15 + 2 LSB in one window (written by make from benches/ramp.sp)

Vdd vdd 0 {vdd}
Vss vss 0 0

* clk rises through half the supply at 5.05 ns and every 10 ns after; the pre-pass holds it low
Vclk clk 0 PULSE(0 {vdd} 5n 100p 100p 4.9n 10n)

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
* iterations. Each pass is one transient, so only its first point is solved from scratch.
option noopiter

* Every figure that outlives one analysis is kept in the const plot, which every plot sees. The
* window's half-width and the ramp's slope are in LSB, the slope for each period.
setplot const
let half_lsb = 2
let slope_lsb = 1 / 32
let levels = vector(15)
let window_first = vector(15)
let window_last = vector(15)
let window_low = vector(15)
let window_high = vector(15)
let window_cycles = vector(15)
let window_start = vector(15)
let window_turn = vector(15)

* PRE-PASS
* A DC sweep of the whole converter needs gmin or source stepping at nearly every step, about
* 4,700 iterations a step at ss_1v71_m40, so the levels come from a slow triangle with clk held
* low instead: 0.50 V to 1.10 V in 12 us and back, which holds T1 to T15 at every locked corner
* with more than 75 mV to spare. Each level is the mean of the inputs where tk rises and falls
* through half the supply, which cancels the front end's lag to first order. clk is held low by a
* pulse that starts after the pass, since the edges of a flat pulse would still cut the time step
* at every period.
alter @vclk[pulse] = [ 0 0 1m 1n 1n 1m 2m ]
alter @vin[pwl] = [ 0 0.50 1u 0.50 13u 1.10 25u 0.50 ]
save vin vdd xdut.t1 xdut.t2 xdut.t3 xdut.t4 xdut.t5 xdut.t6 xdut.t7 xdut.t8 xdut.t9 xdut.t10 xdut.t11 xdut.t12 xdut.t13 xdut.t14 xdut.t15
tran 10n 25u 0 20n
let half = v(vdd)[0] / 2
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran rise_time when v(xdut.t$k)=$&half rise=1
  meas tran fall_time when v(xdut.t$k)=$&half fall=1
  let index = $k - 1
  let levels[index] = 0.50 + 0.05e6 * (rise_time - 1u + 25u - fall_time) / 2
end
let supply = v(vdd)[0]
set supply = "$&supply"

* The code changes where the rising input meets the next level, so the windows are placed on
* the levels in rising order, which differs from the comparators' order only in a faulty bank.
setplot const
let i = 0
while i < 14
  let j = 0
  while j < 14 - i
    let n = j + 1
    if levels[j] > levels[n]
      let swap = levels[j]
      let levels[j] = levels[n]
      let levels[n] = swap
    end
    let j = j + 1
  end
  let i = i + 1
end

* WINDOWS
* Windows that overlap merge into one.
let lsb = (levels[14] - levels[0]) / 14
let half = half_lsb * lsb
let step = slope_lsb * lsb
let windows = 1
let k = 1
while k < 15
  let w = windows - 1
  let last = window_last[w]
  if levels[k] - half <= levels[last] + half
    let window_last[w] = k
  else
    let window_first[windows] = k
    let window_last[windows] = k
    let windows = windows + 1
  end
  let k = k + 1
end

* SLOW RAMP
* One clocked transient. It holds the first window's lower end for 1.5 periods, then for each
* window rises through it and falls back at the slope, moves to the next window's lower end in one
* period and settles there for one. The last sample reaches d 1.5 periods after the last fall.
* A window's samples start where the move to it starts.
let now = 15n
let low = levels[0] - half
set points = ( 0 $&low $&now $&low )
let w = 0
while w < windows
  let first = window_first[w]
  let last = window_last[w]
  let low = levels[first] - half
  let high = levels[last] + half
  let cycles = ceil((high - low) / step)
  if w > 0
    let window_start[w] = now
    let now = now + 10n
    set points = ( $points $&now $&low )
    let now = now + 10n
    set points = ( $points $&now $&low )
  end
  let now = now + cycles * 10n
  let window_turn[w] = now
  let top = low + cycles * step
  set points = ( $points $&now $&top )
  let now = now + cycles * 10n
  set points = ( $points $&now $&low )
  let window_low[w] = low
  let window_high[w] = top
  let window_cycles[w] = cycles
  let w = w + 1
end
let tstop = now + 15n
set points = ( $points $&tstop $&low )
alter @vin[pwl] = [ $points ]
alter @vclk[pulse] = [ 0 $supply 5n 100p 100p 4.9n 10n ]
save vin clk vdd d0 d1 d2 d3
tran 100p $&tstop 0 1n
wrdata ramp.txt v(vdd) v(vin) v(clk) v(d0) v(d1) v(d2) v(d3)

* what the post script reads beside the waveforms
* The names must differ from every vector in the const plot, or let would write there.
setplot new
let last = windows - 1
let window = vector(windows) + 1
let first_k = window_first[0,$&last] + 1
let last_k = window_last[0,$&last] + 1
let lower = window_low[0,$&last]
let upper = window_high[0,$&last]
let periods = window_cycles[0,$&last]
let start_time = window_start[0,$&last]
let turn_time = window_turn[0,$&last]
setscale window
wrdata ramp_windows.txt window first_k last_k lower upper periods start_time turn_time
setplot new
let transition = vector(15) + 1
let level = levels
setscale transition
wrdata ramp_levels.txt transition level
.endc
