PYTHON ?= python3
DESIGN := designs/tiq_flash4.toml
CONFIG := signoff/tiq_flash4.toml
LAYOUT_SOURCES := addunit/comparator.py addunit/primitives.py addunit/layers.py addunit/design.py $(DESIGN)
NETLIST_SOURCES := addunit/netlist.py addunit/design.py $(DESIGN)

.PHONY: all views gds spice signoff extract test clean

all: views signoff

views: gds spice

gds: build/gds/.stamp

spice: build/spice/.stamp

build/gds/.stamp: $(LAYOUT_SOURCES)
	$(PYTHON) -m addunit.comparator $(DESIGN) build/gds
	touch $@

build/spice/.stamp: $(NETLIST_SOURCES)
	$(PYTHON) -m addunit.netlist $(DESIGN) build/spice
	touch $@

signoff: views
	signoff run $(CONFIG)

extract: views
	signoff extract $(CONFIG)

test:
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
