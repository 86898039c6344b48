# Front end: comparator bank and gain stage

The front end is the comparator bank tiq_bank (`doc/tiq_bank.md`) followed by the gain stage. Comparator k drives ck high once vin is above its threshold, and the gain stage restores ck through two minimum inverters to the thermometer bit tk, so tk is high when vin is above T(k). The gain stage follows the TIQ document (section 2.2). Its inverters are the kit's smallest devices, because tk only has to drive the thermometer latch, and a larger first inverter would load the comparator's output.

## Gain stage cell

![gain_stage, rows 1 and 2](gain_stage.png)

The picture shows the two lowest rows of `build/gds/gain_stage.gds`, drawn by `doc/layout_png.py` (`make picture`).

- Each row holds the two inverters of one comparator. Both are W = 0.42 um, L = 0.15 um for the nfet and the pfet, one gate each, and each inverter has its own diffusion. The nfets sit above the vss rail and the pfets below the vdd rail in an n-well of their own.
- The rows stand at the bank's pitch of 8.24 um, with the rails at the same heights as the comparators' rails (vss 0.17 um and vdd 7.47 um above each slot). The generator reads these heights and the ck heights from the bank as drawn.
- Every row has its own taps: a p-tap strip with contacts under the vss rail and an n-tap strip in the n-well under the vdd rail.
- One vertical poly gate serves the nfet and the pfet of each inverter, with its contact in the channel between them. ck enters on met1 at the left edge at the height of the bank's ck wire and runs to the first gate contact. A met1 column joins the two drains of each inverter, gk runs on met1 to the second gate, and tk leaves on met1 at the right edge at the same height as ck.
- vdd and vss run in vertical met2 straps over the diffusions, with one via1 onto each row's rail.
- The n-wells stand 0.77 um back from the left edge, which with the bank's 0.5 um margin keeps nwell.2a (1.27 um) to the comparators' n-wells when the cells abut. On the right they stand back 0.635 um, half of nwell.2a, so the latch cell must keep its own n-wells as far from its left edge.

| port | direction | layer | place |
|---|---|---|---|
| c1 … c15 | in | met1 | left edge, x = 0, ck at y = 3.82 + 8.24 (k − 1) um |
| t1 … t15 | out | met1 | right edge, x = 3.395 um, tk at the height of ck |
| vdd, vss | supply | met2 | vertical straps over the diffusions |

The netlister writes `build/spice/gain_stage.spice`, with ports `c1 … c15 t1 … t15 vdd vss` and four kit instances a row (Xn1_k, Xp1_k from ck to gk, Xn2_k, Xp2_k from gk to tk).

From `.ci/run` on a clean clone at commit 9c9b020, restricted to two cores (`signoff run signoff/tiq_flash4.toml`). DRC (KLayout and Magic), LVS and extraction pass on gain_stage.

| figure | gain_stage |
|---|---|
| area (bounding box) | 3.395 um × 123.305 um = 418.62 um² |
| devices matched in LVS | 60 (30 nfet, 30 pfet); 32 ports |

## Thresholds bench

`benches/thresholds.sp` instantiates the extracted tiq_bank and gain_stage, wired by c1 to c15, and sweeps vin at DC in four passes, all on one grid from 0.45 V:

1. 20 mV steps from 0.45 V to 1.15 V find the first and the last 20 mV step in which some tk rises.
2. 2 mV steps cover those steps and all between them (`thresholds.txt`).
3. For each k, 0.5 mV steps inside the 2 mV step in which tk rises (`thresholds_s{k}.txt`).
4. For each k, 0.1 mV steps inside the 0.5 mV step in which tk rises (`thresholds_t{k}.txt`).

A step is found by counting the points at which tk is still below half of v(vdd), since tk rises once. Passes 3 and 4 solve only the points inside their step, whose ends an earlier pass has solved. The post script `python -m addunit.checks.linearity` takes each T(k) as the vin at which tk first rises through half of v(vdd), by linear interpolation in the points of passes 3 and 4 and the two pass-2 points on either side of pass 3. It refuses a T(k) whose two points on either side lie more than 0.1 mV apart, a T(k) that lies more than one pass-2 step from the pass-2 crossing, a tk that never rises through VDD/2, and a missing, short or garbled file.

At cd3578e and before, pass 4 solved both ends of its step again, so that its own file held the crossing. The same points now come from passes 2 and 3, which saves 30 of about 290 DC points a run, and the levels are those of the earlier deck. Below 0 C the bench also sets `option noopiter`: there a DC point from scratch rarely converges by plain Newton iteration near the transitions, and going straight to gmin stepping takes about 30% off the run, while at 27 C and above it makes the run three times as long (Run cost). From T1 to T15 it prints t01 to t15, lsb_mv = (T15 − T1)/14, the largest |DNL| and |INL| with the definitions of the architecture's Benches section, and dnl_within_0p9. An out-of-order pair of thresholds shows as a DNL below −1 and fails thresholds_dnl.

The architecture plans a 0.1 mV sweep of the whole range. We sweep 0.1 mV only over the step that holds each transition, for its cost. The sign-off runs ngspice in its HSPICE compatibility mode (`ngbehavior=hsa`), in which a DC sweep solves every step from scratch: a 101-step sweep of the extracted front end took 1,221 Newton iterations in the mode and 352 without it. That run is `ngspice -b` of the sign-off's tt_1v80_27 deck at 2fb8746 with its control block cut to `dc vin 0.60 0.70 0.001` and `rusage everything`, once with and once without `ngbehavior=hsa` in the start-up file. Each new dc command orders the matrix afresh, so the passes are kept few and short, and the bench asks for the KLU solver (`option klu`), which orders and solves this matrix in about half the time of the default sparse solver (Run cost). The transition of tk is so steep (0.03 V to 1.72 V within about 10 uV of vin at T7) that the 0.1 mV sweep reads it to within half a step, 0.05 mV or 0.004 LSB at tt_1v80_27.

Two rows of our own in `signoff/tiq_flash4.toml` hold the front end's DC linearity at every locked corner until the ramp bench measures the converter's: thresholds_dnl (largest |DNL| at most 0.5 LSB) and thresholds_inl (largest |INL| at most 1.0 LSB). The locked row mc_dnl runs the same bench with the kit's mismatch models for 30 samples at tt_1v80_27, seeds 1 to 30.

## Transition levels at every corner

From the same run at 9c9b020, which runs the bench at the nine locked corners. The tables and the plot are written by `python doc/thresholds_plot.py build/signoff/tiq_flash4/spec/thresholds doc/front_end_thresholds.png CORNERS`, from the post script's output of each corner.

| corner | T1 (V) | T15 (V) | LSB (mV) | largest abs DNL (LSB) | largest abs INL (LSB) |
|---|---|---|---|---|---|
| tt_1v80_27 | 0.65216 | 0.84496 | 13.77 | 0.096 | 0.096 |
| tt_1v71_m40 | 0.62719 | 0.73799 | 7.91 | 0.150 | 0.319 |
| tt_1v89_85 | 0.66656 | 0.96056 | 21.00 | 0.114 | 0.262 |
| ss_1v71_m40 | 0.63400 | 0.73970 | 7.55 | 0.126 | 0.272 |
| ss_1v71_85 | 0.63561 | 0.84381 | 14.87 | 0.110 | 0.110 |
| ff_1v71_85 | 0.61196 | 0.84923 | 16.95 | 0.115 | 0.160 |
| ff_1v89_85 | 0.65280 | 0.96580 | 22.36 | 0.114 | 0.312 |
| sf_1v71_m40 | 0.57510 | 0.68250 | 7.67 | 0.134 | 0.292 |
| fs_1v89_85 | 0.71483 | 1.01992 | 21.79 | 0.110 | 0.292 |

Both rows pass at every corner. The worst corner is tt_1v71_m40, with a largest |DNL| of 0.150 LSB and a largest |INL| of 0.319 LSB, where the LSB is only 7.9 mV. At the three cold corners at 1.71 V the range from T1 to T15 shrinks to 106 mV to 111 mV, with the front end in weak inversion (architecture, Operating point on sky130), and at the three corners at 1.89 V it grows to 294 mV to 313 mV. T1 and T15 lie within 2 mV, and the DNL and INL within 0.02 LSB, of the second review's figures for the extracted bank with kit inverters behind it (architecture, Operating point on sky130).

![T(k) against k at every corner](front_end_thresholds.png)

T(k) in volts:

| k | tt_1v80_27 | tt_1v71_m40 | tt_1v89_85 | ss_1v71_m40 | ss_1v71_85 | ff_1v71_85 | ff_1v89_85 | sf_1v71_m40 | fs_1v89_85 |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.6522 | 0.6272 | 0.6666 | 0.6340 | 0.6356 | 0.6120 | 0.6528 | 0.5751 | 0.7148 |
| 2 | 0.6666 | 0.6363 | 0.6863 | 0.6425 | 0.6513 | 0.6290 | 0.6733 | 0.5838 | 0.7349 |
| 3 | 0.6802 | 0.6447 | 0.7052 | 0.6504 | 0.6660 | 0.6452 | 0.6931 | 0.5919 | 0.7544 |
| 4 | 0.6943 | 0.6533 | 0.7257 | 0.6586 | 0.6814 | 0.6623 | 0.7146 | 0.6002 | 0.7755 |
| 5 | 0.7078 | 0.6612 | 0.7453 | 0.6661 | 0.6959 | 0.6785 | 0.7354 | 0.6079 | 0.7958 |
| 6 | 0.7216 | 0.6693 | 0.7662 | 0.6738 | 0.7107 | 0.6954 | 0.7576 | 0.6157 | 0.8174 |
| 7 | 0.7353 | 0.6771 | 0.7871 | 0.6812 | 0.7254 | 0.7122 | 0.7800 | 0.6232 | 0.8392 |
| 8 | 0.7490 | 0.6849 | 0.8086 | 0.6886 | 0.7401 | 0.7291 | 0.8030 | 0.6307 | 0.8616 |
| 9 | 0.7632 | 0.6928 | 0.8311 | 0.6962 | 0.7553 | 0.7468 | 0.8272 | 0.6384 | 0.8851 |
| 10 | 0.7759 | 0.6998 | 0.8515 | 0.7029 | 0.7690 | 0.7627 | 0.8490 | 0.6452 | 0.9063 |
| 11 | 0.7887 | 0.7068 | 0.8720 | 0.7097 | 0.7827 | 0.7787 | 0.8711 | 0.6521 | 0.9277 |
| 12 | 0.8030 | 0.7146 | 0.8948 | 0.7172 | 0.7981 | 0.7966 | 0.8955 | 0.6597 | 0.9515 |
| 13 | 0.8169 | 0.7223 | 0.9169 | 0.7246 | 0.8132 | 0.8141 | 0.9192 | 0.6672 | 0.9745 |
| 14 | 0.8299 | 0.7295 | 0.9372 | 0.7315 | 0.8273 | 0.8303 | 0.9409 | 0.6742 | 0.9957 |
| 15 | 0.8450 | 0.7380 | 0.9606 | 0.7397 | 0.8438 | 0.8492 | 0.9658 | 0.6825 | 1.0199 |

## Monte Carlo

The locked row mc_dnl passed in the same run at 9c9b020: all 30 samples (seeds 1 to 30) have a largest |DNL| of 0.9 LSB or less, so the mean of dnl_within_0p9 is 1 against the required 0.9. `python -m addunit.montecarlo` on that run's sample folders gives the spread.

| samples | within 0.9 LSB | median | 95th percentile | worst | mean LSB (standard deviation) |
|---|---|---|---|---|---|
| 30, seeds 1 to 30 (CI at 9c9b020) | 30 (100%) | 0.403 LSB | 0.646 LSB | 0.673 LSB (sample 29) | 13.81 mV (0.20 mV) |
| 300, seeds 1 to 300 (`make mc SAMPLES=300 JOBS=6`) | 298 (99.3%) | 0.418 LSB | 0.673 LSB | 1.015 LSB (sample 78) | 13.84 mV (0.26 mV) |

The 300-sample run was made on sources equal to commit 69f2611 for the bench, the cells, the post script and the report module. It took 39 minutes on 6 cores, 226 CPU minutes, about 45 s a sample. Samples 55 and 78 have a largest |DNL| above 0.9 LSB. Its 90th and 99th percentiles are 0.621 LSB and 0.789 LSB, and the largest |INL| has a median of 0.397 LSB. The report is `build/mc/mc_report.md` with the histogram `build/mc/dnl_histogram.png`, which is not kept in the repository.

The architecture's estimate of about 2% of samples above 0.9 LSB is met with room, at 2 of 300 (0.7%). Both failures sit at the top of the series. Sample 55's worst step is DNL(13) = −0.90 LSB, between T13 and T14, and sample 78's is DNL(14) = −1.02 LSB, so its T15 fell below T14. Both involve comparator 14, (1, 10), which has the largest estimated threshold sigma of the sizing table, 3.08 mV (`addunit:miss:sigma_scaling`, `doc/sizing.md`).

## Second simulation and hand calculation

`make threshold-op` searches T7 at tt_1v80_27 again on the extracted bank and gain stage, by bisection of vin between 0.7300 V and 0.7400 V with one `.op` run for each point (`python -m addunit.op_search`, run folders in `build/op_search/`). Each run goes through the sizing's ngspice runner (`addunit/spice.py`), which writes the sign-off's start-up lines into the run folder, `ngbehavior=hsa` among them. On sources equal to 69f2611 it took 10 `.op` runs and 63 s.

| T7 at tt_1v80_27 | V |
|---|---|
| thresholds bench, 0.1 mV steps | 0.7352567 |
| `.op` bisection, final bracket 0.7351953 to 0.7352344 | 0.7352148 |
| difference | 0.042 mV (limit 0.1 mV) |

The bench reads T7 0.042 mV high. t7 rises from 0.03 V to 1.72 V within about 10 uV of vin, so the interpolation on a 0.1 mV grid lands near the middle of the grid step that holds the transition. A 5 uV sweep over 0.73510 V to 0.73535 V, with and without the sign-off's settings, put the crossing at 0.7352164 V both ways.

At ss_1v71_85 the kit's mode moves T7 by 1.4 mV, so the sizing's runner is compared with the bench there too (design review, R12). `make threshold-dc` sweeps vin over 0.7200 V to 0.7300 V in 0.02 mV steps on the extracted bank and gain stage, in one deck through that runner (`python -m addunit.dc_level`, run folder `build/dc_level/`), and takes T7 where t7 rises through half of v(vdd). The bench's figure is from `signoff sim signoff/tiq_flash4.toml thresholds --corner ss_1v71_85 --samples 0` on the same sources (44 s on one core).

| T7 at ss_1v71_85, sources of deae55f | V |
|---|---|
| thresholds bench, 0.1 mV steps | 0.72541 |
| DC sweep through the sizing's runner, 0.02 mV steps | 0.72539 |
| difference | 0.02 mV (limit 0.1 mV) |
| the same deck run with no start-up file | 0.72401 |

The target took 30 s on one core, extraction included. The last row is the same deck file run by ngspice in a folder without the start-up file. Without the kit's mode it puts T7 1.38 mV (0.093 LSB) lower, which is the error that the sizing carried before R12 was repaired.

The LSB, DNL and INL at tt_1v80_27 by hand from the printed levels of the run at 9c9b020:

- T15 − T1 = 0.8449570 − 0.6521570 = 0.1928000 V, so the LSB is 0.1928 V / 14 = 13.771 mV. The bench prints 13.77143 mV.
- The widest step is T15 − T14 = 0.8449570 − 0.8298570 = 15.100 mV, so DNL(14) = 15.100 / 13.771 − 1 = +0.0965 LSB. The narrowest is T10 − T9 = 0.7758530 − 0.7631570 = 12.696 mV, so DNL(9) = −0.0781 LSB. The bench prints a largest |DNL| of 0.09647 LSB.
- INL(15) is 0 by the end-point line, so INL(14) = −DNL(14) = −0.0965 LSB, and (T14 − T1) / LSB − 13 = 177.700 / 13.771 − 13 = −0.0965 LSB agrees. The bench prints a largest |INL| of 0.09647 LSB.

The post script's own tests (`tests/test_linearity.py`) hold a hand-worked series, the 0.9 LSB bound from both sides, unequal DNL and INL in both orders, an out-of-order pair, and missing, garbled and uncrossed data.

## The k7_pfet_halved fault

`tests/faults/k7_pfet_halved.patch` gives comparator 7 6 pfet units in place of 13 in the sizing table, so the netlister and the layout generator both draw tiq_comp_n11p6, and LVS still passes (`signoff run --only lvs` on a patched copy, 17 of 17 cells). It is a `[[fault]]` with fails = "spec:thresholds_dnl". In the run at 9c9b020 the sign-off simulated that row alone at the nine corners and caught it at every one:

| corner | T4 (V) | T5 (V) | T7 with the fault (V) | largest abs DNL (LSB) |
|---|---|---|---|---|
| tt_1v80_27 | 0.69435 | 0.70776 | 0.70276 | 2.365 |
| tt_1v71_m40 | 0.65329 | 0.66119 | 0.65829 | 2.390 |
| tt_1v89_85 | 0.72565 | 0.74526 | 0.73786 | 2.367 |
| ss_1v71_m40 | 0.65860 | 0.66610 | 0.66330 | 2.391 |
| ss_1v71_85 | 0.68141 | 0.69591 | 0.69051 | 2.358 |
| ff_1v71_85 | 0.66233 | 0.67853 | 0.67244 | 2.357 |
| ff_1v89_85 | 0.71460 | 0.73540 | 0.72760 | 2.373 |
| sf_1v71_m40 | 0.60020 | 0.60790 | 0.60500 | 2.395 |
| fs_1v89_85 | 0.77553 | 0.79583 | 0.78823 | 2.368 |

T7 falls between T4 and T5 at every corner. So T6 to T7 is a negative step of more than one LSB, and the DNL is below −1. The entry `k7_pfet_halved_ramp` holds the same patch against spec:dnl in a release run (`doc/tiq_flash4.md`, Static transfer on the slow ramp).

## Run cost

Wall times of one run, each `ngspice -b` of the sign-off's own deck and start-up file, copied out of `signoff sim signoff/tiq_flash4.toml thresholds` at 571b340 (four passes, KLU) and at 4b1e3cf (three passes, sparse solver), one run at a time on an otherwise idle machine, in three rounds that interleave the six decks:

| run | four passes, KLU: min / median / max (s) | three passes: min / median / max (s) |
|---|---|---|
| tt_1v80_27 | 7.1 / 7.6 / 8.9 | 31.4 / 34.0 / 34.5 |
| tt_1v80_27, mismatch sample 2 | 8.4 / 9.5 / 10.8 | 33.8 / 38.9 / 48.2 |
| fs_1v89_85, the widest range | 8.1 / 8.7 / 16.1 | 40.4 / 41.5 / 42.6 |

The host's speed drifts: in the third round every run was slower, the three-pass mismatch sample by 24% over its median, and the four-pass run at fs_1v89_85 took 16.1 s, which is over the 15 s that the bench is allowed. The other eight four-pass runs took 7.1 s to 10.8 s.

Where the time goes, from decks cut down from the tt_1v80_27 deck at 2fb8746 and run the same way: start-up, reading and expanding the extracted netlists, takes about 1.8 s. One dc command of 120 steps took 5.9 s with the sparse solver and 5.0 s with KLU. Twenty dc commands of 6 steps each, the same 120 steps, took 9.8 s and 6.9 s, so each dc command costs about 0.2 s to start with the sparse solver and about 0.1 s with KLU. The bench's 32 dc commands made that start the largest part of the sparse run, so the four-pass deck took 16.0 s and 17.7 s with the sparse solver against 8.9 s and 9.7 s with KLU in two interleaved runs, and the levels of the two differed by at most 2.2e-11 V.

In `.ci/run` on a clean clone at 7486466, restricted to two cores, the bench's 39 runs took 305 s from deck to post script, 7.8 s a run against the 10 s that the budget allows: 7 s for each of the 30 mismatch samples and the warm corners up to 8 s, and 17 s to 18 s for the three corners at −40 C. The same 39 runs took 407 s, 10.4 s a run, in the two-core CI at cd3578e, before passes 3 and 4 stopped solving the ends of their steps and before `option noopiter` below 0 C, with 30 s to 35 s at the cold corners. One run at tt_1v71_m40, the slowest corner, took 17.2 CPU seconds alone (`ngspice -b` in a copy of the 7486466 CI run's folder, pinned to one core of an otherwise idle machine). At the nine corners and for samples 1 and 7, the deck of 491cc32, run by `ngspice -b` in copies of the cd3578e CI run's folders, gives the post script's levels of that CI run but for one level that moves by 0.1 uV (t13 at tt_1v71_m40).

Agreement with the three-pass sweep, from `signoff sim signoff/tiq_flash4.toml thresholds` (nine corners and 30 mismatch samples) on the sources of 4b1e3cf and of 571b340, comparing t01 to t15 of every run's post script:

| corner | largest difference (mV) | at |
|---|---|---|
| tt_1v80_27 | 0.0070 | t13 |
| tt_1v71_m40 | 0.0640 | t07 |
| tt_1v89_85 | 0.0425 | t13 |
| ss_1v71_m40 | 0.0500 | t15 |
| ss_1v71_85 | 0.0640 | t14 |
| ff_1v71_85 | 0.0633 | t10 |
| ff_1v89_85 | 0.0614 | t08 |
| sf_1v71_m40 | 0.0500 | t15 |
| fs_1v89_85 | 0.0666 | t14 |
| 30 mismatch samples at tt_1v80_27 | 0.0891 | sample 2, t06: 0.7173589 V against 0.7174480 V |

Every level stays within 0.1 mV of the three-pass sweep's. Both sweeps read a transition to within half a 0.1 mV step, but on different grids: the three-pass sweep's grid started 1.5 mV below its 0.5 mV crossing, and the four-pass grid starts at the 0.5 mV step that holds the transition, so two readings of one transition can lie up to one step apart. The rows hold with the same margin: thresholds_dnl's worst is 0.13907 LSB at ss_1v71_m40 (0.14982 LSB at tt_1v71_m40 before), thresholds_inl's worst is 0.31687 LSB at tt_1v71_m40 (0.31949 LSB), and mc_dnl's mean is 1 in both. At tt_1v80_27 the four-pass sweep prints t01 to t15 = 0.65215, 0.66655, 0.68015, 0.69435, 0.70775, 0.72155, 0.73525, 0.74895, 0.76315, 0.77585, 0.78865, 0.80295, 0.81685, 0.82985, 0.84495 V, an LSB of 13.77143 mV and a largest |DNL| and |INL| of 0.09647 LSB.

The sign-off runs the bench 39 times (9 corners and 30 samples), and the fault 9 more times. CI with the four-pass bench, and earlier runs with the three-pass bench:

| run | figure |
|---|---|
| `.ci/run` on a clean clone at 571b340, eight cores, empty HOME | signoff run 591 s wall and 49.2 CPU minutes (spec 434 s, faults 157 s), CI 662 s, SIGNOFF OPEN with every failure on the pending list |
| `.ci/run` on a clean clone at 7491e70, eight cores | signoff run 398 s wall and 32.2 CPU minutes (spec 218 s, faults 180 s), CI 471 s, SIGNOFF OPEN with every failure on the pending list |
| `.ci/run` on a clean clone at 9c9b020, two cores (`taskset -c 0,1`) | signoff run 1,258 s wall and 35.3 CPU minutes (spec 901 s, faults 356 s), CI 1,442 s; the run ended SIGNOFF FAIL only on two pending rows with nothing left under them, which were then removed, and every simulation ran |

Not done yet: the bench instantiates the bank and the gain stage, not the top cell. The latch and the ROM hold state, so an operating point of the whole converter from scratch seldom converges by plain Newton iteration. An 11-step DC sweep of vin over 0.60 V to 0.80 V on the extracted tiq_flash4 at tt_1v80_27 took 1,591 Newton iterations, with gmin stepping at 7 of the steps, against about 12 a step for the front end alone (`ngspice -b` of a deck of the whole converter on the netlists that the sign-off extracts at 571b340, with that sweep and `rusage everything`). The ramp bench's levels on the whole converter are compared with these in `doc/tiq_flash4.md` (Static transfer on the slow ramp).
