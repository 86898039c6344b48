# Front end: comparator bank and gain stage

The front end is the comparator bank tiq_bank (`doc/tiq_bank.md`) followed by the gain stage. Comparator k drives ck high once vin is above its threshold, and the gain stage restores ck through two minimum inverters to the thermometer bit tk, so tk is high when vin is above T(k). The gain stage follows the TIQ document (section 2.2). Its inverters are the kit's smallest devices, because tk only has to drive the thermometer latch, and a larger first inverter would load the comparator's output.

## Gain stage cell

![gain_stage, rows 1 and 2](gain_stage.png)

The picture shows the two lowest rows of `build/gds/gain_stage.gds`, drawn by `doc/layout_png.py` (`make picture`).

- Each row holds the two inverters of one comparator. Both are W = 0.42 um, L = 0.15 um for the nfet and the pfet, one gate each, and each inverter has its own diffusion. The nfets sit above the vss rail and the pfets below the vdd rail in an n-well of their own.
- The rows stand at the bank's pitch of 10.24 um, with the rails at the same heights as the comparators' rails (vss 0.17 um and vdd 9.47 um above each slot). The generator reads these heights and the ck heights from the bank's floorplan.
- Every row has its own taps: a p-tap strip with contacts under the vss rail and an n-tap strip in the n-well under the vdd rail.
- One vertical poly gate serves the nfet and the pfet of each inverter, with its contact in the channel between them. ck enters on met1 at the left edge at the height of the bank's ck wire and runs to the first gate contact. A met1 column joins the two drains of each inverter, gk runs on met1 to the second gate, and tk leaves on met1 at the right edge at the same height as ck.
- vdd and vss run in vertical met2 straps over the diffusions, with one via1 onto each row's rail.
- The n-wells stand 0.77 um back from the left edge, which with the bank's 0.5 um margin keeps nwell.2a (1.27 um) to the comparators' n-wells when the cells abut. On the right they stand back 0.635 um, half of nwell.2a, so the latch cell must keep its own n-wells as far from its left edge.

| port | direction | layer | place |
|---|---|---|---|
| c1 … c15 | in | met1 | left edge, x = 0, ck at y = 4.82 + 10.24 (k − 1) um |
| t1 … t15 | out | met1 | right edge, x = 3.395 um, tk at the height of ck |
| vdd, vss | supply | met2 | vertical straps over the diffusions |

The heights are read from `build/gds/gain_stage.gds` and `build/gds/tiq_bank.gds` as built from b13050c, where the bank's c1 and c15 labels stand at y = 4.82 um and 148.18 um, as in the gain stage.

The netlister writes `build/spice/gain_stage.spice`, with ports `c1 … c15 t1 … t15 vdd vss` and four kit instances a row (Xn1_k, Xp1_k from ck to gk, Xn2_k, Xp2_k from gk to tk).

From `.ci/run` on a clean clone at b13050c, on four cores (`signoff run signoff/tiq_flash4.toml`). DRC (KLayout and Magic), LVS and extraction pass on gain_stage.

| figure | gain_stage |
|---|---|
| area (bounding box) | 3.395 um × 153.305 um = 520.47 um² |
| devices matched in LVS | 60 (30 nfet, 30 pfet); 32 ports |

## Thresholds bench

`benches/thresholds.sp` instantiates the extracted tiq_bank and gain_stage, wired by c1 to c15, and sweeps vin at DC in four passes, all on one grid from 0.45 V:

1. 20 mV steps from 0.45 V to 1.15 V find the first and the last 20 mV step in which some tk rises.
2. 2 mV steps cover those steps and all between them (`thresholds.txt`).
3. For each k, 0.5 mV steps inside the 2 mV step in which tk rises (`thresholds_s{k}.txt`).
4. For each k, 0.1 mV steps inside the 0.5 mV step in which tk rises (`thresholds_t{k}.txt`).

A step is found by counting the points at which tk is still below half of v(vdd), since tk rises once. Passes 3 and 4 solve only the points inside their step, whose ends an earlier pass has solved. The post script `python -m addunit.checks.linearity` takes each T(k) as the vin at which tk first rises through half of v(vdd), by linear interpolation in the points of passes 3 and 4 and the two pass-2 points on either side of pass 3. It refuses a T(k) whose two points on either side lie more than 0.1 mV apart, a T(k) that lies more than one pass-2 step from the pass-2 crossing, a tk that never rises through VDD/2, and a missing, short or garbled file.

Below 0 C the bench also sets `option noopiter`. There a DC point from scratch rarely converges by plain Newton iteration near the transitions, and going straight to gmin stepping takes half to two thirds off the run at tt_1v71_m40, while at tt_1v80_27 it makes the run two to three times as long (Run cost). From T1 to T15 the post script prints t01 to t15, lsb_mv = (T15 − T1)/14, the largest |DNL| and |INL| with the definitions of the architecture's Benches section, and dnl_within_0p9. An out-of-order pair of thresholds shows as a DNL below −1 and fails thresholds_dnl.

The architecture plans a 0.1 mV sweep of the whole range. We sweep 0.1 mV only over the step that holds each transition, for its cost. The sign-off runs ngspice in its HSPICE compatibility mode (`ngbehavior=hsa`), in which a DC sweep solves every step from scratch: a 101-step sweep of the extracted front end took 1,365 Newton iterations in the mode and 398 without it. That run is `ngspice -b` of the tt_1v80_27 deck of `.ci/run` at b13050c (Transition levels at every corner), in a copy of its folder, with its control block cut to `dc vin 0.60 0.70 0.001` and `rusage everything`, once with and once without `ngbehavior=hsa` in the start-up file. Each new dc command orders the matrix afresh, so the passes are kept few and short, and the bench asks for the KLU solver (`option klu`), which runs the whole deck in about two thirds of the time of the default sparse solver (Run cost). The transition of tk is so steep (0.03 V to 1.79 V within 10 uV of vin at T7) that the 0.1 mV sweep reads it to within half a step, 0.05 mV or 0.004 LSB at tt_1v80_27.

Two rows of our own in `signoff/tiq_flash4.toml` hold the front end's DC linearity at every locked corner until the ramp bench measures the converter's: thresholds_dnl (largest |DNL| at most 0.5 LSB) and thresholds_inl (largest |INL| at most 1.0 LSB). The locked row mc_dnl runs the same bench with the kit's mismatch models for 30 samples, seeds 1 to 30, at each of tt_1v80_27, tt_1v71_m40 and tt_1v89_85, and asks a mean of dnl_within_0p9 of at least 0.9 at each, that is 27 of 30 samples within 0.9 LSB.

## Transition levels at every corner

From `.ci/run` on a clean clone at b13050c, on four cores, which runs the bench at the nine locked corners. The tables and the plot are written by `python doc/thresholds_plot.py build/signoff/tiq_flash4/spec/thresholds doc/front_end_thresholds.png CORNERS`, from the post script's output of each corner.

| corner | T1 (V) | T15 (V) | LSB (mV) | largest abs DNL (LSB) | largest abs INL (LSB) |
|---|---|---|---|---|---|
| tt_1v80_27 | 0.63705 | 0.81155 | 12.46 | 0.077 | 0.092 |
| tt_1v71_m40 | 0.60625 | 0.70655 | 7.16 | 0.131 | 0.271 |
| tt_1v89_85 | 0.65415 | 0.92685 | 19.48 | 0.153 | 0.265 |
| ss_1v71_m40 | 0.61085 | 0.70795 | 6.94 | 0.125 | 0.239 |
| ss_1v71_85 | 0.61795 | 0.81075 | 13.77 | 0.082 | 0.103 |
| ff_1v71_85 | 0.60025 | 0.81615 | 15.42 | 0.079 | 0.108 |
| ff_1v89_85 | 0.64355 | 0.93178 | 20.59 | 0.169 | 0.308 |
| sf_1v71_m40 | 0.56315 | 0.66145 | 7.02 | 0.125 | 0.230 |
| fs_1v89_85 | 0.69365 | 0.97575 | 20.15 | 0.161 | 0.293 |

Both rows pass at every corner. The worst corner is ff_1v89_85, with a largest |DNL| of 0.169 LSB and a largest |INL| of 0.308 LSB. The smallest LSB is 6.94 mV at ss_1v71_m40. At the three cold corners at 1.71 V the range from T1 to T15 shrinks to 97 mV to 100 mV, with the front end in weak inversion (architecture, Operating point on sky130), and at the three corners at 1.89 V it grows to 273 mV to 288 mV. At every corner T1, T15, the LSB and the largest |DNL| and |INL| agree, to the digits printed there, with the sizing's confirming sweeps of the schematic chains (`doc/sizing.md`, Results).

![T(k) against k at every corner](front_end_thresholds.png)

T(k) in volts:

| k | tt_1v80_27 | tt_1v71_m40 | tt_1v89_85 | ss_1v71_m40 | ss_1v71_85 | ff_1v71_85 | ff_1v89_85 | sf_1v71_m40 | fs_1v89_85 |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.6371 | 0.6062 | 0.6542 | 0.6109 | 0.6179 | 0.6002 | 0.6435 | 0.5631 | 0.6936 |
| 2 | 0.6489 | 0.6135 | 0.6706 | 0.6178 | 0.6310 | 0.6144 | 0.6606 | 0.5702 | 0.7105 |
| 3 | 0.6623 | 0.6216 | 0.6899 | 0.6256 | 0.6460 | 0.6306 | 0.6807 | 0.5780 | 0.7302 |
| 4 | 0.6747 | 0.6290 | 0.7082 | 0.6327 | 0.6597 | 0.6457 | 0.6998 | 0.5853 | 0.7490 |
| 5 | 0.6881 | 0.6369 | 0.7284 | 0.6402 | 0.6744 | 0.6621 | 0.7210 | 0.5929 | 0.7698 |
| 6 | 0.6998 | 0.6437 | 0.7466 | 0.6469 | 0.6875 | 0.6765 | 0.7402 | 0.5996 | 0.7886 |
| 7 | 0.7120 | 0.6506 | 0.7659 | 0.6535 | 0.7008 | 0.6916 | 0.7607 | 0.6065 | 0.8086 |
| 8 | 0.7244 | 0.6575 | 0.7855 | 0.6603 | 0.7144 | 0.7069 | 0.7816 | 0.6132 | 0.8290 |
| 9 | 0.7365 | 0.6644 | 0.8053 | 0.6670 | 0.7277 | 0.7220 | 0.8026 | 0.6200 | 0.8496 |
| 10 | 0.7497 | 0.6717 | 0.8268 | 0.6742 | 0.7421 | 0.7385 | 0.8256 | 0.6271 | 0.8720 |
| 11 | 0.7611 | 0.6782 | 0.8458 | 0.6804 | 0.7549 | 0.7529 | 0.8458 | 0.6334 | 0.8917 |
| 12 | 0.7742 | 0.6855 | 0.8672 | 0.6875 | 0.7693 | 0.7694 | 0.8687 | 0.6407 | 0.9140 |
| 13 | 0.7860 | 0.6921 | 0.8861 | 0.6938 | 0.7823 | 0.7841 | 0.8888 | 0.6472 | 0.9336 |
| 14 | 0.7988 | 0.6994 | 0.9069 | 0.7009 | 0.7966 | 0.8003 | 0.9108 | 0.6543 | 0.9551 |
| 15 | 0.8115 | 0.7066 | 0.9268 | 0.7079 | 0.8107 | 0.8162 | 0.9318 | 0.6614 | 0.9757 |

## Monte Carlo

The locked row mc_dnl passed in the same run at b13050c: at each of the three tt corners all 30 samples (seeds 1 to 30) have a largest |DNL| of 0.9 LSB or less, so the mean of dnl_within_0p9 is 1 against the required 0.9. `python -m addunit.montecarlo <run>/spec/thresholds <out> --samples 30 --corner <corner>` on that run's sample folders gives the spread. The same bench was also run at the binding corner with 300 samples, and at two tt crossings outside the locked corners with 30 samples each. No row bounds the INL with mismatch. The largest |INL| of the 30 samples at tt_1v71_m40 reaches 1.008 LSB (sample 29), just above the 1.0 LSB that thresholds_inl asks without mismatch, and at the other two corners it stays below 0.50 LSB.

| corner | samples | within 0.9 LSB | median | 95th percentile | worst | mean LSB (standard deviation) |
|---|---|---|---|---|---|---|
| tt_1v80_27 | 30, seeds 1 to 30 (CI at b13050c) | 30 (100%) | 0.292 LSB | 0.485 LSB | 0.507 LSB (sample 15) | 12.51 mV (0.19 mV) |
| tt_1v71_m40 | 30, seeds 1 to 30 (CI at b13050c) | 30 (100%) | 0.533 LSB | 0.830 LSB | 0.849 LSB (sample 15) | 7.21 mV (0.23 mV) |
| tt_1v89_85 | 30, seeds 1 to 30 (CI at b13050c) | 30 (100%) | 0.228 LSB | 0.309 LSB | 0.339 LSB (sample 4) | 19.51 mV (0.17 mV) |
| tt_1v71_m40 | 300, seeds 1 to 300 (`make mc`) | 296 (98.7%) | 0.472 LSB | 0.781 LSB | 1.059 LSB (sample 134) | 7.18 mV (0.17 mV) |
| tt, 1.89 V, −40 C | 30, seeds 1 to 30 | 30 (100%) | 0.382 LSB | 0.607 LSB | 0.641 LSB (sample 15) | 9.69 mV (0.19 mV) |
| tt, 1.71 V, 85 C | 30, seeds 1 to 30 | 30 (100%) | 0.258 LSB | 0.431 LSB | 0.448 LSB (sample 15) | 14.61 mV (0.18 mV) |

The 300-sample run is `make mc SAMPLES=300 MC_CORNER=tt_1v71_m40 JOBS=2` on the sources of 2687178, whose bank, gain stage, bench and post script are those of b13050c, and its samples 1 to 30 give the post script's figures of the final CI's. It took 85 minutes on this host with two runs at once, 301 runs in all. Samples 134, 164, 177 and 245 have a largest |DNL| above 0.9 LSB. Its 90th and 99th percentiles are 0.682 LSB and 0.901 LSB, and the largest |INL| has a median of 0.487 LSB and reaches 1.209 LSB (sample 232). The report is `build/mc/mc_report.md` with the histogram `build/mc/dnl_histogram.png`, which is not kept in the repository.

The two crossings are `signoff sim signoff/tiq_flash4.toml thresholds --corner tt_1v71_m40 --at vdd=1.89 --samples 30 -j 3` and the same with `--corner tt_1v89_85 --at vdd=1.71`, on the sources of 2687178. Without mismatch they give an LSB of 9.64 mV and 14.56 mV, a largest |DNL| of 0.121 LSB and 0.071 LSB and a largest |INL| of 0.224 LSB and 0.078 LSB.

The sizing estimates that 0.81% of samples lie above 0.9 LSB at tt_1v71_m40 (`doc/sizing.md`), and the 300-sample run has 4 (1.3%). The 95% interval of a share of 4 in 300 runs from 0.36% to 3.4%, which holds the estimate, and at 0.81% about one 300-sample run in four would show 4 or more. All four failures sit on the top step of the series, from T14 to T15. DNL(14) is −1.059 LSB in sample 134, whose T15 fell below T14, −0.956 LSB in sample 245, −0.942 LSB in sample 164 and −0.900 LSB in sample 177, which misses the bound by 0.0002 LSB. That step involves comparator 15, (1, 15), whose estimated threshold sigma of 0.254 LSB at tt_1v71_m40 is the one above the sizing's bound of 0.2 LSB (`addunit:miss:sigma_scaling`, `doc/sizing.md`), and comparator 14, (2, 22), at 0.185 LSB. In the 30-sample runs the worst sample is sample 15 at four of the five tt points. There T7 lies high, close to T8 (DNL(7) = −0.849 LSB at tt_1v71_m40), and comparator 7, (4, 5), has an estimated sigma of 0.183 LSB.

## Second simulation and hand calculation

`make threshold-op` searches T7 at tt_1v80_27 again on the extracted bank and gain stage, by bisection of vin between 0.7070 V and 0.7170 V with one `.op` run for each point (`python -m addunit.op_search`, run folders in `build/op_search/`). Each run goes through the sizing's ngspice runner (`addunit/spice.py`), which writes the sign-off's start-up lines into the run folder, `ngbehavior=hsa` among them. On the sources of 4e5a041, whose cells other than gray_rom are those of b13050c, restricted to two cores of this host (`taskset -c 2,3`), it took 10 `.op` runs and 77 s with the extraction (71 CPU s).

| T7 at tt_1v80_27 | V |
|---|---|
| thresholds bench, 0.1 mV steps (CI at b13050c) | 0.7120500 |
| `.op` bisection, final bracket 0.7120391 to 0.7120781 | 0.7120586 |
| difference | 0.0086 mV (limit 0.1 mV) |

The bench reads T7 0.0086 mV below the middle of the bisection's bracket, and both lie inside the bracket. t7 rises from 0.03 V to 1.79 V between vin = 0.712045 V and 0.712055 V, so the interpolation on a 0.1 mV grid lands near the middle of the grid step that holds the transition. A 5 uV sweep over 0.71195 V to 0.71220 V put the crossing at 0.7120480 V, 0.002 mV below the bench's figure, both with the sign-off's start-up lines and KLU and with neither. That sweep is `ngspice -b` of the CI's tt_1v80_27 deck at b13050c with its control block cut to the sweep, in a copy of its folder.

The sizing's runner must run the kit's mode as the sign-off does (design review, R12), so it is compared with the bench at ss_1v71_85 too. `make threshold-dc` sweeps vin over 0.6960 V to 0.7060 V in 0.02 mV steps on the extracted bank and gain stage, in one deck through that runner (`python -m addunit.dc_level`, run folder `build/dc_level/`), and takes T7 where t7 rises through half of v(vdd). The target was run on the sources of 4e5a041, whose cells other than gray_rom are those of b13050c, and the bench's figure is from the CI run at b13050c.

| T7 at ss_1v71_85 | V |
|---|---|
| thresholds bench, 0.1 mV steps | 0.70085 |
| DC sweep through the sizing's runner, 0.02 mV steps | 0.70087 |
| difference | 0.02 mV (limit 0.1 mV) |
| the same deck run with no start-up file | 0.70087 |

The target took 28 s on two cores, extraction included. The last row is the same deck file run by `ngspice -b` in a folder without the start-up file (20 s on one core). Without the kit's mode it puts T7 at the same point to 0.1 uV, so on this bank the mode moves T7 at ss_1v71_85 by less than one 0.02 mV step, and this comparison no longer tells a runner without the start-up file from one with it.

The LSB, DNL and INL at tt_1v80_27 by hand from the printed levels of the CI run at b13050c:

- T15 − T1 = 0.8115500 − 0.6370500 = 0.1745000 V, so the LSB is 0.1745 V / 14 = 12.4643 mV. The bench prints 12.46429 mV.
- The widest step is T3 − T2 = 0.6622500 − 0.6488500 = 13.400 mV, so DNL(2) = 13.400 / 12.4643 − 1 = +0.0751 LSB. The narrowest is T11 − T10 = 0.7611500 − 0.7496500 = 11.500 mV, so DNL(10) = 11.500 / 12.4643 − 1 = −0.0774 LSB. The bench prints a largest |DNL| of 0.07736 LSB.
- The largest INL is at k = 5. (T5 − T1) / LSB − 4 = 51.000 / 12.4643 − 4 = +0.0917 LSB, and the sum of DNL(1) to DNL(4), −0.0533 + 0.0751 − 0.0051 + 0.0751 = +0.0918 LSB, agrees to the rounding. The bench prints a largest |INL| of 0.09169 LSB.

The post script's own tests (`tests/test_linearity.py`) hold a hand-worked series, the 0.9 LSB bound from both sides, unequal DNL and INL in both orders, an out-of-order pair, and missing, garbled and uncrossed data.

## The k7_pfet_halved fault

`tests/faults/k7_pfet_halved.patch` gives comparator 7 2 pfet units in place of 5 in the sizing table, so the netlister and the layout generator both draw tiq_comp_n4p2, and the patched tiq_bank and gain_stage still match their netlists in the LVS of the fault's own run. It is a `[[fault]]` with fails = "spec:thresholds_dnl". In `.ci/run` on a clean clone at b13050c, on four cores, the sign-off simulated that row alone at the nine corners, one after another in 148 s, and caught it at every one:

| corner | T4 (V) | T5 (V) | T7 with the fault (V) | largest abs DNL (LSB) |
|---|---|---|---|---|
| tt_1v80_27 | 0.67465 | 0.68805 | 0.67725 | 2.813 |
| tt_1v71_m40 | 0.62895 | 0.63685 | 0.63055 | 2.829 |
| tt_1v89_85 | 0.70817 | 0.72835 | 0.71205 | 2.773 |
| ss_1v71_m40 | 0.63265 | 0.64025 | 0.63415 | 2.831 |
| ss_1v71_85 | 0.65975 | 0.67445 | 0.66255 | 2.808 |
| ff_1v71_85 | 0.64575 | 0.66205 | 0.64885 | 2.796 |
| ff_1v89_85 | 0.69985 | 0.72105 | 0.70385 | 2.779 |
| sf_1v71_m40 | 0.58525 | 0.59285 | 0.58675 | 2.823 |
| fs_1v89_85 | 0.74905 | 0.76985 | 0.75297 | 2.776 |

T7 falls between T4 and T5 at every corner. So T6 to T7 is a negative step of more than one LSB, and the DNL is below −1. The entry `k7_pfet_halved_ramp` holds the same patch against spec:dnl in a release run (`doc/tiq_flash4.md`, Static transfer on the slow ramp).

## Run cost

Every time in this section was taken on this host, which is slower than the one on which the bench's budget of 10 s a run was set (`doc/tiq_flash4.md`, Run cost). The ramp deck at sf_1v71_m40 took 468 CPU s alone here at 8552dab against 206 s there (architecture, Budgets, Hosts differ), so run times here are about 2.3 times those of that host.

Wall times of one run, each `ngspice -b` of the CI's own deck at 4e5a041, which is the same file as at b13050c, with the sign-off's start-up lines, in a copy of its folder, pinned to one core of a machine busy with other jobs, in two rounds that interleave the five decks:

| run | round 1 (s) | round 2 (s) |
|---|---|---|
| tt_1v80_27, as the bench runs it (KLU) | 19.4 | 17.4 |
| tt_1v80_27 with the default sparse solver | 31.9 | 24.1 |
| tt_1v80_27 with `option noopiter` | 52.8 | 35.0 |
| tt_1v71_m40, as the bench runs it (KLU, `option noopiter`) | 41.0 | 31.5 |
| tt_1v71_m40 without `option noopiter` | 82.7 | 93.8 |

Each of the five gives the post script's levels of the CI run at its corner to the last printed digit, and the KLU and sparse runs differ by at most 1e-9 V in any value that they write. The host's load changed from one run to the next, so the two rounds differ by up to a third.

Decks cut down from the tt_1v80_27 deck and run the same way, twice each, show where the time goes. Start-up, which reads and expands the extracted netlists, takes 1.8 s to 2.5 s. One dc command of 120 steps took 8.2 s to 9.2 s with the sparse solver and 5.0 s to 5.4 s with KLU. Twenty dc commands of 6 steps each, the same 120 steps, took 16.9 s to 18.6 s and 7.6 s to 10.3 s, so each dc command costs about 0.5 s to start with the sparse solver and about 0.2 s with KLU. The bench has 32 dc commands, so that start is a large part of a run with the sparse solver.

The sign-off runs the bench 99 times (9 corners, and 30 samples at each of the three tt corners), and the fault 9 more times. A run's time is read from its folder, from the writing of the deck to the end of the post script. In `.ci/run` on a clean clone at 521ccdd, restricted to two cores with nothing else running, the 99 runs took 1,835 s, 18.5 s a run. In `.ci/run` on a clean clone at b13050c, on four cores, they took 3,101 s, 31.3 s a run, with several simulations at once and other jobs on the host's other cores, so each run took longer than in the two-core CI.

| runs | two-core CI at 521ccdd (s) | four-core CI at b13050c (s) |
|---|---|---|
| six warm corners | 10.6 to 15.8 | 10.7 to 25.3 |
| three corners at −40 C | 21.4 to 31.2 | 35.8 to 40.6 |
| 60 samples at tt_1v80_27 and tt_1v89_85 | 8.6 to 20.5 | 9.2 to 27.7 |
| 30 samples at tt_1v71_m40 | 24.6 to 43.4 | 38.2 to 80.6 |

The 18.5 s a run of the two-core CI is above the 10 s that the budget allows. Divided by the host ratio of 2.3 it comes to about 8.0 s a run, which is an estimate for the budget's host and not a run there. The 30 samples at tt_1v71_m40 make up about half of the bench's time in the two-core CI (931 s of 1,835 s) and 57% in the four-core CI (1,771 s of 3,101 s). The whole CI run and its budget are costed once, in `doc/tiq_flash4.md` (Run cost).

Not done yet: the bench instantiates the bank and the gain stage, not the top cell. The latch and the ROM hold state, and a DC sweep of the whole converter costs more Newton iterations a step. An 11-step DC sweep of vin over 0.60 V to 0.80 V on the extracted tiq_flash4 at tt_1v80_27 took 396 Newton iterations, about 36 a step and with no gmin stepping, against about 14 a step for the front end alone. That run is `ngspice -b` of the ramp deck at tt_1v80_27 of `.ci/run` on a clean clone at b13050c, with the sign-off's start-up lines and its control block cut to that sweep and `rusage everything`, in a copy of its folder, and it took 8.6 s on one core. The ramp bench's levels on the whole converter are compared with these in `doc/tiq_flash4.md` (Static transfer on the slow ramp).
