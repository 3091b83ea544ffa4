# =============================================================================
# Makefile  DONAR netlists, models, loop run and checks
# =============================================================================

PYTHON    ?= python3
COMMIT    := $(shell git describe --always --dirty 2>/dev/null)
CELLS     := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS  := $(CELLS:%=build/xschem/%.spice)
VA        := $(wildcard model/*.va)
OSDI      := $(VA:model/%.va=build/osdi/%.osdi)
RTL       := $(wildcard rtl/*.sv)
COSIM     := build/cosim/donar_ctrl_cosim.so
MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SIGNOFF_FLAGS ?=
TWO_CORES     ?= 0,1

.PHONY: all netlists osdi cosim lint synth flow layout extracted layout-png loop crossings search check \
        check-two-cores test signoff clean datasheet plots readme setup view-table integration

all: netlists osdi cosim layout extracted

# -----------------------------------------------------------------------------
# Tools and packages
# -----------------------------------------------------------------------------

TOOLS    := xschem ngspice openvaf verilator iverilog yosys openroad magic netgen klayout signoff
PACKAGES := time
SUDO     := $(if $(filter 0,$(shell id -u)),,sudo)

# The tools come with the machine; GNU time (called by the flow) and the Python
# packages are installed here.
setup:
	@for tool in $(TOOLS); do \
		command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done
	@[ -f "$(FLOW_HOME)/Makefile" ] || { echo "missing tool: OpenROAD-flow-scripts under FLOW_HOME"; exit 1; }
	$(SUDO) apt-get update -qq
	DEBIAN_FRONTEND=noninteractive $(SUDO) apt-get install -y -qq --no-install-recommends $(PACKAGES)
	@env time --version >/dev/null 2>&1 || { echo "missing tool: GNU time, which the flow calls"; exit 1; }
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

# -----------------------------------------------------------------------------
# Leaf netlists from xschem
# -----------------------------------------------------------------------------

netlists: $(NETLISTS)

build/xschem/%.spice: cells/%.sch cells/%.sym xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschemrc -o build/xschem --netlist_filename $*.spice $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || (cat build/xschem/$*.log; echo "netlist of $* has no .subckt"; exit 1)

# -----------------------------------------------------------------------------
# Verilog-A models through OpenVAF
# -----------------------------------------------------------------------------

osdi: $(OSDI)

build/osdi/%.osdi: model/%.va
	@mkdir -p build/osdi
	openvaf --target_cpu generic $< -o $@

# -----------------------------------------------------------------------------
# Control logic: Verilator model for d_cosim, lint, trial mapping and flow
# -----------------------------------------------------------------------------

cosim: $(COSIM)

# vlnggen names its output after a .v source and finds none among the .sv
# files, so the library comes out as .so and is renamed.
$(COSIM): $(RTL)
	@rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- -Wall --top-module donar_ctrl_cosim \
	    $(RTL:%=../../%) >vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	@test -f build/cosim/.so || (cat build/cosim/vlnggen.log; echo "vlnggen made no library"; exit 1)
	mv build/cosim/.so $@

lint:
	verilator --lint-only -Wall --top-module donar_ctrl_cosim $(RTL)

synth:
	@mkdir -p build/synth
	yosys -q -l build/synth/yosys.log -c tests/logic/synth.tcl

# The stock OpenROAD flow to the routed block, then the corner reports.
flow:
	flow/run.sh

# -----------------------------------------------------------------------------
# Oscillator core layout in Magic, and its picture
# -----------------------------------------------------------------------------

layout: build/layout/donar_osc.gds

# The script works in build/layout, where Magic also leaves its cells.
build/layout/donar_osc.gds: layout/donar_osc.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< >build/layout/magic.log 2>&1 \
	    || (cat build/layout/magic.log; exit 1)
	@test -f $@ || (cat build/layout/magic.log; echo "magic wrote no GDS"; exit 1)

# Magic's extraction through the sign-off's own match, then one device a
# transistor as the schematic has it, for the benches of signoff/donar.toml.
extracted: build/extracted/donar_osc_merged.spice

build/extracted/donar_osc.spice: build/layout/donar_osc.gds build/xschem/donar_osc.spice
	signoff extract signoff/donar_osc.toml donar_osc >build/layout/extract.log 2>&1 \
	    || (cat build/layout/extract.log; exit 1)

build/extracted/donar_osc_merged.spice: build/extracted/donar_osc.spice donar/extracted.py
	$(PYTHON) -m donar.extracted $< $@

layout-png: doc/img/donar_osc_layout.png

doc/img/donar_osc_layout.png: build/layout/donar_osc.gds doc/img/layout_png.py
	@test -n "$(COMMIT)" || (echo "no git commit to name the layout plot by"; exit 1)
	$(PYTHON) doc/img/layout_png.py $< $@ \
		--title "donar_osc drawn layout, sky130A, from layout/donar_osc.tcl (make layout-png at $(COMMIT))"

# -----------------------------------------------------------------------------
# Runs and checks
# -----------------------------------------------------------------------------

# A run that finishes is plotted even with a row missed, and the target then
# fails with the run's status. The old run folder is removed first, and the plot
# step refuses a folder whose bench did not finish, so a failed run never
# leaves an older plot in its place.
LOOP_SIM  := build/signoff/donar.sim.loop
MODEL_SIM := build/signoff/donar.sim.model

loop: all
	@test -n "$(COMMIT)" || (echo "no git commit to name the lock plot by"; exit 1)
	rm -rf $(LOOP_SIM)
	status=0; \
	signoff sim signoff/donar.toml loop --corner tt || status=$$?; \
	$(PYTHON) -m donar.plots lock $(LOOP_SIM)/spec/loop/tt doc/img/lock_transient.png \
		"Transistor loop at tt, N = 10, 1 ns reference step (loop bench, extracted core, make loop at $(COMMIT))" \
		&& exit $$status

phase-noise: all
	@test -n "$(COMMIT)" || (echo "no git commit to name the phase noise plot by"; exit 1)
	rm -rf $(MODEL_SIM)
	status=0; \
	signoff sim signoff/donar.toml model --corner tt || status=$$?; \
	$(PYTHON) -m donar.plots_noise $(MODEL_SIM)/spec/model/tt doc/img/phase_noise_tt.png \
		"Phase noise at 1.0 GHz by source, tt, fitted loop, N = 10 (estimate, model bench, extracted core, make phase-noise at $(COMMIT))" \
		&& exit $$status

# -----------------------------------------------------------------------------
# Datasheet tables and plots from a sign-off run
# -----------------------------------------------------------------------------

# RUN is the run folder of signoff/donar.toml, with donar_osc's beside it.
# The bench folders can be pointed at single-bench runs one by one.
RUN       ?= build/signoff/donar
RUN_NAME  ?= $(RUN)
VCO_RUN   ?= $(RUN)/spec/vco
LOOP_RUN  ?= $(RUN)/spec/loop/tt
MODEL_RUN ?= $(RUN)/spec/model/tt
CORNERS   ?= tt ss_hot ff_cold
IMG       ?= doc/img

# README tables from a clean-clone CI run; CI_TIME is the run's GNU time -v report.
CI_TIME ?=

readme:
	$(PYTHON) doc/readme_tables.py $(RUN) "$(RUN_NAME)" --time "$(CI_TIME)"

datasheet:
	$(PYTHON) doc/datasheet_tables.py $(RUN) "$(RUN_NAME)" $(DATASHEET_FLAGS) >doc/datasheet_figures.rst.new
	mv doc/datasheet_figures.rst.new doc/datasheet_figures.rst

plots: layout-png
	$(PYTHON) doc/img/block_diagram.py $(IMG)/block_diagram.png
	$(PYTHON) -m donar.plots tuning $(VCO_RUN) $(IMG)/tuning_curves.png \
		"donar_osc bands 0 to 63 with both buffers as load (vco bench, extracted core, $(RUN_NAME))" $(CORNERS)
	$(PYTHON) -m donar.plots bands $(VCO_RUN)/tt/bands.csv $(IMG)/bands_tt.png \
		"donar_osc bands 0 to 63 at tt, loaded by both buffers (vco bench, extracted core, $(RUN_NAME))"
	$(PYTHON) -m donar.plots lock $(LOOP_RUN) $(IMG)/lock_transient.png \
		"Transistor loop at tt, N = 10, 1 ns reference step (loop bench, extracted core, $(RUN_NAME))"
	$(PYTHON) -m donar.plots_noise $(MODEL_RUN) $(IMG)/phase_noise_tt.png \
		"Phase noise by source at tt, N = 10 (estimate, model bench, extracted core, $(RUN_NAME))"

# The behavioural view's oscillator law and loop values, from the fit of a
# loopfit or sign-off run at tt.
VIEW_PARAM ?= $(RUN)/spec/loopfit/tt/donar_pll_model.param

view-table:
	$(PYTHON) -m view.band_table $(VIEW_PARAM) view/donar_band_table.svh --run-name "$(RUN_NAME)"

# Every block's shortest bench at the crossings of the corner ranges, and the
# model at the two passive crossings. It runs once before the corners are
# closed, and is left out of check.
CROSSINGS        := ss_cold,ff_hot_low,ss_rc_low,ff_rc_high
CROSSING_BENCHES := outbuf div pfd pump vmon bias vco
CROSSING_MODEL   := ss_rc_low,ff_rc_high

# Rows missed at the crossings stand in signoff/pending, so the model runs after
# a missed block row and the target fails if either run does.
crossings: all
	signoff validate benches/crossings.toml
	status=0; \
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j 2 || status=1; \
	signoff sim benches/crossings.toml model --corner $(CROSSING_MODEL) -j 2 || status=1; \
	exit $$status

# The transistor loop from reset through its logic's band searches (cold start at
# N = 10, a change to 6, back to 10), about an hour of CPU a corner, and from the
# stored codes through the model's slowest relock pair, about 20 minutes, at the
# three corners. It runs outside check; its results are recorded in notes.
SEARCH_CORNERS := tt,ss_hot,ff_cold

search: all
	signoff validate benches/search.toml
	signoff sim benches/search.toml search relock --corner $(SEARCH_CORNERS) -j 3

# ref_in, clk_out and the supply current by mode at the three corners, with the
# logic bench's cases that time the flags, about 20 minutes of CPU in all, then
# the datasheet's pin, mode and flag tables, doc/datasheet_integration.rst. It
# gates no row and runs outside check.
INTEGRATION_RUN   ?= build/signoff/integration
INTEGRATION_FLAGS ?= build/signoff/integration_flags
INTEGRATION_NAME  ?= make integration at $(shell git rev-parse --short HEAD)

integration: all
	signoff validate benches/integration.toml
	signoff sim benches/integration.toml integration --corner $(SEARCH_CORNERS) -j 3 --out $(INTEGRATION_RUN)
	signoff sim benches/integration.toml flags --out $(INTEGRATION_FLAGS)
	$(PYTHON) doc/integration_tables.py $(INTEGRATION_RUN) $(INTEGRATION_FLAGS)/spec/flags/tt \
		"$(INTEGRATION_NAME)" >doc/datasheet_integration.rst.new
	mv doc/datasheet_integration.rst.new doc/datasheet_integration.rst

test: all
	$(PYTHON) -m pytest -q tests

# Both configurations run, and the target fails if either does.
signoff: all
	status=0; \
	signoff run $(SIGNOFF_FLAGS) signoff/donar_osc.toml || status=1; \
	signoff run $(SIGNOFF_FLAGS) signoff/donar.toml || status=1; \
	exit $$status

check: test signoff

# The whole check held to two cores, for the run-time record.
check-two-cores:
	taskset -c $(TWO_CORES) $(MAKE) check SIGNOFF_FLAGS="-j 2"

clean:
	rm -rf build
