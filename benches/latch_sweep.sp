* latch_sweep: set-up boundary of latch 15 on a falling t15 from a plain edge sweep, extracted thermo_latch and onehot_gen

Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 PULSE(0 {vdd} 1.5n 100p 100p 4.9n 10n)
Vt1 t1 0 PWL(0 0 1n 0)
Vt2 t2 0 PWL(0 0 1n 0)
Vt3 t3 0 PWL(0 0 1n 0)
Vt4 t4 0 PWL(0 0 1n 0)
Vt5 t5 0 PWL(0 0 1n 0)
Vt6 t6 0 PWL(0 0 1n 0)
Vt7 t7 0 PWL(0 0 1n 0)
Vt8 t8 0 PWL(0 0 1n 0)
Vt9 t9 0 PWL(0 0 1n 0)
Vt10 t10 0 PWL(0 0 1n 0)
Vt11 t11 0 PWL(0 0 1n 0)
Vt12 t12 0 PWL(0 0 1n 0)
Vt13 t13 0 PWL(0 0 1n 0)
Vt14 t14 0 PWL(0 0 1n 0)
Vt15 t15 0 PWL(0 0 1n 0)

Xlatch clk t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 vdd vss thermo_latch
Xonehot l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 vdd vss onehot_gen

* ROM load on each word line until the ROM exists: four pull-down gates and the wiring
.subckt rom_load w vss
X1 vss w vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
X2 vss w vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
X3 vss w vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
X4 vss w vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Cwire w vss 5f
.ends
Xload1 w1 vss rom_load
Xload2 w2 vss rom_load
Xload3 w3 vss rom_load
Xload4 w4 vss rom_load
Xload5 w5 vss rom_load
Xload6 w6 vss rom_load
Xload7 w7 vss rom_load
Xload8 w8 vss rom_load
Xload9 w9 vss rom_load
Xload10 w10 vss rom_load
Xload11 w11 vss rom_load
Xload12 w12 vss rom_load
Xload13 w13 vss rom_load
Xload14 w14 vss rom_load
Xload15 w15 vss rom_load

.control
set num_threads=1
option numdgt=9

* TIMELINE
* clk rises through half the supply at 1.55 ns. The t15 edge is a 100 ps ramp timed by its
* midpoint from that edge, and l15 is read 100 ps before clk falls at 6.55 ns.
setplot const
let supply = @vdd[dc]
let clock_rise = 1.55e-9
let ramp = 100e-12
let judge = 6.45e-9
echo "latch edge edge_ns l_v vdd_v" > sweep.txt

* COUNT 15 TO 14
foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  alter @vt{$j}[pwl] = [ 0 $&supply 1e-9 $&supply ]
end

* EDGE SWEEP
* Steps are counted in whole picoseconds and scaled afterwards to keep the printed edge times exact.
let step = 0
let held_runs = 0
let missed_runs = 0
let latest_held = 0
let earliest_missed = 0
while step < 61
  setplot const
  let edge_ps = step * 5 - 150
  let edge = edge_ps * 1e-12
  let edge_ns = edge_ps * 1e-3
  let start = clock_rise + edge - ramp / 2
  let stop = start + ramp
  alter @vt15[pwl] = [ 0 $&supply $&start $&supply $&stop 0 ]
  save l15
  tran 5p 6.5n 0 50p
  meas tran held find v(l15) at=$&judge
  echo "15 fall $&edge_ns $&held $&supply" >> sweep.txt
  set taken = 0
  if held < supply / 2
    set taken = 1
  end
  setplot const
  if $taken = 1
    let latest_held = edge_ns
    let held_runs = held_runs + 1
  else
    if missed_runs = 0
      let earliest_missed = edge_ns
    end
    let missed_runs = missed_runs + 1
  end
  let step = step + 1
  destroy all
end

* FIGURES
* A sweep that never crosses the boundary stops here with an error and prints no figures.
setplot const
if held_runs = 0
  echo "Error: latch 15 missed the falling t15 at every edge from -0.15 to 0.15 ns"
  quit 1
end
if missed_runs = 0
  echo "Error: latch 15 held the falling t15 at every edge from -0.15 to 0.15 ns"
  quit 1
end
let sweep_setup_ns = -latest_held
let sweep_hold_ns = earliest_missed
echo "sweep_setup_ns = $&sweep_setup_ns"
echo "sweep_hold_ns = $&sweep_hold_ns"
.endc
.end
