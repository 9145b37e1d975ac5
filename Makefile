CELLS := ota biasgen trim_mirror cmfb pseudores
NETLISTS := $(CELLS:%=build/xschem/%.spice)
DRAWN := ota biasgen
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON ?= python3
# the klayout module lives in the flow's own python
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

.PHONY: all netlists layouts pictures schematics check-schematics test signoff check gain rtbw clean

all: build/cells.spice $(LAYOUTS)

schematics:
	$(PYTHON) xschem/draw.py

check-schematics:
	$(PYTHON) xschem/draw.py --check

$(NETLISTS) &: xschem/*.sch xschem/*.sym xschem/xschemrc xschem/netlist.sh
	bash xschem/netlist.sh $(CELLS)

netlists: $(NETLISTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 || (cat build/layout/$*.log; exit 1)
	@test -s $@ || (echo "magic wrote no $@"; exit 1)

layouts: $(LAYOUTS)

# doc/*_layout.png, committed
pictures: $(LAYOUTS)
	$(KLAYOUT_PYTHON) layout/render.py $(DRAWN)

# leaf subcircuits with the top cell's .subckt restored, for decks run outside signoff
build/cells.spice: $(NETLISTS)
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $^ > $@

test: build/cells.spice
	$(PYTHON) -m pytest -q tests

signoff: build/cells.spice $(LAYOUTS)
	signoff run signoff/gistel.toml

# the project's test command: unit tests, the open list, then the sign-off verdict as the last line
check: check-schematics build/cells.spice $(LAYOUTS)
	$(PYTHON) -m pytest -q tests
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config; done

gain: build/cells.spice $(LAYOUTS)
	signoff sim signoff/gistel.toml top --corner tt

rtbw: build/cells.spice $(LAYOUTS)
	signoff extract signoff/core.toml $(DRAWN)
	$(PYTHON) -m gistel.fit_product

clean:
	rm -rf build
