# TIQ comparator cell

The comparator is two inverters in series. The first has mn nfet units and mp pfet units, and the ratio sets its switching threshold T(k). The second restores the level and is the only load of the first-stage output mid. The output `out` is high when `vin` is above T(k). The first stage's gain near its threshold divides the second stage's own offset, so the second stage moves T(k) only a little. The sizing includes that shift, since it sweeps the whole chain.

| port | direction | description |
|---|---|---|
| vin | in | analog input, met1 |
| out | out | thermometer bit before the gain stage, met2 |
| vdd | supply | met1 rail over the n-tap rings |
| vss | supply | met1 rail over the p-tap rings |

The 15 cells of the bank are named tiq_comp_n{mn}p{mp} after the rows of `designs/tiq_flash4.sizing.csv` (`doc/sizing.md`). The unit is W = 2 um, L = 0.42 um for both kinds, from `[unit.nfet]` and `[unit.pfet]` in `designs/tiq_flash4.toml`, and the second stage is the minimum one (`[second_stage] size = "minimum"`), as the unit study chose (`doc/unit_study.md`). The minimum second stage is one two-gate unit of W = 0.42 um and L = 0.15 um for each kind. The generator also draws the single-unit second stage (`size = "unit"`) for the study.

## Layout

Each cell is an nfet row with a p-tap ring and, mirrored above it, a pfet row with an n-tap ring in an n-well. A row is a sequence of two-gate units (source, gate, drain, gate, source) between two end dummies of its own size. Neighbouring units share their source strips, so every row starts and ends on a source strip at its rail, and the dummies share that strip. Dummy gates and outer strips are strapped in li to the ring.

- The first-stage rows hold only first-stage units. The pfet row is shifted so that the first-stage centroids of the two rows coincide in x.
- The second stage has an nfet row and a pfet row of its own, one unit between two minimum dummies, each in its own ring. They stand in a column right of the first-stage rings, 0.63 um away, ring to ring. That clearance keeps the implants of neighbouring taps n/psdm.1 apart. Their rings are as tall as the first-stage rings, so the rails line up and the cell is a rectangle. Where the two n-wells would stand closer than nwell.2a, one n-well covers both pfet rings.
- Source strips run in li into the ring on the rail side. Drain strips land by mcon on met1 bars over the diffusion, which are mid in the first-stage rows and out in the second-stage rows.
- Every gate has its own poly contact on the side facing the other row. First-stage gates rise in met1 to the vin bar. At L = 0.15 um the minimum-width pads of neighbouring gates would stand closer than poly.2, so the two gates of the second-stage unit share one poly bar, and the dummy pads move out by 0.05 um. The gate pitch is unchanged.
- vin joins the two vin bars in met1 across the gap between the rings. mid joins the first-stage rows in met2 and runs in met1, with a jog in the gap, to the second-stage gate bars. out joins the second-stage drain bars in met2. The met1 rails continue across the gap to the second-stage rings.

The gate pitch is L + 2 × licon.11 + licon.1. That is 0.42 + 2 × 0.055 + 0.17 = 0.70 um at L = 0.42 um and 0.43 um at L = 0.15 um, and the gates in `build/gds/tiq_comp_*.gds` are drawn at these two pitches. `tests/test_comparator.py` checks the drawn pitch of every row against the formula on a test design of its own, and the centroid check of `make check` reads 0.700 um from every comparator (`doc/tiq_bank.md`). The diffusion extends licon.11 + licon.1 + licon.5 beyond the end dummy gate, which is more than poly.7. The rings are 0.34 um of tap with one row of contacts, 0.4 um from the diffusion along the row and 0.5 um on the source side. Every cell is 9.945 um tall. The widths run from 14.57 um (tiq_comp_n4p5) to 38.37 um (tiq_comp_n2p22).

## Sign-off figures

From `.ci/run` on a clean clone at b13050c, on four cores (`signoff run signoff/tiq_flash4.toml`, figures and items of `build/signoff/tiq_flash4/report.json`). DRC (KLayout and Magic), LVS and extraction pass on all 15 cells.

| k | cell | devices matched in LVS | area_um2 | wiring_fF |
|---|---|---|---|---|
| 1 | tiq_comp_n12p2 | 40 | 241.81 | 26.61 |
| 2 | tiq_comp_n13p3 | 44 | 255.74 | 29.27 |
| 3 | tiq_comp_n9p3 | 36 | 200.04 | 25.16 |
| 4 | tiq_comp_n15p7 | 56 | 283.58 | 37.88 |
| 5 | tiq_comp_n6p4 | 32 | 158.27 | 23.66 |
| 6 | tiq_comp_n11p10 | 54 | 227.89 | 39.00 |
| 7 | tiq_comp_n4p5 | 30 | 144.90 | 23.39 |
| 8 | tiq_comp_n7p12 | 50 | 242.36 | 38.92 |
| 9 | tiq_comp_n3p7 | 32 | 172.74 | 26.40 |
| 10 | tiq_comp_n4p13 | 46 | 256.28 | 38.39 |
| 11 | tiq_comp_n3p13 | 44 | 256.28 | 37.60 |
| 12 | tiq_comp_n2p12 | 40 | 242.36 | 34.93 |
| 13 | tiq_comp_n2p16 | 48 | 298.05 | 42.40 |
| 14 | tiq_comp_n2p22 | 60 | 381.59 | 53.60 |
| 15 | tiq_comp_n1p15 | 44 | 284.13 | 39.73 |

The device count is 2 (mn + mp) first-stage gates, four second-stage gates and the eight end dummies of each cell, which LVS drops in both views. The area is the bounding box of the cell, 3,646 um² for the 15 cells. The wiring capacitance is Magic's extraction with parasitics = "c", so no wire resistance is extracted.

The planted fault `tests/faults/diffusion_spacing.patch` pulls the left side of the first-stage nfet ring of tiq_comp_n12p2 (k = 1) to 0.2 um from its row. In the same run KLayout reports one difftap.3 for it and Magic 38 diff/tap.3 errors, each in the cell itself, in tiq_bank and in tiq_flash4.

## DC figures

The thresholds of the 15 extracted cells with their gain-stage inverters are in `doc/sizing.md` (bench bank_dc, at tt_1v80_27), and those of the extracted bank at every locked corner in `doc/front_end.md`. No bench measures the first-stage gain of these cells or the distance between the output threshold and the first stage's peak-gain input, so neither figure is given for this design.
