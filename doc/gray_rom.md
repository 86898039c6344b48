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

The clocks come from one delay line of six inverters (0.42/0.5 um) on clk. `pre` is clk OR the second tap, from a NOR2 and an inverter, so the precharge stops as soon as clk rises and starts only two delay stages after clk falls, once the flip-flops have taken the bit lines. `foot` is clk AND the sixth tap, from a NAND2 and an inverter, so evaluation starts six stages after clk rises, when the word lines have settled, and stops as soon as clk falls, before the precharge starts. The flip-flops have their own clock buffer, clk to ckb to ck, two inverters of two gates each (0.84/1.68 um).

| port | direction | layer | place |
|---|---|---|---|
| clk | in | met1 | left edge of the lowest row |
| w1 … w15 | in | met1 | left edge, at the heights of the '01' generator's outputs |
| d0 … d3 | out | met1 | right edge of the four bit rows, d0 highest |
| vdd, vss | supply | met2 | vertical straps at the left edge |

bl0 to bl3 and ck carry met2 labels as well, so that the codes bench can probe them under a layout fault.

### Timing in one period

From `signoff sim signoff/tiq_flash4.toml rom_timing -j 6` at 5b60b3f, at tt_1v80_27, times from the clk edge through half the supply:

```
clk      ____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_________________________
pre      ‾‾‾‾‾‾\_ +0.29 ns: precharge off            ‾‾‾‾‾‾‾‾‾‾\_ +0.92 ns: precharge on
foot     __________________/‾ +2.09 ns: evaluate ‾‾‾‾\_ +0.26 ns: evaluate ends
blj      ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_ selected line falls         ___/‾ rises past 0.1 VDD
ck (ff)  ____________________________________________\_ +0.32 ns: flip-flops take obj
d        ======== sample n − 1 =========================== t_cq ==X== sample n ====
```

The word lines must have settled by the foot's rise, 1.65 ns (ff_1v89_85) to 2.84 ns (ss_1v71_m40) after the rising edge, which is later than the 1 ns that the latch benches took for it before the ROM existed. The latch_timing bench now runs the extracted ROM on the word lines and reads them when its foot turns on (`doc/thermo_latch.md`). The flip-flops close 0.27 ns to 0.41 ns after the falling edge, and the precharge starts 0.45 ns to 0.83 ns after that (chain_gap_ns of rom_timing), so the captured bit lines do not move under them.

## Layout

![gray_rom, clock row and bit rows 3 and 2](gray_rom.png)

The picture shows the three lowest rows of `build/gds/gray_rom.gds` (`make picture`). The cell is drawn with `addunit/logic.py` like the latch. The word rows 1 to 15 stand at the bank's pitch, each with w(k) entering at the left at the height of the '01' generator's output and its pull-downs as islands of nfets alone, whose drain and source reach the bit line's and the foot node's met2 columns through tracks of their own. Below word 1 lie four bit rows, bit 0 nearest, with the precharge and keeper pfets, the sense inverter, the foot nfet and the flip-flop, and under them the clock row with the flip-flops' buffer, the delay line and the two gates. Fourteen met2 columns at the left carry vss, vdd, ck, ckb, pre, foot, the four bit lines and the four foot nodes.

From `.ci/run` on a clean clone at 5b60b3f, restricted to two cores, DRC (KLayout and Magic), LVS and extraction pass on gray_rom.

| figure | gray_rom |
|---|---|
| size (bounding box) | 26.855 um × 164.505 um = 4,417.78 um² |
| devices matched in LVS | 156 (32 pull-downs) |
| ports | 22 |

## Gray-code check

`python -m addunit.checks.gray_code SCHEMATIC EXTRACTED`, run by `make check` on `build/spice/gray_rom.spice` and on the netlist that `signoff extract` writes, recovers from each netlist the nfets whose gate is a word line and whose drain or source is a bit line. For every count n from 0 to 15 it checks that the word read from them is the TIQ document's Table 2 word, typed into the check, and that the word decoded from Gray to binary equals the binary that the QV document's pseudo-logic AND-OR equations (section VI) give for thermometer n. The equations are coded as written, apart from any Gray function. It fails on a missing or unparsable netlist, a bit line with no label, a word-line device that touches no bit line or two, and maps that differ between the two netlists. Its tests move, drop, add and swap pull-downs in both netlists.

## Codes bench

`benches/codes.sp` wires the extracted thermo_latch, onehot_gen and gray_rom by net name and clocks them at 100 MHz. Count n is applied while clk is low before rising edge n, for n = 0 to 15, and a minimum inverter loads each d. The post script `python -m addunit.checks.codes` reads d at rising edge n + 1, in the middle of its output period and where a user captures it, and counts the n whose code is not Table 2's, or whose bits are within 10% of VDD of the midpoint or cross it in the last nanosecond before that edge. It prints code_errors for the locked row code_table, t_cq_ns, the largest delay from the falling clk edge to a changing d within 10% of VDD of its final level, and precharge_gap_ns, the smallest time from the flip-flops' own clock edge (ck falling) to the first discharged bit line rising past 0.1 VDD. Two own rows hold t_cq (at most 3.0 ns) and precharge_gap (at least 0.2 ns) at every locked corner, for review finding R5: d holds for the user's rising edge, and the capture stays ahead of the precharge.

Code errors, t_cq and the gap from the codes runs of `.ci/run` at 5b60b3f, and the foot's delay from `signoff sim signoff/tiq_flash4.toml rom_timing -j 6` at 5b60b3f:

| corner | code errors | t_cq (ns) | precharge gap (ns) | foot after the rising edge (ns) |
|---|---|---|---|---|
| tt_1v80_27 | 0 | 0.525 | 0.754 | 2.09 |
| tt_1v71_m40 | 0 | 0.579 | 0.861 | 2.37 |
| tt_1v89_85 | 0 | 0.478 | 0.687 | 1.92 |
| ss_1v71_m40 | 0 | 0.704 | 1.044 | 2.84 |
| ss_1v71_85 | 0 | 0.664 | 1.011 | 2.79 |
| ff_1v71_85 | 0 | 0.499 | 0.676 | 1.97 |
| ff_1v89_85 | 0 | 0.419 | 0.560 | 1.65 |
| sf_1v71_m40 | 0 | 0.631 | 0.939 | 2.66 |
| fs_1v89_85 | 0 | 0.477 | 0.662 | 1.87 |

Every count gives its Table 2 code at every corner, and both own rows are met with a wide margin. The bench took 14 s to 15 s a corner on one thread, four runs side by side, in `signoff sim signoff/tiq_flash4.toml codes rom_timing -j 4` on the sources committed at 5b60b3f.

### Checks of the figures

- The precharge gap against the drawn delay chain. `benches/rom_timing.sp` runs the extracted ROM alone, with w8 held high so that bl2 and bl3 discharge in every evaluate phase. At tt_1v80_27 the chain puts `pre` through half the supply 0.599 ns after ck falls, and bl3 then rises past 0.1 VDD 0.792 ns after ck falls, against 0.754 ns in the codes bench (5% apart). The chain's 0.599 ns leaves out the bit line's own rise to 0.1 VDD, which is why the gap is 26% longer than it.
- t_cq against a hand estimate at tt_1v80_27, with the same method as the latch's clk-to-w estimate (single-device DC currents, the extracted node capacitances, the Sakurai–Newton ramp-input form, and no multi-gate simulation). The worst path, d falling, runs through ckb (167 ps), ck (167 ps), the slave's pass gate feeding sj from the master's held output (85 ps) and the output nfet down to 0.1 VDD (50 ps): 0.469 ns against 0.525 ns simulated (ratio 0.89). The rising path gives 0.368 ns against 0.393 ns (0.94). The estimate leaves out, among other things, the slave's feedback nfet that still fights sj while ck falls.

## Planted fault rom_pulldown_open

`tests/faults/rom_pulldown_open.patch` removes, in the layout only, the licon between the gate poly of the pull-down of w8 on bl3 and its contact pad, so the gate floats apart from w8. It is two `[[fault]]` entries: rom_pulldown_open must fail LVS, and rom_pulldown_open_codes must fail the code_table row. On a patched copy, LVS reports that port w8 lacks one nfet gate, and the codes bench at tt_1v80_27 reads count 8 as 0100 in place of 1100. ngspice warns of a singular matrix at the floating gate node and goes on.

## Current at 100 MHz

`benches/latch_current.sp` now feeds the latch, the '01' generator and the ROM from their own supplies, with the ROM's outputs loaded by minimum inverters, and steps the thermometer through every count each period (0 up to 15 and back down to 1, 60 periods). From `signoff sim signoff/tiq_flash4.toml latch_current --corner tt_1v89_85 -j 1` at 5b60b3f:

| cell | mean current at tt_1v89_85 (uA) |
|---|---|
| thermo_latch | 42.0 |
| onehot_gen | 4.0 |
| gray_rom | 93.0 |
| all three | 139.1 |

The front end drew 0.93 mA at tt_1v89_85 in the second review's run, so the blocks behind it leave about 0.93 mA of the supply_current row's 2 mA unused. The ROM's current is mostly the precharge of the discharged bit lines (about 50 fF each, up to four a period), the delay line and the flip-flops' clock.

## Run cost

`.ci/run` on a clean clone at 5b60b3f, restricted to two cores (`taskset -c 0,1`) with an empty HOME, took 2,365 s. Its signoff run took 2,238 s and 68.8 CPU minutes (spec 1,872 s, faults 365 s, 7 of 7 faults caught), below the 90 CPU minutes a run may take. The ROM adds the codes bench and its fault (about 15 s a corner each), and running the extracted ROM in latch_timing and in the undecided bench of that commit, since merged into latch_timing, made those two benches about a third slower.
