# TIQ comparator cell

The comparator is two inverters in series. The first has mn nfet units and mp pfet units, and the ratio sets its switching threshold T(k). The second is a single-unit inverter, which only restores the level because the first stage's gain of 100 or more makes its offset negligible. The output `out` is high when `vin` is above T(k).

| port | direction | description |
|---|---|---|
| vin | in | analog input, met1 |
| out | out | thermometer bit before the gain stage, met2 |
| vdd | supply | met1 rail over the n-tap ring |
| vss | supply | met1 rail over the p-tap ring |

Three cells bound the bank and are built now: tiq_comp_n16p1, tiq_comp_n4p4 and tiq_comp_n1p16, named after (mn, mp). The sizes come from `[comparators] sizes` in `designs/tiq_flash4.toml`, and the unit from `[unit.nfet]` and `[unit.pfet]` (W = 3 um, L = 0.35 um for both, until the unit study settles it).

## Layout

Each cell is an nfet row with a p-tap ring and, mirrored above it, a pfet row with an n-tap ring in its own n-well. A row is a sequence of two-gate units (source, gate, drain, gate, source) between two end dummies. Neighbouring units share their source strips, so every row starts and ends on a source strip at its rail, and the dummies share that strip. Dummy gates and outer strips are strapped in li to the ring.

- The first-stage units are split around the second-stage unit, ceil(m/2) to the left and floor(m/2) to the right, which puts both centroids mid-row for an even count. The pfet row is shifted so that the first-stage centroids of the two rows coincide in x.
- Source strips run in li into the ring on the rail side. Drain strips land by mcon on two met1 bars over the diffusion, mid on the gate side and out beyond it.
- Every gate has its own poly contact on the side facing the other row. First-stage gates rise in met1 to the vin bar, second-stage gates drop in met1 to the mid bar.
- vin joins the two vin bars in met1 across the gap between the rings. mid and out join the bars of the two rows in met2.

The gate pitch is L + 2 × licon.11 + licon.1, which is 0.63 um at L = 0.35 um, and the drawn pitch of every row is 0.63 um (read from the GDS by `tests/test_comparator.py`). The diffusion extends 0.265 um beyond the end dummy gate, which is licon.11 + licon.1 + licon.5 and more than poly.7. The rings are 0.34 um of tap with one row of contacts, 0.4 um from the diffusion along the row and 0.5 um on the source side.

## Sign-off figures

From `signoff run signoff/tiq_flash4.toml`, run by `.ci/run` on a clean clone at commit 5b74d8b. DRC (KLayout and Magic), LVS and extraction pass on all three cells.

| cell | devices matched in LVS | area_um2 | wiring_fF |
|---|---|---|---|
| tiq_comp_n16p1 | 42 | 294.56 | 30.30 |
| tiq_comp_n4p4 | 24 | 115.27 | 22.84 |
| tiq_comp_n1p16 | 42 | 295.88 | 44.47 |

The device count includes the four end dummies of each cell, which LVS drops in both views. The area is the bounding box of the cell. The wiring capacitance is Magic's extraction with parasitics = "c", so no wire resistance is extracted.

The planted fault `tests/faults/diffusion_spacing.patch` pulls one ring side of tiq_comp_n16p1 to 0.2 um from its row, and both KLayout (difftap.3) and Magic refuse it in the same run.
