# Gray ROM and output register

The ROM turns the word line of the sampled count into its Gray code, and four flip-flops hold that code on d[3:0] for a whole clock period. The code of count n is the TIQ document's (Table 2), with count 0 giving 0000 and count 15 giving 1000. The netlister and the layout generator take it from `gray(n) = n xor (n >> 1)` in `addunit/design.py`, and the Gray-code check holds the ROM against the document's table and the QV document's encoder equations.

## Circuit

Each of the four bit lines bl0 to bl3 (bl0 the least significant) has:

- a precharge pfet (0.84/0.15 um) from vdd, on while `pre` is low;
- a keeper pfet (0.42/1.0 um) from vdd, gated by the sensed bit obj, which holds an undischarged line against leakage;
- a sense inverter (nfet 0.42, pfet 0.84 um) from blj to obj, high when the line is discharged;
- a foot nfet (1.68/0.15 um) from the line's foot node fj to vss, on while `foot` is high;
- a pull-down nfet (0.84/0.15 um) from blj to fj at every word line wk whose Gray(k) has bit j set, 32 in all;
- a flip-flop that takes obj at the falling clk edge: a master latch open while clk is high, a slave latch open while clk is low (both the thermometer latch's circuit, 0.63/1.2 um), and an output inverter (0.84/0.84 um) onto dj.

| word | Gray code | pull-downs on |
|---|---|---|
| w1 | 0001 | bl0 |
| w2 | 0011 | bl0, bl1 |
| w3 | 0010 | bl1 |
| w4 | 0110 | bl1, bl2 |
| w5 | 0111 | bl0, bl1, bl2 |
| w6 | 0101 | bl0, bl2 |
| w7 | 0100 | bl2 |
| w8 | 1100 | bl2, bl3 |
| w9 | 1101 | bl0, bl2, bl3 |
| w10 | 1111 | bl0, bl1, bl2, bl3 |
| w11 | 1110 | bl1, bl2, bl3 |
| w12 | 1010 | bl1, bl3 |
| w13 | 1011 | bl0, bl1, bl3 |
| w14 | 1001 | bl0, bl3 |
| w15 | 1000 | bl3 |

The clocks come from one delay line of six inverters (0.42/0.55 um) on clk. `pre` is clk OR the second tap, from a NOR2 and an inverter, so the precharge stops as soon as clk rises and starts only two delay stages after clk falls, once the flip-flops have taken the bit lines. `foot` is clk AND the sixth tap, from a NAND2 and an inverter, so evaluation starts six stages after clk rises, when the word lines have settled, and stops as soon as clk falls, before the precharge starts. The delay inverters are drawn 0.55 um long to place the foot's rise. It must come late enough for an undecided latch to have settled on the word lines (`doc/thermo_latch.md`), and early enough for the discharged bit lines to be past their sense inverters well before the falling edge at the ss corners. The flip-flops have their own clock buffer, clk to ckb to ck, two inverters of two gates each (0.84/1.68 um).

| port | direction | layer | place |
|---|---|---|---|
| clk | in | met1 | left edge of the lowest row |
| w1 … w15 | in | met1 | left edge, at the heights of the '01' generator's outputs |
| d0 … d3 | out | met1 | right edge of the four bit rows, d0 highest |
| vdd, vss | supply | met2 | vertical straps at the left edge |

bl0 to bl3 and ck carry met2 labels as well, so that the codes bench can probe them under a layout fault.

### Timing in one period

From `taskset -c 4 signoff sim signoff/tiq_flash4.toml rom_timing --samples 0 -j 1` on the sources of b13050c, at tt_1v80_27, times from the clk edge through half the supply:

```
clk      ____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_________________________
pre      ‾‾‾‾‾‾\_ +0.33 ns: precharge off            ‾‾‾‾‾‾‾‾‾‾\_ +1.11 ns: precharge on
foot     __________________/‾ +2.56 ns: evaluate ‾‾‾‾\_ +0.28 ns: evaluate ends
blj      ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_ selected line falls         ___/‾ rises past 0.1 VDD
ck (ff)  ____________________________________________\_ +0.34 ns: flip-flops take obj
d        ======== sample n − 1 =========================== t_cq ==X== sample n ====
```

In the same run the foot rises 2.03 ns (ff_1v89_85) to 3.47 ns (ss_1v71_m40) after the rising edge, and the word lines must have settled by then. The latch_timing bench runs the extracted ROM on the word lines and reads them when its foot turns on (`doc/thermo_latch.md`). The flip-flops close 0.29 ns to 0.44 ns after the falling edge, and the precharge starts 0.59 ns to 1.07 ns after that (chain_gap_ns of rom_timing), so the captured bit lines do not move under them.

## Layout

![gray_rom, clock row and bit rows 3 and 2](gray_rom.png)

The picture shows the three lowest rows of `build/gds/gray_rom.gds` (`make picture`). The cell is drawn with `addunit/logic.py` like the latch. The word rows 1 to 15 stand at the bank's pitch, each with w(k) entering at the left at the height of the '01' generator's output and its pull-downs as islands of nfets alone, whose drain and source reach the bit line's and the foot node's met2 columns through tracks of their own. Below word 1 lie four bit rows, bit 0 nearest, with the precharge and keeper pfets, the sense inverter, the foot nfet and the flip-flop, and under them the clock row with the flip-flops' buffer, the delay line and the two gates. Fourteen met2 columns at the left carry, from the left edge, ck, ckb, pre, foot, f0, bl0, vss, bl1, f1, f2, bl2, vdd, bl3 and f3.

The order of the columns matters because the bit lines run side by side over the whole height of the cell. A held bit line next to one that discharges is pulled down through their coupling, and with two discharging neighbours a held line can fall far enough for its sense inverter to read a 1. With the four bit lines in neighbouring columns, bl1 couples 15.8 fF to bl0 and 14.4 fF to bl2 of its 51 fF of wiring, and the codes bench reads wrong codes at fs_1v89_85 and ff_1v71_85 (`.ci/run` on a clean clone at 2687178, restricted to two cores). Each bit line therefore has only a supply strap or its own foot node beside it. In the extracted netlist of the CI run below, no bit line couples more than 1.7 fF to any one net of another bit (bl1 to f0, 1.66 fF), nor more than 4.6 fF to all of them together (bl1, of its 52.9 fF of wiring).

From `.ci/run` on a clean clone at b13050c, on four cores, DRC (KLayout and Magic), LVS and extraction pass on gray_rom.

| figure | gray_rom |
|---|---|
| size (bounding box) | 27.155 um × 204.505 um = 5,553.33 um² |
| devices matched in LVS | 156 (32 pull-downs) |
| ports | 22 |

## Gray-code check

`python -m addunit.checks.gray_code SCHEMATIC EXTRACTED`, run by `make check` on `build/spice/gray_rom.spice` and on the netlist that `signoff extract` writes, recovers from each netlist the nfets whose gate is a word line and whose drain or source is a bit line. For every count n from 0 to 15 it checks that the word read from them is the TIQ document's Table 2 word, typed into the check, and that the word decoded from Gray to binary equals the binary that the QV document's pseudo-logic AND-OR equations (section VI) give for thermometer n. The equations are coded as written, apart from any Gray function. It fails on a missing or unparsable netlist, a bit line with no label, a word-line device that touches no bit line or two, and maps that differ between the two netlists. Its tests move, drop, add and swap pull-downs in both netlists.

## Codes bench

`benches/codes.sp` wires the extracted thermo_latch, onehot_gen and gray_rom by net name and clocks them at 100 MHz. Count n is applied while clk is low before rising edge n, for n = 0 to 15, and a minimum inverter loads each d. The post script `python -m addunit.checks.codes` reads d at rising edge n + 1, in the middle of its output period and where a user captures it, and counts the n whose code is not Table 2's, or whose bits are within 10% of VDD of the midpoint or cross it in the last nanosecond before that edge. It prints code_errors for the locked row code_table, t_cq_ns, the largest delay from the falling clk edge to a changing d within 10% of VDD of its final level, and precharge_gap_ns, the smallest time from the flip-flops' own clock edge (ck falling) to the first discharged bit line rising past 0.1 VDD. Two own rows hold t_cq (at most 3.0 ns) and precharge_gap (at least 0.2 ns) at every locked corner, for review finding R5: d holds for the user's rising edge, and the capture stays ahead of the precharge.

Code errors, t_cq and the gap from the codes runs of `.ci/run` on a clean clone at b13050c, on four cores, and the foot's delay from `taskset -c 4 signoff sim signoff/tiq_flash4.toml rom_timing --samples 0 -j 1` on the sources of b13050c:

| corner | code errors | t_cq (ns) | precharge gap (ns) | foot after the rising edge (ns) |
|---|---|---|---|---|
| tt_1v80_27 | 0 | 0.557 | 0.962 | 2.56 |
| tt_1v71_m40 | 0 | 0.620 | 1.099 | 2.92 |
| tt_1v89_85 | 0 | 0.506 | 0.877 | 2.36 |
| ss_1v71_m40 | 0 | 0.743 | 1.309 | 3.47 |
| ss_1v71_85 | 0 | 0.704 | 1.281 | 3.43 |
| ff_1v71_85 | 0 | 0.511 | 0.869 | 2.45 |
| ff_1v89_85 | 0 | 0.451 | 0.721 | 2.03 |
| sf_1v71_m40 | 0 | 0.660 | 1.204 | 3.28 |
| fs_1v89_85 | 0 | 0.521 | 0.850 | 2.29 |

Every count gives its Table 2 code at every corner, and both own rows are met with a wide margin.

The ROM evaluates late in the high phase, from 2.0 ns to 3.5 ns after the rising edge until just after the falling edge. In the same codes runs the last discharged bit line passes 0.1 VDD at most 4.22 ns after the rising edge (bl3 at ss_1v71_85), 0.78 ns before the falling edge. The benches of the whole converter run with a largest step of 1 ns. In the same CI run the ramp bench finds no missing code and no non-monotonic step at any corner, with a DNL of 0.083 LSB at ss_1v71_85 and 0.117 LSB at ss_1v71_m40, where the ROM evaluates latest, and the clocked_ramp row at ss_1v71_85 has no sample in error.

### Checks of the figures

- The precharge gap against the drawn delay chain. `benches/rom_timing.sp` runs the extracted ROM alone, with w8 held high so that bl2 and bl3 discharge in every evaluate phase. At tt_1v80_27 (the rom_timing run above) the chain puts `pre` through half the supply 0.772 ns after ck falls, and bl3 then rises past 0.1 VDD 0.986 ns after ck falls, against 0.962 ns in the codes bench (2% apart). The chain's 0.772 ns leaves out the bit line's own rise to 0.1 VDD, which is why the gap is 25% longer than it.
- t_cq against a hand estimate at tt_1v80_27, with the same method as the latch's clk-to-w estimate (single-device DC currents, the node capacitances of the extracted netlist of the CI run above, the Sakurai–Newton ramp-input form, and no multi-gate simulation). The worst path, d falling, runs through ckb (160 ps, 84.5 fF with the 18.9 fF of ck–ckb mutual capacitance counted twice), ck (154 ps, 80.3 fF), the slave's pass gate feeding sj from the master's held output (127 ps, 8.0 fF) and the output nfet down to 0.1 VDD (52 ps, 3.2 fF with the bench's load inverter): 0.493 ns against 0.557 ns simulated (ratio 0.89). The rising path, through ckb (160 ps), the slave's pass nfet (116 ps) and the output pfet up to 0.9 VDD (71 ps), gives 0.347 ns against 0.427 ns (0.81). The simulated figures are the largest delays of each direction in the codes run at tt_1v80_27. The estimate leaves out, among other things, the slave's feedback nfet that still fights sj while ck falls.

## Planted fault rom_pulldown_open

`tests/faults/rom_pulldown_open.patch` removes, in the layout only, the licon between the gate poly of the pull-down of w8 on bl3 and its contact pad, so the gate floats apart from w8. It is two `[[fault]]` entries: rom_pulldown_open must fail LVS, and rom_pulldown_open_codes must fail the code_table row. In the fault runs of the CI run both are caught. LVS reports 81 nets in the layout against 80 in the schematic, port w8 lacking one nfet gate, and the floating gate as an unmatched net. The codes bench reads count 8 as 0100 in place of 1100 at every corner, one code error each, and ngspice warns of a singular matrix at the floating gate node and goes on.

## Current at 100 MHz

`benches/latch_current.sp` feeds the latch, the '01' generator and the ROM from their own supplies, with the ROM's outputs loaded by minimum inverters, and steps the thermometer through every count each period (0 up to 15 and back down to 1, 60 periods). From `taskset -c 4 signoff sim signoff/tiq_flash4.toml latch_current --corner tt_1v89_85 -j 1` on the sources of b13050c:

| cell | mean current at tt_1v89_85 (uA) |
|---|---|
| thermo_latch | 47.2 |
| onehot_gen | 4.4 |
| gray_rom | 103.5 |
| all three | 155.1 |

The whole converter draws 1.436 mA at tt_1v89_85 in the supply bench of the CI run above, against the supply_current row's 2 mA, and the three blocks take 0.155 mA of it. The ROM's current is mostly the precharge of the discharged bit lines (51 fF to 64 fF of wiring each, up to four a period), the delay line and the flip-flops' clock.

## Run cost

The ROM adds the codes bench and its fault to a signoff run. In `.ci/run` on a clean clone at b13050c, on four cores, the codes bench took 18 s to 34 s a corner, four runs side by side, and 21 s to 49 s a corner in the fault run of rom_pulldown_open_codes, two runs side by side. These are times of this host, which is slower than the project's own (the ramp deck at sf_1v71_m40 of 8552dab took 468 CPU s alone here against 206 s there). rom_timing took 1 s to 5 s a corner in the run above, one corner after another. The whole CI run is costed in `doc/thermo_latch.md` (Run cost).
