# Unit study

The unit size and the second stage of the comparators are chosen here. We use a unit of W = 2 um, L = 0.42 um for both device kinds, with a minimum second stage, which is one two-gate unit at the kit's minimum W = 0.42 um and L = 0.15 um in rows of its own. `designs/tiq_flash4.toml` holds the choice.

## Method

`make study` runs `python -m addunit.study designs/tiq_flash4.toml build/study`. It takes eight candidate units, each with the single-unit second stage ("unit", the first-stage unit size) and with the minimum one. For each of these 16 candidates it does the following:

- It sizes a full table with the procedure of `doc/sizing.md`, with ratios within 16 units scaled up to 24, so every candidate is judged on its own table.
- It draws the bounding comparators (16, 1), (4, 4) and (1, 16) and extracts them through `signoff extract` with `signoff/unit_study.toml`, where Magic gives junction areas and wiring capacitance.
- **Lag.** Each extracted comparator drives the two gain-stage inverters (one 0.42/0.15 gate each). A DC sweep at ss_1v71_85 first finds its threshold T. A transient run then ramps vin through T at LSB/4 per 10 ns, rising and falling, from 10 mV before T. The LSB is the candidate's table's LSB at ss_1v71_85, 13.6 mV to 15.1 mV, so the slope is 0.34 mV/ns to 0.38 mV/ns. The lag runs from vin crossing T to t crossing VDD/2, and the column gives the largest of the six.
- **Current.** The 15 comparators of the candidate's table share one vin, swept from T1 to T15 at tt_1v89_85 in 0.5 mV steps. The column is the mean supply current over that sweep. These are the schematic netlists, since the parasitic capacitance does not change a DC current. The gain stage, the latch and the encoder are not included.
- **Monte Carlo estimate.** This is the share of 20,000 Gaussian draws of the thresholds, with the sigmas the sizing estimates from the kit's mismatch coefficients, whose largest |DNL| exceeds 0.9 LSB, at the worst of the three tt corners. For every candidate that is tt_1v71_m40, whose LSB is the smallest.
- **Worst INL.** This is the largest end-point |INL| over the nine locked corners, from the whole-chain DC sweeps of the table.

## Results

Run: `make study JOBS=6` on the sources of commit 2687178, in the kit's compatibility mode (design review, R12), restricted to six cores. It took about 44 minutes.

| unit W/L (um) | second stage | largest lag at ss_1v71_85 (ns) | 16:1 rising / falling (ns) | bank current at tt_1v89_85 (uA) | units in bank | share with DNL > 0.9 LSB | worst INL (LSB) | fitted LSB at tt (mV) |
|---|---|---|---|---|---|---|---|---|
| 1 / 1 | unit | 37.1 | 37.1 / 36.8 | 288 | 209 | 0.0028 | −0.33 (ff_1v89_85) | 13.16 |
| 1 / 1 | minimum | 25.1 | 21.5 / 25.1 | 290 | 209 | 0.0027 | −0.33 (ff_1v89_85) | 13.18 |
| 1 / 0.35 | unit | 11.7 | 11.2 / 11.7 | 1349 | 322 | 0.1320 | −0.36 (ff_1v89_85) | 14.05 |
| 1 / 0.35 | minimum | 7.3 | 7.1 / 7.3 | 1351 | 322 | 0.1310 | −0.36 (ff_1v89_85) | 14.05 |
| 2 / 0.35 | unit | 10.4 | 10.1 / 10.4 | 2025 | 268 | 0.0209 | −0.34 (ff_1v89_85) | 12.73 |
| 2 / 0.35 | minimum | 7.1 | 6.9 / 7.1 | 2025 | 268 | 0.0207 | −0.34 (ff_1v89_85) | 12.73 |
| 2 / 0.42 | unit | 13.9 | 13.5 / 13.9 | 1444 | 238 | 0.0083 | −0.31 (ff_1v89_85) | 12.44 |
| **2 / 0.42** | **minimum** | **9.9** | **9.1 / 9.9** | **1445** | **238** | **0.0080** | **−0.31 (ff_1v89_85)** | **12.43** |
| 2 / 0.5 | unit | 18.2 | 18.2 / 17.9 | 1061 | 214 | 0.0051 | −0.33 (ff_1v89_85) | 12.22 |
| 2 / 0.5 | minimum | 13.3 | 12.1 / 13.3 | 960 | 199 | 0.0049 | −0.33 (ff_1v89_85) | 12.22 |
| 3 / 0.35 | unit | 10.0 | 9.9 / 10.0 | 2561 | 235 | 0.0022 | −0.31 (ff_1v89_85) | 12.54 |
| 3 / 0.35 | minimum | 7.1 | 6.7 / 7.1 | 2419 | 226 | 0.0022 | −0.35 (ff_1v89_85) | 12.53 |
| 3 / 0.3 | unit | 8.0 | 7.6 / 8.0 | 3183 | 240 | 0.0060 | −0.40 (ff_1v89_85) | 13.06 |
| 3 / 0.3 | minimum | 5.5 | 5.3 / 5.5 | 3110 | 235 | 0.0052 | −0.35 (ff_1v89_85) | 12.77 |
| 4 / 0.25 | unit | 5.4 | 5.0 / 5.4 | 5335 | 231 | 0.0045 | −0.37 (ff_1v89_85) | 13.00 |
| 4 / 0.25 | minimum | 3.7 | 3.7 / 3.6 | 5397 | 221 | 0.0103 | −0.35 (ff_1v89_85) | 12.40 |

The (16, 1) comparator sets the pace in every row.

- **Second stage.** A minimum second stage cuts the largest lag by 29% to 38% for every unit of L = 0.42 um or shorter. It changes the bank current by 10% at most, and that only through the slightly different tables that the two second stages give.
- **Unit width.** With the minimum second stage the first stage mostly loads itself, so at L = 0.35 um the lag hardly moves with W: 7.3 ns, 7.1 ns and 7.1 ns at W = 1, 2 and 3 um. The current, by contrast, grows with W.
- **Unit length.** The length sets the lag, which rises from 5.5 ns at L = 0.3 um to 9.9 ns at 0.42 um, 13.3 ns at 0.5 um and 25.1 ns at 1 um.
- **Matching.** Judged at tt_1v71_m40, where the LSB is 7 mV to 8 mV, matching separates the candidates. A 0.35 um² gate (W = 1 um, L = 0.35 um) leaves 13% of samples above 0.9 LSB even with 24 units, and W = 2 um, L = 0.35 um leaves 2.1%. Every larger gate stays near or below 1%.
- **Linearity.** Every candidate's table holds its worst INL between 0.31 LSB and 0.40 LSB, at ff_1v89_85.

## Choice

The 10 ns clock period must hold the lag and the thermometer latch's set-up time. The supply row allows 2.0 mA for the whole converter at the three tt corners, and the locked row mc_dnl asks 27 of 30 samples within 0.9 LSB at each tt corner.

| candidate | lag | current | share above 0.9 LSB | why not |
|---|---|---|---|---|
| 2/0.42, minimum (chosen) | 9.9 ns | 1.44 mA | 0.8% | — |
| 1/0.35, minimum | 7.3 ns | 1.35 mA | 13% | matching at tt_1v71_m40 |
| 2/0.35, minimum | 7.1 ns | 2.03 mA | 2.1% | the bank alone draws the 2.0 mA |
| 3/0.35, 3/0.3, 4/0.25 | 3.7 ns to 7.1 ns | 2.4 mA to 5.4 mA | 0.2% to 1.0% | the bank alone draws more than the 2.0 mA |
| 2/0.5, minimum | 13.3 ns | 0.96 mA | 0.5% | lag too long |
| 1/1 | 25 ns or more | about 0.29 mA | 0.3% | lag too long |

The lag column is that of the bounding (16, 1) comparator. The chosen table's own extremes are (12, 2) and (1, 15), and on the extracted bank they lag at most 6.69 ns at ss_1v71_85 (`doc/thermo_latch.md`, Front-end lag and the clocked budget). The current column is the DC mean of the 15 comparators alone over T1 to T15. The supply bench reads the whole converter at tt_1v89_85 (`doc/tiq_flash4.md`, Supply current).

The cost of the longer and wider unit is the lag and the area. The lag leaves the latch's set-up time about 3.3 ns of the period at ss_1v71_85. The bank is 42.4 um wide and its rows stand 10.24 um apart, and every block of the converter takes that pitch (`doc/tiq_flash4.md`).

## Cross-checks

- **Against the first review (R9).** The extracted tiq_comp_n16p1 with W = 3 um, L = 0.35 um and a single-unit second stage lags 9.9 ns rising and 10.0 ns falling here. The first review's figure was 9.8 ns, so the study's value is 2% above it, inside the 10% that we allow this comparison. The slopes differ: the review used 0.42 mV/ns, and this row used 0.35 mV/ns from its table's LSB of 13.9 mV at ss_1v71_85.
- **Against a hand estimate.** For the same cell, lag ≈ sqrt(2·ΔV·C/(gm·s)) is the time for a current gm·s·t to move mid by ΔV. The study's run gives each input:
  - gm = 979 uS, the first stage's transconductance at T, from the unit curves at ss_1v71_85;
  - C = 96 fF on mid, from its admittance at 1 GHz at the same operating point, which includes the second stage's Miller capacitance;
  - ΔV = 0.281 V, the fall of mid's DC curve over the last LSB/4 of the ramp before T;
  - s = 0.35 mV/ns.

  Before that last LSB/4, mid follows its DC curve, because the stage's time constant A·C/gm (about 8 ns at a gain of 80) is short against the ramp's 40 ns for each LSB. The estimate is 12.6 ns against the simulated 9.9 ns, 1.27 times as long, inside the factor of 1.5 that we allow this comparison. Note that ΔV was first taken from 2 LSB before T, nearly the whole swing from the rail, which gave 22.4 ns, 2.3 times as long, in the run at 0656670. We changed the definition after seeing that figure, because it ignores the tracking, so this comparison is not an independent test of the formula.

## Not covered

- The lag is taken on the three bounding comparators. It is not taken on the 15 of the chosen table, whose extremes are (12, 2) and (1, 15); frontend_lag runs those on the extracted bank.
- The lag stops at t, so it excludes the thermometer latch.
- The current excludes the gain stage.
- The Monte Carlo column is an estimate from Vth mismatch alone. It is checked once against the kit's mismatch models in `doc/sizing.md`, and the chosen table's 30-sample runs are in `doc/front_end.md`.
