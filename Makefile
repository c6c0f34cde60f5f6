# indwidref build and test
SHELL := /bin/bash
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
BENCHES := top drift drift_card supply load trim startup startup_card preset shifter power_down model logic flow loop line_step

.PHONY: all requirements netlists rtl logic layout benches plots crossings flow test pytest signoff trim-mismatch drift-mismatch slope-shares model-params trim-record datasheet clean

all: requirements netlists rtl layout benches

# The Python packages that the scripts import, installed only when one is missing
requirements:
	@$(PYTHON) -c "import numpy, pytest, matplotlib" 2>/dev/null \
	  || $(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

netlists: $(NETLISTS)

# xschem needs its user folder, and parallel runs need the undo buffer in memory
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o $(@D) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' $< > build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; echo "xschem wrote no netlist for $*"; exit 1; }

# Drawn blocks: each script reads its block's netlist and writes GDS under build/layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := core output_array cascode_bias startup steering level_shifter vccd_detect power_on
layout: $(DRAWN:%=build/layout/%.gds)

# The small blocks stand in two rows drawn by the same helpers
ROWS := steering level_shifter vccd_detect power_on
$(ROWS:%=build/layout/%.gds): layout/rows.tcl

build/layout/%.gds: layout/%.tcl layout/draw.tcl build/xschem/%.spice
	@mkdir -p $(@D)
	@rm -f $@
	NETLIST=build/xschem/$*.spice GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1
	@test -s $@ || { tail -20 build/layout/$*.log; echo "magic wrote no layout for $*"; exit 1; }

# The cascode bias and the start-up draw their rows on straps with the helpers of strap_rows.tcl
build/layout/cascode_bias.gds build/layout/startup.gds: layout/strap_rows.tcl

rtl: build/rtl/test_access_cosim.vvp

build/rtl/test_access_cosim.vvp: rtl/test_access.sv rtl/test_access_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# Controller and model in Icarus Verilog, in build/logic
logic:
	$(PYTHON) benches/logic.py

# Typical-corner figures of every bench, as a table. signoff sim exits non-zero for a missed
# row, so a bench counts as broken only when it printed no figures.
benches: netlists rtl layout
	@mkdir -p build/benches
	@for bench in $(BENCHES); do \
	  signoff sim signoff/indwidref.toml $$bench --corner tt > build/benches/$$bench.log 2>&1; \
	  grep -q "^$$bench tt[^:]*: [a-z_0-9]* *=" build/benches/$$bench.log \
	    || { tail -20 build/benches/$$bench.log; echo "bench $$bench printed no figures"; exit 1; }; \
	done
	@for bench in $(BENCHES); do \
	  grep -h "^$$bench tt" build/benches/$$bench.log | grep -v mismatch \
	    | sed 's/: /\t/; s/, /\t/g' | tr '\t' '\n' | sed '2,$$s/^/    /'; \
	done

# The layout plots need KLayout's Python module
plots: requirements netlists rtl layout
	$(PYTHON) doc/plot_curves.py
	$${PYTHON_EXE:-python3} doc/plot_layout.py
	$(PYTHON) doc/plot_schematics.py

# Longer mismatch run than CI's, outside CI; its record is committed
trim-mismatch: netlists
	$(PYTHON) design/record_samples.py trim --samples 100 --cores 6 --output doc/trim_mismatch.md

# Outside CI: drift_card over 20 fixed-seed mismatch samples at the worst locked corner (sf_hot), at
# the row's 5.0 V, on two cores; its record is committed
drift-mismatch: netlists layout
	$(PYTHON) design/record_samples.py drift_card --corner sf_hot --at vdd=5.0 --samples 20 --cores 2 --output doc/drift_mismatch.md

# Outside CI: the slope's shares by device group on copies of the schematics, into doc/drift_search.md
slope-shares: netlists
	$(PYTHON) design/slope_shares.py

# The model's parameter file, from the model bench at each of the five corners, JOBS at once (one
# core each); commit the design first, then the file, after every change of the core or the array
JOBS ?= 2
model-params: netlists layout
	$(PYTHON) design/model_params.py --jobs $(JOBS)

# Outside CI: the production trim on the model, at the five corners and 1000 mismatch draws each
trim-record:
	$(PYTHON) design/trim_record.py --dies 1000 --jobs $(JOBS) --output doc/trim_record.md

# The datasheet's characteristics, from the tables of the last signoff run on each configuration
datasheet:
	$(PYTHON) doc/datasheet_table.py

# Outside CI: every block's shortest bench at the crossings of the specification's ranges
crossings: netlists rtl
	$(PYTHON) design/crossings.py

# The test-access logic through the stock OpenROAD flow, into build/flow
flow:
	flow/run.sh

pytest: requirements
	$(PYTHON) -m pytest -q tests

signoff: requirements netlists rtl layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: requirements netlists rtl layout
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build spec
