# Converter tiq_flash4

tiq_flash4 is the whole converter: the comparator bank, the gain stage, the thermometer latch, the '01' generator and the Gray ROM, placed by reference in signal order. Each block abuts the one before it, so the bit-k ports of two neighbours meet in row k and the nets c, t, l and w are joined by the blocks' own met1 stubs. The top cell adds only the supply straps, the clock wire and the labels.

![tiq_flash4 layout](tiq_flash4.png)

The picture is drawn from `build/gds/tiq_flash4.gds` by `doc/layout_png.py` (`make picture`). It shows n-well, diffusion, tap, poly, li1, met1, met2 and met3, with the labels of every level.

## Floorplan

Every block takes its row heights from `addunit/floorplan.py`. Row k holds comparator k, and its slot gives three heights: the channel between the comparator's two rings, where every block puts its bit-k ports, and the vss and vdd rail centres. The slots rise at the bank's pitch of 8.24 um, and the floorplan refuses a design whose sizing table does not hold exactly 15 comparators. The latch and the ROM need rows below row 1 for their clock buffers and control, and take them from the same pitch (`slots_below`). No block imports another block to find its rows.

| block | x (um) | y (um) | area (um²) |
|---|---|---|---|
| tiq_bank | 0 to 31.61 | −0.125 to 123.18 | 3,897.7 |
| gain_stage | 31.61 to 35.005 | −0.125 to 123.18 | 418.6 |
| thermo_latch | 35.005 to 44.8 | −8.365 to 123.18 | 1,288.5 |
| onehot_gen | 44.8 to 53.175 | −0.125 to 123.18 | 1,032.7 |
| gray_rom | 53.175 to 80.03 | −41.325 to 123.18 | 4,417.8 |
| tiq_flash4 | 0 to 80.03 | −41.325 to 123.18 | 13,165.3 |

- The blocks were drawn to abut. The bank's right edge lies 0.5 um past its widest comparator, and the gain stage's n-well starts 0.77 um inside its left edge, so the two wells stand nwell.2a apart. The logic blocks keep half of nwell.2a on either side.
- vdd and vss cross the blocks on met3, 0.6 um wide, in rows 2 to 14: a vss strap at each row's vss rail and a vdd strap at its vdd rail. Rows 1 and 15 are left out because the '01' generator's straps stop short of them. Each met3 strap lands through via2 on the met2 supply straps of all five blocks (two via2 across the bank's 1 um straps, one on each of the others), 156 via2 in all. A row's vdd strap and the next row's vss strap stand 0.34 um apart (m3.2 asks 0.3 um).
- clk runs in met1 along the bottom, under the bank and the gain stage, at the height of the ROM's clk stub (y = −37.38 um), into the ROM's left edge. A riser 1 um left of the latch takes it up to the latch's clk stub (y = −4.42 um). Both blocks buffer clk themselves.
- The blocks use no met3, so the supply straps cross every met2 and met1 wire without a via except where they land on a strap.

The blocks cover 11,055 um², 84% of the outline. The rest is the space below the bank, the gain stage and the '01' generator, left by the ROM's clock and control rows, and the strip below the latch's clock buffer.

## Ports

| port | direction | layer | place |
|---|---|---|---|
| vin | in | met2 | the bank's vin trunk at x = 2.96 um, labelled at y = 0.17 um |
| clk | in | met1 | wire end at the left edge, x = 0, y = −37.38 um |
| d0 … d3 | out | met1 | the ROM's output wires at the right edge, x = 79.87 um; d0 at y = −4.97 um, d1 at −13.21 um, d2 at −21.45 um, d3 at −29.69 um |
| vdd | supply | met3 | the straps at each row's vdd rail, rows 2 to 14 |
| vss | supply | met3 | the straps at each row's vss rail, rows 2 to 14 |

The nets between the blocks are labelled in the top cell on met1, so that a bench can probe them on the extracted netlist under a layout fault: ck at the seam of the bank and the gain stage (x = 31.61 um), tk at the seam of the gain stage and the latch (x = 35.005 um), lk at the seam of the latch and the '01' generator (x = 44.8 um) and wk at the seam of the '01' generator and the ROM (x = 53.175 um), each at the height of row k, 3.82 + 8.24 (k − 1) um. Each label sits on a small met1 pad of the top cell over the two stubs.

The netlister writes `build/spice/tiq_flash4.spice` as the five subcircuit calls, `Xbank`, `Xgain`, `Xlatch`, `Xonehot` and `Xrom`, on the nets c1 … c15, t1 … t15, l1 … l15 and w1 … w15, with ports `vin clk d0 d1 d2 d3 vdd vss`. LVS takes the blocks' subcircuits from their own files.

## Sign-off figures

From `.ci/run` on a clean clone at 571b340, with an empty HOME, on eight cores. DRC, LVS and extraction pass on tiq_flash4 as on the other 20 cells. LVS matches 1,170 devices and the 8 ports. The extraction is capacitive only (`parasitics = "c"`) and gives 1,536 fF of wiring capacitance on the top cell. The stretch row core_area reads 13,165.34 um² from the bounding box of tiq_flash4, against at most 20,000 um². The run ended SIGNOFF OPEN, with the rows that wait for the ramp, clocked and supply benches on the pending list and 7 of 7 faults caught.

## First codes through the whole converter

`benches/codes_top.sp` holds vin at one DC level in each of the 16 code bins for three clock periods at 100 MHz, on the extracted tiq_flash4 with a minimum inverter on each output as the user's register. The levels are the middles of the bins between the thresholds bench's levels at tt_1v80_27, and half an LSB outside T1 and T15 for counts 0 and 15. The deck reads d at the rising clk edge that ends the third period and counts a bit between 0.2 and 0.8 of the supply as undecided. No row uses it.

From `signoff sim signoff/tiq_flash4.toml codes_top --corner tt_1v80_27` on the sources of 571b340, 97 s on one core:

| count | vin (V) | code read | d3 d2 d1 d0 |
|---|---|---|---|
| 0 | 0.6453 | 0 | 0000 |
| 1 | 0.6594 | 1 | 0001 |
| 2 | 0.6734 | 3 | 0011 |
| 3 | 0.6873 | 2 | 0010 |
| 4 | 0.7011 | 6 | 0110 |
| 5 | 0.7147 | 7 | 0111 |
| 6 | 0.7284 | 5 | 0101 |
| 7 | 0.7421 | 4 | 0100 |
| 8 | 0.7561 | 12 | 1100 |
| 9 | 0.7695 | 13 | 1101 |
| 10 | 0.7823 | 15 | 1111 |
| 11 | 0.7958 | 14 | 1110 |
| 12 | 0.8099 | 10 | 1010 |
| 13 | 0.8234 | 11 | 1011 |
| 14 | 0.8374 | 9 | 1001 |
| 15 | 0.8518 | 8 | 1000 |

Every count gives the word of the TIQ document's Table 2, so the deck prints code_errors = 0 and undecided_bits = 0. The run holds each level for 30 ns and gives no linearity figure. The ramp bench measures the transitions of the whole converter.

## Not done yet

- The static transfer of the whole converter (missing codes, monotonicity, DNL and INL) waits for the ramp bench (`addunit:bench:ramp`). Until then the thresholds bench holds the front end's DC linearity.
- The clocked ramp at 100 MS/s and the supply current wait for their benches (`addunit:bench:clocked`, `addunit:bench:supply`).
- The drop along the supply straps has not been estimated or simulated. The extraction is capacitive only (`parasitics = "c"`), so no bench sees it yet.
