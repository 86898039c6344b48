# Converter tiq_flash4

tiq_flash4 is the whole converter: the comparator bank, the gain stage, the thermometer latch, the '01' generator and the Gray ROM, placed by reference in signal order. Each block abuts the one before it, so the bit-k ports of two neighbours meet in row k and the nets c, t, l and w are joined by the blocks' own met1 stubs. The top cell adds only the supply straps, the clock wire and the labels. Its contents are moved as a last step so that its lower-left corner lies at the origin, which is where its LEF abstract and a placer put it.

![tiq_flash4 layout](tiq_flash4.png)

The picture is drawn from `build/gds/tiq_flash4.gds` by `doc/layout_png.py` (`make picture`). It shows n-well, diffusion, tap, poly, li1, met1, met2 and met3, with the labels of every level.

## Floorplan

Every block takes its row heights from `addunit/floorplan.py`. Row k holds comparator k, and its slot gives three heights: the channel between the comparator's two rings, where every block puts its bit-k ports, and the vss and vdd rail centres. The slots rise at the bank's pitch of 10.24 um, and the floorplan refuses a design whose sizing table does not hold exactly 15 comparators. The latch and the ROM need rows below row 1 for their clock buffers and control, and take them from the same pitch (`slots_below`). No block imports another block to find its rows.

| block | x (um) | y (um) | area (um²) |
|---|---|---|---|
| tiq_bank | 0 to 42.39 | 51.2 to 204.505 | 6,498.6 |
| gain_stage | 42.39 to 45.785 | 51.2 to 204.505 | 520.5 |
| thermo_latch | 45.785 to 55.58 | 40.96 to 204.505 | 1,601.9 |
| onehot_gen | 55.58 to 63.955 | 51.2 to 204.505 | 1,283.9 |
| gray_rom | 63.955 to 91.11 | 0 to 204.505 | 5,553.3 |
| tiq_flash4 | 0 to 91.11 | 0 to 204.505 | 18,632.5 |

- The blocks were drawn to abut. The bank's right edge lies 0.5 um past its widest comparator, and the gain stage's n-well starts 0.77 um inside its left edge, so the two wells stand nwell.2a apart. The logic blocks keep half of nwell.2a on either side.
- vdd and vss cross the blocks on met3, 0.6 um wide, in rows 2 to 14: a vss strap at each row's vss rail and a vdd strap at its vdd rail. Rows 1 and 15 are left out because the '01' generator's straps stop short of them. Every strap carries a label of its net. Each met3 strap lands through via2 on the met2 supply straps of all five blocks (two via2 across the bank's 1 um straps, one on each of the others), 156 via2 in all. A row's vdd strap and the next row's vss strap stand 0.34 um apart (m3.2 asks 0.3 um).
- clk runs in met1 along the bottom, under the bank and the gain stage, at the height of the ROM's clk stub (y = 4.945 um), into the ROM's left edge. A riser 1 um left of the latch takes it up to the latch's clk stub (y = 45.905 um). Both blocks buffer clk themselves.
- The blocks use no met3, so the supply straps cross every met2 and met1 wire without a via except where they land on a strap.

The blocks cover 15,458 um², 83% of the outline. The rest is the space below the bank, the gain stage and the '01' generator, left by the ROM's clock and control rows, and the strip below the latch's clock buffer.

## Ports

| port | direction | layer | place |
|---|---|---|---|
| vin | in | met2 | the bank's vin trunk at x = 2.96 um, labelled at y = 51.495 um |
| clk | in | met1 | wire end at the left edge, x = 0, y = 4.945 um |
| d0 … d3 | out | met1 | the ROM's output wires at the right edge, x = 90.95 um; d0 at y = 45.355 um, d1 at 35.115 um, d2 at 24.875 um, d3 at 14.635 um |
| vdd | supply | met3 | the straps at each row's vdd rail, rows 2 to 14 |
| vss | supply | met3 | the straps at each row's vss rail, rows 2 to 14 |

The nets between the blocks are labelled in the top cell on met1, so that a bench can probe them on the extracted netlist under a layout fault: ck at the seam of the bank and the gain stage (x = 42.39 um), tk at the seam of the gain stage and the latch (x = 45.785 um), lk at the seam of the latch and the '01' generator (x = 55.58 um) and wk at the seam of the '01' generator and the ROM (x = 63.955 um), each at the height of row k, 56.145 + 10.24 (k − 1) um. Each label sits on a small met1 pad of the top cell over the two stubs.

The netlister writes `build/spice/tiq_flash4.spice` as the five subcircuit calls, `Xbank`, `Xgain`, `Xlatch`, `Xonehot` and `Xrom`, on the nets c1 … c15, t1 … t15, l1 … l15 and w1 … w15, with ports `vin clk d0 d1 d2 d3 vdd vss`. LVS takes the blocks' subcircuits from their own files.

## Sign-off figures

From `.ci/run` on a clean clone at b13050c, on four cores. DRC, LVS and extraction pass on tiq_flash4 as on the other 20 cells. LVS matches 1,158 devices and the 8 ports. The extraction is capacitive only (`parasitics = "c"`) and gives 1,878 fF of wiring capacitance on the top cell. The stretch row core_area reads 18,632.45 um² from the bounding box of tiq_flash4, against at most 20,000 um². The run ended SIGNOFF PASS tiq_flash4, with every row met at every corner it runs at. The faults check caught 8 of 8 faults, and 2 more are left to a release run.

## First codes through the whole converter

`benches/codes_top.sp` holds vin at one DC level in each of the 16 code bins for three clock periods at 100 MHz, on the extracted tiq_flash4 with a minimum inverter on each output as the user's register. Each count is held at the middle of its bin between two of the transition levels that the deck holds, and counts 0 and 15 half an LSB outside T1 and T15. The deck reads d at the rising clk edge that ends the third period and counts a bit between 0.2 and 0.8 of the supply as undecided. No row uses it.

The deck holds the thresholds bench's levels at tt_1v80_27 from `.ci/run` on a clean clone at b13050c (T1 = 0.63705 V, T15 = 0.81155 V, an LSB of 12.464 mV). From `signoff sim signoff/tiq_flash4.toml codes_top --corner tt_1v80_27 --samples 0 -j 1` on the sources of b13050c with those levels in the deck, in 159 s on one core of the CI run's host with the extraction:

| count | vin (V) | code read | d3 d2 d1 d0 |
|---|---|---|---|
| 0 | 0.6308 | 0 | 0000 |
| 1 | 0.6430 | 1 | 0001 |
| 2 | 0.6556 | 3 | 0011 |
| 3 | 0.6685 | 2 | 0010 |
| 4 | 0.6814 | 6 | 0110 |
| 5 | 0.6940 | 7 | 0111 |
| 6 | 0.7059 | 5 | 0101 |
| 7 | 0.7182 | 4 | 0100 |
| 8 | 0.7304 | 12 | 1100 |
| 9 | 0.7430 | 13 | 1101 |
| 10 | 0.7554 | 15 | 1111 |
| 11 | 0.7677 | 14 | 1110 |
| 12 | 0.7801 | 10 | 1010 |
| 13 | 0.7924 | 11 | 1011 |
| 14 | 0.8052 | 9 | 1001 |
| 15 | 0.8178 | 8 | 1000 |

Every count gives the word of the TIQ document's Table 2, so the run prints code_errors = 0 and undecided_bits = 0. The run holds each level for 30 ns and gives no linearity figure. The ramp bench measures the transitions of the whole converter.

## Static transfer on the slow ramp

`benches/ramp.sp` measures the static transfer of the extracted tiq_flash4, clocked at 100 MHz, with a minimum inverter on each output as the user's register. d is read at the rising clk edge, and the sample taken at one rising edge is the code read at the next. vin crosses a short window at 1/32 LSB a period wherever a pre-pass puts a rising or a falling transition, and moves fast between windows.

1. A coarse pre-pass holds clk low and moves vin from 0.50 V to 1.10 V in 1.2 us and back. The mean of the inputs at which tk rises and falls gives each level to within about 5 mV, which is enough to place the next pass.
2. A fine pre-pass, again with clk low, runs the same triangle from half an LSB and 6 mV below the lowest coarse level to as far above the highest, at the ramp's own slope of 1/32 LSB a period, with a time step of at most 5 ns. The coarse levels lie within 3.9 mV of the fine ones at every corner. Where tk rises through half the supply is where the lag puts the rising transition on the clocked ramp, and where it falls is the falling transition. Each crossing is placed within 1/64 LSB.
3. The plan script `python -m addunit.checks.ramp_plan`, which the deck calls, reads the fine pre-pass. The lag of comparator k is the difference of its rising and falling crossings over the sum of the two slopes, and the predicted transition is the level moved by that lag at the ramp's slope, plus half a step, where the first sample past it lies on average. Each direction's window holds the pre-pass's error, one step (0.031 LSB), and one more step on either side of the predicted transition, so it is four steps wide with five samples. The predicted crossing lies halfway between two samples, and the sample past it is the middle one of the window. A crossing of tk interpolated between time points at most 5 ns apart is off by half a step at most. Windows of one direction merge where they overlap or where the run-up of the second would reach back into the first. The windows do not widen with the lag at the cold corners, because the fine pre-pass at the ramp's own slope measures the shift that the lag gives instead of bounding it.
4. One clocked transient passes the rising windows in rising order and then the falling windows in falling order. Before each window vin moves in 1 ns, 6 ns after the last sample of the window before, and then runs up at the ramp's slope for three times the corner's largest lag, at least 3 ns. clk is held low from the last sample of a window to the first of the next, so the run-ups cost no clocked cycles. The output register holds d over the gap, and the first edge of a window reads the code of the last sample before it. One more pulse after the last window reads the last sample. At every corner of the CI run below, no two windows merged, so the ramp has 30 windows of five samples, 151 clocked periods with the last pulse, and run-ups of 9 ns (ff_1v89_85) to 139 ns (ss_1v71_m40).

clk is the sum of 30 pulse trains in series, one for each window, each with its own start and number of pulses, because one PWL source takes at most 499 points in an `alter` and a free-running clock gated off would still set a time-step breakpoint at every edge. The plan script writes the trains and the PWL of vin as ASCII raw files, which the deck loads. A pre-pass record in which a tk does not rise or does not fall back, a coarse LSB that is not positive, or a plan that needs more points or trains than the deck holds, stops the plan script with an error in the run's log, and the load that follows fails the run.

The post script `python -m addunit.checks.ramp` splits the samples into windows by the times in the plan's window table, and checks that each window has the number of samples and the first sampling edge that the plan gives. On each direction the transition of count k is the input at the sampling edge of the first sample of that direction whose count is k or more on the way up, or less than k on the way down. A window can pass no transition, where a faulty thermometer holds the count, or several at one sample, where a count is missing. Every transition must be passed after the first sample of a window of its direction: a window whose first sample already shows a transition not yet passed, or a direction that ends with a transition not passed, fails the run with the transition and the window named. T(k) is the mean of the two directions' transitions, and the hysteresis is their largest difference. Every sample counts for missing codes, and every pair of neighbouring samples of the rising windows, across the moves too, for monotonicity. The LSB, DNL and INL follow the Benches section of the architecture, from T1 and T15. The script prints, for the rising and the falling windows apart, the smallest distance of a transition from the lower and from the upper end of its window, and the least of the four as window_margin_lsb. The own row ramp_window_margin asks for at least 0.05 LSB at every corner. A d bit between 0.2 and 0.8 of the supply at a capture edge, a window with the wrong samples, windows that are not every rising one and then every falling one, and a missing or garbled file also fail the run.

The architecture plans a DC pre-pass with clk low. On the whole converter a DC operating point from scratch, which the kit's mode asks at every step, needs gmin or source stepping at nearly every step because the latch and the ROM hold state. Five DC steps of vin over 0.66 V to 0.70 V at ss_1v71_m40 took 23,527 Newton iterations and 76 s with clk low, and 7,206 iterations with clk high (`ngspice -b` of a deck of the whole converter on the netlists that the sign-off extracts at 571b340, with that sweep and `rusage everything`). That measurement bears on the method, not on the comparators, and has not been repeated for this design. The triangles solve one operating point each and then follow the input.

### Where the transitions lie

The plan is only as good as its prediction. In the CI run below, at every corner, every transition is read at the middle sample of its window, two steps from either end, and every margin is 0.062 LSB. The input at which tk itself crosses half the supply on each window has not been measured for this design. That needs a copy of the ramp deck that also saves t1 to t15 on the clocked transient, one more ramp run at each of the nine corners.

The run-up is three lags long because with one lag a comparator had not caught up with its input after the move, and its crossing came up to a step late at ss_1v71_m40 (review finding R14, found on the comparators of cd3578e).

By hand at tt_1v80_27, from the CI run's window table and samples: the rising window of T7 spans 0.7116574 V to 0.7132145 V in five samples 0.3895 mV apart, and count 7 is first read at the third, 0.7124360 V. That is 0.7786 mV, 0.0625 LSB of 12.4573 mV, above the lower end and 0.7785 mV below the upper end. The falling window spans 0.7109795 V to 0.7125366 V, and count 6 is first read at its third sample, 0.7117580 V, again 0.0625 LSB from either end. T7 = (0.7124360 + 0.7117580) / 2 = 0.7120970 V, as printed.

### Figures

From the ramp runs of `.ci/run` on a clean clone at b13050c, on four cores. The last columns give the largest difference of a level T1 to T15 from the thresholds bench's DC level in the same run, in the thresholds bench's LSB, the largest lag that the fine pre-pass finds, and the smallest window margin.

| corner | T1 (V) | T15 (V) | LSB (mV) | missing codes | non-monotonic steps | largest abs DNL (LSB) | largest abs INL (LSB) | hysteresis (LSB) | levels against the thresholds bench (LSB) | lag (ns) | margin (LSB) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_1v80_27 | 0.63711 | 0.81151 | 12.46 | 0 | 0 | 0.081 | 0.086 | 0.074 | 0.007 | 6.8 | 0.062 |
| tt_1v71_m40 | 0.60627 | 0.70651 | 7.16 | 0 | 0 | 0.140 | 0.266 | 0.200 | 0.007 | 27.0 | 0.062 |
| tt_1v89_85 | 0.65410 | 0.92674 | 19.47 | 0 | 0 | 0.145 | 0.263 | 0.058 | 0.006 | 4.2 | 0.062 |
| ss_1v71_m40 | 0.61085 | 0.70799 | 6.94 | 0 | 0 | 0.117 | 0.235 | 0.320 | 0.008 | 46.3 | 0.062 |
| ss_1v71_85 | 0.61793 | 0.81072 | 13.77 | 0 | 0 | 0.083 | 0.104 | 0.087 | 0.008 | 8.8 | 0.062 |
| ff_1v71_85 | 0.60023 | 0.81617 | 15.42 | 0 | 0 | 0.083 | 0.106 | 0.060 | 0.007 | 4.7 | 0.062 |
| ff_1v89_85 | 0.64351 | 0.93178 | 20.59 | 0 | 0 | 0.165 | 0.307 | 0.050 | 0.007 | 3.0 | 0.062 |
| sf_1v71_m40 | 0.56311 | 0.66140 | 7.02 | 0 | 0 | 0.121 | 0.236 | 0.234 | 0.009 | 32.5 | 0.062 |
| fs_1v89_85 | 0.69376 | 0.97581 | 20.15 | 0 | 0 | 0.171 | 0.303 | 0.055 | 0.006 | 3.9 | 0.062 |

The rows missing_codes, monotonic, dnl and inl are met at every corner, and so is the stretch row inl_stretch, with 0.307 LSB at ff_1v89_85. At the two ss corners, ss_1v71_m40 and ss_1v71_85, the largest |DNL| is 0.117 LSB and 0.083 LSB. The hysteresis is largest where the lag is, 0.320 LSB at ss_1v71_m40. The ramp's levels lie within 0.009 LSB of the thresholds bench's DC levels at every corner (T14 at sf_1v71_m40: 0.6542845 V against 0.6543500 V), and within 0.007 LSB at tt_1v80_27, where the architecture asks for 0.1 LSB.

`benches/ramp_full.sp` is the ramp bench with 2 LSB of error either side of each transition, so that the windows of each direction merge into one over the whole range, 580 samples up and 579 down at tt_1v80_27. `make ramp-full` runs it through signoff. Its command, `signoff sim signoff/tiq_flash4.toml ramp_full --corner tt_1v80_27 --samples 0 -j 1`, on the sources of b13050c and on one core of the CI run's host with no other run on it, took 3,157 s (3,154 CPU s). Its levels differ from those of the CI run's windowed ramp by 0.016 LSB at most (T11: 0.7612765 V over the whole range against 0.7610745 V windowed), about half a step. It prints a largest |DNL| and |INL| of 0.094 LSB and a hysteresis of 0.068 LSB, against 0.081, 0.086 and 0.074 LSB windowed, with no missing code and no non-monotonic step.

The tests of the plan script (`tests/test_ramp_plan.py`) read levels and lags back from a triangle they write, fail a pre-pass record in which a tk never rises, never falls back or is missing, take the shift from unequal rising and falling crossings in both orders, and check the window's width and grid, the run-up of three times the larger of two unequal lags in both orders, windows that merge where they overlap or where a run-up would reach back, and a schedule that samples each window on its grid and leaves at least a period between edges. The tests of the post script (`tests/test_ramp.py`) run it on records of an ideal converter written through the plan: with and without lag, unequal DNL, INL and hysteresis in both orders, a missing code, a thermometer bubble, drops on the rising ramp, across a move and on the falling ramp, a transition half a step inside and outside each end of a rising and of a falling window, the last transition past its window, d levels 1 mV inside and outside the undecided band, and missing, garbled, short, disordered and inconsistent files.

The fault entry `k7_pfet_halved_ramp` applies the k7_pfet_halved patch, which puts the level of comparator 7 between T4 and T5, and must fail spec:dnl. A fault runs its row's simulations one after another, so this entry repeats the ramp at the nine corners in turn and is left to a release run, with `patience = 2` for the time-out. The entry on spec:thresholds_dnl catches the same patch in every run (`doc/front_end.md`), and in the CI run at b13050c it read 2.8311 LSB at ss_1v71_m40. No release run was made for this design. The ramp bench was run on a copy of the sources of b13050c with the patch applied and its views built by `make views`, with `signoff sim signoff/tiq_flash4.toml ramp --samples 0 -j 3` at the nine corners, three runs at once on three cores, in 1,215 s. At tt_1v80_27 code 6 never appears: the ramp puts T6 and T7 at the same level, 0.69977 V, so missing_codes is 1 and the largest |DNL| 1 LSB, against 0.5. Eight corners read one missing code and a largest |DNL| of 1.000 to 1.009 LSB, so the row dnl fails there as the entry asks. At sf_1v71_m40 the post script refuses the run's record, since two of its time points print alike at the deck's ten digits (2.393160000e-06 s, a step below 1 fs at a clk edge), so the row is not measured there. The clean design's record at that corner has no such step, but nothing in the deck prevents one (`signoff/pending`, addunit:miss:ramp_record_digits).

## Clocked ramp at 100 MS/s

The clocked bench runs the extracted tiq_flash4 at 100 MHz on a rising and a falling ramp from T1 − 1 LSB to T15 + 1 LSB, 16 LSB in 64 periods, so four samples an LSB, with a minimum inverter on each output as the user's register. Each ramp runs at ten start phases 1 ns apart, and the twenty ramps run side by side where there are cores for them. The row clocked_ramp asks that no sample reads a code that is not the static code of some input seen in the clock period that ends at its sampling edge, at ss_1v71_85.

- The command `python -m addunit.checks.clocked_run` is a command bench of signoff, which gives it the extracted tiq_flash4, tiq_bank and gain_stage. It first runs `benches/thresholds.sp` on the bank and the gain stage, in its own folder, and reads T1 to T15 with the thresholds bench's own reader, within the 0.1 mV step of its last sweep: 0.007 LSB at ss_1v71_85, the corner of the row, and 0.014 LSB at ss_1v71_m40, whose LSB of 6.94 mV is the smallest. Then it writes `benches/clocked.sp` into twenty folders with the levels and start time of each ramp, and runs them as one-thread ngspice runs, one fewer at once than the cores it may use. signoff gives every core a run of its own and counts the command as one, so the deck that it runs beside the ramps keeps a core.
- The ramp of phase j starts at 4.95 + j ns. At phase 0 the input crosses its first level 40 ns later, 0.1 ns before the sampling edge at 45.05 ns, and its last level 560 ns after that, again 0.1 ns before an edge. So the phases put every crossing of T1 and T15 between 0.1 ns before an edge and 8.9 ns after one, in steps of 1 ns. The run ends at 656 ns, just past the capture of the sample taken at 645.05 ns, which gives 65 samples a ramp and 1,300 in all.
- The post script `python -m addunit.checks.clocked` reads each sample's code at the next rising edge, as the user's register would. It finds the least and greatest input of the period from the record of vin, and the static codes over that span from the DC levels by the back end's own rule: tk high from T(k) up, word line k high where tk is and t(k+1) is not, and d the OR of the selected words. A level list that is not rising, as under the k7 fault, is judged by the same rule. A sample whose code is none of these, or with a d bit between 0.2 and 0.8 of the supply at its capture, is an error, and code_errors sums them over the twenty ramps.
- The delay of a crossing is the time from the input's crossing of T(k) to the first sampling edge whose code is that of an input past T(k). The shortest delay over the ten phases places the front end's lag plus the latch's set-up time to within the 1 ns step of the phases, and the script prints the slowest such crossing of each direction with its level, and the slowest of the two. A crossing that no phase shows is counted in unshown_crossings. The script writes every error and every delay to the run folder.
- A failed ramp fails the command, and a missing or garbled record, a level that the DC sweep or a ramp does not cross, and phases that do not put T1 and T15 within 0.5 ns before an edge fail the post script.

The tests of the post script and the command (`tests/test_clocked.py`) run them on records of an ideal converter with lag: no error with 5 ns of lag, the old code in a period that holds the crossing, the code of an input 0.1 ns before the period with a lag of 10.2 ns against 9.8 ns, an undecided bit, errors in three samples of two ramps counted once each, a lag of 10.5 ns on T1 caught only at phase 0 in both directions (two errors by hand), a bubble of comparator 7 below comparator 5 judged by the back end's rule, the slowest of two unequal lags in both orders, a crossing that is never shown, and a missing ramp, missing levels, a garbled line, a ramp that stops short of T13, a DC level that does not cross, phases off by 0.3 ns, a missing folder, the plan's phases, the deck's assembly, a missing environment and a failed ramp.

### Budget at ss_1v71_85

| part | ns | from |
|---|---|---|
| largest lag of the front end, t1 falling | 6.690 | `benches/frontend_lag.sp` |
| set-up time of the latch, latch 15 falling | 0.004 | `benches/latch_timing.sp` |
| sum | 6.694 | |
| left of the 10 ns period | 3.306 | |
| slowest crossing on the clocked ramps, T1 rising and falling | 7.100 | `benches/clocked.sp` |

The lag is from `signoff sim signoff/tiq_flash4.toml frontend_lag -j 2` on the sources of 4e5a041, whose cells other than gray_rom are those of b13050c, and the set-up time and the clocked bench's figure are from `.ci/run` on a clean clone at b13050c. The front end and the latch leave 3.3 ns of the period. The clocked bench's slowest crossing lies 0.406 ns above their sum, within the 1 ns asked of this second simulation, and within the 1 ns step of its phases.

Level by level, the shortest delay over the phases lies 0.13 ns to 1.30 ns above the lag of that comparator and edge plus the set-up time. It lies more than 1 ns above for seven of the 30, T9 and T14 rising and T3, T4, T6, T12 and T14 falling, the largest at T14 falling (6.143 ns against 4.836 ns + 0.004 ns). The phases alone cannot put a delay more than 1 ns above the true one, so on these seven the clocked bench reads up to 0.30 ns more than the lag and set-up time add to. Two things can give that much. The clocked bench takes each T(k) within the 0.1 mV step of the thresholds bench, which the ramp passes in 0.29 ns at 13.77 mV in 40 ns, and each crossing on the clocked ramp also passes the latch, the ROM and the register, which frontend_lag leaves out. Neither has been measured apart.

### Figures

From `.ci/run` on a clean clone at b13050c for ss_1v71_85, three ramps at once on four cores, and from `taskset -c 5 signoff sim signoff/tiq_flash4.toml clocked --corner tt_1v80_27 --samples 0 -j 1` on the sources of b13050c for tt_1v80_27, one ramp at a time. ss_1v71_85 is the row's corner, and tt_1v80_27 is a figure only. The delays are the shortest over the phases, with the level, and the CPU times are those of the levels run and of the twenty ramps.

| corner | LSB (mV) | code errors | slowest rising crossing (ns) | slowest falling crossing (ns) | crossings not shown | levels (CPU s) | ramps (CPU s) |
|---|---|---|---|---|---|---|---|
| tt_1v80_27 | 12.46 | 0 | 6.10 (T1) | 6.10 (T1) | 0 | 18.3 | 2,681 |
| ss_1v71_85 | 13.77 | 0 | 7.10 (T1) | 7.10 (T1) | 0 | 10.3 | 2,323 |

The row clocked_ramp is met at ss_1v71_85, with no error in 1,300 samples. At the phase that crosses a level 0.1 ns before an edge, the sample 10.1 ns after the crossing must show it, so the slowest crossing there, 7.10 ns, leaves at least 3.0 ns. At tt_1v80_27 no sample is in error either, and the slowest crossing, 6.10 ns, lies 0.62 ns above the largest lag of frontend_lag there (5.48 ns, t1 falling, on the sources of 4e5a041) plus the set-up time of the CI run (0.004 ns). The clocked bench has not been run at the other seven corners for this design, since it takes about 45 minutes a corner on one core of the CI run's host. At the three cold corners the front end alone lags by more than a period (`doc/thermo_latch.md`, frontend_lag on the sources of 4e5a041: 21.93 ns at tt_1v71_m40, 25.52 ns at sf_1v71_m40 and 33.53 ns at ss_1v71_m40), so samples there would read codes from before their period. The specification asks for the clocked ramp at ss_1v71_85 only.

The planted fault `clocked_slow_end` (`tests/faults/clocked_slow_end.patch`) gives comparator 1, (12, 2), a minimum second stage of 15 units in place of one, in the layout and the netlist alike, so LVS still matches. Their gates load the first stage's output, so its lag grows while its DC threshold stays within the same 0.1 mV step of the thresholds bench. The entry has fails = "spec:clocked_ramp" and is left to a release run, since it repeats the clocked bench. No release run was made for this design. On a copy of the sources of b13050c with the patch applied and its views built by `make views`, at ss_1v71_85, `signoff sim signoff/tiq_flash4.toml frontend_lag thresholds --corner ss_1v71_85 --samples 0 -j 1` gives t1 a lag of 11.16 ns rising and 11.83 ns falling, against 6.44 ns and 6.69 ns without the patch (frontend_lag on the sources of 4e5a041, whose front end is that of b13050c), and T1 at 0.61795 V, as in the CI run. `signoff sim signoff/tiq_flash4.toml clocked --corner ss_1v71_85 --samples 0 -j 1` on the same copy, on one core, reads 4 code errors, at phases 0 and 9 of the rising and of the falling ramp, with a slowest crossing of 12.1 ns, so the row clocked_ramp fails as the entry asks. That run took 2,550 s, with the twenty ramps one at a time (2,500 CPU s).

The clocked deck sets `reltol=2e-3` in place of the default of 1e-3. That setting was checked against the default on the extracted netlists of 078cbe0, and the check has not been repeated for this design.

## Supply current

`benches/supply.sp` finds T1 and T15 on a rising ramp with clk held low, from 0.50 V to 1.10 V in 6 us, then clocks the extracted tiq_flash4 at 100 MHz with vin held at T1 − 2 LSB for two periods and driven over one input period of 48 clock periods, 24 up to T15 + 2 LSB and 24 back. The post script `python -m addunit.checks.supply` takes the mean of the current drawn from vdd over that input period by the trapezoid rule, and refuses a span that is not a whole number of input periods, a record that does not hold it, and a missing or garbled file. It prints idd_mean_ma for the locked row supply_current (at most 2 mA), which runs at the three tt corners.

From `.ci/run` on a clean clone at b13050c, on four cores:

| corner | idd_mean_ma | run, deck to post script (s) |
|---|---|---|
| tt_1v80_27 | 0.642 | 238 |
| tt_1v71_m40 | 0.195 | 237 |
| tt_1v89_85 | 1.436 | 206 |

The row is met at every tt corner, with the most current at 1.89 V and 85 °C. The run times are those of four runs at once on the CI run's host (Run cost).

The current at tt_1v89_85 by block, against the 2 mA row:

| part | mA | from |
|---|---|---|
| bank and gain stage, DC mean over T1 − 2 LSB to T15 + 2 LSB | 1.288 | `benches/frontend_current.sp` |
| thermo_latch at 100 MHz | 0.047 | `benches/latch_current.sp` |
| onehot_gen at 100 MHz | 0.004 | `benches/latch_current.sp` |
| gray_rom with its output register at 100 MHz | 0.104 | `benches/latch_current.sp` |
| sum | 1.443 | |
| whole converter, supply bench | 1.436 | `benches/supply.sp` |

`benches/frontend_current.sp` sweeps vin from 0.50 V to 1.10 V in 1 mV steps on the extracted bank and gain stage and takes the mean of the current from vdd between T1 − 2 LSB and T15 + 2 LSB, which a triangle over that range weighs evenly. `benches/latch_current.sp` steps the thermometer through every count at 100 MHz on the three back-end cells, each on its own supply. Each ran on one core of the CI run's host. `signoff sim signoff/tiq_flash4.toml frontend_current --corner tt_1v89_85 --samples 0` on the sources of 4e5a041, whose cells other than gray_rom are those of b13050c, took 39 s, and `signoff sim signoff/tiq_flash4.toml latch_current --corner tt_1v89_85 -j 1` on the sources of b13050c took 179 s. The supply bench's figure is that of the CI run above. The sum lies 0.5% above it, well within the 20% asked. The front end's DC current is 89% of the total, so the converter's power follows the comparators' crowbar current, which rises with the supply.

## Views

`make views` writes three views of the converter beside its GDS and SPICE, each from the same port table in `addunit/netlist.py`, so that they share the subcircuit's port order (`vin clk d0 d1 d2 d3 vdd vss`). The README says how a user instantiates each.

- The LEF abstract (`build/lef/tiq_flash4.lef`, `addunit/lef.py`) is read from the GDS. Each port's PIN is the merged metal under its labels in the top cell, cut into rectangles, and the rest of the drawn metal is OBS, rectangle by rectangle. To give the abstract the usual origin, the top cell's contents are moved by 51.325 um in y so that its lower-left corner lies at (0, 0), and every met3 supply strap carries a label of its net, so that vdd and vss are PINs on all 13 of their straps. The writer refuses a port with no label on metal, a label with no metal under it, two ports on one piece of metal, a cell away from the origin and a slanted edge.
- The xschem symbol (`build/xschem/tiq_flash4.sym`, `addunit/symbol.py`) has its pins in the port order, each numbered, and netlists as a subcircuit call only.
- The behavioural model (`build/verilog/tiq_flash4.v`, `addunit/model.py`) samples the real input at the rising edge of clk and gives the Gray code t_cq after the following falling edge. The model has no front-end lag. The converter converts vin as it was up to one front-end lag before the rising edge (`doc/thermo_latch.md`, Front-end lag and the clocked budget). Its default levels and t_cq are the ramp and codes benches' figures at tt_1v80_27, kept in `designs/tiq_flash4.model.csv` with the run that made them, since the views are built before signoff.

| view | tried in | result |
|---|---|---|
| LEF | signoff's lef check, in `.ci/run` on a clean clone at b13050c (four cores) | PASS: size 91.11 um by 204.505 um, 8 pins, no metal outside a PIN or OBS. 4,207 lines: OBS of 2,798 li1, 1,233 met1 and 69 met2 rectangles |
| LEF | OpenROAD 26Q2, `read_lef` of the kit's `sky130_fd_sc_hd__nom.tlef` and then `build/lef/tiq_flash4.lef` built from the sources of b13050c, the same file as that of the CI run | one BLOCK master of 91,110 by 204,505 database units with its origin at (0, 0), its 8 terminals with their directions and uses (vin and clk INPUT SIGNAL, d0 to d3 OUTPUT SIGNAL, vdd INOUT POWER, vss INOUT GROUND), 4,100 obstructions, no warning |
| LEF | the planted fault lef_pin_off_metal, in the same CI run | caught: the first PORT rectangle of d0 moved 2 um up leaves one piece of met1 at (87.865, 45.355) under no PIN or OBS, which fails the lef check |
| symbol | xschem 3.4.7 in batch mode with the kit's xschemrc, in `tests/test_symbol.py` | the instance netlists as `x1 ain ck q0 q1 q2 q3 avdd avss tiq_flash4`, and a symbol written for a reordered port list netlists in that order |
| model | Icarus Verilog 13, in `tests/test_model.py` | every count gives its word of the TIQ document's Table 2 and, decoded, the QV document's encoder equations; 1 µV below T(k) gives count k − 1 and 1 µV above gives k; d changes only t_cq after a falling edge |
| model | `make model-check`, on the ramp bench of the CI run at tt_1v80_27 | 150 samples, of which 10 differ from the extracted converter by one count, all within 0.00552 LSB of a transition (1/32 LSB allowed) |

The ten samples lie at T1, T2, T3, T14 and T15 on both ramps, where the converter's rising or falling level stands a fraction of a step from the mean of the two, which the model takes as its single level. The model's levels and t_cq come from `signoff sim signoff/tiq_flash4.toml ramp codes --corner tt_1v80_27 --samples 0 -j 2` on the sources of b09a3d0, as `designs/tiq_flash4.model.csv` records, and equal the ramp and codes benches' figures at tt_1v80_27 in the CI run (T1 = 0.6371050 V to T15 = 0.8115070 V, t_cq = 0.5571 ns).

The views cost CI little. On one core of the CI run's host, shared with a clocked ramp, `python -m addunit.lef`, `addunit.symbol` and `addunit.model write`, the commands of `make lef symbol model`, took 1.0 CPU s from the built GDS, and the 87 tests of the LEF, symbol, model and netlist 2.7 CPU s, on the sources of b13050c.

## Run cost

The specification asks CI to end within 60 minutes on a machine that may have two cores, so one signoff run has a budget for each bench (architecture, section Budgets). A bench's time is the sum over its run folders of the time from the run's deck to its post script's output.

The figures below are from `.ci/run` on a clean clone at b13050c, restricted to four cores (`taskset -c 0-3`) with an empty HOME, with up to four runs at once while other simulations used the host's other cores. This host is slower than the one the budgets were set on (architecture, Budgets, Hosts differ): one `ngspice -b` run of the ramp deck at sf_1v71_m40 of 8552dab, alone on one of its cores, took 468 CPU s against 206 CPU s there, so its run times are about 2.3 times those of that host. The same deck on the sources of 2687178 took 478 CPU s alone here. Four runs at once on four cores lengthen each run further, so these sums cannot be held against the budgets, which are for the two-core CI on that host.

| bench | runs in one signoff run | summed in the four-core CI (s) | budget |
|---|---|---|---|
| ramp | 9 corners | 5,009, at most 650 a corner | 2,400 (40 minutes) |
| clocked | ss_1v71_85, the levels run and then 20 ramps three at once | 1,198 for the command: 10 to the end of the levels run (10.3 CPU s) and 1,187 from the first ramp's deck to the last record (2,323.2 CPU s) | 1,260 (21 minutes) for the ramps |
| latch_timing, with the word-line runs | 9 corners | 1,212, at most 166 a corner | 900 (15 minutes) |
| thresholds | 9 corners and 30 samples at each tt corner | 3,101, 31.3 a run | 10 a run |
| supply | 3 tt corners | 682, at most 238 a corner | 90 a corner |
| codes | 9 corners | 230, at most 34 a corner | 20 a corner |

That CI run took 3,303 s, with the signoff run at 3,124 s and 197.4 CPU minutes (spec 2,921 s, faults 202 s, 8 of 8 faults caught and 2 left to a release run). It ended SIGNOFF PASS tiq_flash4, and `make model-check` passed after it (Views).

The project's own CI on b09a3d0, whose sources differ from those of b13050c only in the model's levels, took 1,827 s in all, with the signoff run at 1,707 s wall and 190.5 CPU minutes, so it ran several simulations at once and is not a two-core run. It failed only at `make model-check`, because the model's levels in `designs/tiq_flash4.model.csv` were not yet those of this design.

The two-core run of this design is `.ci/run` on a clean clone at 521ccdd, restricted to two cores (`taskset -c 0,1`) with an empty HOME, on this host, with nothing else running. It ended SIGNOFF PASS, with `make model-check` passing after it, and took 5,066 s, with the signoff run at 4,890 s wall and 160.6 CPU minutes (spec 4,627 s, faults 262 s), so on this host two cores miss the 60 minutes. Summed over its run folders, the ramp took 3,516 s (at most 452 s a corner), latch_timing 1,153 s, the 99 thresholds runs 1,835 s (18.5 s a run), supply at most 145 s and codes at most 28 s a corner, and the clocked bench's twenty ramps 1,972 CPU s. Divided by the ramp deck's ratio of 2.3, each comes within its budget: the ramp 1,529 s of 2,400 s, latch_timing 501 s of 900 s, the clocked ramps 857 CPU s of 1,260 s, thresholds 8.0 s of 10 s a run, supply 63 s of 90 s and codes 12 s of 20 s a corner, and the signoff run's 160.6 CPU minutes become about 70 of the 100 allowed. That ratio is of one deck run alone, so these quotients are estimates, not timings. No two-core run on the budget's host was made for this design.

## Not done yet

- A transition that lies more than a step from where the fine pre-pass puts it keeps only one step of margin and fails the row ramp_window_margin, and one that lies outside its window stops the ramp bench with an error in place of a DNL. A comparator whose lag at the ramp's slope differs from its lag on the pre-pass, or a run-up too short for a lag far above the others, would do this.
- At ss_1v71_85 the shortest clocked delays of seven levels lie more than 1 ns, by up to 0.30 ns, above the front end's lag plus the set-up time (Budget at ss_1v71_85). How much of that comes from the levels' 0.1 mV step and how much from the latch, the ROM and the register has not been measured.
- The clocked bench has not been run at seven of the nine corners for this design (Clocked ramp at 100 MS/s, Figures), and the release-only faults k7_pfet_halved_ramp and clocked_slow_end have not been run by `signoff run --release` (Static transfer on the slow ramp; Clocked ramp at 100 MS/s).
- The clocked bench samples the phase of the ramp against clk in steps of 1 ns. At phase 0 T1 and T15 are crossed 0.1 ns before an edge, so a lag of T1 or T15 plus set-up between 10.0 ns and 10.1 ns gives no error, and the other levels fall wherever their DNL puts them, so for them a lag up to about 1 ns past the 10 ns gives none either. A finer step or more phases would cost a ramp each.
- The drop along the supply straps has not been estimated or simulated. The extraction is capacitive only (`parasitics = "c"`), so no bench sees it yet.
