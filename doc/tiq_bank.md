# Comparator bank tiq_bank

The bank holds the 15 comparators of `designs/tiq_flash4.sizing.csv` (`doc/sizing.md`, `doc/comparator.md`). Each comparator is its own cell, placed by reference, and they are stacked in one column from k = 1 at the bottom to k = 15 at the top. All of them see the same input, and comparator k drives output ck high once vin is above its threshold T(k). The outputs leave on the right edge, which faces the gain stage, in order and at one pitch.

![tiq_bank layout](tiq_bank.png)

The picture is drawn from `build/gds/tiq_bank.gds` by `doc/layout_png.py` (`make picture`). It shows n-well, diffusion, tap, poly, li1, met1 and met2, with the met1 labels.

## Floorplan

- Every comparator is placed upright at x = 0, with its nfet rows at the bottom and its vss rail on the lower ring side, and its pfet rows at the top under its vdd rail. Every comparator's rings are 9.64 um tall, outer edge to outer edge.
- The comparators stand 0.6 um apart, ring to ring, which is the gap between the two rings inside a comparator. The n-well of one clears the p-tap ring of the next by 0.42 um (difftap.11 asks 0.13 um), and the vdd rail of one clears the vss rail of the next by 0.46 um. The pitch is 10.24 um.
- Each comparator keeps its own closed guard rings, four rings for its four rows. No ring is shared with a neighbour.
- Three vertical met2 lines stand left of the column: vin (0.32 um wide), nearest the comparators, then vdd and vss (1 um each), 0.4 um apart. Each comparator's met1 rails continue left to their strap and land on it through a row of via1. vin runs in met1 along the comparator's channel, between its nfet and pfet rings, from the trunk to the comparator's own vin riser.
- Each output leaves the comparator's out riser through a via1 and runs in met1 along the same channel to the right edge. The channel holds no other met1 right of the vin riser, so the output wire crosses only substrate.
- The comparators differ in width, from 14.57 um (k = 7) to 38.37 um (k = 14). The right edge is 0.5 um past the widest one, so the narrower comparators have longer output wires.

## Ports

| port | direction | layer | place |
|---|---|---|---|
| vin | in | met2 | trunk at x = −0.74 um, from y = −0.07 um to 153.07 um |
| c1 … c15 | out | met1 | wire ends at the right edge, x = 38.69 um, ck at y = 4.82 + 10.24 (k − 1) um |
| vdd | supply | met2 | strap at x = −1.80 um |
| vss | supply | met2 | strap at x = −3.20 um |

The netlister (`python -m addunit.netlist`) writes `build/spice/tiq_bank.spice` from the same sizing table. It holds the subcircuit of every comparator, each defined once, and then tiq_bank with one instance of each (Xk1 to Xk15), ports `vin c1 … c15 vdd vss`, with no m=.

## Sign-off figures

From `.ci/run` on a clean clone at b13050c, on four cores (`signoff run signoff/tiq_flash4.toml`). DRC (KLayout and Magic), LVS and extraction pass on tiq_bank and on the 15 comparator cells.

| figure | tiq_bank |
|---|---|
| area (bounding box) | 42.39 um × 153.305 um = 6,498.6 um² |
| comparator cells in it | 3,646 um², 56% of the area |
| devices matched in LVS | 656, of which 120 are end dummies; 18 ports |
| wiring capacitance, all nets | 599.31 fF |

The 656 devices are 476 first-stage gates (94 nfet and 144 pfet units), 60 second-stage gates and 8 dummies for each comparator.

## Capacitance of vin

From `taskset -c 0,1 make vin-capacitance` on the sources of 4e5a041, whose cells other than gray_rom are those of b13050c. It extracts the bank with `signoff extract` and runs `python -m addunit.capacitance` on `build/extracted/tiq_bank.spice`, with its ngspice runs in `build/capacitance/`. Every ngspice run starts in the kit's compatibility mode (design review, R12).

| figure | value |
|---|---|
| wiring capacitance on vin, summed from the extracted capacitors | 199.42 fF (83.19 fF to vdd, 64.58 fF to vss, 51.65 fF to the comparators' mid nets and the outputs) |
| the same from an ngspice AC run of the extracted capacitors alone, every other net grounded | 199.42 fF |
| input capacitance with the devices, tt_1v80_27, 1 MHz, vin = 0 V | 2,682 fF |
| the same, vin = 0.75 V (mid-scale, next to T(10)) | 4,878 fF |
| the same, vin = 1.8 V | 2,320 fF |

The wiring figure counts the capacitors of the extracted netlist that touch vin, and the AC run is the second simulation of it.

The input capacitance is compared with a hand estimate from the kit's model cards (tt, nfet_01v8 and pfet_01v8 in the bins that hold W = 2 um, L = 0.42 um: toxe 4.148 nm and 4.23 nm, cgso = cgdo 0.245 fF/um and 0.0525 fF/um):

- At vin = 0 V the 288 first-stage pfet gates are on, so their channel adds Cox W L = 8.16 fF/um² × 241.92 um² = 1,974 fF. Their overlaps add 2 × 576 um × 0.0525 fF/um = 60 fF, and the overlaps of the 188 nfet gates, which are off, add 2 × 376 um × 0.245 fF/um = 184 fF. With the wiring this is 2,418 fF, and the simulation is 11% above it.
- At vin = 1.8 V the nfet channels give 8.32 fF/um² × 157.92 um² = 1,314 fF. With the same overlaps and the wiring the estimate is 1,758 fF, and the simulation is 32% above it.
- The estimate leaves out the fringe capacitance and the depletion charge of the devices that are off. Both add to the simulated figure, so it lies above the estimate at both ends. The excess is 264 fF over 158 um² of off nfet gate at 0 V and 562 fF over 242 um² of off pfet gate at 1.8 V, about 1.7 fF/um² and 2.3 fF/um². At 1.8 V the off gates are the pfet ones, which hold three fifths of the gate area, and that accounts for much of the wider gap there.

At mid-scale both kinds of device conduct, and the comparators near their thresholds have a high gain, which multiplies their gate-to-drain capacitance. The input capacitance rises to 1.8 times its value at 0 V there. A track-and-hold that drives this bank must settle into about 4.9 pF.

## Layout checks

`make check` runs two checks on every GDS under `build/gds/`. They read only the GDS: the gate fingers (poly over diffusion), the connectivity from diffusion to met2 through KLayout, and the labels vin, vdd and vss.

- `addunit/checks/centroid.py` groups the first-stage fingers (gate on vin) into comparators by their drain net. For each comparator it compares the x-centroid of the nfet fingers with that of the pfet fingers. It fails where they differ by more than one finger pitch, which it reads from the same GDS. It also fails where a row does not end in a dummy at both ends. A dummy is a finger of the row's W and L whose gate and both diffusion sides are on the row's rail.
- `addunit/checks/guard_ring.py` fails where a row's diffusion does not lie in the hole of a closed tap ring of its own. The ring must be of the right kind, p-tap around nfet rows and n-tap around pfet rows, and no stretch of a ring side longer than 1 um may lack a contact under li.

Figures from `make check` in `.ci/run` on a clean clone at b13050c, on four cores, for the 15 comparators of the bank (the standalone cells and the copies in tiq_flash4 give the same):

| k | comparator | nfet x (um) | pfet x (um) | offset | largest uncontacted ring stretch (um) |
|---|---|---|---|---|---|
| 1 | tiq_comp_n12p2 | 9.965 | 9.965 | 0.000 pitch | 0.330 |
| 12 | tiq_comp_n2p12 | 9.965 | 9.965 | 0.000 pitch | 0.330 |
| 13 | tiq_comp_n2p16 | 12.765 | 12.765 | 0.000 pitch | 0.330 |
| 14 | tiq_comp_n2p22 | 16.965 | 16.965 | 0.000 pitch | 0.330 |
| 6 | tiq_comp_n11p10 | 9.265 | 9.265 | 0.000 pitch | 0.320 |
| 15 | tiq_comp_n1p15 | 12.065 | 12.065 | 0.000 pitch | 0.310 |
| 2 | tiq_comp_n13p3 | 10.665 | 10.665 | 0.000 pitch | 0.305 |
| 3 | tiq_comp_n9p3 | 7.865 | 7.865 | 0.000 pitch | 0.305 |
| 4 | tiq_comp_n15p7 | 12.065 | 12.065 | 0.000 pitch | 0.305 |
| 5 | tiq_comp_n6p4 | 5.765 | 5.765 | 0.000 pitch | 0.305 |
| 7 | tiq_comp_n4p5 | 5.065 | 5.065 | 0.000 pitch | 0.305 |
| 8 | tiq_comp_n7p12 | 9.965 | 9.965 | 0.000 pitch | 0.305 |
| 9 | tiq_comp_n3p7 | 6.465 | 6.465 | 0.000 pitch | 0.305 |
| 10 | tiq_comp_n4p13 | 10.665 | 10.665 | 0.000 pitch | 0.305 |
| 11 | tiq_comp_n3p13 | 10.665 | 10.665 | 0.000 pitch | 0.305 |

Every offset is zero, so the rows are ordered by the ring figure, worst first. The limit is one pitch (0.700 um), and for the ring stretch it is 1 um. All 60 rows end in dummies on both sides, and each lies in a closed ring of its own. The x positions are in the comparator's own frame.

The centroid figure was compared with a hand calculation from the unit order of tiq_comp_n12p2, which has 12 first-stage nfet units. Gate j of its nfet row lies (j + 0.5) × 0.70 um from the row's first strip, at x = 0.865 um. The 24 active gates have a mean j + 0.5 of 13, which gives 0.865 + 13 × 0.70 = 9.965 um. With the single-unit second stage, the unit order is six first-stage units, the second-stage unit, then six more. Unit i holds gates 2i + 1 and 2i + 2, whose mean j + 0.5 is 2i + 2, and units 0 to 5 and 7 to 12 have a mean i of 6. That puts the nfet centroid at 0.865 + 14 × 0.70 = 10.665 um. The pfet units (0 and 2 of a, b, a) sit 2.80 um into their row, so the row moves by 7.000 um, which is on the 5 nm grid, and the pfet centroid is 10.665 um too. The check agrees with both within 1 nm, with the first in `make check` and with the second on tiq_comp_n12p2 drawn with `size = "unit"` from the sources of 4e5a041, whose comparator generator is that of b13050c. `tests/test_centroid.py` holds the same calculation for tiq_comp_n13p2 drawn with a unit of W = 1 um, L = 0.35 um, where the grid leaves an offset of 1.5 nm.

## Faults

Each fault is a patch under `tests/faults/`. Signoff applies it to a copy of the project and runs the entry's check. All three were caught in `.ci/run` on a clean clone at b13050c, on four cores.

| fault | what the patch does | caught by | printed |
|---|---|---|---|
| centroid_finger_moved | moves the first-stage pfet row of (12, 2) to the right end of its nfet row, ring edges aligned, so that its units stand over the last nfet units next to the dummy. The risers move with it, so LVS and DRC pass | `make check` | `tiq_comp_n12p2: nfet x 9.965 um over 24 fingers, pfet x 16.965 um over 4 fingers, offset 7.000 um, pitch 0.700 um, 10.000 pitch, FAIL: centroid offset over one pitch` |
| guard_ring_gap | opens a 0.3 um gap in the left side of the first-stage nfet ring of (1, 15) and removes the side's two lowest contacts. DRC passes (the gap is wider than difftap.3), and so does LVS (li still joins the side) | `make check` | `tiq_comp_n1p15 nfet row x 10.540..13.590 um, y 0.840..2.840 um: not in a closed ring of tap` |
| diffusion_spacing | pulls one ring side of (12, 2) to 0.2 um from its row | drc | `difftap.3` in tiq_comp_n12p2, in tiq_bank and in tiq_flash4 |

The comparator with the fewest pfet units has two of them, and (12, 2) is the only row of the table with two. Its units then sit 5 units, or 10 pitches, off the nfet centroid. That agrees with the printed 10.000 pitch: the last active pfet gate lands on nfet gate 24, so the mean of the pfet gates is at nfet gate 22.5 against 12.5.

## Run time

The times below were taken on a host that is slower than the one the budgets in `doc/tiq_flash4.md` (Run cost) were timed on. The ramp deck at sf_1v71_m40 took 468 CPU s alone here at 8552dab against 206 s there (architecture, Budgets, Hosts differ), so times on this host are about 2.3 times those of the budget's host.

In `.ci/run` on a clean clone at b13050c, on four cores, the checks that cover the bank took little of the run: drc 22 s, lvs and pex 10 s each, and the three faults above ran within the faults check's 202 s. The whole run and its budget are costed once, in `doc/tiq_flash4.md` (Run cost).

`taskset -c 0,1 make vin-capacitance` took 30 s wall and 0.5 CPU minutes, with the GDS already built.

## What was not done

- The input capacitance was run at tt_1v80_27 only, not at the other corners.
- No bench drives the bank from a source impedance. The thresholds bench runs the extracted bank and gain stage from an ideal source (`doc/front_end.md`).
