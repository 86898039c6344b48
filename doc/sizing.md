# Comparator sizing

The sizing table `designs/tiq_flash4.sizing.csv` gives, for each comparator k = 1 to 15, the nfet and pfet unit counts (mn, mp) of its first stage, its threshold T(k) at tt_1v80_27, the threshold sigma at tt_1v80_27 estimated from the kit's mismatch coefficients, and the largest of that sigma over the three tt corners, each in its own corner's LSB (sigma_lsb). `python -m addunit.sizing` writes it from `designs/tiq_flash4.toml`, and both the netlister and the layout generator read it. `make sizing` runs it when the sizing code or the design changes, and `make sizing-check` runs it again under `build/` and compares the result with the committed table and decks. Every ngspice run has its own folder under `build/sizing/tiq_flash4/`, one thread and no random element. Each folder gets the start-up file that signoff writes for its sky130 runs, so every deck runs in the kit's compatibility mode (`set ngbehavior=hsa`), as the benches that sign the comparators off do. The lines are held in `addunit/spice.py` and nowhere else.

## Procedure

1. **First pass.** An operating point of the unit inverter (one nfet unit and one pfet unit, input tied to output) at tt, the design supply and 27 C gives its threshold Vm and the Vth of both devices at that point. The mobility ratio comes from the square law applied to the saturation currents of the two units at |VGS| = |VDS| = VDD. From these the TIQ document's procedure (section 2.1) gives AR = VDD − (|Vtp| + Vtn), LSB = AR/15 and Vref(k) = Vmin + k·LSB, with Vmin placed so that Vref(8) = Vm.
2. **Equation table.** The document's switching-threshold equation, with those parameters, is evaluated for every (mn, mp) up to 16 units, and each Vref(k) takes the nearest entry, the one nearest the diagonal mn + mp = 17 among equally near entries. This seed is reported and not used further. The equation cannot go below Vtn and is poor in weak inversion (design review, R6).
3. **Unit curves.** At every corner, one deck sweeps the second stage with the two gain-stage inverters to find the voltage on mid at which t crosses VDD/2, and then sweeps the gate of one nfet unit and one pfet unit with their drains held at that voltage. At DC the second stage draws no current from mid, so the chain's threshold is the gate voltage at which mn·In = mp·Ip. This gives the threshold of every ratio at every corner in one short run per corner.
4. **Series search.** The 159 distinct ratios within `ratio_units` = 16 units, each as its smallest pair, are sorted by their tt threshold. A grid of series T1 + (k − 1)·LSB, over centres in 0.1 mV steps and LSBs in 0.05 mV steps from 0.85 times the first pass's LSB up to the widest the ratios allow, picks the nearest ratio for each k. A table is accepted when its picks rise, span at least that smallest LSB, and have end-point DNL and INL below 0.1 LSB at tt. Each accepted table is scaled for matching as in step 6. Among the tables whose worst end-point INL over the nine corners of the design lies within 0.05 LSB of the lowest, the one with the fewest units after scaling is kept (then the one with the lower INL). The mid-range ratios near 1 draw most of the current at tt_1v89_85, and a few hundredths of an LSB of INL are not worth their units.
5. **Whole chains.** The ratios within two places of each pick are netlisted as whole comparators (the netlister's subcircuit, with one instance for each gate, followed by the two gain-stage inverters) and swept at tt in 0.1 mV steps over a window of ±6 mV about the unit-curve figure. The window is placed on a common 0.1 mV grid of vin. The gain stage switches t within one step, so a threshold is read to half a step, and the grid makes a ratio read the same value each time it is swept. The search of step 4 is then repeated with these tt thresholds.
6. **Mismatch scaling.** Each chosen ratio is multiplied by the smallest whole factor, within `max_units` = 24 units for a device, that brings the estimated threshold sigma below 0.2 LSB at each of the three tt corners, measured against that corner's own LSB. The LSB shrinks from about 12.5 mV at tt_1v80_27 to about 7.2 mV at tt_1v71_m40, while a threshold's spread in mV stays about the same, so the cold corner sets the factor. With every comparator at 0.2 LSB, the worst step between neighbours has a sigma of about 0.28 LSB, and the estimate below puts about 1% of samples above 0.9 LSB. The estimate is the kit's Vth mismatch of one gate (coefficient over sqrt(W·L), with the size factor of the kit's nfet subcircuit) propagated through the two units' transconductances at the threshold: sigma(T) = sqrt((mn·gn²·σn² + mp·gp²·σp²)/2) / (mn·gn + mp·gp), where gn and gp are the transconductances of one two-gate unit. A ratio that cannot reach the bound keeps the largest factor and is reported.
7. **Confirmation.** The scaled pairs are swept again as whole chains at every corner, in 0.1 mV steps. These thresholds are the table's T(k), and the per-corner LSB, DNL and INL come from them.
8. **Monte Carlo estimate.** At each tt corner, 20,000 draws (seed 1) of Gaussian threshold errors with the sigmas estimated there, about that corner's confirmed thresholds, give the share of samples whose largest |DNL| is above 0.9 LSB. The largest of the three is reported.

The sizing run also writes two decks for `signoff sim` on the extracted cells: `benches/bank_dc.sp`, a plain DC sweep of vin over all 15 comparators with their gain-stage inverters, and `benches/comparator_mc.sp`, the comparator of largest sigma_lsb alone, for a mismatch run. Neither gates a row.

## Results

Run: `make sizing` on the sources of commit 2687178, for the chosen unit (W = 2 um, L = 0.42 um, minimum second stage), 61 s wall and 4.1 CPU minutes on 8 cores.

**First pass.** The unit inverter switches at Vm = 0.7047 V, with Vtn = 0.6392 V, |Vtp| = 0.9459 V and a mobility ratio of 2.57. That gives AR = 0.2149 V and a first-pass LSB of 14.33 mV. The references run from 0.6044 V to 0.8050 V. The equation's seed puts (16, 1), at 0.6682 V, on the lowest five references, since the square law cannot go below Vtn (R6).

**Search.** The unit curves predicted all 70 swept chains within 0.045 mV. 47 tables met DNL and INL below 0.1 LSB at tt. The one kept has 238 units after scaling and a worst INL over the corners of 0.310 LSB by the search's figures, 0.308 LSB in the confirming sweeps, at ff_1v89_85. Its fitted series has Vmin = 0.6249 V and an LSB of 12.43 mV, against the first pass's 14.33 mV, because the series gives up the extreme ratios in favour of lower INL at the corners. The end-point LSB at tt is 12.46 mV.

| k | mn | mp | T(k) at tt_1v80_27 (V) | estimated sigma at tt_1v80_27 (mV) | sigma_lsb |
|---|---|---|---|---|---|
| 1 | 12 | 2 | 0.63705 | 1.14 | 0.196 |
| 2 | 13 | 3 | 0.64885 | 1.02 | 0.168 |
| 3 | 9 | 3 | 0.66225 | 1.13 | 0.178 |
| 4 | 15 | 7 | 0.67465 | 0.82 | 0.124 |
| 5 | 6 | 4 | 0.68805 | 1.21 | 0.176 |
| 6 | 11 | 10 | 0.69985 | 0.84 | 0.120 |
| 7 | 4 | 5 | 0.71205 | 1.31 | 0.183 |
| 8 | 7 | 12 | 0.72435 | 0.93 | 0.129 |
| 9 | 3 | 7 | 0.73645 | 1.34 | 0.185 |
| 10 | 4 | 13 | 0.74965 | 1.08 | 0.152 |
| 11 | 3 | 13 | 0.76115 | 1.18 | 0.168 |
| 12 | 2 | 12 | 0.77425 | 1.34 | 0.197 |
| 13 | 2 | 16 | 0.78595 | 1.26 | 0.190 |
| 14 | 2 | 22 | 0.79885 | 1.18 | 0.185 |
| 15 | 1 | 15 | 0.81155 | 1.55 | 0.254 |

At tt the worst DNL is −0.077 LSB and the worst INL +0.092 LSB. At the other corners the confirming sweeps give:

| corner | T1 (V) | T15 (V) | LSB (mV) | worst DNL (LSB) | worst INL (LSB) |
|---|---|---|---|---|---|
| tt_1v80_27 | 0.6370 | 0.8115 | 12.46 | −0.077 | +0.092 |
| tt_1v71_m40 | 0.6063 | 0.7066 | 7.16 | +0.131 | +0.271 |
| tt_1v89_85 | 0.6542 | 0.9268 | 19.48 | −0.153 | −0.265 |
| ss_1v71_m40 | 0.6109 | 0.7080 | 6.94 | +0.125 | +0.239 |
| ss_1v71_85 | 0.6179 | 0.8107 | 13.77 | +0.082 | +0.103 |
| ff_1v71_85 | 0.6003 | 0.8162 | 15.42 | −0.079 | −0.108 |
| ff_1v89_85 | 0.6435 | 0.9318 | 20.59 | −0.169 | −0.308 |
| sf_1v71_m40 | 0.5631 | 0.6614 | 7.02 | +0.125 | +0.230 |
| fs_1v89_85 | 0.6937 | 0.9757 | 20.15 | −0.161 | −0.293 |

These are DC figures of the schematic chains. The specification's DNL and INL rows are judged later on the ramp bench of the extracted converter. The full-scale range follows temperature strongly: at −40 C the LSB is 6.9 mV to 7.2 mV, and at 85 C with 1.89 V it is 19.5 mV to 20.6 mV.

**Matching.** With W = 2 um and L = 0.42 um, one gate's Vth sigma is 4.86 mV for the nfet (3.356 mV·um over sqrt(0.84 um²) is 3.66 mV, times the kit's size factor of 1.33) and 6.39 mV for the pfet. Every sigma_lsb is largest at tt_1v71_m40. Eight ratios meet the 0.2 LSB bound as they are, and six need a factor of 2 or 3: (6, 1), (3, 1), (3, 2), (1, 6), (1, 8) and (1, 11). (1, 15) cannot reach it within 24 units and keeps a single nfet unit, at 1.55 mV and 0.254 LSB. This stands in `signoff/pending` as `addunit:miss:sigma_scaling`. The estimated share of Monte Carlo samples with a DNL above 0.9 LSB is 0.81% at tt_1v71_m40, and none of the 20,000 draws (seed 1) exceeds it at the other two tt corners.

## Cross-checks

- **Thresholds against a second simulation.** `signoff sim signoff/tiq_flash4.toml bank_dc --corner tt_1v80_27` on the sources of 2687178 runs `benches/bank_dc.sp`, a plain DC sweep of vin in 0.1 mV steps over all 15 extracted comparators with their gain-stage inverters. It is a separate deck, with signoff's models and Magic's netlists. Its sweep starts on the sizing's grid, and every threshold falls in the same 0.1 mV step as the table's, so the two agree to the step (0.008 LSB), and its DNL and INL are those of the table. The run took 2.4 minutes on one core.
- **Sigma against the kit's mismatch models.** `signoff sim signoff/tiq_flash4.toml comparator_mc --corner tt_1v80_27,tt_1v71_m40 --samples 30` on the sources of 2687178 runs `benches/comparator_mc.sp` on the extracted tiq_comp_n1p15 (k = 15, the largest sigma_lsb) for 30 samples with seeds 1 to 30 at each corner. The threshold's sample sigma is 1.49 mV about a mean of 0.8121 V at tt_1v80_27, where the estimate of 1.55 mV is 4% above it, and 1.73 mV about 0.7074 V at tt_1v71_m40, where the estimate of 0.254 LSB of 7.16 mV, 1.82 mV, is 5% above it. Both lie inside the 30% that we allow this comparison. The 60 runs took 2.3 minutes on two cores.
- **The TIQ document's example.** `tests/test_sizing.py` recomputes its 100 mV LSB from its 1.5 V range.
