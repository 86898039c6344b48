# TIQ comparator cell

The comparator is two inverters in series. The first has mn nfet units and mp pfet units, and the ratio sets its switching threshold T(k). The second restores the level and is the only load of the first-stage output mid. The output `out` is high when `vin` is above T(k). The first stage's gain near its threshold divides the second stage's own offset, so the second stage moves T(k) by a few millivolts at most (0.2 mV to 4.8 mV in the earlier cells, below). The sizing includes that shift, since it sweeps the whole chain.

| port | direction | description |
|---|---|---|
| vin | in | analog input, met1 |
| out | out | thermometer bit before the gain stage, met2 |
| vdd | supply | met1 rail over the n-tap rings |
| vss | supply | met1 rail over the p-tap rings |

The 15 cells of the bank are named tiq_comp_n{mn}p{mp} after the rows of `designs/tiq_flash4.sizing.csv` (`doc/sizing.md`). The unit is W = 1 um, L = 0.35 um for both kinds, from `[unit.nfet]` and `[unit.pfet]` in `designs/tiq_flash4.toml`, and the second stage is the minimum one (`[second_stage] size = "minimum"`), as the unit study chose (`doc/unit_study.md`). The minimum second stage is one two-gate unit of W = 0.42 um and L = 0.15 um for each kind. The generator also draws the single-unit second stage (`size = "unit"`) for the study.

## Layout

Each cell is an nfet row with a p-tap ring and, mirrored above it, a pfet row with an n-tap ring in an n-well. A row is a sequence of two-gate units (source, gate, drain, gate, source) between two end dummies of its own size. Neighbouring units share their source strips, so every row starts and ends on a source strip at its rail, and the dummies share that strip. Dummy gates and outer strips are strapped in li to the ring.

- The first-stage rows hold only first-stage units. The pfet row is shifted so that the first-stage centroids of the two rows coincide in x.
- The second stage has an nfet row and a pfet row of its own, one unit between two minimum dummies, each in its own ring. They stand in a column right of the first-stage rings, 0.63 um away, ring to ring. That clearance keeps the implants of neighbouring taps n/psdm.1 apart. Their rings are as tall as the first-stage rings, so the rails line up and the cell is a rectangle. Where the two n-wells would stand closer than nwell.2a, one n-well covers both pfet rings.
- Source strips run in li into the ring on the rail side. Drain strips land by mcon on met1 bars over the diffusion, which are mid in the first-stage rows and out in the second-stage rows.
- Every gate has its own poly contact on the side facing the other row. First-stage gates rise in met1 to the vin bar. At L = 0.15 um the minimum-width pads of neighbouring gates would stand closer than poly.2, so the two gates of the second-stage unit share one poly bar, and the dummy pads move out by 0.05 um. The gate pitch is unchanged.
- vin joins the two vin bars in met1 across the gap between the rings. mid joins the first-stage rows in met2 and runs in met1, with a jog in the gap, to the second-stage gate bars. out joins the second-stage drain bars in met2. The met1 rails continue across the gap to the second-stage rings.

The gate pitch is L + 2 × licon.11 + licon.1. That is 0.63 um at L = 0.35 um and 0.43 um at L = 0.15 um, and `tests/test_comparator.py` reads the drawn pitch of every row from the GDS and checks it against this figure. The diffusion extends licon.11 + licon.1 + licon.5 beyond the end dummy gate, which is more than poly.7. The rings are 0.34 um of tap with one row of contacts, 0.4 um from the diffusion along the row and 0.5 um on the source side. Every cell is 7.945 um tall. The widths run from 16.2 um (tiq_comp_n7p6) to 27.6 um (tiq_comp_n4p16).

## Sign-off figures

From `signoff run signoff/tiq_flash4.toml -v` at commit 84aa7f7 (14 s wall). DRC (KLayout and Magic), LVS and extraction pass on all 15 cells.

| k | cell | devices matched in LVS | area_um2 | wiring_fF |
|---|---|---|---|---|
| 1 | tiq_comp_n13p2 | 42 | 188.73 | 22.65 |
| 2 | tiq_comp_n9p2 | 34 | 148.69 | 19.46 |
| 3 | tiq_comp_n16p5 | 54 | 218.77 | 28.70 |
| 4 | tiq_comp_n9p4 | 38 | 148.69 | 21.88 |
| 5 | tiq_comp_n13p8 | 54 | 188.73 | 29.96 |
| 6 | tiq_comp_n7p6 | 38 | 128.67 | 22.97 |
| 7 | tiq_comp_n11p13 | 60 | 189.17 | 34.83 |
| 8 | tiq_comp_n8p13 | 54 | 189.17 | 33.06 |
| 9 | tiq_comp_n4p9 | 38 | 149.13 | 24.99 |
| 10 | tiq_comp_n4p12 | 44 | 179.16 | 29.28 |
| 11 | tiq_comp_n4p16 | 52 | 219.20 | 35.00 |
| 12 | tiq_comp_n2p11 | 38 | 169.15 | 26.68 |
| 13 | tiq_comp_n2p15 | 46 | 209.19 | 32.40 |
| 14 | tiq_comp_n1p10 | 34 | 159.14 | 24.65 |
| 15 | tiq_comp_n1p14 | 42 | 199.18 | 30.37 |

The device count includes the eight end dummies of each cell, which LVS drops in both views. The area is the bounding box of the cell, 2,685 um² for the 15 cells. The wiring capacitance is Magic's extraction with parasitics = "c", so no wire resistance is extracted.

The planted fault `tests/faults/diffusion_spacing.patch` pulls the left side of the first-stage nfet ring of tiq_comp_n13p2 (k = 1) to 0.2 um from its row. KLayout reports difftap.3 for it, and Magic refuses it in the same run.

## DC figures

The thresholds of the 15 extracted cells with their gain-stage inverters are in `doc/sizing.md` (bench bank_dc, at tt_1v80_27). The earlier cells of W = 3 um, L = 0.35 um with a single-unit second stage had a first-stage gain of 60.6 to 97.7 over the locked corners. It was read from DC sweeps and checked against AC analyses within 0.001. Their output threshold lay 0.2 mV to 4.8 mV above the first stage's peak-gain input (`signoff sim` of the former comparator_dc bench at commit 6f4ae86). That bench was removed with those cells.
