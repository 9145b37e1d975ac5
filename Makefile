CELLS := ota biasgen trim_mirror cmfb pseudores feedbias gain_switch calstep comparator
NETLISTS := $(CELLS:%=build/xschem/%.spice)
DRAWN := ota biasgen
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON ?= python3
# the klayout module lives in the flow's own python
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
HD_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
HD_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
LOGIC := build/logic/trim_reg.spice

.PHONY: all netlists logic layouts pictures schematics check-schematics test signoff check gain extracted rtbw plots clean

all: build/cells.spice $(LOGIC) $(LAYOUTS)

schematics:
	$(PYTHON) xschem/draw.py

check-schematics:
	$(PYTHON) xschem/draw.py --check

$(NETLISTS) &: xschem/*.sch xschem/*.sym xschem/xschemrc xschem/netlist.sh
	bash xschem/netlist.sh $(CELLS)

netlists: $(NETLISTS)

# trim register and search as gates on the kit's cell netlists, for the whole-circuit bench
# lpflow cells are for designs with several power domains
LOGIC_RTL := rtl/trim_search.sv rtl/trim_reg.sv
build/logic/trim_reg.json: $(LOGIC_RTL)
	@mkdir -p build/logic
	TMPDIR=/tmp yosys -q -l build/logic/synth.log -p "read_slang $(LOGIC_RTL); synth -top trim_reg -flatten; \
		dfflibmap -liberty $(HD_LIBERTY); abc -liberty $(HD_LIBERTY) -dont_use sky130_fd_sc_hd__lpflow_*; \
		opt_clean -purge; stat; write_json $@"

# Each clock pin gets a buffer, as clock tree synthesis gives it in the flow. Without one, the 1 ns edges of
# cal_clk through the tester's 1 kOhm reached the flip-flops slowly enough that a counter bit missed edges.
$(LOGIC): build/logic/trim_reg.json gistel/gate_netlist.py
	$(PYTHON) -m gistel.gate_netlist $< --top trim_reg --clock cal_clk --clock sclk --library $(HD_SPICE) --output $@

logic: $(LOGIC)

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

signoff: build/cells.spice $(LOGIC) $(LAYOUTS)
	signoff run signoff/gistel.toml

# the project's test command: unit tests, the open list, then the sign-off verdict as the last line
check: check-schematics build/cells.spice $(LOGIC) $(LAYOUTS)
	$(PYTHON) -m pytest -q tests
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config; done

gain: build/cells.spice $(LOGIC) $(LAYOUTS)
	signoff sim signoff/gistel.toml top --corner tt

extracted: build/cells.spice $(LAYOUTS)
	signoff extract signoff/core.toml $(DRAWN)

rtbw: extracted
	$(PYTHON) -m gistel.fit_product

# doc/closed_loop.png, doc/bandwidth_code.png and doc/input_noise.png, committed
plots: extracted
	$(PYTHON) -m gistel.plots

clean:
	rm -rf build

# trim_reg through the stock OpenROAD flow, in build/flow
.PHONY: flow
flow:
	$(PYTHON) flow/flow_bench.py

# behavioural ota for the model bench, loaded by ngspice with pre_osdi
build/model/gistel_ota.osdi: model/gistel_ota.va
	@mkdir -p build/model
	openvaf $< -o $@

all check signoff: build/model/gistel_ota.osdi

# feed, op over 30 mismatch samples, ac and thd in both settings at sf and fs, -40 and 125 C, 1.62 V, and the
# register word written by top in both settings at 1.62 and 1.98 V, into doc/skew.csv
.PHONY: skew
skew: build/cells.spice $(LOGIC) $(LAYOUTS)
	$(PYTHON) -m gistel.skew --csv doc/skew.csv

# thd of the model against amplitude and frequency at tt and ss_hot in both gain settings, into doc/model_sweeps.csv,
# three corner and gain runs at a time
.PHONY: model-sweeps
model-sweeps: build/cells.spice $(LAYOUTS) build/model/gistel_ota.osdi
	$(PYTHON) -m model.sweeps --corners tt ss_hot --gains 0 1 --jobs 3 --csv doc/model_sweeps.csv --png doc/thd_amplitude.png

# cal_clk period of each gain setting, fitted on the calibration path at tt, 27 C, 1.8 V and code 16,
# into gistel/search.json, committed
.PHONY: search-clock
search-clock: extracted
	$(PYTHON) -m gistel.fit_search

# the whole-circuit search over 30 mismatch samples at tt, and in the 26 dB setting at the five corners,
# into doc/search_runs.csv
.PHONY: search-mismatch
search-mismatch: build/cells.spice $(LOGIC) $(LAYOUTS)
	$(PYTHON) -m gistel.search_runs --csv doc/search_runs.csv
