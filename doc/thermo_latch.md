# Thermometer latch and '01' generator

The thermometer latch samples t1 to t15 at the rising edge of clk and holds them while clk is high, when the ROM evaluates. Its closing is the converter's sampling instant. The '01' generator turns the latched thermometer into one word line, w(k) for count k, and none for count 0. Both cells are drawn in rows at the bank's pitch, so that the top cell can abut them to the gain stage and to each other.

## Circuits

### thermo_latch

Each bit has a static latch on one node, lk:

- a pass gate from tk into lk, an nfet on ckb and a pfet on ck, which conducts while clk is low;
- a forward inverter from lk to lbk;
- a clocked inverter from lbk back to lk, its series nfet on ck and its series pfet on ckb, which closes the loop while clk is high.

Every device is 0.15 um long, with nfets 0.63 um and pfets 1.2 um wide. clk enters once and is buffered in a row of its own under bit 1, by two inverters of four gates each (nfet 0.84 um, pfet 1.68 um a gate): clk to ckb to ck. The latch closes when ckb falls and ck rises, one and two buffer stages after clk, so an edge of tk that comes a little after the rising clk edge at the pin can still be taken. This is why the set-up time below is close to zero and at some corners negative.

| port | direction | layer | place |
|---|---|---|---|
| clk | in | met1 | left edge of the buffer row, 8.24 um below the t1 input |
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

`benches/latch_balance.sp` holds the latch with clk high, forces l8 with a source and sweeps it in 1 mV steps. The latch's balance point is where the source carries no current, between the two stable states, and the reader's threshold is where s8 crosses half the supply. From `signoff sim signoff/tiq_flash4.toml latch_timing undecided latch_balance -j 5` at 154f01a:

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

Both cells are built from rows of small gates by `addunit/logic.py`. A row lies between a vss rail (y = 0) and a vdd rail 7.3 um above it, at the heights of the comparator rows, with a p-tap under the vss rail and an n-tap in the row's n-well under the vdd rail. Devices sit on islands of shared diffusion, nfets above the vss rail and pfets below the vdd rail, and a gate is one vertical poly line for both devices or is cut between them when they take different nets (the pass gate and the clocked inverter). Each net of a row runs on its own met1 track, on a 0.55 um pitch around the input height, which is the bank's output height (3.65 um above the rail). Terminals reach their track on li, and gates through a poly contact at the track's height. Vertical met2 columns at the left edge carry vdd, vss, ck and ckb through the latch, and vdd, vss and the sk links through the '01' generator. Terminal contacts stand 0.37 um from the gate centres, so no li column comes within li.3 of a neighbouring gate contact whatever heights the two take, and the row drawer refuses a plan in which two tracks meet, a cut gate's two contacts are too close, or a contact is too near its diffusion. The n-wells keep 0.635 um, half of nwell.2a, from both edges, as the gain stage does.

From `.ci/run` on a clean clone at 169273c, restricted to two cores, DRC (KLayout and Magic), LVS and extraction pass on both cells.

| figure | thermo_latch | onehot_gen |
|---|---|---|
| size (bounding box) | 9.795 um × 131.545 um = 1,288.48 um² | 8.375 um × 123.305 um = 1,032.68 um² |
| devices matched in LVS | 136 (120 in the latches, 16 in the buffer) | 150 |
| ports | 33 | 32 |

## Set-up, hold and clk-to-w

`benches/latch_timing.sp` drives the extracted thermo_latch and onehot_gen from ideal sources, with the extracted gray_rom on the word lines. Until the ROM existed, every word line was loaded by four minimum nfet gates and 5 fF instead, and the table below comes from that run. clk is a 100 MHz square wave. Each run places the earlier of its rising clk edge and the tk edge 100 ps after the start, since nothing moves before them (until cd3578e every run had the rising edge at 1.55 ns). For latches 1, 8 and 15 and for a rising and a falling tk, the bits below k are high and those above low, so the word lines go between counts k − 1 and k. tk moves as a 100 ps ramp, timed by its midpoint from the rising clk edge. A trial has taken the edge when lk is on the new side of half the supply 100 ps before the falling clk edge. The deck bisects the edge time in whole femtoseconds from a bracket of 2^21 fs (±1,048.576 ps) to 1 fs, and the word-line runs of the undecided latch (below) start from the same bisection. The post script `python -m addunit.checks.latch_timing` takes the set-up time of a group as minus the latest edge taken and the hold time as the earliest edge missed, and prints the largest of each over the six groups. It refuses a group whose ends are not on both sides of the boundary, whose trials are not monotonic in the edge time, or whose bracket is wider than 1 fs. The bench's post entry, `python -m addunit.checks.latch_bench`, prints its figures and those of the word lines. clk_to_w is measured with the edge applied 2 ns into the holding phase: the delay from the falling clk edge, when the latch opens, to the word lines of the new count crossing half the supply.

From `signoff sim signoff/tiq_flash4.toml latch_timing undecided latch_balance -j 5` at 154f01a (the same cells and benches as 6f10b66), when the bisection stopped at 1 ps:

| corner | set-up (ns) | hold (ns) | clk to w (ns) |
|---|---|---|---|
| tt_1v80_27 | 0.005 | 0.086 | 0.859 |
| tt_1v71_m40 | 0.015 | 0.084 | 1.019 |
| tt_1v89_85 | −0.002 | 0.090 | 0.776 |
| ss_1v71_m40 | 0.019 | 0.094 | 1.241 |
| ss_1v71_85 | 0.007 | 0.116 | 1.131 |
| ff_1v71_85 | −0.002 | 0.088 | 0.773 |
| ff_1v89_85 | −0.004 | 0.079 | 0.649 |
| sf_1v71_m40 | 0.015 | 0.076 | 1.136 |
| fs_1v89_85 | −0.012 | 0.096 | 0.771 |

With the ROM on the word lines (`.ci/run` at 5b60b3f), the set-up and hold times are the same to the picosecond and clk to w is 1% to 2% shorter (0.849 ns at tt_1v80_27, 1.230 ns at ss_1v71_m40). The own row latch_setup (latch_timing.setup_ns at most 1.0 ns at every locked corner) is met with 0.98 ns to spare. The set-up time is set by the falling edges. A rising tk is passed by the pass gate's pfet, which ck turns off one stage after ckb turns off the nfet, so rising edges are taken up to 0.16 ns to 0.21 ns after the clk edge. The signoff configuration lists setup_ns under `as_printed`, because a negative set-up time is a real figure here and not a missing unit.

The bisection now runs on whole femtoseconds, so the figures carry the part of a picosecond that the old grid dropped, to the edge's steps of 10 fs (Steps of the edge). From `.ci/run` on a clean clone at 7486466, restricted to two cores with an empty HOME:

| corner | set-up (ns) | hold (ns) | clk to w (ns) | word-line errors |
|---|---|---|---|---|
| tt_1v80_27 | 0.004556 | 0.085965 | 0.848882 | 0 |
| tt_1v71_m40 | 0.014546 | 0.083365 | 1.005860 | 0 |
| tt_1v89_85 | −0.002584 | 0.089435 | 0.762604 | 0 |
| ss_1v71_m40 | 0.018886 | 0.093615 | 1.230300 | 0 |
| ss_1v71_85 | 0.006776 | 0.115065 | 1.114740 | 0 |
| ff_1v71_85 | −0.002534 | 0.087025 | 0.760218 | 0 |
| ff_1v89_85 | −0.004544 | 0.078175 | 0.642102 | 0 |
| sf_1v71_m40 | 0.014876 | 0.075995 | 1.124340 | 0 |
| fs_1v89_85 | −0.012044 | 0.095605 | 0.757778 | 0 |

Against the separate latch_timing and undecided benches at 4fd0afb (`signoff sim` of the nine corners on its sources), the boundaries are the same to the femtosecond at every corner, clk to w agrees to 0.02 ps, and the word-line counts and instants agree exactly. Set-up and hold are smaller by up to 0.994 ps (set-up of latch 15 rising at sf_1v71_m40), the part of a picosecond that the old grid dropped.

### Checks of the figures

- Sweep against bisection. `benches/latch_sweep.sp` steps a falling t15 in plain 5 ps steps from −150 ps to +150 ps (61 runs) and prints minus the latest edge held. From `signoff sim signoff/tiq_flash4.toml latch_sweep latch_current --corner tt_1v80_27 -j 2` at 154f01a it gives 0.005 ns, and the bisection gives 0.005 ns for latch 15 falling at tt_1v80_27, within the 10 ps asked.
- Hand estimate of clk_to_w at tt_1v80_27. Each stage's delay comes from single-device DC currents (the mean of the saturation current and the current at half the supply, with an alpha-power fit for the gate voltage), the node capacitances of the extracted netlists (wire, gate and junction, ck and ckb with their 20.5 fF of mutual capacitance counted twice), and the Sakurai–Newton form for a ramp input. No multi-gate circuit was simulated for it. The worst path, a falling t8 to w8 falling, runs through ckb (134 ps), the pass nfet onto l8 (88 ps), the reader's weak pfet onto s8 (295 ps), the complement (90 ps), the NAND's pfet (98 ps) and the driver (52 ps): 0.757 ns, against 0.859 ns simulated (ratio 0.88). The rising path gives 0.513 ns against 0.570 ns (0.90). The reader's pfet is 39% of the worst path, the price of the skew.

## Front-end lag and the clocked budget

`benches/frontend_lag.sp` runs the extracted tiq_bank and gain_stage. A DC pre-pass finds each T(k) to about 1 uV, by a 5 mV sweep and then 13 halvings of a 10 mV bracket with `op`. vin then rises from T1 − 2 LSB to T15 + 2 LSB at the clocked bench's slope (4 samples per LSB at 100 MS/s, 1 LSB every 40 ns) and falls back. The lag of tk is the time it crosses half the supply after the ramp passes T(k), and the post script `python -m addunit.checks.lag` prints the largest over the 15 bits and both edges. The transient runs with `reltol=1e-4` and `trtol=1`: at the default `trtol` the step stayed at its 0.5 ns maximum through the edges, and halving the step moved a lag by up to 0.21 ns. With the tighter settings, halving the step moved no lag by more than 0.004 ns at tt_1v80_27 and 0.011 ns at ss_1v71_m40. No row uses the bench.

From `signoff sim signoff/tiq_flash4.toml frontend_lag -j 3` at 154f01a:

| corner | largest lag (ns) | rising ramp (ns) | falling ramp (ns) | worst bit |
|---|---|---|---|---|
| tt_1v80_27 | 4.30 | 4.17 | 4.30 | t1, falling |
| tt_1v71_m40 | 13.78 | 13.18 | 13.78 | t1, falling |
| tt_1v89_85 | 2.50 | 2.47 | 2.50 | t1, falling |
| ss_1v71_m40 | 22.24 | 21.31 | 22.24 | t1, falling |
| ss_1v71_85 | 5.43 | 5.27 | 5.43 | t1, falling |
| ff_1v71_85 | 2.99 | 2.93 | 2.99 | t1, falling |
| ff_1v89_85 | 1.91 | 1.88 | 1.91 | t1, falling |
| sf_1v71_m40 | 15.91 | 15.73 | 15.91 | t1, falling |
| fs_1v89_85 | 2.40 | 2.38 | 2.40 | t1, falling |

The falling times are printed to 0.01 ns, since they lie above 1,000 ns and the deck prints six digits. The second simulation, `benches/lag_alone.sp`, uses the same cells and pre-pass but moves one comparator at a time: for each k a short ramp from T(k) − 0.75 LSB to T(k) + 0.75 LSB at the same slope, reading tk alone. At ss_1v71_85 (`signoff sim signoff/tiq_flash4.toml lag_alone frontend_lag --corner ss_1v71_85 -j 2`, on sources equal to 154f01a) its largest lag is 5.43 ns, and the 30 lags of the two runs differ by 0.009 ns at most (t2, falling), within the 0.2 ns asked.

The clocked budget at ss_1v71_85, the corner of the clocked_ramp row, is the largest lag plus the set-up time: 5.43 ns + 0.007 ns = 5.44 ns against the 10 ns period. The 4.56 ns left still has to hold the ramp's phase against clk (second review, case S1), which the clocked bench sweeps in steps of 1 ns (`doc/tiq_flash4.md`, Clocked ramp at 100 MS/s). At ss_1v71_m40 (22.24 ns), sf_1v71_m40 (15.91 ns) and tt_1v71_m40 (13.78 ns) the front end alone is slower than one period, as the architecture expected. The specification asks for the clocked ramp at ss_1v71_85 only.

## The undecided latch (second review, case S2)

After its bisection, `benches/latch_timing.sp` puts the edge of tk at the latest time taken and at offsets of ±1, ±10, ±100, ±1,000 and ±10,000 fs from it, for latches 1, 8 and 15 and both edges, and reads all 15 word lines at the ROM's evaluate instant and at the falling clk edge. Until 4fd0afb these runs were a bench of their own, undecided, with a bisection of its own from a bracket of 2^20 fs, and the commands of the older runs below name it. The evaluate instant was first taken as the rising clk edge plus 1 ns, before the ROM existed. The bench now runs the extracted gray_rom on the word lines and takes the instant at which its foot passes half the supply, read in each run (see below). The post script `python -m addunit.checks.wordlines` counts an instant as an error when a word line lies in the closed band from 0.2 VDD to 0.8 VDD, or when the set of lines above 0.8 VDD is neither count k − 1's (w(k − 1), or none for k = 1) nor count k's (wk). It refuses a grid with a missing or repeated run, a group that only one of the levels and trials files holds, and a bisection that did not close to 1 fs. The own row undecided_wordlines asks for no error at every locked corner.

With the evaluate instant at the rising edge plus 1 ns, from the run at 154f01a given above (132 instants a corner):

| corner | errors | at the evaluate instant | at the falling clk edge |
|---|---|---|---|
| tt_1v80_27 | 8 | 8 | 0 |
| tt_1v71_m40 | 5 | 5 | 0 |
| tt_1v89_85 | 6 | 6 | 0 |
| ss_1v71_m40 | 0 | 0 | 0 |
| ss_1v71_85 | 4 | 4 | 0 |
| ff_1v71_85 | 9 | 9 | 0 |
| ff_1v89_85 | 0 | 0 | 0 |
| sf_1v71_m40 | 4 | 4 | 0 |
| fs_1v89_85 | 13 | 13 | 0 |

The row was not met. Every word-line set at the falling clk edge, where the ROM's result is captured, is count k − 1 or count k, and so is every set at the evaluate instant once the lines have settled. The S2 failure of the plan, both NAND2 outputs high with an undecided latch so that no word line fires, did not occur: an undecided latch reads as 1 through the skewed reader and selects word k. The errors are of another kind. A latch that resolves toward 0 switches the reader when lk passes 0.67 V, and the word lines then move from count k to count k − 1. When that falls on the evaluate instant, one or both lines are caught between 0.2 VDD and 0.8 VDD, and in 5 of the 49 errors both lines are above 0.8 VDD at once. The time at which a latch resolves grows with the logarithm of the inverse of the edge's offset from the boundary, with no upper bound, so some offset always puts the reader's switching on the evaluate instant. Whether one of the eleven offsets lands there is a matter of where the grid falls at each corner. The offsets of 1 fs and 10 fs mostly give the ramp of a neighbouring offset, because the ramp moves in steps of 10 fs (Steps of the edge, below), so their equal results say nothing of the simulator's resolution.

For the converter such an error is mild. Gray codes of neighbouring counts differ in one bit, so a ROM that sees w(k − 1) and wk partly or both at once discharges the bit lines of one of the two codes or of their union, which is the code of one of them. The result is count k − 1 or k, as it should be for an input at T(k), unless the one bit line that differs is captured halfway, which the flip-flops must then resolve. The codes bench does not probe this case.

Three attempts with the 1 ns instant, each with all nine corners of the bench (132 instants each):

| attempt | latch loop (nfet / pfet, um) | reader pfet | clock buffer | time step | errors | corners without error |
|---|---|---|---|---|---|---|
| 0 | 0.42 / 0.84 | 0.42/0.5 | 2 gates a stage | 50 ps | 27 | 2 |
| 0 | 0.42 / 0.84 | 0.42/0.5 | 2 gates a stage | 200 ps | 93 | 1 |
| 1: a second latch on sk | 0.42 / 0.84 | 0.42/0.5 | 2 gates a stage, and 4 stages for the second latch | 50 ps | 0 | 9 |
| 2 | 0.63 / 1.2 | 0.42/0.35 | 4 gates a stage | 200 ps | 85 | 1 |
| 2, as committed | 0.63 / 1.2 | 0.42/0.35 | 4 gates a stage | 50 ps | 49 | 2 |

Attempts 0 to 2 were run with `signoff sim signoff/tiq_flash4.toml undecided latch_timing -j 8` on uncommitted working trees of 463fa7d with the sizes given; the last row is the run at 154f01a. The time step is the transient's largest step. It changes the count, because it changes where the deepest cases resolve, and the bench now uses 50 ps.

- Attempt 0 is the first drawn design.
- Attempt 1 added a second latch behind each reader, closing two buffer stages after the first, so that the word lines could not move while the ROM evaluates. The bench then found no error, but every one of its runs gave the old count at the falling clk edge, even 10 ps before the first latch's boundary: the code was decided by the second latch, whose boundary lies earlier and which the bench does not probe. At that boundary the second latch's node is read by the complement and the NAND directly, which by reasoning is the plan's S2 failure moved one stage on (not simulated), and a skewed reader there would bring back errors of the kind above. The attempt was withdrawn.
- Attempt 2 made the latch loop 1.5 times stronger, the clock buffer twice as strong and the reader's pfet shorter. Its errors moved to the smallest offsets (30 of the 49 at 10 fs or less, against 2 of 27 in attempt 0, whose other errors lay at 100 fs to 10 ps), because its deepest cases now resolve near the evaluate instant instead of after it. The count does not favour it. We keep it for its shorter timing (clk to w 0.859 ns at tt_1v80_27 against 1.115 ns), which leaves the ROM's evaluation more room, and because the count on a logarithmic grid of offsets says little about the share of input timings that give an error, which we have not measured.

### With the ROM's own evaluate instant

The drawn ROM turns its foot on six delay stages after the rising edge, 1.65 ns (ff_1v89_85) to 2.84 ns (ss_1v71_m40) later (`doc/gray_rom.md`), not 1 ns. With the extracted gray_rom on the word lines and the word lines read when its foot passes half the supply, the bench finds no error at any corner (`.ci/run` at 5b60b3f, 132 instants a corner). At the foot's rise every set of high word lines is count k − 1's or count k's, with every line outside the band from 0.2 VDD to 0.8 VDD. The row undecided_wordlines is met, and `tiq_flash4:spec:undecided_wordlines` and `addunit:miss:undecided_latch` have left `signoff/pending`.

The margin is the foot delay itself. A latch whose resolution lands on the foot's rise still leaves a line between 0.2 VDD and 0.8 VDD, as it did at 1 ns; the grid of offsets, in the ramp's steps of 10 fs, no longer reaches that late at any corner, which the runs above at 1 ns show is not guaranteed for a shorter foot delay.

### Steps of the edge

The deck writes the corner times of the tk ramp into `alter` through `$&`, which gives six significant digits. Near the rising clk edge at 1.55 ns that is a step of 10 fs. The deck now applies the edge on that grid itself, rounded to the nearest 10 fs, so that each run can start its edges 100 ps in without changing what is applied; the bisection and the offsets stay in whole femtoseconds. The boundaries it finds are those of the deck with the clock at 1.55 ns, to the femtosecond at tt_1v80_27. An edge in whole femtoseconds is applied at the nearest 10 fs, the bisection's last bracket of 1 fs lies where that rounding changes, and the offsets of ±1 fs give the ramp of offset 0 or the one 10 fs later. The separate undecided bench did the same. The deck keeps the six digits, so that its figures are those of the two benches it replaces, and it does not run a ramp that it has already run.

With the corner times passed as a vector, which keeps them exact, a copy of the deck on an uncommitted working tree of 4fd0afb moves the boundaries at ss_1v71_m40 by 4 fs at most and finds one error: latch 8 with a rising t8, at offset +1 fs, has w7 at 1.54 V and w8 at 1.75 V at the evaluate instant, 2.84 ns after the clk edge, while the lines move from count 8 to count 7. The row undecided_wordlines is therefore met at ss_1v71_m40 only at the resolution of 10 fs, and the grid of offsets does reach the foot's rise there. Only ss_1v71_m40 was run with the exact corner times.

### Planted case wordline_from_latch_node

`tests/faults/wordline_from_latch_node.patch` gives word 7's NAND a plain inverter on l8, sized as the latch's forward inverter, in place of the reader's s8, in the netlist and the layout alike (LVS passes on the patched copy, 152 devices). With the evaluate instant at 1 ns, on a patched copy of 6f10b66, `signoff sim signoff/tiq_flash4.toml undecided -j 2` gives the counts below against the clean design's. The bench saw the fault, but the row already failed on the clean design, and signoff refuses a fault of a row that fails without it.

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

With the ROM's own evaluate instant, on a patched copy of the sources committed at 5b60b3f, the same command gives no error at any corner, as the clean design does: every latch of the grid has settled before the foot turns on, so the plain inverter's middle level never reaches the evaluate instant. The bench no longer sees the case, and it stays listed as `addunit:miss:wordline_from_latch_node`. The netlist test of the single reader (`tests/test_onehot_gen.py`) does see it, and it is a `[[fault]]` entry, wordline_from_latch_node, with that test as its command.

## Current at 100 MHz

`benches/latch_current.sp` feeds each cell from its own supply, clocks it at 100 MHz and steps the thermometer through every count, 0 up to 15 and back down to 1, once each period for 60 periods after a 50 ns warm-up. It prints the mean current of each cell over whole periods. From `signoff sim signoff/tiq_flash4.toml latch_current --corner tt_1v89_85 -j 1` at 154f01a:

| cell | mean current at tt_1v89_85 (uA) | at tt_1v80_27 (uA) |
|---|---|---|
| thermo_latch | 41.98 | 39.29 |
| onehot_gen | 4.62 | 4.18 |
| both | 46.60 | 43.46 |

The tt_1v80_27 column comes from `signoff sim signoff/tiq_flash4.toml latch_sweep latch_current --corner tt_1v80_27 -j 2` at 154f01a.

The supply_current row allows 2 mA at the tt corners. The front end drew 0.93 mA at tt_1v89_85 in the second review's run (the DC mean over the full-scale range), which leaves about 1.07 mA, and the two cells take 47 uA of it. Almost all of it is the clock: ck and ckb carry 114 fF and 90 fF and switch every period, while a data node switches at most twice in 30 periods. A hand estimate of C·V·f from the extracted node capacitances (the ck–ckb mutual capacitance counted once more, since the two nets swing in opposite directions) gives 43.0 uA for the latch and 3.9 uA for the generator at 1.89 V. The generator's simulated current is 15% above its estimate, which leaves out the reader's crossover current while lk moves and the leakage at 85 C.

## Run cost

Wall times of one run on one thread, from the runs at 154f01a above with several runs side by side: frontend_lag about 95 s a corner (55 s of DC pre-pass, 36 s of transient), latch_balance about 60 s. frontend_lag, lag_alone, latch_balance, latch_sweep and latch_current are run by `signoff sim` only.

latch_timing runs at every corner in `signoff run`. A corner holds at most 210 transients: in each of the six groups, 23 trials, one clk-to-w run and eleven word-line runs. 176 to 180 of them are run, since the others repeat an applied edge (Steps of the edge). A trial takes about 130 time points, and the step stays at its 50 ps maximum over most of the run, so the cost of a run follows its length. Each run starts the earlier of its clk edge and its tk edge 100 ps in, where until cd3578e about 40 points came before the first edge at 1.45 ns, and ends 50 ps after the instant it reads last. KLU takes about a fifth off each transient. Below 0 C the operating point goes straight to gmin stepping (`option noopiter`), which takes about 70 iterations where plain Newton iteration fails after 100 and then needs about 70 more; at the warm corners plain Newton iteration takes 10 to 40 fewer than gmin stepping. In `.ci/run` at 7486466 on two cores the nine corners took 829 s in all, 89 s to 95 s each, against 1,530 s for the separate latch_timing and undecided benches in the two-core CI at 4fd0afb and 997 s for the merged deck of cd3578e with its clock at 1.55 ns.

`.ci/run` on a clean clone at 169273c, restricted to two cores (`taskset -c 0,1`) with an empty HOME, took 2,000 s. Its signoff run took 1,879 s and 53.8 CPU minutes (spec 1,497 s, faults 382 s), below the 90 CPU minutes a run may take.
