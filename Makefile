PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
BLOCK_DECKS := $(basename $(notdir $(wildcard benches/blocks/*.sp)))
CORNERS := tt ss ff sc fh
HEADERS := $(CORNERS:%=build/corner/%.spice)

.PHONY: all netlists corners setup test loop loop-long loop-full model blocks plots signoff clean paths
all: netlists corners

setup:
	bash tools/setup.sh

test: setup all
	$(PYTHON) -m pytest tests

# the loop bench's two-run form at the typical corner, outside signoff
loop: setup all
	$(PYTHON) benches/loop.py --corner tt

# one drift-tracking band step on the whole transistor loop at tt, started in lock near vctrl's upper edge
.PHONY: drift-step
drift-step: setup all
	$(PYTHON) benches/drift_step.py --corner tt

# detector paths at every corner: supply sensitivities, the retiming flop's margins and the fb phase, outside signoff
paths: setup all
	@for corner in $(CORNERS); do $(PYTHON) benches/paths.py --corner $$corner || exit 1; done

# the whole transistor loop for 1.1 us (loop-long) or 2.5 us (loop-full) at every corner, side by side.
# reltol 1e-4, because at the default the oscillator's tail gate creeps by integration error over microseconds
WHOLE_LOOP = \
	@mkdir -p build/run; \
	for corner in $(CORNERS); do \
		( $(PYTHON) benches/loop.py --corner $$corner --stop-ns $(1) --reltol 1e-4 --workdir build/run/$(2)_$$corner \
			> build/run/$(2)_$$corner.txt 2>&1; echo $$? > build/run/$(2)_$$corner.rc ) & \
	done; wait; \
	for corner in $(CORNERS); do echo "== $$corner, exit $$(cat build/run/$(2)_$$corner.rc)"; \
		cat build/run/$(2)_$$corner.txt; done; \
	for corner in $(CORNERS); do [ "$$(cat build/run/$(2)_$$corner.rc)" = 0 ] || exit 1; done

loop-long: setup all
	$(call WHOLE_LOOP,1100,loop_long)

loop-full: setup all
	$(call WHOLE_LOOP,2500,loop_full)

# drift of vctrl's branches and the pump's slow nodes over a 2.5 us loop at ss; a short loop run writes the
# deck, which loop_drift.py runs again with a zero-volt source in every branch on vcp and vctrl
.PHONY: loop-drift
loop-drift: setup all
	$(PYTHON) benches/loop.py --corner ss --stop-ns 500 --no-model --workdir build/run/loop_drift_ss
	$(PYTHON) benches/loop_drift.py build/run/loop_drift_ss/loop_run.sp --stop-ns 2500

# block runs, the model fitted to them and its figures at the typical corner, outside signoff
model: setup all
	$(PYTHON) benches/pll.py model --corner tt

# block testbenches at the typical corner, one run folder each
blocks: $(BLOCK_DECKS:%=build/blocks/%.log)

build/blocks/%.log: benches/blocks/%.sp all
	@mkdir -p build/blocks/$*
	cd build/blocks/$* && ngspice -b $(CURDIR)/$< > ../$*.tmp 2>&1
	@! grep -iE '^error|fatal|timestep too small' build/blocks/$*.tmp | grep -v 'measure' || (echo "$<: failed, see build/blocks/$*.tmp"; false)
	@mv build/blocks/$*.tmp $@
	@grep -E '^\s*[a-z_0-9]+\s*=\s*[-+0-9.eE]+' $@ || true

# every block deck once at each crossing of the corners (benches/corner.py), outside CI; table in build/crossings
.PHONY: crossings
JOBS ?= 1
crossings: all
	$(PYTHON) benches/crossings.py --jobs $(JOBS)

# regulator figures at every corner for the datasheet, outside signoff; table in doc/data, plot in doc/plots
.PHONY: regulator-characterisation
regulator-characterisation: all
	$(PYTHON) benches/regulator_char.py --jobs $(JOBS)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r tools/plot-requirements.txt
	$(PYTHON) tools/plot_regulator.py doc/plots/regulator_rejection.png \
		$(foreach corner,$(CORNERS),$(corner)=build/run/regchar_$(corner)/rejection_curve.txt) \
		--title "regulator rejection (make regulator-characterisation, schematic), dotted 0 mA, solid 12 mA"

# plots from the last runs: loop at tt (make loop), osc at tt (signoff sim signoff/iglcgen.toml osc --corner tt)
# and the drawn cells (make layout)
plots:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r tools/plot-requirements.txt
	$(PYTHON) tools/plot_tuning.py build/signoff/iglcgen.sim.osc/spec/osc/tt/tuning.txt doc/plots/tuning_tt.png \
		--title "osc bench at tt (signoff sim osc --corner tt), schematic: frequency of every band code"
	$(PYTHON) tools/plot_lock.py build/run/loop_tt/loop_run.txt doc/plots/lock_tt.png \
		--title "loop bench at tt, all blocks on transistors (schematic)"
	$(PYTHON) tools/plot_layout.py build/layout/div2.gds doc/plots/layout_div2.png \
		--title "div2 as drawn (make layout, build/layout/div2.gds)"
	$(PYTHON) tools/plot_layout.py build/layout/tankbuf.gds doc/plots/layout_tankbuf.png \
		--title "tankbuf as drawn (make layout, build/layout/tankbuf.gds)"

# datasheet from the last sign-off runs of both configurations and the regulator's characterisation
.PHONY: datasheet
datasheet: netlists synth
	$(PYTHON) tools/datasheet.py

signoff: all
	signoff run signoff/iglcgen.toml

netlists: $(NETLISTS)
corners: $(HEADERS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/xschem/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) -N $(@F) $< >$(@D)/$*.log 2>&1 || (cat $(@D)/$*.log; rm -f $@; false)
	@grep -q '^\.subckt $* ' $@ && grep -q '^\.ends' $@ || (echo "$@: no complete subcircuit"; rm -f $@; false)

build/corner/%.spice: benches/corner.py
	@mkdir -p $(@D)
	$(PYTHON) benches/corner.py $* > $@

# Magic layouts of tankbuf and the first div2, each drawn by its own script
.PHONY: layout
LAYOUTS := tankbuf div2
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
all: layout
layout: $(LAYOUTS:%=build/layout/%.gds)

# Magic goes on after an error in its script, so a missing GDS is the failure
build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >$(@D)/$*.log 2>&1 || (cat $(@D)/$*.log; rm -f $@; false)
	@test -s $@ || (cat $(@D)/$*.log; echo "$@: Magic wrote no GDS"; false)

# the drawn cells extracted as signoff extracts them, for the benches' runs outside signoff
.PHONY: extracted
all: extracted
extracted: $(LAYOUTS:%=build/extracted/%.spice)
build/extracted/%.spice: build/layout/%.gds build/xschem/%.spice signoff/div2.toml
	signoff extract signoff/div2.toml $* > build/layout/$*.extract.log 2>&1 || (cat build/layout/$*.extract.log; rm -f $@; false)
	@test -s $@ || (echo "$@: signoff extract wrote no netlist"; false)

clean:
	rm -rf build

# control logic on sky130_fd_sc_hd; fails on a latch or a logic loop
.PHONY: synth
all: synth
synth: build/synth/pll_ctrl.v

build/synth/pll_ctrl.v: rtl/pll_ctrl.sv synth/pll_ctrl.tcl
	@mkdir -p $(@D)
	yosys -q -l $(@D)/pll_ctrl.log -c synth/pll_ctrl.tcl || (rm -f $@; false)

# pll_ctrl through the PDK's stock OpenROAD flow in build/flow, with its violations and slack
.PHONY: flow
flow:
	$(PYTHON) benches/flow.py
