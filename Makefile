CELLS := ota biasgen trim_mirror cmfb pseudores
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON ?= python3

.PHONY: all netlists schematics check-schematics test signoff check gain rtbw clean

all: build/cells.spice

schematics:
	$(PYTHON) xschem/draw.py

check-schematics:
	$(PYTHON) xschem/draw.py --check

$(NETLISTS) &: xschem/*.sch xschem/*.sym xschem/xschemrc xschem/netlist.sh
	bash xschem/netlist.sh $(CELLS)

netlists: $(NETLISTS)

# leaf subcircuits with the top cell's .subckt restored, for decks run outside signoff
build/cells.spice: $(NETLISTS)
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $^ > $@

test: build/cells.spice
	$(PYTHON) -m pytest -q tests

signoff: build/cells.spice
	signoff run signoff/gistel.toml

# the project's test command: unit tests, the open list, then the sign-off verdict as the last line
check: check-schematics build/cells.spice
	$(PYTHON) -m pytest -q tests
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config; done

gain: build/cells.spice
	signoff sim signoff/gistel.toml top --corner tt

rtbw: build/cells.spice
	$(PYTHON) -m gistel.fit_product

clean:
	rm -rf build
