PYTHON ?= python3
DESIGN := designs/tiq_flash4.toml
CONFIG := signoff/tiq_flash4.toml
SOURCES := $(wildcard addunit/*.py) $(DESIGN)

.PHONY: all views gds spice signoff extract test clean

all: views signoff

views: gds spice

gds: build/gds/.stamp

spice: build/spice/.stamp

build/gds/.stamp: $(SOURCES)
	$(PYTHON) -m addunit.comparator $(DESIGN) build/gds
	touch $@

build/spice/.stamp: $(SOURCES)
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
