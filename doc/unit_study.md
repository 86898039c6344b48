# Unit study

The unit size and the second stage of the comparators are chosen here. We use a unit of W = 1 um, L = 0.35 um for both device kinds, with a minimum second stage, which is one two-gate unit at the kit's minimum W = 0.42 um and L = 0.15 um in rows of its own. `designs/tiq_flash4.toml` holds the choice.

## Method

`make study` runs `python -m addunit.study designs/tiq_flash4.toml build/study`. It takes seven candidate units, each with the single-unit second stage ("unit", the first-stage unit size) and with the minimum one. For each of these 14 candidates it does the following:

- It sizes a full table with the procedure of `doc/sizing.md`, so every candidate is judged on its own table.
- It draws the bounding comparators (16, 1), (4, 4) and (1, 16) and extracts them through `signoff extract` with `signoff/unit_study.toml`, where Magic gives junction areas and wiring capacitance.
- **Lag.** Each extracted comparator drives the two gain-stage inverters (one 0.42/0.15 gate each). A DC sweep at ss_1v71_85 first finds its threshold T. A transient run then ramps vin through T at LSB/4 per 10 ns, rising and falling, from 10 mV before T. The LSB is the candidate's table's LSB at ss_1v71_85, 13.7 mV to 15.1 mV, so the slope is 0.34 mV/ns to 0.38 mV/ns. The lag runs from vin crossing T to t crossing VDD/2, and the column gives the largest of the six.
- **Current.** The 15 comparators of the candidate's table share one vin, swept from T1 to T15 at tt_1v89_85 in 0.5 mV steps. The column is the mean supply current over that sweep. These are the schematic netlists, since the parasitic capacitance does not change a DC current. The gain stage, the latch and the encoder are not included.
- **Monte Carlo estimate.** This is the share of 20,000 Gaussian draws of the thresholds, with the sigmas the sizing estimates from the kit's mismatch coefficients, whose largest |DNL| exceeds 0.9 LSB.
- **Worst INL.** This is the largest end-point |INL| over the nine locked corners, from the whole-chain DC sweeps of the table.

## Results

Run: `make study` on the sources of commit 183769e, in the kit's compatibility mode (design review, R12). It took 28 minutes on 8 cores, 71 CPU minutes.

| unit W/L (um) | second stage | largest lag at ss_1v71_85 (ns) | 16:1 rising / falling (ns) | bank current at tt_1v89_85 (uA) | units in bank | share with DNL > 0.9 LSB | worst INL (LSB) | fitted LSB at tt (mV) |
|---|---|---|---|---|---|---|---|---|
| 1 / 1 | unit | 37.1 | 37.1 / 36.8 | 321 | 226 | 0.0000 | +0.31 (tt_1v71_m40) | 13.12 |
| 1 / 1 | minimum | 25.1 | 21.5 / 25.1 | 324 | 226 | 0.0000 | +0.31 (tt_1v71_m40) | 13.14 |
| 1 / 0.35 | unit | 11.7 | 11.2 / 11.7 | 1009 | 241 | 0.0032 | −0.32 (ff_1v89_85) | 13.99 |
| **1 / 0.35** | **minimum** | **7.3** | **7.1 / 7.3** | **1053** | **244** | **0.0054** | **+0.32 (tt_1v71_m40)** | **13.67** |
| 2 / 0.35 | unit | 10.4 | 10.1 / 10.4 | 1810 | 225 | 0.0000 | −0.29 (ff_1v89_85) | 12.71 |
| 2 / 0.35 | minimum | 7.1 | 6.9 / 7.1 | 1714 | 216 | 0.0000 | −0.29 (ff_1v89_85) | 12.70 |
| 2 / 0.5 | unit | 18.1 | 18.1 / 17.8 | 1028 | 207 | 0.0000 | +0.26 (tt_1v71_m40) | 12.46 |
| 2 / 0.5 | minimum | 13.3 | 12.0 / 13.3 | 1030 | 207 | 0.0000 | +0.27 (tt_1v71_m40) | 12.46 |
| 3 / 0.35 | unit | 10.1 | 10.0 / 10.1 | 2381 | 200 | 0.0000 | −0.29 (ff_1v89_85) | 12.36 |
| 3 / 0.35 | minimum | 7.1 | 6.7 / 7.1 | 2378 | 200 | 0.0000 | −0.29 (ff_1v89_85) | 12.35 |
| 3 / 0.3 | unit | 8.0 | 7.7 / 8.0 | 3077 | 211 | 0.0000 | −0.31 (ff_1v89_85) | 12.59 |
| 3 / 0.3 | minimum | 5.5 | 5.3 / 5.5 | 3073 | 211 | 0.0000 | −0.31 (ff_1v89_85) | 12.58 |
| 4 / 0.25 | unit | 5.4 | 5.0 / 5.4 | 5039 | 210 | 0.0000 | −0.33 (ff_1v89_85) | 12.99 |
| 4 / 0.25 | minimum | 3.7 | 3.7 / 3.5 | 5142 | 214 | 0.0000 | −0.33 (ff_1v89_85) | 12.97 |

The (16, 1) comparator sets the pace in every row.

The study was first run at 0656670, before the sizing and study decks started ngspice in the kit's mode. Against that run the largest lags at ss_1v71_85 moved by 0.2 ns at most, and the chosen unit's from 7.4 ns to 7.3 ns. The short units moved most. W = 4 um, L = 0.25 um went from 5.6 ns to 5.4 ns with the unit second stage (its 16:1 rising lag from 5.6 ns to 5.0 ns) and from 3.9 ns to 3.7 ns with the minimum one. Two candidates kept a table with other unit counts, since the ss and ff figures that the search reads moved and the tt figures now lie on a common grid (`doc/sizing.md`). W = 1 um, L = 1 um with the unit second stage went from 224 to 226 units and a fitted LSB of 13.42 mV to 13.12 mV, with a worst INL of +0.31 LSB against +0.29 LSB. W = 2 um, L = 0.35 um with the minimum second stage went from 225 to 216 units, and its bank current from 1810 uA to 1714 uA. Every other current moved by 1 uA at most, and every worst INL by 0.01 LSB at most.

- **Second stage.** A minimum second stage cuts the largest lag by 30% to 38% for every unit of L = 0.35 um or shorter. It changes the bank current by 6% at most, and that only through the slightly different tables that the two second stages give.
- **Unit width.** With the minimum second stage the first stage mostly loads itself, so at L = 0.35 um the lag hardly moves with W: 7.3 ns, 7.1 ns and 7.1 ns at W = 1, 2 and 3 um. The current, by contrast, grows with W.
- **Unit length.** The length sets the lag, which rises from 5.5 ns at L = 0.3 um to 13.3 ns at 0.5 um and 25.1 ns at 1 um.
- **Linearity and matching.** Every candidate's table holds its worst INL between 0.26 LSB and 0.33 LSB over the corners. The estimated Monte Carlo failure share stays below 1% everywhere. So matching and INL do not separate the candidates, and the choice rests on lag against current.

## Choice

The choice was made on the run at 0656670 and stands on the run in the kit's mode. The 10 ns clock period must hold the lag and the thermometer latch's set-up time. The supply row allows 2.0 mA for the whole converter at the three tt corners.

| candidate | lag | current | why not |
|---|---|---|---|
| 1/0.35, minimum (chosen) | 7.3 ns | 1.05 mA | — |
| 2/0.35, 3/0.35, 3/0.3, 4/0.25 | 3.7 ns to 7.1 ns | 1.7 mA to 5.1 mA | draw most or all of the 2.0 mA by the bank alone |
| 2/0.5, minimum | 13.3 ns | 1.03 mA | lag too long |
| 1/1 | 25 ns or more | about 0.32 mA | lag too long |

The chosen unit leaves 2.7 ns of the period for the latch's set-up time at ss_1v71_85, and 0.95 mA of the supply row for the gain stage, the latch and the encoder at tt_1v89_85. Both have since been measured on the whole converter: the clocked bench's slowest crossing at ss_1v71_85 is 6.33 ns, and the supply bench reads 1.064 mA at tt_1v89_85 (`doc/tiq_flash4.md`, sections Clocked ramp at 100 MS/s and Supply current).

Its cost is matching. A 0.35 um² gate leaves six comparators of its table above the 0.15 LSB sigma target within the 16-unit limit, as `doc/sizing.md` shows. The estimated share of samples with a DNL above 0.9 LSB is still 0.54%.

## Cross-checks

- **Against the first review (R9).** The extracted tiq_comp_n16p1 with W = 3 um, L = 0.35 um and a single-unit second stage lags 10.0 ns rising and 10.1 ns falling here. The first review's figure was 9.8 ns, so the study's value is 3% above it, inside the 10% that we allow this comparison. The slopes differ: the review used 0.42 mV/ns, and this row used 0.34 mV/ns from its table's LSB of 13.7 mV at ss_1v71_85.
- **Against a hand estimate.** For the same cell, lag ≈ sqrt(2·ΔV·C/(gm·s)) is the time for a current gm·s·t to move mid by ΔV. The study's run gives each input:
  - gm = 979 uS, the first stage's transconductance at T, from the unit curves at ss_1v71_85;
  - C = 96 fF on mid, from its admittance at 1 GHz at the same operating point, which includes the second stage's Miller capacitance;
  - ΔV = 0.277 V, the fall of mid's DC curve over the last LSB/4 of the ramp before T;
  - s = 0.34 mV/ns.

  Before that last LSB/4, mid follows its DC curve, because the stage's time constant A·C/gm (about 8 ns at a gain of 80) is short against the ramp's 40 ns for each LSB. The estimate is 12.6 ns against the simulated 10.0 ns, 1.27 times as long, inside the factor of 1.5 that we allow this comparison. Note that ΔV was first taken from 2 LSB before T, nearly the whole swing from the rail, which gave 22.4 ns, 2.3 times as long, in the run at 0656670. We changed the definition after seeing that figure, because it ignores the tracking, so this comparison is not an independent test of the formula.

## Not covered

- The lag is taken on the three bounding comparators. It is not taken on the 15 of the chosen table, whose extremes are (13, 2) and (1, 14).
- The lag stops at t, so it excludes the thermometer latch.
- The current excludes the gain stage, which is not built.
- The Monte Carlo column is an estimate from Vth mismatch alone. It is checked once against the kit's mismatch models in `doc/sizing.md`.
