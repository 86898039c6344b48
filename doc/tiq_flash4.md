# Converter tiq_flash4

tiq_flash4 is the whole converter: the comparator bank, the gain stage, the thermometer latch, the '01' generator and the Gray ROM, placed by reference in signal order. Each block abuts the one before it, so the bit-k ports of two neighbours meet in row k and the nets c, t, l and w are joined by the blocks' own met1 stubs. The top cell adds only the supply straps, the clock wire and the labels.

![tiq_flash4 layout](tiq_flash4.png)

The picture is drawn from `build/gds/tiq_flash4.gds` by `doc/layout_png.py` (`make picture`). It shows n-well, diffusion, tap, poly, li1, met1, met2 and met3, with the labels of every level.

## Floorplan

Every block takes its row heights from `addunit/floorplan.py`. Row k holds comparator k, and its slot gives three heights: the channel between the comparator's two rings, where every block puts its bit-k ports, and the vss and vdd rail centres. The slots rise at the bank's pitch of 8.24 um, and the floorplan refuses a design whose sizing table does not hold exactly 15 comparators. The latch and the ROM need rows below row 1 for their clock buffers and control, and take them from the same pitch (`slots_below`). No block imports another block to find its rows.

| block | x (um) | y (um) | area (um²) |
|---|---|---|---|
| tiq_bank | 0 to 31.61 | −0.125 to 123.18 | 3,897.7 |
| gain_stage | 31.61 to 35.005 | −0.125 to 123.18 | 418.6 |
| thermo_latch | 35.005 to 44.8 | −8.365 to 123.18 | 1,288.5 |
| onehot_gen | 44.8 to 53.175 | −0.125 to 123.18 | 1,032.7 |
| gray_rom | 53.175 to 80.03 | −41.325 to 123.18 | 4,417.8 |
| tiq_flash4 | 0 to 80.03 | −41.325 to 123.18 | 13,165.3 |

- The blocks were drawn to abut. The bank's right edge lies 0.5 um past its widest comparator, and the gain stage's n-well starts 0.77 um inside its left edge, so the two wells stand nwell.2a apart. The logic blocks keep half of nwell.2a on either side.
- vdd and vss cross the blocks on met3, 0.6 um wide, in rows 2 to 14: a vss strap at each row's vss rail and a vdd strap at its vdd rail. Rows 1 and 15 are left out because the '01' generator's straps stop short of them. Each met3 strap lands through via2 on the met2 supply straps of all five blocks (two via2 across the bank's 1 um straps, one on each of the others), 156 via2 in all. A row's vdd strap and the next row's vss strap stand 0.34 um apart (m3.2 asks 0.3 um).
- clk runs in met1 along the bottom, under the bank and the gain stage, at the height of the ROM's clk stub (y = −37.38 um), into the ROM's left edge. A riser 1 um left of the latch takes it up to the latch's clk stub (y = −4.42 um). Both blocks buffer clk themselves.
- The blocks use no met3, so the supply straps cross every met2 and met1 wire without a via except where they land on a strap.

The blocks cover 11,055 um², 84% of the outline. The rest is the space below the bank, the gain stage and the '01' generator, left by the ROM's clock and control rows, and the strip below the latch's clock buffer.

## Ports

| port | direction | layer | place |
|---|---|---|---|
| vin | in | met2 | the bank's vin trunk at x = 2.96 um, labelled at y = 0.17 um |
| clk | in | met1 | wire end at the left edge, x = 0, y = −37.38 um |
| d0 … d3 | out | met1 | the ROM's output wires at the right edge, x = 79.87 um; d0 at y = −4.97 um, d1 at −13.21 um, d2 at −21.45 um, d3 at −29.69 um |
| vdd | supply | met3 | the straps at each row's vdd rail, rows 2 to 14 |
| vss | supply | met3 | the straps at each row's vss rail, rows 2 to 14 |

The nets between the blocks are labelled in the top cell on met1, so that a bench can probe them on the extracted netlist under a layout fault: ck at the seam of the bank and the gain stage (x = 31.61 um), tk at the seam of the gain stage and the latch (x = 35.005 um), lk at the seam of the latch and the '01' generator (x = 44.8 um) and wk at the seam of the '01' generator and the ROM (x = 53.175 um), each at the height of row k, 3.82 + 8.24 (k − 1) um. Each label sits on a small met1 pad of the top cell over the two stubs.

The netlister writes `build/spice/tiq_flash4.spice` as the five subcircuit calls, `Xbank`, `Xgain`, `Xlatch`, `Xonehot` and `Xrom`, on the nets c1 … c15, t1 … t15, l1 … l15 and w1 … w15, with ports `vin clk d0 d1 d2 d3 vdd vss`. LVS takes the blocks' subcircuits from their own files.

## Sign-off figures

From `.ci/run` on a clean clone at 571b340, with an empty HOME, on eight cores. DRC, LVS and extraction pass on tiq_flash4 as on the other 20 cells. LVS matches 1,170 devices and the 8 ports. The extraction is capacitive only (`parasitics = "c"`) and gives 1,536 fF of wiring capacitance on the top cell. The stretch row core_area reads 13,165.34 um² from the bounding box of tiq_flash4, against at most 20,000 um². The run ended SIGNOFF OPEN, with the rows that wait for the ramp, clocked and supply benches on the pending list and 7 of 7 faults caught.

## First codes through the whole converter

`benches/codes_top.sp` holds vin at one DC level in each of the 16 code bins for three clock periods at 100 MHz, on the extracted tiq_flash4 with a minimum inverter on each output as the user's register. The levels are the middles of the bins between the thresholds bench's levels at tt_1v80_27, and half an LSB outside T1 and T15 for counts 0 and 15. The deck reads d at the rising clk edge that ends the third period and counts a bit between 0.2 and 0.8 of the supply as undecided. No row uses it.

From `signoff sim signoff/tiq_flash4.toml codes_top --corner tt_1v80_27` on the sources of 571b340, 97 s on one core:

| count | vin (V) | code read | d3 d2 d1 d0 |
|---|---|---|---|
| 0 | 0.6453 | 0 | 0000 |
| 1 | 0.6594 | 1 | 0001 |
| 2 | 0.6734 | 3 | 0011 |
| 3 | 0.6873 | 2 | 0010 |
| 4 | 0.7011 | 6 | 0110 |
| 5 | 0.7147 | 7 | 0111 |
| 6 | 0.7284 | 5 | 0101 |
| 7 | 0.7421 | 4 | 0100 |
| 8 | 0.7561 | 12 | 1100 |
| 9 | 0.7695 | 13 | 1101 |
| 10 | 0.7823 | 15 | 1111 |
| 11 | 0.7958 | 14 | 1110 |
| 12 | 0.8099 | 10 | 1010 |
| 13 | 0.8234 | 11 | 1011 |
| 14 | 0.8374 | 9 | 1001 |
| 15 | 0.8518 | 8 | 1000 |

Every count gives the word of the TIQ document's Table 2, so the deck prints code_errors = 0 and undecided_bits = 0. The run holds each level for 30 ns and gives no linearity figure. The ramp bench measures the transitions of the whole converter.

## Static transfer on the slow ramp

`benches/ramp.sp` measures the static transfer of the extracted tiq_flash4, clocked at 100 MHz, with a minimum inverter on each output as the user's register. d is read at the rising clk edge, and the sample taken at one rising edge is the code read at the next. It runs in two passes.

1. A pre-pass holds clk low and moves vin from 0.50 V to 1.10 V in 12 us and back. Each level is the mean of the inputs at which tk rises and falls through half the supply, which cancels the front end's lag to first order.
2. The levels are sorted, and a window of ±0.2 LSB is placed around each, with windows that overlap merged into one. One clocked transient then holds the first window's lower end for 1.5 periods, rises through each window and falls back at 1/32 LSB a period, moves to the next window's lower end in one period and settles there for one.

The post script `python -m addunit.checks.ramp` splits the samples into windows by time, and each window's samples at its turn into a rising and a falling pass. On each pass the transition of count k is the input at the sampling edge of the first sample, from the pass's lowest or highest point on, whose count is k or more on the way up, or less than k on the way down. A window can pass no transition, where a faulty thermometer holds the count, or several at one sample, where a count is missing, but each transition must be passed inside one window on both ramps. T(k) is the mean of the two, and the hysteresis is their largest difference. Every sample counts for missing codes, and every pair of neighbouring samples in a rising pass for monotonicity. The LSB, DNL and INL follow the Benches section of the architecture, from T1 and T15. A transition that lies outside its window, a d bit between 0.2 and 0.8 of the supply at a capture edge, a window with no samples, and a missing or garbled file all fail the run.

The architecture plans a DC pre-pass with clk low. On the whole converter a DC operating point from scratch, which the kit's mode asks at every step, needs gmin or source stepping at nearly every step because the latch and the ROM hold state. Five DC steps of vin over 0.66 V to 0.70 V at ss_1v71_m40 took 23,527 Newton iterations and 76 s with clk low, and 7,206 iterations with clk high (`ngspice -b` of a deck of the whole converter on the netlists that the sign-off extracts at 571b340, with that sweep and `rusage everything`). The slow triangle solves one operating point and then follows the input. A flat clk pulse still sets a time-step breakpoint at every edge, so the pre-pass holds clk low with a pulse that starts after the pass.

The windows must hold each direction's transition. The front end lags the input by up to about 22 ns at ss_1v71_m40, and the hysteresis there is 0.25 LSB, so each direction's transition lies about 0.13 LSB from the mean. At tt_1v80_27 and ss_1v71_m40 the pre-pass levels lie within 0.03 LSB of the thresholds bench's, and one sample is 1/32 LSB, so by this estimate ±0.2 LSB leaves about 0.04 LSB to spare at ss_1v71_m40 and more at the other corners. The runs below found 0.062 LSB.

From `.ci/run` on a clean clone at 7f58426, with an empty HOME, on eight cores. The signoff run ran the bench at the nine locked corners, and the rows missing_codes, monotonic, dnl and inl are met at every one. The stretch row inl_stretch (at most 0.5 LSB) is met too, with 0.332 LSB at tt_1v71_m40. The table is written from each corner's run folder (`build/signoff/tiq_flash4/spec/ramp/CORNER/post.log`), and the last column is the time from the run's deck to its post script's output, with nine single-thread runs on the eight cores (the eight of the signoff run and one `ramp_full` run).

| corner | T1 (V) | T15 (V) | LSB (mV) | missing codes | non-monotonic steps | largest abs DNL (LSB) | largest abs INL (LSB) | hysteresis (LSB) | windows | run (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_1v80_27 | 0.65200 | 0.84501 | 13.79 | 0 | 0 | 0.097 | 0.097 | 0.063 | 15 | 459 |
| tt_1v71_m40 | 0.62713 | 0.73792 | 7.91 | 0 | 0 | 0.149 | 0.332 | 0.156 | 15 | 512 |
| tt_1v89_85 | 0.66669 | 0.96059 | 20.99 | 0 | 0 | 0.112 | 0.260 | 0.063 | 15 | 466 |
| ss_1v71_m40 | 0.63397 | 0.73964 | 7.55 | 0 | 0 | 0.125 | 0.273 | 0.251 | 15 | 511 |
| ss_1v71_85 | 0.63552 | 0.84370 | 14.87 | 0 | 0 | 0.099 | 0.099 | 0.094 | 15 | 451 |
| ff_1v71_85 | 0.61182 | 0.84930 | 16.96 | 0 | 0 | 0.127 | 0.161 | 0.063 | 15 | 486 |
| ff_1v89_85 | 0.65276 | 0.96582 | 22.36 | 0 | 0 | 0.109 | 0.313 | 0.063 | 15 | 478 |
| sf_1v71_m40 | 0.57506 | 0.68253 | 7.68 | 0 | 0 | 0.138 | 0.289 | 0.188 | 15 | 544 |
| fs_1v89_85 | 0.71502 | 1.01988 | 21.78 | 0 | 0 | 0.117 | 0.301 | 0.063 | 15 | 403 |

Every transition lay inside its window. The smallest margin, from a transition to the end of its window that the ramp reaches after it, was 0.062 LSB at ss_1v71_m40 (T14 falling) and 0.063 LSB at sf_1v71_m40 (T2 rising), 0.093 LSB at tt_1v71_m40, and 0.156 LSB at the other six corners. The hysteresis is largest where the front end is slowest, 0.251 LSB at ss_1v71_m40.

The levels agree with the thresholds bench's DC levels of the front end (`signoff sim signoff/tiq_flash4.toml thresholds` on the sources of 571b340, whose cells are those of 7f58426):

| corner | largest difference of T(k) | at | LSB of the ramp against the thresholds bench (mV) |
|---|---|---|---|
| tt_1v80_27 | 0.014 LSB | T3: 0.6799561 V against 0.6801500 V | 13.786 against 13.771 |
| ss_1v71_m40 | 0.017 LSB | T7: 0.6811242 V against 0.6812500 V | 7.547 against 7.550 |

Both lie well inside 0.1 LSB. At the other seven corners the largest difference is 0.016 LSB or less, at ss_1v71_85.

`benches/ramp_full.sp` is the ramp bench with windows 4 LSB wide, which merge into one from T1 − 2 LSB to T15 + 2 LSB, crossed at the same slope up and down (577 periods a direction at tt_1v80_27). `make ramp-full` ran it at tt_1v80_27 on the sources of 7f58426 (1,086 s wall and 998 CPU seconds on one core, beside the eight-core CI run). Its levels differ from the windowed ramp's by 0.018 LSB at most (T9: 0.7630759 V windowed against 0.7633246 V), which is within one sample of 1/32 LSB. It prints a largest |DNL| and |INL| of 0.111 LSB and a hysteresis of 0.094 LSB, against 0.097 LSB, 0.097 LSB and 0.063 LSB windowed, with no missing code and no non-monotonic step.

The LSB, DNL and INL at tt_1v80_27 by hand from the printed levels of the CI run:

- T15 − T1 = 0.8450086 − 0.6519996 = 0.1930090 V, so the LSB is 13.786 mV. The bench prints 13.78636 mV.
- The widest step is T15 − T14 = 15.128 mV, so DNL(14) = 15.128 / 13.786 − 1 = +0.097 LSB. The narrowest is T10 − T9 = 12.628 mV, DNL(9) = −0.084 LSB. The bench prints a largest |DNL| of 0.09733 LSB.
- (T14 − T1) / LSB − 13 = 177.881 / 13.786 − 13 = −0.097 LSB, the largest |INL|. The bench prints 0.09733 LSB.

The post script's tests (`tests/test_ramp.py`) run it on records written by the test itself: an ideal converter with and without lag, a thermometer bubble that holds a count and then skips one, unequal DNL, INL and hysteresis in both orders, windows that fall before they rise, a missing code, an out-of-order sample on the rising ramp, which counts, and on the falling ramp, which does not, transitions half a sample inside and outside each end of a window, d levels 1 mV inside and outside the undecided band, and missing, garbled, empty and inconsistent files.

Each window takes 1.5 or 2 periods to reach and 26 periods of ramp, 421 periods in all with the last sample, at every corner. `signoff sim signoff/tiq_flash4.toml ramp --corner CORNER --samples 0` on the sources of 7f58426, each pinned to a core of its own beside a release run on six other cores, took 371 s from deck to post script at tt_1v80_27 and 411 s at ss_1v71_m40 (374 s and 414 s of user time with the extraction), within the 7 CPU minutes that the bench is allowed. The pre-pass is about 25 s of it. Under the eight-core CI run, with one more run on the machine, the nine corners took 403 s to 544 s each, and the whole signoff run took 108.1 CPU minutes.

The fault entry `k7_pfet_halved_ramp` applies the k7_pfet_halved patch, which puts the level of comparator 7 between T4 and T5, and must fail spec:dnl. It runs only in a release run (`signoff run signoff/tiq_flash4.toml --release`), since it repeats the ramp at the nine corners. The release run at 3c62a50 timed the entry out after 60 minutes, because a fault runs its simulations one after another. By then the ramp had run at 8 of the 9 corners on the patched copy, and the post script on those run folders gives missing_codes = 1 and a largest |DNL| of 1.000 LSB to 1.019 LSB at each, so spec:dnl fails there. The sign-off file now sets `patience = 2`, which doubles the time-out. No release run has been made with it yet (`addunit:miss:k7_pfet_halved_ramp`). The entry on spec:thresholds_dnl catches the same patch in every run (`doc/front_end.md`).

## Supply current

`benches/supply.sp` finds T1 and T15 on a rising ramp with clk held low, from 0.50 V to 1.10 V in 6 us, then clocks the extracted tiq_flash4 at 100 MHz with vin held at T1 − 2 LSB for two periods and driven over one input period of 64 clock periods, 32 up to T15 + 2 LSB and 32 back. The post script `python -m addunit.checks.supply` takes the mean of the current drawn from vdd over that input period by the trapezoid rule, and refuses a span that is not a whole number of input periods, a record that does not hold it, and a missing or garbled file. It prints idd_mean_ma for the locked row supply_current (at most 2 mA), which runs at the three tt corners.

From `signoff sim signoff/tiq_flash4.toml supply --corner CORNER --samples 0` on sources equal to 4a9fd70's, each run on one core beside a release run on other cores:

| corner | idd_mean_ma | run, deck to post script (s) |
|---|---|---|
| tt_1v80_27 | 0.522 | 101 |
| tt_1v71_m40 | 0.179 | 103 |
| tt_1v89_85 | 1.064 | 104 |

The row is met at every tt corner, with the most current at 1.89 V and 85 °C. The same deck with an input period of 96 clock periods, run before it was committed, gave 0.520 mA at tt_1v80_27 in 138 s, so the shorter period moves the figure by 0.4% and keeps the bench within its 2 CPU minutes.

The current at tt_1v89_85 by block, against the 2 mA row:

| part | mA | from |
|---|---|---|
| bank and gain stage, DC mean over T1 − 2 LSB to T15 + 2 LSB | 0.932 | `benches/frontend_current.sp` |
| thermo_latch at 100 MHz | 0.042 | `benches/latch_current.sp` |
| onehot_gen at 100 MHz | 0.004 | `benches/latch_current.sp` |
| gray_rom with its output register at 100 MHz | 0.093 | `benches/latch_current.sp` |
| sum | 1.071 | |
| whole converter, supply bench | 1.064 | `benches/supply.sp` |

`benches/frontend_current.sp` sweeps vin from 0.50 V to 1.10 V in 1 mV steps on the extracted bank and gain stage and takes the mean of the current from vdd between T1 − 2 LSB and T15 + 2 LSB, which a triangle over that range weighs evenly. `benches/latch_current.sp` steps the thermometer through every count at 100 MHz on the three back-end cells, each on its own supply. Each ran alone with `signoff sim signoff/tiq_flash4.toml BENCH --corner tt_1v89_85 --samples 0` on sources equal to 4a9fd70's. The sum lies 0.7% above the supply bench's figure, well within the 20% asked. The front end's DC current is 88% of the total, so the converter's power follows the comparators' crowbar current, which rises with the supply.

## Not done yet

- The clocked ramp at 100 MS/s waits for its bench (`addunit:bench:clocked`).
- A comparator much slower than the others at a cold corner would put its transition outside its window, and the ramp bench would then stop with an error instead of printing a DNL. The windows are 0.2 LSB either side, and the smallest margin at ss_1v71_m40 is 0.062 LSB.
- The drop along the supply straps has not been estimated or simulated. The extraction is capacitive only (`parasitics = "c"`), so no bench sees it yet.
