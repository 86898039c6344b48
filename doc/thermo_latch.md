# Thermometer latch and '01' generator

The thermometer latch samples t1 to t15 at the rising edge of clk and holds them while clk is high, when the ROM evaluates. Its closing decides which thermometer is converted. Each bit arrives one front-end lag after vin crosses its level (Front-end lag and the clocked budget, below), and the lag differs from bit to bit, so the code is that of vin up to one lag before the rising edge, at the cold corners more than a period before it, and vin must be steady for that long before the edge. The '01' generator turns the latched thermometer into one word line, w(k) for count k, and none for count 0. Both cells are drawn in rows at the bank's pitch, so that the top cell can abut them to the gain stage and to each other.

## Circuits

### thermo_latch

Each bit has a static latch on one node, lk:

- a pass gate from tk into lk, an nfet on ckb and a pfet on ck, which conducts while clk is low;
- a forward inverter from lk to lbk;
- a clocked inverter from lbk back to lk, its series nfet on ck and its series pfet on ckb, which closes the loop while clk is high.

Every device is 0.15 um long, with nfets 0.63 um and pfets 1.2 um wide. clk enters once and is buffered in a row of its own under bit 1, by two inverters of four gates each (nfet 0.84 um, pfet 1.68 um a gate): clk to ckb to ck. The latch closes when ckb falls and ck rises, one and two buffer stages after clk, so an edge of tk that comes a little after the rising clk edge at the pin can still be taken. This is why the set-up time below is close to zero and at some corners negative.

| port | direction | layer | place |
|---|---|---|---|
| clk | in | met1 | left edge of the buffer row, 10.24 um below the t1 input |
| t1 … t15 | in | met1 | left edge, at the height of the gain stage's tk |
| l1 … l15 | out | met1 | right edge, at the same heights |
| vdd, vss | supply | met2 | vertical straps at the left edge |

### onehot_gen

Each latch node lk has one reader outside its latch, an inverter skewed low (nfet 1.68/0.15 um, pfet 0.42/0.35 um). Its output sk, and rk from a minimum inverter on sk, are the only copies of bit k that the word lines use. Word line k is

w(k) = r(k) AND s(k + 1), with s(16) = vdd,

from a NAND2 (series nfets 0.84 um, parallel pfets 0.42 um) and a driver inverter (0.84/0.84 um). This is the TIQ document's '01' cell (section 2.3), a NAND2 and two inverters, in which the skewed reader takes the place of the cell's inverter on t(k + 1) and the complement rk comes from sk instead of from the latch node. Both word lines beside latch k therefore see one decision, sk, and a latch that has not decided reads as 1, cleanly. s(k) runs down to the NAND of word k − 1 in a met2 column, and the same column ties the NAND of word 15 to vdd.

| port | direction | layer | place |
|---|---|---|---|
| l1 … l15 | in | met1 | left edge, at the heights of the latch's outputs |
| w1 … w15 | out | met1 | right edge, at the same heights |
| vdd, vss | supply | met2 | vertical straps at the left edge |

### Skew of the reader

`benches/latch_balance.sp` holds the latch with clk high, forces l8 with a source and sweeps it in 1 mV steps. The latch's balance point is where the source carries no current, between the two stable states, and the reader's threshold is where s8 crosses half the supply. From `signoff sim signoff/tiq_flash4.toml latch_balance --samples 0 -j 2` on the sources of 4e5a041, whose cells other than gray_rom are those of b13050c:

| corner | balance point of l8 (V) | reader threshold (V) | skew (mV) |
|---|---|---|---|
| tt_1v80_27 | 0.876 | 0.668 | 208 |
| tt_1v71_m40 | 0.804 | 0.646 | 159 |
| tt_1v89_85 | 0.942 | 0.682 | 260 |
| ss_1v71_m40 | 0.795 | 0.659 | 136 |
| ss_1v71_85 | 0.862 | 0.657 | 205 |
| ff_1v71_85 | 0.864 | 0.629 | 235 |
| ff_1v89_85 | 0.935 | 0.666 | 269 |
| sf_1v71_m40 | 0.721 | 0.579 | 142 |
| fs_1v89_85 | 1.020 | 0.743 | 277 |

The skew is smallest at the cold corners, where both inverters work in weak inversion and a strength ratio moves a threshold only logarithmically. The latch's pfets are twice as wide as its nfets to lift the balance point, and the reader's pfet is long and narrow to pull its threshold down. By a hand estimate from the kit's mismatch coefficients (about 4.5 mV·um for the nfet and 5.9 mV·um for the pfet), the balance point and the reader's threshold move by about 10 mV and 9 mV (1 sigma) on their devices' areas, about 14 mV together, so the smallest skew, 136 mV, is about ten times that. No Monte Carlo run of the latch was made.

## Layout

![thermo_latch, buffer row and bit 1](thermo_latch.png)

![onehot_gen, words 1 and 2](onehot_gen.png)

The pictures show the two lowest rows of `build/gds/thermo_latch.gds` and of `build/gds/onehot_gen.gds`, drawn by `doc/layout_png.py` (`make picture`).

Both cells are built from rows of small gates by `addunit/logic.py`. A row lies between a vss rail (y = 0) and a vdd rail 9.3 um above it, at the heights of the comparator rows, with a p-tap under the vss rail and an n-tap in the row's n-well under the vdd rail. Devices sit on islands of shared diffusion, nfets above the vss rail and pfets below the vdd rail, and a gate is one vertical poly line for both devices or is cut between them when they take different nets (the pass gate and the clocked inverter). Each net of a row runs on its own met1 track, on a 0.55 um pitch around the input height, which is the bank's output height (4.65 um above the rail). Terminals reach their track on li, and gates through a poly contact at the track's height. Vertical met2 columns at the left edge carry vdd, vss, ck and ckb through the latch, and vdd, vss and the sk links through the '01' generator. Terminal contacts stand 0.37 um from the gate centres, so no li column comes within li.3 of a neighbouring gate contact whatever heights the two take, and the row drawer refuses a plan in which two tracks meet, a cut gate's two contacts are too close, or a contact is too near its diffusion. The n-wells keep 0.635 um, half of nwell.2a, from both edges, as the gain stage does.

From `.ci/run` on a clean clone at b13050c, on four cores, DRC (KLayout and Magic), LVS and extraction pass on both cells.

| figure | thermo_latch | onehot_gen |
|---|---|---|
| size (bounding box) | 9.795 um × 163.545 um = 1,601.92 um² | 8.375 um × 153.305 um = 1,283.93 um² |
| devices matched in LVS | 136 (120 in the latches, 16 in the buffer) | 150 |
| ports | 33 | 32 |

## Set-up, hold and clk-to-w

`benches/latch_timing.sp` drives the extracted thermo_latch and onehot_gen from ideal sources, with the extracted gray_rom on the word lines. clk is a 100 MHz square wave. Each run places the earlier of its rising clk edge and the tk edge 100 ps after the start, since nothing moves before them. For latches 1, 8 and 15 and for a rising and a falling tk, the bits below k are high and those above low, so the word lines go between counts k − 1 and k. tk moves as a 100 ps ramp, timed by its midpoint from the rising clk edge. A trial has taken the edge when lk is on the new side of half the supply 100 ps before the falling clk edge. The deck bisects the edge time in whole femtoseconds from a bracket of 2^21 fs (±1,048.576 ps) to 1 fs, and the word-line runs of the undecided latch (below) start from the same bisection. The post script `python -m addunit.checks.latch_timing` takes the set-up time of a group as minus the latest edge taken and the hold time as the earliest edge missed, and prints the largest of each over the six groups. It refuses a group whose ends are not on both sides of the boundary, whose trials are not monotonic in the edge time, or whose bracket is wider than 1 fs. The bench's post entry, `python -m addunit.checks.latch_bench`, prints its figures and those of the word lines. clk_to_w is measured with the edge applied 2 ns into the holding phase: the delay from the falling clk edge, when the latch opens, to the word lines of the new count crossing half the supply.

The table comes from `.ci/run` on a clean clone at b13050c, on four cores, with the figures to the femtosecond as printed. The edge itself moves in steps of 10 fs (Steps of the edge, below).

| corner | set-up (ns) | hold (ns) | clk to w (ns) | word-line errors |
|---|---|---|---|---|
| tt_1v80_27 | 0.003566 | 0.099855 | 0.936947 | 0 |
| tt_1v71_m40 | 0.011656 | 0.095845 | 1.125270 | 0 |
| tt_1v89_85 | −0.005264 | 0.102395 | 0.835267 | 0 |
| ss_1v71_m40 | 0.018646 | 0.110715 | 1.365940 | 0 |
| ss_1v71_85 | 0.004266 | 0.133135 | 1.229050 | 0 |
| ff_1v71_85 | −0.005064 | 0.100415 | 0.834162 | 0 |
| ff_1v89_85 | −0.007294 | 0.091245 | 0.702847 | 0 |
| sf_1v71_m40 | 0.014106 | 0.088515 | 1.229030 | 0 |
| fs_1v89_85 | −0.015804 | 0.109735 | 0.830783 | 0 |

The own row latch_setup (latch_timing.setup_ns at most 1.0 ns at every locked corner) is met with 0.98 ns to spare. The set-up time is set by the falling edges. A rising tk is passed by the pass gate's pfet, which ck turns off one stage after ckb turns off the nfet, so rising edges are taken up to 0.087 ns (sf_1v71_m40) to 0.133 ns (ss_1v71_85) after the clk edge. The signoff configuration lists setup_ns under `as_printed`, because a negative set-up time is a real figure here and not a missing unit.

### Checks of the figures

- Sweep against bisection. `benches/latch_sweep.sp` steps a falling t15 in plain 5 ps steps from −150 ps to +150 ps (61 runs) and prints minus the latest edge held. From `signoff sim signoff/tiq_flash4.toml latch_sweep latch_current --corner tt_1v80_27 -j 2` on the sources of 4e5a041, whose cells other than gray_rom are those of b13050c, it gives 0.005 ns, and the bisection of the CI run at b13050c gives 0.003566 ns for latch 15 falling at tt_1v80_27, within the 10 ps asked.
- Hand estimate of clk_to_w at tt_1v80_27. Each stage's delay comes from single-device DC currents (the mean of the saturation current and the current at half the supply, with an alpha-power fit for the gate voltage), the node capacitances of the extracted netlists of the CI run (wire, and the kit's gate and junction capacitances averaged over the swing, ck and ckb with their 24.2 fF of mutual capacitance counted twice), and the Sakurai–Newton form for a ramp input, each stage's output ramp (C·VDD/I) being the next stage's input. No multi-gate circuit was simulated for it. The worst path, a falling t8 to w8 falling, runs through ckb (126 ps, 129.2 fF), the pass nfet onto l8 (80 ps, 9.7 fF), the reader's weak pfet onto s8 (280 ps, 8.8 fF), the complement (140 ps, 4.0 fF, most of it the slow ramp of s8), the NAND's pfet (71 ps, 4.6 fF) and the driver (42 ps, 6.0 fF with the ROM's two pull-down gates): 0.738 ns, against 0.937 ns simulated (ratio 0.79). The rising path, through ckb, ck, the pass pfet, the reader's nfet, the complement, the NAND's two series nfets and the driver's pfet, gives 0.485 ns against 0.611 ns (0.79). The reader's pfet is 38% of the worst path, the price of the skew.

## Front-end lag and the clocked budget

`benches/frontend_lag.sp` runs the extracted tiq_bank and gain_stage. A DC pre-pass finds each T(k) to about 1 uV, by a 5 mV sweep and then 13 halvings of a 10 mV bracket with `op`. vin then rises from T1 − 2 LSB to T15 + 2 LSB at the clocked bench's slope (4 samples per LSB at 100 MS/s, 1 LSB every 40 ns) and falls back. The lag of tk is the time it crosses half the supply after the ramp passes T(k), and the post script `python -m addunit.checks.lag` prints the largest over the 15 bits and both edges. The transient runs with `reltol=1e-4` and `trtol=1`. At the default `trtol` the step stays at its 0.5 ns maximum through the edges, and halving the step moves a lag by up to 0.21 ns (t4 rising at tt_1v80_27). With the tighter settings, halving the step moves no lag by more than 0.010 ns at tt_1v80_27 or at ss_1v71_m40, the resolution to which the falling lags are printed. These four comparisons ran on copies of the deck with the step halved or the options removed, on the sources of 4e5a041, whose cells other than gray_rom are those of b13050c. No row uses the bench.

From `signoff sim signoff/tiq_flash4.toml frontend_lag -j 2` on the sources of 4e5a041, whose cells other than gray_rom are those of b13050c:

| corner | largest lag (ns) | rising ramp (ns) | falling ramp (ns) | worst bit |
|---|---|---|---|---|
| tt_1v80_27 | 5.48 | 5.31 | 5.48 | t1, falling |
| tt_1v71_m40 | 21.93 | 21.15 | 21.93 | t1, falling |
| tt_1v89_85 | 2.95 | 2.89 | 2.95 | t1, falling |
| ss_1v71_m40 | 33.53 | 32.40 | 33.53 | t1, falling |
| ss_1v71_85 | 6.69 | 6.44 | 6.69 | t1, falling |
| ff_1v71_85 | 3.82 | 3.73 | 3.82 | t1, falling |
| ff_1v89_85 | 2.30 | 2.26 | 2.30 | t1, falling |
| sf_1v71_m40 | 25.52 | 25.52 | 24.10 | t15, rising |
| fs_1v89_85 | 2.88 | 2.80 | 2.88 | t1, falling |

The falling times are printed to 0.01 ns, since they lie above 1,000 ns and the deck prints six digits. The second simulation, `benches/lag_alone.sp`, uses the same cells and pre-pass but moves one comparator at a time: for each k a short ramp from T(k) − 0.75 LSB to T(k) + 0.75 LSB at the same slope, reading tk alone. At ss_1v71_85 (`signoff sim signoff/tiq_flash4.toml lag_alone frontend_lag --corner ss_1v71_85 -j 2` on the sources of 4e5a041, whose cells other than gray_rom are those of b13050c) its largest lag is 6.69 ns, and the 30 lags of the two runs differ by 0.006 ns at most (t9, falling), within the 0.2 ns asked.

The clocked budget at ss_1v71_85, the corner of the clocked_ramp row, is the largest lag plus the set-up time of the CI run at b13050c: 6.69 ns + 0.004 ns = 6.69 ns against the 10 ns period. The 3.31 ns left still has to hold the ramp's phase against clk (second review, case S1), which the clocked bench sweeps in steps of 1 ns (`doc/tiq_flash4.md`, Clocked ramp at 100 MS/s). At ss_1v71_m40 (33.53 ns), sf_1v71_m40 (25.52 ns) and tt_1v71_m40 (21.93 ns) the front end alone is slower than one period, as the architecture expected. The specification asks for the clocked ramp at ss_1v71_85 only, and in `.ci/run` on a clean clone at b13050c, on four cores, the clocked_ramp row is met there with no sample in error.

## The undecided latch (second review, case S2)

After its bisection, `benches/latch_timing.sp` puts the edge of tk at the latest time taken and at offsets of ±1, ±10, ±100, ±1,000 and ±10,000 fs from it, for latches 1, 8 and 15 and both edges, and reads all 15 word lines at the ROM's evaluate instant and at the falling clk edge. The evaluate instant is the time at which the foot of the extracted gray_rom on the word lines passes half the supply, read in each run. The post script `python -m addunit.checks.wordlines` counts an instant as an error when a word line lies in the closed band from 0.2 VDD to 0.8 VDD, or when the set of lines above 0.8 VDD is neither count k − 1's (w(k − 1), or none for k = 1) nor count k's (wk). It refuses a grid with a missing or repeated run, a group that only one of the levels and trials files holds, and a bisection that did not close to 1 fs. The own row undecided_wordlines asks for no error at every locked corner.

The margin of the row is the foot's delay. To show it, a copy of the deck that reads the word lines 1 ns after the rising clk edge in place of the foot's rise was run at the nine corners (`taskset -c 4 ngspice -b` on the kit header of each corner and the cells extracted from b13050c, 132 instants a corner):

| corner | errors | at the 1 ns instant | at the falling clk edge |
|---|---|---|---|
| tt_1v80_27 | 13 | 13 | 0 |
| tt_1v71_m40 | 6 | 6 | 0 |
| tt_1v89_85 | 10 | 10 | 0 |
| ss_1v71_m40 | 1 | 1 | 0 |
| ss_1v71_85 | 1 | 1 | 0 |
| ff_1v71_85 | 9 | 9 | 0 |
| ff_1v89_85 | 2 | 2 | 0 |
| sf_1v71_m40 | 0 | 0 | 0 |
| fs_1v89_85 | 13 | 13 | 0 |

Every word-line set at the falling clk edge, where the ROM's result is captured, is count k − 1 or count k, and so is every set at the 1 ns instant once the lines have settled. The S2 failure of the plan, both NAND2 outputs high with an undecided latch so that no word line fires, does not occur: an undecided latch reads as 1 through the skewed reader and selects word k. The errors are of another kind. A latch that resolves toward 0 switches the reader when lk passes 0.67 V, and the word lines then move from count k to count k − 1. When that falls on the instant read, one or both lines are caught between 0.2 VDD and 0.8 VDD, and in 13 of the 55 errors both lines are above 0.8 VDD at once. The time at which a latch resolves grows with the logarithm of the inverse of the edge's offset from the boundary, with no upper bound, so some offset always puts the reader's switching on a given instant. Whether one of the eleven offsets lands there is a matter of where the grid falls at each corner. The offsets of 1 fs and 10 fs mostly give the ramp of a neighbouring offset, because the ramp moves in steps of 10 fs (Steps of the edge, below), so their equal results say nothing of the simulator's resolution.

For the converter such an error is mild. Gray codes of neighbouring counts differ in one bit, so a ROM that sees w(k − 1) and wk partly or both at once discharges the bit lines of one of the two codes or of their union, which is the code of one of them. The result is count k − 1 or k, as it should be for an input at T(k), unless the one bit line that differs is captured halfway, which the flip-flops must then resolve. The codes bench does not probe this case.

The latch and reader sizes were chosen from three attempts, each with all nine corners of the separate undecided bench of the time, reading at 1 ns (132 instants each). These runs used the former layout, with rows at 8.24 um and every word line loaded by four minimum nfet gates and 5 fF in place of the ROM, and they were not run again for the present layout, since attempts 0 and 1 are no longer drawn. The last row is the run above.

| attempt | latch loop (nfet / pfet, um) | reader pfet | clock buffer | time step | errors | corners without error |
|---|---|---|---|---|---|---|
| 0 | 0.42 / 0.84 | 0.42/0.5 | 2 gates a stage | 50 ps | 27 | 2 |
| 0 | 0.42 / 0.84 | 0.42/0.5 | 2 gates a stage | 200 ps | 93 | 1 |
| 1: a second latch on sk | 0.42 / 0.84 | 0.42/0.5 | 2 gates a stage, and 4 stages for the second latch | 50 ps | 0 | 9 |
| 2 | 0.63 / 1.2 | 0.42/0.35 | 4 gates a stage | 200 ps | 85 | 1 |
| 2, former layout | 0.63 / 1.2 | 0.42/0.35 | 4 gates a stage | 50 ps | 49 | 2 |
| 2, as drawn, ROM on the word lines | 0.63 / 1.2 | 0.42/0.35 | 4 gates a stage | 50 ps | 55 | 1 |

Attempts 0 to 2 were run with `signoff sim signoff/tiq_flash4.toml undecided latch_timing -j 8` on uncommitted working trees of 463fa7d with the sizes given, and the row "2, former layout" with `signoff sim signoff/tiq_flash4.toml latch_timing undecided latch_balance -j 5` at 154f01a. The time step is the transient's largest step. It changes the count, because it changes where the deepest cases resolve, and the bench uses 50 ps.

- Attempt 0 is the first drawn design.
- Attempt 1 added a second latch behind each reader, closing two buffer stages after the first, so that the word lines could not move while the ROM evaluates. The bench then found no error, but every one of its runs gave the old count at the falling clk edge, even 10 ps before the first latch's boundary: the code was decided by the second latch, whose boundary lies earlier and which the bench does not probe. At that boundary the second latch's node is read by the complement and the NAND directly, which by reasoning is the plan's S2 failure moved one stage on (not simulated), and a skewed reader there would bring back errors of the kind above. The attempt was withdrawn.
- Attempt 2 made the latch loop 1.5 times stronger, the clock buffer twice as strong and the reader's pfet shorter. Its errors moved to the smallest offsets (30 of the 49 at 10 fs or less on the former layout, against 2 of 27 in attempt 0, whose other errors lay at 100 fs to 10 ps, and 32 of the 55 in the run above), because its deepest cases resolve near the 1 ns instant instead of after it. The count does not favour it. We keep it for its shorter timing (clk to w 0.859 ns at tt_1v80_27 against 1.115 ns for attempt 0, both on the former layout), which leaves the ROM's evaluation more room, and because the count on a logarithmic grid of offsets says little about the share of input timings that give an error, which we have not measured.

### With the ROM's own evaluate instant

The drawn ROM turns its foot on six delay stages after the rising edge (`doc/gray_rom.md`). In the word-line runs of `.ci/run` on a clean clone at b13050c, on four cores, the foot passes half the supply at the instants below, and the bench finds no error at any corner (132 instants a corner, 54 word-line runs, the others repeating an applied edge). At the foot's rise every word line of every run lies within 0.012 V of a rail, and every set of high word lines is count k − 1's or count k's. The row undecided_wordlines is met.

| corner | foot after the rising clk edge (ns) | errors |
|---|---|---|
| tt_1v80_27 | 2.563 to 2.566 | 0 |
| tt_1v71_m40 | 2.918 to 2.927 | 0 |
| tt_1v89_85 | 2.363 to 2.367 | 0 |
| ss_1v71_m40 | 3.471 to 3.479 | 0 |
| ss_1v71_85 | 3.433 to 3.435 | 0 |
| ff_1v71_85 | 2.444 to 2.448 | 0 |
| ff_1v89_85 | 2.033 to 2.036 | 0 |
| sf_1v71_m40 | 3.273 to 3.284 | 0 |
| fs_1v89_85 | 2.292 to 2.294 | 0 |

The instants are read from the foot's crossing, which the deck measures in each run, less the run's own clk edge.

A latch whose resolution lands on the foot's rise still leaves a line between 0.2 VDD and 0.8 VDD, as the runs at 1 ns show, and the grid of offsets, in the ramp's steps of 10 fs, does not reach that late at any corner. The foot's delay is set by the length of the ROM's delay inverters (`doc/gray_rom.md`).

### Steps of the edge

The deck applies the edge of tk on a grid of 10 fs, rounded to the nearest step, while the bisection and the offsets stay in whole femtoseconds. The grid is the one that the six significant digits of `$&` gave the corner times of the ramp when the clk edge stood at 1.55 ns, and the deck keeps it so that its boundaries stay comparable with those of its earlier runs. An edge in whole femtoseconds is applied at the nearest 10 fs, the bisection's last bracket of 1 fs lies where that rounding changes, and the offsets of ±1 fs give the ramp of offset 0 or the one 10 fs later. The deck does not run a ramp that it has already run.

With the corner times passed as a vector, which keeps them exact, and no rounding of the edge, copies of the deck at the nine corners (`taskset -c 4 ngspice -b` on the kit header of each corner and the cells extracted from b13050c) move the boundaries by 5 fs at most against the CI run and find no error at any corner, with all 66 word-line runs of a corner distinct. Every word line is again within 0.012 V of a rail at the foot's rise, so the row undecided_wordlines does not depend on the 10 fs grid.

### Planted case wordline_from_latch_node

`tests/faults/wordline_from_latch_node.patch` gives word 7's NAND a plain inverter on l8, sized as the latch's forward inverter, in place of the reader's s8, in the netlist and the layout alike (LVS passes on a patched copy of b13050c, 152 devices). With the evaluate instant at 1 ns, on a patched copy of 6f10b66, `signoff sim signoff/tiq_flash4.toml undecided -j 2` gives the counts below against the clean design's. The bench saw the fault, but the row already failed on the clean design, and signoff refuses a fault of a row that fails without it.

| corner | errors, clean | errors, patched |
|---|---|---|
| tt_1v80_27 | 8 | 6 |
| tt_1v71_m40 | 5 | 14 |
| tt_1v89_85 | 6 | 6 |
| ss_1v71_m40 | 0 | 11 |
| ss_1v71_85 | 4 | 13 |
| ff_1v71_85 | 9 | 9 |
| ff_1v89_85 | 0 | 0 |
| sf_1v71_m40 | 4 | 14 |
| fs_1v89_85 | 13 | 9 |

The plain inverter switches at the latch's own balance point. At the cold corners, where an undecided l8 hangs past the evaluate instant, it reads the latch as 0 and selects word 7 while the reader still reads 1 and selects word 8, so both lines are high at once (10 of the 11 errors at ss_1v71_m40). ss_1v71_m40 passes clean and fails patched. At the fast corners the latches resolve before the evaluate instant and the counts are alike or lower.

With the ROM's own evaluate instant, on a patched copy of the sources of b13050c, `taskset -c 4 signoff sim signoff/tiq_flash4.toml latch_timing --samples 0 -j 1` gives no error at any corner, as the clean design does: every latch of the grid has settled before the foot turns on, so the plain inverter's middle level never reaches the evaluate instant. The extra gate on l8 shows in the set-up time of latch 8 falling, 0.032 ns at ss_1v71_m40 against 0.018 ns clean, far inside the 1.0 ns of latch_setup. The bench does not see the case, and it stays listed as `addunit:miss:wordline_from_latch_node`. The netlist test of the single reader (`tests/test_onehot_gen.py`) does see it, and it is a `[[fault]]` entry, wordline_from_latch_node, with that test as its command.

## Current at 100 MHz

`benches/latch_current.sp` feeds each cell from its own supply, the ROM's included, clocks them at 100 MHz and steps the thermometer through every count, 0 up to 15 and back down to 1, once each period for 60 periods after a 50 ns warm-up. It prints the mean current of each cell over whole periods. From `taskset -c 4 signoff sim signoff/tiq_flash4.toml latch_current --corner tt_1v89_85 -j 1` and the same command with `--corner tt_1v80_27`, on the sources of b13050c:

| cell | mean current at tt_1v89_85 (uA) | at tt_1v80_27 (uA) |
|---|---|---|
| thermo_latch | 47.17 | 44.29 |
| onehot_gen | 4.36 | 3.95 |
| both | 51.53 | 48.24 |

The ROM's current is given in `doc/gray_rom.md`.

The supply_current row allows 2 mA at the tt corners. The whole converter draws 1.436 mA at tt_1v89_85 in the supply bench of `.ci/run` on a clean clone at b13050c, on four cores, and the two cells take 52 uA of it. Almost all of it is the clock: ck and ckb carry 84 fF and 105 fF (wire, gate and junction) and switch every period, while a data node switches at most twice in 30 periods. A hand estimate of C·V·f from the node capacitances of the extracted netlists of that run, with the kit's gate and junction capacitances at tt_1v89_85 and the 24.2 fF of ck–ckb mutual capacitance counted once more, since the two nets swing in opposite directions, gives 44.9 uA for the latch's clock, 46.3 uA with its data nodes, and 3.2 uA for the generator at 1.89 V, whose word lines carry the ROM's gates and wiring. The latch's simulated current is 2% above its estimate and the generator's 38%. The estimates leave out crossover currents and the leakage at 85 C.

## Run cost

The times below are from this host, which is slower than the project's own: the ramp deck at sf_1v71_m40 of 8552dab took 468 CPU s alone here against 206 s there, about 2.3 times. Other runs shared the machine while most of them were taken.

Wall times of one run on one thread, two runs side by side, from the runs on the sources of 4e5a041 named above: frontend_lag 130 s to 173 s a corner, lag_alone 181 s, latch_balance 30 s to 67 s, latch_sweep 54 s. The latch_current runs on the sources of b13050c took 239 s at tt_1v89_85, beside the CI run, and 99 s at tt_1v80_27, alone on their core. frontend_lag, lag_alone, latch_balance, latch_sweep and latch_current are run by `signoff sim` only.

latch_timing runs at every corner in `signoff run`. A corner holds at most 210 transients: in each of the six groups, 23 trials, one clk-to-w run and eleven word-line runs. 178 or 179 of them are run in the CI run, since the others repeat an applied edge (Steps of the edge). The step stays at its 50 ps maximum over most of a run, so the cost of a run follows its length. Each run starts the earlier of its clk edge and its tk edge 100 ps in and ends 50 ps after the instant it reads last. The deck solves with KLU and, below 0 C, goes straight to gmin stepping for the operating point; its comments give the reasons. In the CI run at b13050c the nine corners took 113 s to 166 s each, four runs side by side. The copies of the deck that read at 1 ns took 129 s to 270 s a corner, and those with exact corner times 135 s to 230 s, one at a time on a core of their own, most of them while the CI run used four others.

The whole CI run and its budget are costed once, in `doc/tiq_flash4.md` (Run cost).
