# TIQ comparator cell

The comparator is two inverters in series. The first has mn nfet units and mp pfet units, and the ratio sets its switching threshold T(k). The second is a single-unit inverter, which restores the level. The first stage's small-signal gain, 61 to 98 over the locked corners (DC figures below), divides the second stage's own offset from the first stage's switching point, so the second stage moves T(k) by 0.2 to 4.8 mV rather than by nothing. The output `out` is high when `vin` is above T(k).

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

## DC figures

From `signoff sim signoff/tiq_flash4.toml comparator_dc -j 8` at commit 6f4ae86, on the extracted cells at every locked corner (52 s wall, 4.2 CPU min on 8 cores). The deck `benches/comparator_dc.sp` sweeps vin from 0.3 V to 1.4 V in 0.1 mV steps with all three cells on it. The threshold is the vin at which `out` crosses VDD/2, and the gain is the largest of −d v(mid)/d vin over the sweep, the first stage's small-signal gain at its switching point.

| corner | threshold n16p1 (V) | threshold n4p4 (V) | threshold n1p16 (V) | gain n16p1 | gain n4p4 | gain n1p16 |
|---|---|---|---|---|---|---|
| tt_1v80_27 | 0.6117 | 0.7120 | 0.8222 | 83.9 | 84.7 | 79.3 |
| tt_1v71_m40 | 0.5926 | 0.6533 | 0.7154 | 93.2 | 92.2 | 86.7 |
| tt_1v89_85 | 0.6175 | 0.7616 | 0.9401 | 76.1 | 69.2 | 64.9 |
| ss_1v71_m40 | 0.5968 | 0.6551 | 0.7154 | 97.7 | 94.9 | 89.5 |
| ss_1v71_85 | 0.5877 | 0.6995 | 0.8210 | 81.4 | 82.7 | 76.5 |
| ff_1v71_85 | 0.5706 | 0.6923 | 0.8305 | 73.7 | 72.9 | 67.2 |
| ff_1v89_85 | 0.6070 | 0.7572 | 0.9474 | 72.4 | 64.4 | 60.6 |
| sf_1v71_m40 | 0.5496 | 0.6087 | 0.6697 | 93.5 | 91.3 | 86.0 |
| fs_1v89_85 | 0.6563 | 0.8042 | 0.9902 | 75.4 | 67.5 | 63.5 |

The least gain is 60.6, for tiq_comp_n1p16 at ff_1v89_85, and the greatest 97.7, for tiq_comp_n16p1 at ss_1v71_m40. The gain falls where the supply is high and the temperature hot, as the units' output conductance grows there. The span from the (16, 1) threshold to the (1, 16) threshold is 0.12 V at tt_1v71_m40 and 0.33 V at fs_1v89_85, so the full-scale range of the bank follows the supply and temperature by close to a factor of three; the sizing and the corner study have to live with this.

The gain was simulated a second time in the same run: an AC analysis at the vin of each peak gives the same figure within 0.001 at every corner and cell. The threshold of `out` lies 0.2 to 4.8 mV above the vin of the first stage's peak gain at every point of the table, which is the second stage's offset divided by the first stage's gain.

The bench gates nothing: no row of the specification uses it yet, and signoff run notes it as not run.
