XSCHEM ?= xschem
XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_TCL := set undo_type memory; set top_is_subckt 1; set bespice_listen_port {}; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells

CELLS := core bias rfin loin sfbuf servo
NETLIST_DIR := build/netlist
NETLISTS := $(CELLS:%=$(NETLIST_DIR)/%.spice)

MODEL := build/model/downmix.osdi

.PHONY: netlist model layout extracted layout-plot extracted-check test typical operating-point compression elements noise-budget signoff crossings curves curves-plot two-tone-curve s11-curve if-response-curve clean
.DELETE_ON_ERROR:

netlist: $(NETLISTS)

$(NETLIST_DIR)/%.spice: cells/%.sch | $(NETLIST_DIR)
	@mkdir -p $(HOME)/.xschem
	$(XSCHEM) -n -s -q -x --rcfile $(XSCHEMRC) --tcl '$(XSCHEM_TCL)' -o $(NETLIST_DIR) -N $*.spice $<

# rfin holds the termination as a subcircuit
$(NETLIST_DIR)/rfin.spice: cells/termination.sch cells/termination.sym

$(NETLIST_DIR):
	mkdir -p $@

model: $(MODEL)

$(MODEL): model/downmix.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

DRAWN := bias core loin rfin servo sfbuf

layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p $(dir $@)
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/$*.tcl

# signoff's extraction, each device's fingers merged into one multi-finger device for the runs' speed
extracted: netlist layout
	for cell in $(DRAWN); do signoff extract signoff/$$cell.toml $$cell || exit 1; done
	signoff extract signoff/rfin.toml termination
	for cell in $(DRAWN) termination; do \
		python3 spice/merge_fingers.py build/extracted/$$cell.spice build/extracted/$$cell.merged.spice || exit 1; \
	done

doc/%_layout.png: build/layout/%.gds doc/layout_plot.py
	python3 doc/layout_plot.py $< $@

layout-plot: $(DRAWN:%=doc/%_layout.png)

# each drawn block of every run is its merged extraction, the same lines as build/extracted/BLOCK.merged.spice
extracted-check:
	@for block in $(DRAWN) termination; do \
		runs=$$(grep -l "^\.subckt $$block " build/signoff/downmix/spec/*/*/cells.spice); \
		test -n "$$runs" || { echo "no run of signoff/downmix.toml instantiates $$block"; exit 1; }; \
		test -s build/extracted/$$block.merged.spice || { echo "build/extracted/$$block.merged.spice is missing"; exit 1; }; \
		awk "/^\.subckt $$block /,/^\.ends/" build/extracted/$$block.merged.spice | grep -v '^\*' > build/extracted/$$block.lines; \
		for run in $$runs; do \
			grep -q "^\* $$block, extracted by the project" $$run || { echo "$$run: $$block is not the project's extraction"; exit 1; }; \
			awk "/^\.subckt $$block /,/^\.ends/" $$run | grep -v '^\*' | cmp -s - build/extracted/$$block.lines || { echo "$$run: $$block differs from its merged extraction"; exit 1; }; \
		done; \
		echo "$$(echo $$runs | wc -w) runs of signoff/downmix.toml hold the merged extraction of $$block"; \
	done

test:
	python3 -m pytest -q tests

typical: extracted
	signoff sim signoff/downmix.toml function --corner tt

operating-point: netlist
	signoff sim signoff/downmix.toml operating_point --corner tt --schematic

# single tones by stage; the currents need the schematic's device names, the extracted core is read by its nets
compression: extracted
	signoff sim -j 2 signoff/downmix.toml compression --corner ss_cold,tt --schematic
	signoff sim -j 2 signoff/downmix.toml compression --corner ss_cold,tt --at currents=0 --out build/signoff/downmix.sim.compression.extracted

# the passives' values at each corner, for the datasheet
elements:
	signoff sim signoff/downmix.toml elements --corner tt,ss_cold,ff_hot

# the noise budget by block at tt, on the schematic, whose device names it groups
NOISE_TT := build/signoff/downmix.sim.noise/spec/noise/tt_temp_27.0_vdd_1.8
noise-budget: netlist
	signoff sim signoff/downmix.toml noise --corner tt --schematic --at temp=27 --at vdd=1.8
	python3 doc/noise_budget.py $(NOISE_TT) 27

signoff: extracted model
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

# run once outside ci, not by .ci/run
crossings: extracted
	signoff run crossings/crossings.toml

CURVES := doc/curves/curves.toml
CURVE_RUNS := build/signoff/curves.sim

# run once outside ci, not by .ci/run; -j 4 leaves half the machine to other runs
curves: extracted
	signoff sim -j 4 $(CURVES) gain_sweep
	python3 -m measure.curves frequency --config $(CURVES) --runs $(CURVE_RUNS).gain_sweep --output doc/curves/gain_frequency.csv
	signoff sim -j 4 $(CURVES) conversion noise
	python3 -m measure.curves temperature --config $(CURVES) --runs $(CURVE_RUNS).conversion+noise --output doc/curves/gain_noise_temperature.csv
	signoff sim -j 4 $(CURVES) offset
	python3 -m measure.curves offset --config $(CURVES) --runs $(CURVE_RUNS).offset --output doc/curves/offset_samples.csv

# outside ci: the model bench at tt, then two-tone runs of its transistors and its fitted model over input power
MODEL_TT := build/signoff/downmix.sim.model/spec/model/tt
two-tone-curve: extracted model
	signoff sim signoff/downmix.toml model --corner tt
	python3 doc/two_tone.py run $(MODEL_TT) doc/curves/two_tone.csv

# outside ci: s11 with match high at each corner, pin dc 0 V
MATCH_RUNS := build/signoff/downmix.sim.match
s11-curve: extracted
	signoff sim -j 2 signoff/downmix.toml match --corner tt,ss_cold,ff_hot
	python3 -m measure.curves s11 --config signoff/downmix.limits.toml --runs $(MATCH_RUNS) --output doc/curves/s11.csv

# outside ci: the if path with the servo closed and open at each corner
IF_RUNS := build/signoff/downmix.sim.if_response
if-response-curve: extracted
	signoff sim -j 3 signoff/downmix.toml if_response --corner tt,ss_cold,ff_hot
	python3 -m measure.curves if_response --config signoff/downmix.limits.toml --runs $(IF_RUNS) --output doc/curves/if_response.csv

# outside ci, with matplotlib
curves-plot:
	python3 doc/curves_plot.py doc/curves doc
	python3 doc/two_tone.py plot doc/curves/two_tone.csv doc/two_tone.png

clean:
	rm -rf build
