# Comparator sizing

The sizing table `designs/tiq_flash4.sizing.csv` gives, for each comparator k = 1 to 15, the nfet and pfet unit counts (mn, mp) of its first stage, its threshold T(k) at tt_1v80_27 and the threshold sigma estimated from the kit's mismatch coefficients. `python -m addunit.sizing` writes it from `designs/tiq_flash4.toml`, and both the netlister and the layout generator read it. `make sizing` runs it when the sizing code or the design changes, and `make sizing-check` runs it again under `build/` and compares the result with the committed table and decks. Every ngspice run has its own folder under `build/sizing/tiq_flash4/`, one thread and no random element. Each folder gets the start-up file that signoff writes for its sky130 runs, so every deck runs in the kit's compatibility mode (`set ngbehavior=hsa`), as the benches that sign the comparators off do. The lines are held in `addunit/spice.py` and nowhere else.

## Procedure

1. **First pass.** An operating point of the unit inverter (one nfet unit and one pfet unit, input tied to output) at tt, the design supply and 27 C gives its threshold Vm and the Vth of both devices at that point. The mobility ratio comes from the square law applied to the saturation currents of the two units at |VGS| = |VDS| = VDD. From these the TIQ document's procedure (section 2.1) gives AR = VDD − (|Vtp| + Vtn), LSB = AR/15 and Vref(k) = Vmin + k·LSB, with Vmin placed so that Vref(8) = Vm.
2. **Equation table.** The document's switching-threshold equation, with those parameters, is evaluated for every (mn, mp) up to 16 units, and each Vref(k) takes the nearest entry, the one nearest the diagonal mn + mp = 17 among equally near entries. This seed is reported and not used further. The equation cannot go below Vtn and is poor in weak inversion (design review, R6).
3. **Unit curves.** At every corner, one deck sweeps the second stage with the two gain-stage inverters to find the voltage on mid at which t crosses VDD/2, and then sweeps the gate of one nfet unit and one pfet unit with their drains held at that voltage. At DC the second stage draws no current from mid, so the chain's threshold is the gate voltage at which mn·In = mp·Ip. This gives the threshold of every ratio at every corner in one short run per corner.
4. **Series search.** The 159 distinct ratios within 16 units, each as its smallest pair, are sorted by their tt threshold. A grid of series T1 + (k − 1)·LSB, over centres in 0.1 mV steps and LSBs in 0.05 mV steps from 0.85 times the first pass's LSB up to the widest the ratios allow, picks the nearest ratio for each k. A table is accepted when its picks rise, span at least that smallest LSB, and have end-point DNL and INL below 0.1 LSB at tt. Among the accepted tables the one with the lowest worst end-point INL over the nine corners of the design is kept (then the one with fewer units).
5. **Whole chains.** The ratios within two places of each pick are netlisted as whole comparators (the netlister's subcircuit, with one instance for each gate, followed by the two gain-stage inverters) and swept at tt in 0.1 mV steps over a window of ±6 mV about the unit-curve figure. The window is placed on a common 0.1 mV grid of vin. The gain stage switches t within one step, so a threshold is read to half a step, and the grid makes a ratio read the same value each time it is swept. The search of step 4 is then repeated with these tt thresholds.
6. **Mismatch scaling.** Each chosen ratio is multiplied by the smallest whole factor, within 16 units, that brings the estimated threshold sigma below 0.15 LSB. The estimate is the kit's Vth mismatch of one gate (coefficient over sqrt(W·L), with the size factor of the kit's nfet subcircuit) propagated through the two units' transconductances at the threshold: sigma(T) = sqrt((mn·gn²·σn² + mp·gp²·σp²)/2) / (mn·gn + mp·gp), where gn and gp are the transconductances of one two-gate unit. A ratio that cannot reach the bound keeps the largest factor and is reported.
7. **Confirmation.** The scaled pairs are swept again as whole chains at every corner, in 0.1 mV steps. These thresholds are the table's T(k), and the per-corner LSB, DNL and INL come from them.
8. **Monte Carlo estimate.** 20,000 draws (seed 1) of Gaussian threshold errors with the estimated sigmas, about the tt thresholds, give the share of samples whose largest |DNL| is above 0.9 LSB.

The sizing run also writes two decks for `signoff sim` on the extracted cells: `benches/bank_dc.sp`, a plain DC sweep of vin over all 15 comparators with their gain-stage inverters, and `benches/comparator_mc.sp`, the comparator of largest estimated sigma alone, for a mismatch run. Neither gates a row.

## Results

Run: `make sizing` on the sources of commit 183769e, for the chosen unit (W = 1 um, L = 0.35 um, minimum second stage), 47 s wall and 3.6 CPU minutes on 8 cores.

**First pass.** The unit inverter switches at Vm = 0.7295 V, with Vtn = 0.6596 V, |Vtp| = 0.8961 V and a mobility ratio of 2.64. That gives AR = 0.2444 V and a first-pass LSB of 16.29 mV. The references run from 0.6155 V to 0.8436 V. The equation's seed puts (16, 1), at 0.6921 V, on the lowest five references, since the square law cannot go below Vtn (R6).

**Search.** The unit curves predicted all 70 swept chains within 0.045 mV. 55 tables met DNL and INL below 0.1 LSB at tt. The one kept has a worst INL of 0.317 LSB over the corners, at tt_1v71_m40. Its fitted series has Vmin = 0.6393 V and an LSB of 13.67 mV, against the first pass's 16.29 mV, because the series gives up the extreme ratios in favour of lower INL at the corners. The end-point LSB at tt is 13.77 mV.

| k | mn | mp | T(k) at tt_1v80_27 (V) | estimated sigma (mV) |
|---|---|---|---|---|
| 1 | 13 | 2 | 0.65215 | 1.88 |
| 2 | 9 | 2 | 0.66655 | 2.11 |
| 3 | 16 | 5 | 0.68015 | 1.49 |
| 4 | 9 | 4 | 0.69435 | 1.87 |
| 5 | 13 | 8 | 0.70775 | 1.47 |
| 6 | 7 | 6 | 0.72155 | 1.90 |
| 7 | 11 | 13 | 0.73525 | 1.43 |
| 8 | 8 | 13 | 0.74895 | 1.59 |
| 9 | 4 | 9 | 0.76315 | 2.11 |
| 10 | 4 | 12 | 0.77585 | 1.99 |
| 11 | 4 | 16 | 0.78865 | 1.88 |
| 12 | 2 | 11 | 0.80295 | 2.48 |
| 13 | 2 | 15 | 0.81685 | 2.32 |
| 14 | 1 | 10 | 0.82985 | 3.08 |
| 15 | 1 | 14 | 0.84495 | 2.85 |

At tt the worst DNL is +0.096 LSB and the worst INL −0.096 LSB. At the other corners the confirming sweeps give:

| corner | T1 (V) | T15 (V) | LSB (mV) | worst DNL (LSB) | worst INL (LSB) |
|---|---|---|---|---|---|
| tt_1v80_27 | 0.6522 | 0.8450 | 13.77 | +0.096 | −0.096 |
| tt_1v71_m40 | 0.6273 | 0.7380 | 7.91 | +0.138 | +0.317 |
| tt_1v89_85 | 0.6665 | 0.9605 | 21.00 | +0.114 | −0.262 |
| ss_1v71_m40 | 0.6340 | 0.7397 | 7.55 | +0.139 | +0.272 |
| ss_1v71_85 | 0.6356 | 0.8438 | 14.87 | +0.116 | −0.116 |
| ff_1v71_85 | 0.6119 | 0.8493 | 16.95 | +0.115 | −0.159 |
| ff_1v89_85 | 0.6528 | 0.9658 | 22.35 | −0.110 | −0.315 |
| sf_1v71_m40 | 0.5751 | 0.6826 | 7.68 | +0.133 | +0.287 |
| fs_1v89_85 | 0.7148 | 1.0199 | 21.79 | +0.115 | −0.292 |

These are DC figures of the schematic chains. The specification's DNL and INL rows are judged later on the ramp bench of the extracted converter. The full-scale range follows temperature strongly: at −40 C the LSB is 7.5 mV to 7.9 mV, and at 85 C with 1.89 V it is 21 mV to 22 mV.

**What moved from the run at 84aa7f7.** The unit counts of all 15 comparators are the same, so the drawn comparators, the bank and every other cell are unchanged. The GDS of all 20 cells built from the new table was compared with that of d624862 by KLayout's layout diff, and every cell matched in polygons and labels; the schematic netlists are identical byte for byte. Two changes moved the figures.

- *The kit's mode.* Two sizing runs of the sources of d624862 into `build/`, one as committed and one with only the start-up file added, show the mode alone: the ss thresholds rise by 1.2 mV to 1.5 mV at ss_1v71_85 and by 1.7 mV to 2.2 mV at ss_1v71_m40, and the ff ones fall by 1.3 mV to 1.6 mV at both ff corners. The tt, sf and fs corners move by 0.015 mV at most. The search kept the same table in both modes. Its acceptance is judged at tt, which did not move, and its worst corner, tt_1v71_m40, did not move either. At ss_1v71_85 the table's T7 moved from 0.72397 V to 0.72535 V.
- *The common grid.* In the kit's mode the unit study's first candidate (W = 1 um, L = 1 um, unit second stage) kept a table whose confirming sweep at tt gave an INL of +0.103 LSB, and the run stopped. Its candidate sweeps and its confirming sweep had read each ratio 0.05 mV apart, half a step, because their windows sat on different grids. With the common grid every tt threshold of this table lies on the middle of a 0.1 mV step, within 0.06 mV of its old value, and the tt DNL and INL are 0.096 LSB. The search accepts 55 tables on the common grid, against 57 before, and keeps the same one.

**Matching.** With W = 1 um and L = 0.35 um, one gate's Vth sigma is 9.35 mV for the nfet (3.356 mV·um over sqrt(0.35 um²) is 5.67 mV, times the kit's size factor of 1.65) and 9.90 mV for the pfet. Nine of the 15 ratios reach the 0.15 LSB target (2.07 mV). Six cannot reach it within 16 units and keep the largest factor allowed: (9, 2), (4, 9), (2, 11), (2, 15), (1, 10) and (1, 14). The worst is (1, 10) at 3.08 mV, 0.22 LSB. This stands in `signoff/pending` as `addunit:miss:sigma_scaling`. The estimated share of Monte Carlo samples with a DNL above 0.9 LSB is 0.54% (20,000 draws, seed 1).

## Cross-checks

- **Thresholds against a second simulation.** `signoff sim signoff/tiq_flash4.toml bank_dc --corner tt_1v80_27` on the sources of 183769e runs `benches/bank_dc.sp`, a plain DC sweep of vin in 0.1 mV steps over all 15 extracted comparators with their gain-stage inverters. It is a separate deck, with signoff's models and Magic's netlists. Its sweep starts on the sizing's grid, and every threshold falls in the same 0.1 mV step as the table's, so the two agree to the step (0.007 LSB); its DNL and INL are both 0.096 LSB. The run took 2.9 minutes on one core. At 84aa7f7, before the common grid, the same bench lay within 0.06 mV of the table at every k.
- **Sigma against the kit's mismatch models.** `signoff sim signoff/tiq_flash4.toml comparator_mc --corner tt_1v80_27 --samples 30` on the sources of 183769e runs `benches/comparator_mc.sp` on the extracted tiq_comp_n1p10 (k = 14, the largest estimated sigma) for 30 samples with seeds 1 to 30. The threshold's sample sigma is 3.36 mV about a mean of 0.8294 V, as at 84aa7f7. The estimate of 3.08 mV is 8% below it, inside the 30% that we allow this comparison. The run took 59 s on two cores.
- **The TIQ document's example.** `tests/test_sizing.py` recomputes its 100 mV LSB from its 1.5 V range.
