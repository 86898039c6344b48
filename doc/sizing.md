# Comparator sizing

The sizing table `designs/tiq_flash4.sizing.csv` gives, for each comparator k = 1 to 15, the nfet and pfet unit counts (mn, mp) of its first stage, its threshold T(k) at tt_1v80_27 and the threshold sigma estimated from the kit's mismatch coefficients. `python -m addunit.sizing` writes it from `designs/tiq_flash4.toml`, and both the netlister and the layout generator read it. `make sizing` runs it when the sizing code or the design changes, and `make sizing-check` runs it again under `build/` and compares the result with the committed table and decks. Every ngspice run has its own folder under `build/sizing/tiq_flash4/`, one thread and no random element.

## Procedure

1. **First pass.** An operating point of the unit inverter (one nfet unit and one pfet unit, input tied to output) at tt, the design supply and 27 C gives its threshold Vm and the Vth of both devices at that point. The mobility ratio comes from the square law applied to the saturation currents of the two units at |VGS| = |VDS| = VDD. From these the TIQ document's procedure (section 2.1) gives AR = VDD − (|Vtp| + Vtn), LSB = AR/15 and Vref(k) = Vmin + k·LSB, with Vmin placed so that Vref(8) = Vm.
2. **Equation table.** The document's switching-threshold equation, with those parameters, is evaluated for every (mn, mp) up to 16 units, and each Vref(k) takes the nearest entry, the one nearest the diagonal mn + mp = 17 among equally near entries. This seed is reported and not used further. The equation cannot go below Vtn and is poor in weak inversion (design review, R6).
3. **Unit curves.** At every corner, one deck sweeps the second stage with the two gain-stage inverters to find the voltage on mid at which t crosses VDD/2, and then sweeps the gate of one nfet unit and one pfet unit with their drains held at that voltage. At DC the second stage draws no current from mid, so the chain's threshold is the gate voltage at which mn·In = mp·Ip. This gives the threshold of every ratio at every corner in one short run per corner.
4. **Series search.** The 159 distinct ratios within 16 units, each as its smallest pair, are sorted by their tt threshold. A grid of series T1 + (k − 1)·LSB, over centres in 0.1 mV steps and LSBs in 0.05 mV steps from 0.85 times the first pass's LSB up to the widest the ratios allow, picks the nearest ratio for each k. A table is accepted when its picks rise, span at least that smallest LSB, and have end-point DNL and INL below 0.1 LSB at tt. Among the accepted tables the one with the lowest worst end-point INL over the nine corners of the design is kept (then the one with fewer units).
5. **Whole chains.** The ratios within two places of each pick are netlisted as whole comparators (the netlister's subcircuit, with one instance for each gate, followed by the two gain-stage inverters) and swept at tt in 0.1 mV steps over a window of ±6 mV about the unit-curve figure. The search of step 4 is then repeated with these tt thresholds.
6. **Mismatch scaling.** Each chosen ratio is multiplied by the smallest whole factor, within 16 units, that brings the estimated threshold sigma below 0.15 LSB. The estimate is the kit's Vth mismatch of one gate (coefficient over sqrt(W·L), with the size factor of the kit's nfet subcircuit) propagated through the two units' transconductances at the threshold: sigma(T) = sqrt((mn·gn²·σn² + mp·gp²·σp²)/2) / (mn·gn + mp·gp), where gn and gp are the transconductances of one two-gate unit. A ratio that cannot reach the bound keeps the largest factor and is reported.
7. **Confirmation.** The scaled pairs are swept again as whole chains at every corner, in 0.1 mV steps. These thresholds are the table's T(k), and the per-corner LSB, DNL and INL come from them.
8. **Monte Carlo estimate.** 20,000 draws (seed 1) of Gaussian threshold errors with the estimated sigmas, about the tt thresholds, give the share of samples whose largest |DNL| is above 0.9 LSB.

The sizing run also writes two decks for `signoff sim` on the extracted cells: `benches/bank_dc.sp`, a plain DC sweep of vin over all 15 comparators with their gain-stage inverters, and `benches/comparator_mc.sp`, the comparator of largest estimated sigma alone, for a mismatch run. Neither gates a row.

## Results

Run: `make sizing` at commit 84aa7f7, for the chosen unit (W = 1 um, L = 0.35 um, minimum second stage), 75 s wall and 5 CPU minutes on 8 cores. `make sizing-check` at the same commit gave the same table and decks.

**First pass.** The unit inverter switches at Vm = 0.7295 V, with Vtn = 0.6596 V, |Vtp| = 0.8961 V and a mobility ratio of 2.64. That gives AR = 0.2444 V and a first-pass LSB of 16.29 mV. The references run from 0.6155 V to 0.8436 V. The equation's seed puts (16, 1), at 0.6921 V, on the lowest five references, since the square law cannot go below Vtn (R6).

**Search.** The unit curves predicted all 70 swept chains within 0.033 mV. 57 tables met DNL and INL below 0.1 LSB at tt. The one kept has a worst INL of 0.319 LSB over the corners, at tt_1v71_m40. Its fitted series has Vmin = 0.6392 V and an LSB of 13.67 mV, against the first pass's 16.29 mV, because the series gives up the extreme ratios in favour of lower INL at the corners. The end-point LSB at tt is 13.77 mV.

| k | mn | mp | T(k) at tt_1v80_27 (V) | estimated sigma (mV) |
|---|---|---|---|---|
| 1 | 13 | 2 | 0.65216 | 1.88 |
| 2 | 9 | 2 | 0.66654 | 2.11 |
| 3 | 16 | 5 | 0.68010 | 1.49 |
| 4 | 9 | 4 | 0.69434 | 1.87 |
| 5 | 13 | 8 | 0.70771 | 1.47 |
| 6 | 7 | 6 | 0.72155 | 1.90 |
| 7 | 11 | 13 | 0.73519 | 1.43 |
| 8 | 8 | 13 | 0.74891 | 1.59 |
| 9 | 4 | 9 | 0.76314 | 2.11 |
| 10 | 4 | 12 | 0.77584 | 1.99 |
| 11 | 4 | 16 | 0.78864 | 1.88 |
| 12 | 2 | 11 | 0.80289 | 2.48 |
| 13 | 2 | 15 | 0.81685 | 2.32 |
| 14 | 1 | 10 | 0.82980 | 3.08 |
| 15 | 1 | 14 | 0.84495 | 2.86 |

At tt the worst DNL is +0.0998 LSB and the worst INL −0.0998 LSB. At the other corners the confirming sweeps give:

| corner | T1 (V) | T15 (V) | LSB (mV) | worst DNL (LSB) | worst INL (LSB) |
|---|---|---|---|---|---|
| tt_1v80_27 | 0.6522 | 0.8450 | 13.77 | +0.100 | −0.100 |
| tt_1v71_m40 | 0.6273 | 0.7380 | 7.91 | +0.146 | +0.319 |
| tt_1v89_85 | 0.6666 | 0.9605 | 21.00 | +0.113 | −0.260 |
| ss_1v71_m40 | 0.6323 | 0.7374 | 7.51 | +0.131 | +0.270 |
| ss_1v71_85 | 0.6344 | 0.8423 | 14.85 | +0.114 | −0.114 |
| ff_1v71_85 | 0.6132 | 0.8508 | 16.97 | +0.115 | −0.156 |
| ff_1v89_85 | 0.6541 | 0.9673 | 22.37 | −0.111 | −0.307 |
| sf_1v71_m40 | 0.5750 | 0.6825 | 7.68 | +0.137 | +0.289 |
| fs_1v89_85 | 0.7148 | 1.0199 | 21.79 | +0.113 | −0.291 |

These are DC figures of the schematic chains. The specification's DNL and INL rows are judged later on the ramp bench of the extracted converter. The full-scale range follows temperature strongly: at −40 C the LSB is 7.5 mV to 7.9 mV, and at 85 C with 1.89 V it is 21 mV to 22 mV.

**Matching.** With W = 1 um and L = 0.35 um, one gate's Vth sigma is 9.35 mV for the nfet (3.356 mV·um over sqrt(0.35 um²) is 5.67 mV, times the kit's size factor of 1.65) and 9.90 mV for the pfet. Nine of the 15 ratios reach the 0.15 LSB target (2.07 mV). Six cannot reach it within 16 units and keep the largest factor allowed: (9, 2), (4, 9), (2, 11), (2, 15), (1, 10) and (1, 14). The worst is (1, 10) at 3.08 mV, 0.22 LSB. This stands in `signoff/pending` as `addunit:miss:sigma_scaling`. The estimated share of Monte Carlo samples with a DNL above 0.9 LSB is 0.56% (20,000 draws, seed 1).

## Cross-checks

- **Thresholds against a second simulation.** `signoff sim signoff/tiq_flash4.toml bank_dc --corner tt_1v80_27` at 84aa7f7 runs `benches/bank_dc.sp`, a plain DC sweep of vin in 0.1 mV steps over all 15 extracted comparators with their gain-stage inverters. It is a separate deck, with signoff's models and Magic's netlists. Its thresholds lie within 0.06 mV (0.004 LSB) of the table's at every k, and its DNL and INL are both 0.096 LSB. The run took 2.5 minutes on one core.
- **Sigma against the kit's mismatch models.** `signoff sim signoff/tiq_flash4.toml comparator_mc --corner tt_1v80_27 --samples 30` at 84aa7f7 runs `benches/comparator_mc.sp` on the extracted tiq_comp_n1p10 (k = 14, the largest estimated sigma) for 30 samples with seeds 1 to 30. The threshold's sample sigma is 3.36 mV about a mean of 0.8294 V. The estimate of 3.08 mV is 8% below it, inside the 30% that we allow this comparison.
- **The TIQ document's example.** `tests/test_sizing.py` recomputes its 100 mV LSB from its 1.5 V range.
