# addunit

addunit is a Python library on gdstk that draws matched unit-finger devices for sky130 (`sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8`) and builds from them a 4-bit threshold-inverter-quantization (TIQ) flash ADC, tiq_flash4. The converter has no reference ladder. Each of its 15 comparators is an inverter pair, and the threshold of the first inverter is set by the ratio of its nfet and pfet unit counts.

Every device is a whole number of two-gate units (source, gate, drain, gate, source) of one size per polarity, drawn in rows that start and end on a source strip shared with an end dummy. Each row sits in its own closed guard ring. The netlister writes each cell's SPICE from the same design inputs as the layout generator, with one kit device instance for each gate.

## Set-up

```
make        # Python environment, sizing table, every cell's GDS and SPICE under build/, then signoff
make test   # Python environment, then pytest
```

Both commands start by making a virtual environment in `build/venv`, with the system site packages visible so that the machine's `klayout` module serves it, and installing this package into it in editable mode with its test extra. Of gdstk, numpy, klayout, matplotlib and pytest, pip fetches from PyPI whatever the system site packages lack. This happens once and again only when `pyproject.toml` changes. Every Python step of the Makefile runs with `build/venv/bin/python`, and nothing is installed outside `build/`. `make clean` removes it all.

The project needs these tools on PATH: `signoff` (the sign-off command, which runs KLayout, Magic, Netgen and ngspice), `ngspice`, `magic`, `netgen`, `klayout`, `xschem`, `iverilog` and `vvp` (Icarus Verilog, for the behavioural model), `make` and `python3` (3.11 or later, with `venv`), and the sky130A PDK under `$PDK_ROOT`. `.ci/run` installs Icarus Verilog and xschem from Debian's packages where they are missing.

Only a last line of `SIGNOFF PASS` from `signoff run signoff/tiq_flash4.toml` is signed off. `SIGNOFF OPEN` means that everything that fails stands in `signoff/pending`, which is the one list of what is not met yet.

## Layout of the repository

| path | contents |
|---|---|
| `designs/tiq_flash4.toml` | design inputs: kit, supply, resolution, unit nfet and pfet W and L, second-stage size, largest unit count, corner list, candidates of the unit study |
| `designs/tiq_flash4.sizing.csv` | sizing table, (mn, mp), threshold at tt and estimated sigma of each comparator, written by `python -m addunit.sizing` |
| `designs/tiq_flash4.model.csv` | transition levels T1 to T15 and t_cq at tt_1v80_27 for the behavioural model, written by `python -m addunit.model figures` from a signoff run's folder; its first line names the run |
| `addunit/design.py` | loads the design inputs and refuses, before any file is written, a unit at or below the kit's minimum length or below its minimum width, a supply outside 0 to 1.95 V and a resolution other than 4 bits |
| `addunit/layers.py` | sky130 layer map and every rule value the primitives use, by the kit's rule name |
| `addunit/primitives.py` | unit row with end dummies, straps and bars, guard ring, via |
| `addunit/floorplan.py` | row slots of the converter: the input, port and rail heights of row k, at the bank's pitch, that every block and the top cell take |
| `addunit/cells/comparator.py` | comparator layout generator (`python -m addunit.cells.comparator DESIGN FOLDER`) |
| `addunit/cells/tiq_bank.py` | comparator bank layout generator (`python -m addunit.cells.tiq_bank DESIGN FOLDER`) |
| `addunit/cells/gain_stage.py` | gain stage layout generator, two minimum inverters behind each comparator (`python -m addunit.cells.gain_stage DESIGN FOLDER`) |
| `addunit/cells/thermo_latch.py` | thermometer latch layout generator, a static latch for each bit behind a clock buffer (`python -m addunit.cells.thermo_latch DESIGN FOLDER`) |
| `addunit/cells/onehot_gen.py` | '01' generator layout generator, the latch's skewed reader, its complement, a NAND2 and a driver for each word line (`python -m addunit.cells.onehot_gen DESIGN FOLDER`) |
| `addunit/cells/gray_rom.py` | Gray ROM layout generator, four precharged bit lines with their pull-downs, feet, keepers and output flip-flops, and the clock delay line (`python -m addunit.cells.gray_rom DESIGN FOLDER`) |
| `addunit/cells/tiq_flash4.py` | the converter's layout generator, the five blocks abutted in signal order with the supply straps, the clock and the pins (`python -m addunit.cells.tiq_flash4 DESIGN FOLDER`) |
| `addunit/logic.py` | rows of small logic gates for the digital cells: devices on shared diffusions, met1 tracks, met2 columns |
| `addunit/checks/` | layout checks on GDS files: common centroid and end dummies (`centroid.py`), closed and contacted guard rings (`guard_ring.py`); post scripts of the benches: DNL and INL of the thresholds (`linearity.py`), set-up, hold and clk-to-w of the latch (`latch_timing.py`), word lines at the set-up boundary (`wordlines.py`), both for the latch_timing bench (`latch_bench.py`), the front end's lag (`lag.py`), codes, t_cq and precharge gap of the codes bench (`codes.py`), missing codes, monotonicity, DNL, INL, hysteresis and window margins of the ramp bench (`ramp.py`) and its windows, planned from its pre-passes (`ramp_plan.py`), the mean supply current over whole input periods (`supply.py`), code errors and the slowest crossing of the clocked ramps (`clocked.py`) and the command that runs the clocked bench's DC levels and twenty ramps side by side (`clocked_run.py`); the ROM's pull-downs against the TIQ document's Gray table and the QV document's encoder equations (`gray_code.py`) |
| `addunit/montecarlo.py` | report and histogram of a Monte Carlo run of the thresholds bench (`make mc`) |
| `addunit/op_search.py` | one transition level by a bisection of `.op` points on the extracted cells (`make threshold-op`) |
| `addunit/dc_level.py` | one transition level by a plain DC sweep of vin on the extracted cells (`make threshold-dc`) |
| `addunit/capacitance.py` | wiring and input capacitance of one net of an extracted cell |
| `addunit/netlist.py` | schematic netlister (`python -m addunit.netlist DESIGN FOLDER`) |
| `addunit/lef.py` | LEF abstract of the converter from its GDS and the port table (`python -m addunit.lef DESIGN GDS FOLDER`) |
| `addunit/model.py` | behavioural Verilog model of the converter from the port table and the figures table (`python -m addunit.model write DESIGN FOLDER`), the figures table from a signoff run (`python -m addunit.model figures`), and the model in Icarus Verilog on the ramp bench's record against the extracted converter (`python -m addunit.model compare MODEL RAMP_FOLDER`) |
| `addunit/symbol.py` | xschem symbol of the converter, written from the netlister's port table with its pins in the subcircuit's port order (`python -m addunit.symbol DESIGN FOLDER`) |
| `addunit/sizing.py` | sizing from ngspice runs of the unit devices and of whole comparator chains (`python -m addunit.sizing DESIGN FOLDER`) |
| `addunit/spice.py` | ngspice runs in their own folders, each started in the kit's compatibility mode with the start-up lines that signoff writes for sky130, readers of what they print and write, and the command line that the benches' post scripts share |
| `addunit/study.py` | unit study over the candidate units and second stages (`make study`) |
| `benches/` | ngspice decks that signoff runs on the extracted cells |
| `signoff/` | sign-off configuration, the copy of the locked limits, the pending list |
| `tests/` | pytest modules, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design notes and the review table |

## Make targets

| target | result |
|---|---|
| `make` | `make venv`, `make sizing`, `make views`, then `make signoff` |
| `make venv` | `build/venv` with the package and its test extra installed |
| `make sizing` | `designs/tiq_flash4.sizing.csv` and the decks `benches/bank_dc.sp` and `benches/comparator_mc.sp`, written again when the sizing code or the design changes (run folders under `build/sizing/`) |
| `make sizing-check` | the sizing run again under `build/sizing/check/`, compared with the committed table and decks, which it marks current when they agree; `.ci/run` runs it |
| `make study` | the unit study under `build/study/`, with its table in `build/study/table.md` (about 44 minutes with `JOBS=6` on six cores of a host about 2.3 times slower than the one the architecture's budgets were set on, on the sources of 2687178; not run in CI) |
| `make views` | `build/gds/{cell}.gds` and `build/spice/{cell}.spice` of every cell, and the converter's LEF abstract, xschem symbol and behavioural model (`make lef`, `make symbol`, `make model`; see Views) |
| `make check` | the centroid and guard-ring checks on the comparators in every GDS that holds them (`build/gds/tiq_*.gds`: each comparator, the bank and the converter), the Gray-code check on the ROM's schematic and extracted netlists, and a comparison of `benches/ramp_full.sp` with the ramp bench it is written from; `.ci/run` runs it |
| `make picture` | the layout pictures in `doc/` drawn again from the built GDS |
| `make vin-capacitance` | the bank's extracted netlist, then the wiring and input capacitance of vin (run folder `build/capacitance/`) |
| `make signoff` | `signoff run signoff/tiq_flash4.toml` |
| `make extract` | `signoff extract` netlists under `build/extracted/` |
| `make mc SAMPLES=300` | the thresholds bench with mismatch at tt_1v80_27, or at the corner `MC_CORNER` names, samples 1 to SAMPLES (seed = sample number), then `build/mc/mc_report.md` and `build/mc/dnl_histogram.png` (`make mc SAMPLES=300 MC_CORNER=tt_1v71_m40 JOBS=2` took about 85 minutes on two cores of that host, on the sources of 2687178; not run in CI) |
| `make threshold-op` | T7 at tt_1v80_27 by a bisection of `.op` points on the extracted bank and gain stage (run folders under `build/op_search/`) |
| `make threshold-dc` | T7 at ss_1v71_85 by a DC sweep of vin in 0.02 mV steps on the extracted bank and gain stage (run folder `build/dc_level/`) |
| `make benches/ramp_full.sp` | the ramp bench with one window each way over the whole range, from about T1 − 2 LSB to T15 + 2 LSB, written from `benches/ramp.sp` |
| `make ramp-full` | that bench at tt_1v80_27 on the extracted converter (run folder `build/ramp_full/`; 53 CPU minutes at b13050c on that host, not run in CI) |
| `make model-check` | the behavioural model in Icarus Verilog on the vin and clk of the last signoff run's ramp bench at tt_1v80_27, read sample by sample like the extracted converter, whose codes it must give except where vin lies within 1/32 LSB of the transition between the two (run folder `build/verilog/ramp_check/`; needs `make signoff` first; `.ci/run` runs it after signoff) |
| `make test` | `make venv`, then pytest |

## Views

| view | file | written by |
|---|---|---|
| layout | `build/gds/tiq_flash4.gds`, with the blocks and comparators as its subcells | `make gds` |
| schematic netlist | `build/spice/tiq_flash4.spice`, calling the blocks' own files in `build/spice/` | `make spice` |
| LEF abstract | `build/lef/tiq_flash4.lef` | `make lef`, from the GDS |
| xschem symbol | `build/xschem/tiq_flash4.sym` | `make symbol`, from the port table |
| behavioural model | `build/verilog/tiq_flash4.v` | `make model`, from the port table and `designs/tiq_flash4.model.csv` |

Every view has the ports of the subcircuit, in its order: `vin clk d0 d1 d2 d3 vdd vss`. The output code d[3:0] of the port table is the four ports d3 to d0.

The LEF abstract is a CLASS BLOCK macro of the cell's size, 91.11 um by 204.505 um, with its origin at the layout's lower-left corner. Each port is a PIN with its direction and use on the metal under its labels: vin on met2, clk and d0 to d3 on met1, and vdd and vss on every met3 strap. OBS holds the rest of the drawn li1, met1 and met2 exactly. In a floorplan it is read after the kit's technology LEF, for example `read_lef $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef` and then `read_lef build/lef/tiq_flash4.lef` in OpenROAD, and placed as a fixed macro. The converter's GDS goes into the final stream in its place. Since the comparators' first-stage outputs are high-impedance nodes, keep other wires off the block below met4 with a routing blockage over its outline, although the abstract itself only blocks the drawn metal. signoff's lef check judges the abstract against the layout in every run.

The xschem symbol is found by adding `build/xschem` to xschem's library path (`append XSCHEM_LIBRARY_PATH :<repository>/build/xschem` in a user xschemrc, or `XSCHEM_USER_LIBRARY_PATH` with the kit's xschemrc), and is then placed like any other symbol. vin and clk are on the left, d0 to d3 on the right, vdd on top and vss at the bottom. It netlists as a call only, for example `x1 ain ck q0 q1 q2 q3 avdd avss tiq_flash4`, so the testbench includes `tiq_flash4.spice`, `tiq_bank.spice`, `gain_stage.spice`, `thermo_latch.spice`, `onehot_gen.spice` and `gray_rom.spice` from `build/spice/` (the bank's file holds the comparators), or the extracted netlist from `signoff extract`.

The behavioural model samples vin at the rising edge of clk and puts the Gray code of the count on d3 to d0 t_cq after the following falling edge. The model has no front-end lag. The converter converts vin as it was up to one front-end lag before the rising edge (`doc/thermo_latch.md`, Front-end lag and the clocked budget). vin is a real variable port (`input var real vin`), so the model is compiled as SystemVerilog (`iverilog -g2012 testbench.v build/verilog/tiq_flash4.v`) and vin is driven from a `real` in the testbench. The transition levels T01 to T15 (V) and T_CQ (ns) are parameters whose defaults are the ramp and codes benches' figures at tt_1v80_27, named with their run in the file's header, and an instance can override them, for example `tiq_flash4 #(.T_CQ(0.6)) adc (...)`. vdd and vss are ports only when `USE_POWER_PINS` is defined, and the model does not use them. Its outputs are unknown until the first falling edge after a rising edge.

The comparator cells and their figures are described in `doc/comparator.md`, the bank in `doc/tiq_bank.md`, the gain stage and the front end's thresholds in `doc/front_end.md`, the thermometer latch and the '01' generator in `doc/thermo_latch.md`, the ROM and its output register in `doc/gray_rom.md`, the whole converter in `doc/tiq_flash4.md`, the sizing in `doc/sizing.md`, the unit study in `doc/unit_study.md`, and the design review with its coverage in `doc/design_review.rst`.
