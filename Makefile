VENV := build/venv
PYTHON := $(VENV)/bin/python
BASE_PYTHON ?= python3
DESIGN := designs/tiq_flash4.toml
CONFIG := signoff/tiq_flash4.toml
SIZING := designs/tiq_flash4.sizing.csv
SIZING_SOURCES := addunit/sizing.py addunit/spice.py addunit/netlist.py addunit/design.py addunit/layers.py $(DESIGN)
LAYOUT_SOURCES := addunit/floorplan.py addunit/cells/comparator.py addunit/cells/tiq_bank.py addunit/cells/gain_stage.py \
	addunit/cells/thermo_latch.py addunit/cells/onehot_gen.py addunit/cells/gray_rom.py addunit/cells/tiq_flash4.py \
	addunit/logic.py addunit/primitives.py addunit/layers.py addunit/design.py $(DESIGN) $(SIZING)
NETLIST_SOURCES := addunit/netlist.py addunit/design.py addunit/layers.py $(DESIGN) $(SIZING)
LEF_SOURCES := addunit/lef.py addunit/netlist.py addunit/design.py addunit/layers.py $(DESIGN)
MODEL_SOURCES := addunit/model.py addunit/netlist.py addunit/design.py $(DESIGN) designs/tiq_flash4.model.csv
JOBS ?= $(shell nproc)

.PHONY: all venv sizing sizing-check study views gds spice lef symbol model check picture vin-capacitance signoff \
	extract mc threshold-op threshold-dc ramp-full model-check test clean

all: venv sizing views signoff

# PYTHON ENVIRONMENT
# The system site packages stay visible, so the machine's klayout module serves the venv too.
venv: $(VENV)/.stamp

$(VENV)/.stamp: pyproject.toml
	$(BASE_PYTHON) -m venv --system-site-packages $(VENV)
	PIP_DISABLE_PIP_VERSION_CHECK=1 $(PYTHON) -m pip install -q -e '.[test]'
	touch $@

# SIZING
# The table is committed; it is written again whenever the sizing code or the design changes.
sizing: $(SIZING)

$(SIZING): $(SIZING_SOURCES) | $(VENV)/.stamp
	$(PYTHON) -m addunit.sizing $(DESIGN) build/sizing/tiq_flash4 -j $(JOBS)

# The table and both benches again in build/, compared with the committed copies. When they
# agree the committed table is current, so it is touched and the views do not size again.
sizing-check: | $(VENV)/.stamp
	mkdir -p build/sizing/check
	$(PYTHON) -m addunit.sizing $(DESIGN) build/sizing/check -j $(JOBS) \
		--table build/sizing/check/tiq_flash4.sizing.csv --benches build/sizing/check
	diff -u $(SIZING) build/sizing/check/tiq_flash4.sizing.csv
	diff -u benches/bank_dc.sp build/sizing/check/bank_dc.sp
	diff -u benches/comparator_mc.sp build/sizing/check/comparator_mc.sp
	touch $(SIZING)

study: | $(VENV)/.stamp
	$(PYTHON) -m addunit.study $(DESIGN) build/study -j $(JOBS)

# VIEWS
views: gds spice lef symbol model

gds: build/gds/.stamp

spice: build/spice/.stamp

build/gds/.stamp: $(LAYOUT_SOURCES) | $(VENV)/.stamp
	$(PYTHON) -m addunit.cells.comparator $(DESIGN) build/gds
	$(PYTHON) -m addunit.cells.tiq_bank $(DESIGN) build/gds
	$(PYTHON) -m addunit.cells.gain_stage $(DESIGN) build/gds
	$(PYTHON) -m addunit.cells.thermo_latch $(DESIGN) build/gds
	$(PYTHON) -m addunit.cells.onehot_gen $(DESIGN) build/gds
	$(PYTHON) -m addunit.cells.gray_rom $(DESIGN) build/gds
	$(PYTHON) -m addunit.cells.tiq_flash4 $(DESIGN) build/gds
	touch $@

build/spice/.stamp: $(NETLIST_SOURCES) | $(VENV)/.stamp
	$(PYTHON) -m addunit.netlist $(DESIGN) build/spice
	touch $@

# The converter's abstract, from its GDS and the port table
lef: build/lef/tiq_flash4.lef

build/lef/tiq_flash4.lef: build/gds/.stamp $(LEF_SOURCES) | $(VENV)/.stamp
	$(PYTHON) -m addunit.lef $(DESIGN) build/gds/tiq_flash4.gds build/lef

# The behavioural model, from the port table and the committed figures of a signoff run
model: build/verilog/tiq_flash4.v

build/verilog/tiq_flash4.v: $(MODEL_SOURCES) | $(VENV)/.stamp
	$(PYTHON) -m addunit.model write $(DESIGN) build/verilog

# The model against the extracted converter on the ramp bench's own stimulus, after signoff
model-check: model
	$(PYTHON) -m addunit.model compare build/verilog/tiq_flash4.v build/signoff/tiq_flash4/spec/ramp/tt_1v80_27

# The xschem symbol, from the port table
symbol: build/xschem/tiq_flash4.sym

build/xschem/tiq_flash4.sym: addunit/symbol.py addunit/netlist.py addunit/design.py $(DESIGN) | $(VENV)/.stamp
	$(PYTHON) -m addunit.symbol $(DESIGN) build/xschem

# BENCHES
# ramp_full is the ramp bench with an error of 2 LSB either side of each transition, so that the
# windows of each direction merge into one over the whole range. It is written from the ramp
# bench, committed, and compared by make check.
RAMP_FULL := sed -e '1s/^\* ramp: .*/* ramp_full: the ramp bench over the whole range in one window each way (written by make from benches\/ramp.sp)/' \
	-e 's/--error-lsb [0-9.]*$$/--error-lsb 2/'

benches/ramp_full.sp: benches/ramp.sp
	$(RAMP_FULL) $< > $@

# OWN CHECKS
# The layout checks run on the comparators of every GDS that holds them (each comparator's own, the
# bank and the converter), the Gray-code check on the ROM's schematic and extracted netlists and the
# comparison of ramp_full with the bench it is written from, and the target fails if any fails.
check: gds spice
	status=0; \
	$(PYTHON) -m addunit.checks.centroid --cells 'tiq_comp_*' build/gds/tiq_*.gds || status=1; \
	$(PYTHON) -m addunit.checks.guard_ring --cells 'tiq_comp_*' build/gds/tiq_*.gds || status=1; \
	signoff extract $(CONFIG) gray_rom || status=1; \
	$(PYTHON) -m addunit.checks.gray_code build/spice/gray_rom.spice build/extracted/gray_rom.spice || status=1; \
	$(RAMP_FULL) benches/ramp.sp | diff -u benches/ramp_full.sp - || status=1; \
	exit $$status

# NOTES
# The pictures in doc/tiq_bank.md, doc/front_end.md, doc/thermo_latch.md, doc/gray_rom.md and
# doc/tiq_flash4.md, drawn again from the built GDS
picture: gds
	$(PYTHON) doc/layout_png.py build/gds/tiq_bank.gds doc/tiq_bank.png --width 560 --height 1400
	$(PYTHON) doc/layout_png.py build/gds/gain_stage.gds doc/gain_stage.png --width 420 --height 900 \
		--box=-0.3,-0.4,3.7,20.6
	$(PYTHON) doc/layout_png.py build/gds/thermo_latch.gds doc/thermo_latch.png --width 760 --height 1000 \
		--box=-0.3,-10.5,10.1,10.5
	$(PYTHON) doc/layout_png.py build/gds/onehot_gen.gds doc/onehot_gen.png --width 660 --height 1000 \
		--box=-0.3,-0.4,8.7,20.6
	$(PYTHON) doc/layout_png.py build/gds/gray_rom.gds doc/gray_rom.png --width 1000 --height 760 \
		--box=-0.3,-51.6,28.3,-19.7
	$(PYTHON) doc/layout_png.py build/gds/tiq_flash4.gds doc/tiq_flash4.png --width 640 --height 1300

# Wiring and input capacitance of the bank's vin, on its extracted netlist
vin-capacitance: views
	signoff extract $(CONFIG) tiq_bank
	$(PYTHON) -m addunit.capacitance build/extracted/tiq_bank.spice vin build/capacitance

# SIGNOFF
signoff: views
	signoff run $(CONFIG)

extract: views
	signoff extract $(CONFIG)

# One threshold of the thresholds bench again, by a bisection of .op points on the extracted cells
threshold-op: views
	signoff extract $(CONFIG) tiq_bank gain_stage
	rm -rf build/op_search
	$(PYTHON) -m addunit.op_search build/extracted/tiq_bank.spice build/extracted/gain_stage.spice \
		--corner tt_1v80_27 --k 7 --low 0.7070 --high 0.7170 --folder build/op_search

# T7 at ss_1v71_85 by a plain DC sweep through the sizing's ngspice runner, to compare with the
# thresholds bench there
threshold-dc: views
	signoff extract $(CONFIG) tiq_bank gain_stage
	rm -rf build/dc_level
	$(PYTHON) -m addunit.dc_level build/extracted/tiq_bank.spice build/extracted/gain_stage.spice \
		--corner ss_1v71_85 --k 7 --low 0.6960 --high 0.7060 --folder build/dc_level

# MONTE CARLO
# The thresholds bench with mismatch at tt_1v80_27, samples 1 to SAMPLES with the sample number
# as seed, and a report of the share within 0.9 LSB
SAMPLES ?= 300
MC_CORNER := tt_1v80_27

mc: views
	signoff sim $(CONFIG) thresholds --corner $(MC_CORNER) --samples $(SAMPLES) -j $(JOBS) --out build/mc/runs
	$(PYTHON) -m addunit.montecarlo build/mc/runs/spec/thresholds build/mc --samples $(SAMPLES) \
		--corner $(MC_CORNER)

# The ramp bench in one window over the whole range at tt_1v80_27, to compare the windows with;
# about 1,150 clock periods
ramp-full: views
	signoff sim $(CONFIG) ramp_full --corner tt_1v80_27 --samples 0 --out build/ramp_full

test: venv
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
