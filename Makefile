PYTHON ?= python3
TIMED = scripts/timed
PAIRS = pair_n pair_p
GDS = $(PAIRS:%=build/gds/%.gds)

.PHONY: all layout layout-check signoff test clean

all: layout

layout:
	$(PYTHON) -m jurna.layout --pairs cells/pairs.toml --gds build/gds --netlist build/netlist

layout-check:
	$(PYTHON) -m jurna.layout.check $(GDS) --report build/reports/layout_check.txt

signoff:
	signoff run signoff/r2r_opamp.toml

test:
	$(TIMED) layout $(MAKE) all
	$(TIMED) pytest $(PYTHON) -m pytest -q tests
	$(TIMED) layout-check $(MAKE) layout-check
	$(TIMED) signoff $(MAKE) signoff
	@echo "PENDING (signoff/pending)"
	@cat signoff/pending

clean:
	rm -rf build
