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
