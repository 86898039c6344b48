# Comparator bank tiq_bank

The bank holds the 15 comparators of `designs/tiq_flash4.sizing.csv` (`doc/sizing.md`, `doc/comparator.md`). Each comparator is its own cell, placed by reference, and they are stacked in one column from k = 1 at the bottom to k = 15 at the top. All of them see the same input, and comparator k drives output ck high once vin is above its threshold T(k). The outputs leave on the right edge, which faces the gain stage, in order and at one pitch.

![tiq_bank layout](tiq_bank.png)

The picture is drawn from `build/gds/tiq_bank.gds` by `doc/layout_png.py` (`make picture`). It shows n-well, diffusion, tap, poly, li1, met1 and met2, with the met1 labels.

## Floorplan

- Every comparator is placed upright at x = 0, with its nfet rows at the bottom and its vss rail on the lower ring side, and its pfet rows at the top under its vdd rail. Every comparator's rings are 7.64 um tall, outer edge to outer edge.
- The comparators stand 0.6 um apart, ring to ring, which is the gap between the two rings inside a comparator. The n-well of one clears the p-tap ring of the next by 0.42 um (difftap.11 asks 0.13 um), and the vdd rail of one clears the vss rail of the next by 0.46 um. The pitch is 8.24 um.
- Each comparator keeps its own closed guard rings, four rings for its four rows. No ring is shared with a neighbour.
- Three vertical met2 lines stand left of the column: vin (0.32 um wide), nearest the comparators, then vdd and vss (1 um each), 0.4 um apart. Each comparator's met1 rails continue left to their strap and land on it through a row of via1. vin runs in met1 along the comparator's channel, between its nfet and pfet rings, from the trunk to the comparator's own vin riser.
- Each output leaves the comparator's out riser through a via1 and runs in met1 along the same channel to the right edge. The channel holds no other met1 right of the vin riser, so the output wire crosses only substrate.
- The comparators differ in width, from 16.2 um (k = 6) to 27.6 um (k = 11). The right edge is 0.5 um past the widest one, so the narrower comparators have longer output wires.

## Ports

| port | direction | layer | place |
|---|---|---|---|
| vin | in | met2 | trunk at x = −0.74 um, from y = −0.07 um to 123.07 um |
| c1 … c15 | out | met1 | wire ends at the right edge, x = 27.91 um, ck at y = 3.82 + 8.24 (k − 1) um |
| vdd | supply | met2 | strap at x = −1.80 um |
| vss | supply | met2 | strap at x = −3.20 um |

The netlister (`python -m addunit.netlist`) writes `build/spice/tiq_bank.spice` from the same sizing table. It holds the subcircuit of every comparator, each defined once, and then tiq_bank with one instance of each (Xk1 to Xk15), ports `vin c1 … c15 vdd vss`, with no m=.

## Sign-off figures

From `.ci/run` on a clean clone at commit 9449c62 (`signoff run signoff/tiq_flash4.toml`). DRC (KLayout and Magic), LVS and extraction pass on tiq_bank and on the 15 comparator cells.

| figure | tiq_bank |
|---|---|
| area (bounding box) | 31.61 um × 123.31 um = 3,897.7 um² |
| comparator cells in it | 2,685 um², 69% of the area |
| devices matched in LVS | 668, of which 120 are end dummies; 18 ports |
| wiring capacitance, all nets | 479.18 fF |

The 668 devices are 488 first-stage gates (104 nfet and 140 pfet units), 60 second-stage gates and 8 dummies for each comparator.

## Capacitance of vin

From `make vin-capacitance` at commit 9449c62. It extracts the bank with `signoff extract` and runs `python -m addunit.capacitance` on `build/extracted/tiq_bank.spice`, with its ngspice runs in `build/capacitance/`.

| figure | value |
|---|---|
| wiring capacitance on vin, summed from the extracted capacitors | 161.18 fF (66.03 fF to vdd, 56.16 fF to vss, 39.0 fF to the comparators' mid nets and the outputs) |
| the same from an ngspice AC run of the extracted capacitors alone, every other net grounded | 161.18 fF |
| input capacitance with the devices, tt_1v80_27, 1 MHz, vin = 0 V | 1,236 fF |
| the same, vin = 0.75 V (mid-scale, next to T(8)) | 2,580 fF |
| the same, vin = 1.8 V | 1,104 fF |

The wiring figure counts the capacitors of the extracted netlist that touch vin, and the AC run is the second simulation of it. The target was run again on the sources of 183769e, where every ngspice run starts in the kit's compatibility mode (design review, R12), and gave the same five figures to the digits shown.

The input capacitance is compared with a hand estimate from the kit's model cards (tt, nfet_01v8 and pfet_01v8: toxe 4.148 nm and 4.23 nm, cgso = cgdo 0.245 fF/um and 0.0525 fF/um):

- At vin = 0 V the 280 first-stage pfet gates are on, so their channel adds Cox W L = 8.16 fF/um² × 98 um² = 800 fF. Their overlaps add 2 × 280 um × 0.0525 fF/um = 29 fF, and the overlaps of the 208 nfet gates, which are off, add 2 × 208 um × 0.245 fF/um = 102 fF. With the wiring this is 1,092 fF, and the simulation is 13% above it.
- At vin = 1.8 V the nfet channels give 8.32 fF/um² × 72.8 um² = 606 fF. With the same overlaps and the wiring the estimate is 898 fF, and the simulation is 23% above it.
- The estimate leaves out the fringe capacitance and the depletion charge of the devices that are off. Both add to the simulated figure, so it lies above the estimate at both ends.

At mid-scale, the comparators near their thresholds have a gain of 60 or more, which multiplies their gate-to-drain capacitance. The input capacitance therefore more than doubles there. A track-and-hold that drives this bank must settle into about 2.6 pF.

## Layout checks

`make check` runs two checks on every GDS under `build/gds/`. They read only the GDS: the gate fingers (poly over diffusion), the connectivity from diffusion to met2 through KLayout, and the labels vin, vdd and vss.

- `addunit/checks/centroid.py` groups the first-stage fingers (gate on vin) into comparators by their drain net. For each comparator it compares the x-centroid of the nfet fingers with that of the pfet fingers. It fails where they differ by more than one finger pitch, which it reads from the same GDS. It also fails where a row does not end in a dummy at both ends. A dummy is a finger of the row's W and L whose gate and both diffusion sides are on the row's rail.
- `addunit/checks/guard_ring.py` fails where a row's diffusion does not lie in the hole of a closed tap ring of its own. The ring must be of the right kind, p-tap around nfet rows and n-tap around pfet rows, and no stretch of a ring side longer than 1 um may lack a contact under li.

Figures from `make check` at commit 9449c62, for the 15 comparators of the bank (the standalone cells give the same):

| k | comparator | nfet x (um) | pfet x (um) | offset | largest uncontacted ring stretch (um) |
|---|---|---|---|---|---|
| 5 | tiq_comp_n13p8 | 9.685 | 9.685 | 0.000 pitch | 0.330 |
| 8 | tiq_comp_n8p13 | 9.685 | 9.685 | 0.000 pitch | 0.330 |
| 13 | tiq_comp_n2p15 | 10.945 | 10.945 | 0.000 pitch | 0.320 |
| 1 | tiq_comp_n13p2 | 9.685 | 9.685 | 0.000 pitch | 0.315 |
| 2 | tiq_comp_n9p2 | 7.165 | 7.165 | 0.000 pitch | 0.315 |
| 3 | tiq_comp_n16p5 | 11.575 | 11.575 | 0.000 pitch | 0.315 |
| 4 | tiq_comp_n9p4 | 7.165 | 7.165 | 0.000 pitch | 0.315 |
| 6 | tiq_comp_n7p6 | 5.905 | 5.905 | 0.000 pitch | 0.315 |
| 7 | tiq_comp_n11p13 | 9.685 | 9.685 | 0.000 pitch | 0.315 |
| 9 | tiq_comp_n4p9 | 7.165 | 7.165 | 0.000 pitch | 0.315 |
| 10 | tiq_comp_n4p12 | 9.055 | 9.055 | 0.000 pitch | 0.315 |
| 11 | tiq_comp_n4p16 | 11.575 | 11.575 | 0.000 pitch | 0.315 |
| 12 | tiq_comp_n2p11 | 8.425 | 8.425 | 0.000 pitch | 0.315 |
| 14 | tiq_comp_n1p10 | 7.795 | 7.795 | 0.000 pitch | 0.315 |
| 15 | tiq_comp_n1p14 | 10.315 | 10.315 | 0.000 pitch | 0.315 |

Every offset is zero, so the rows are ordered by the ring figure, worst first. The limit is one pitch (0.630 um), and for the ring stretch it is 1 um. All 60 rows end in dummies on both sides, and each lies in a closed ring of its own. The x positions are in the comparator's own frame.

The centroid figure was compared with a hand calculation from the unit order of tiq_comp_n13p2, which has 13 first-stage nfet units (`tests/test_centroid.py`). Gate j of its nfet row lies (j + 0.5) × 0.63 um from the row's first strip, at x = 0.865 um. The 26 active gates have a mean j + 0.5 of 14, which gives 9.685 um. With the single-unit second stage, the unit order is seven first-stage units, the second-stage unit, then six more. That puts the nfet centroid at 10.266538 um and the pfet centroid, after the 5 nm grid, at 10.265 um. The check reports both cases within 1 nm.

## Faults

Each fault is a patch under `tests/faults/`. Signoff applies it to a copy of the project and runs the entry's check. All three were caught in the run at 9449c62.

| fault | what the patch does | caught by | printed |
|---|---|---|---|
| centroid_finger_moved | moves the first-stage pfet row of (13, 2) to the right end of its nfet row, ring edges aligned, so that its units stand over the last nfet units next to the dummy. The risers move with it, so LVS and DRC pass | `make check` | `tiq_comp_n13p2: nfet x 9.685 um over 26 fingers, pfet x 16.615 um over 4 fingers, offset 6.930 um, pitch 0.630 um, 11.000 pitch, FAIL: centroid offset over one pitch` |
| guard_ring_gap | opens a 0.3 um gap in the left side of the first-stage nfet ring of (1, 14) and removes the side's two lowest contacts. DRC passes (the gap is wider than difftap.3), and so does LVS (li still joins the side) | `make check` | `tiq_comp_n1p14 nfet row x 8.930..11.700 um, y 0.840..1.840 um: not in a closed ring of tap` |
| diffusion_spacing | pulls one ring side of (13, 2) to 0.2 um from its row | drc | `difftap.3` in tiq_comp_n13p2 and in tiq_bank |

The comparator with the fewest pfet units has two of them, since no row of the table has a single pfet unit. Two comparators tie with two units, (13, 2) and (9, 2), and the patch moves the first of them in table order. Its units then sit 5.5 units, or 11 pitches, off the nfet centroid. That agrees with the printed 11.000 pitch: the last active pfet gate lands on nfet gate 26, so the mean of the pfet gates is at nfet gate 24.5 against 13.5.

## Run time

`.ci/run` on a clean clone at 9449c62 with an empty HOME took 130 s on this machine's 8 cores, of which signoff run took 17 s wall and 0.8 CPU minutes. Restricted to two cores (`taskset -c 0,1`) it took 215 s, with 24 s and 0.7 CPU minutes for signoff run. Both ended in `SIGNOFF OPEN`, with lock, drc, lvs, pex and faults passing and spec open.

## What was not done

- The input capacitance was run at tt_1v80_27 only, not at the other corners.
- No bench drives the bank from a source impedance yet. The thresholds bench on the extracted bank with the gain stage comes with the gain stage.
