SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
export PDK := ihp-sg13g2
export ROOT := $(CURDIR)

SPEC ?= specs/cascode135.tcl
CELLS := hbt_unit
GDS := $(CELLS:%=build/gds/%.gds)
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LIBTCL := $(wildcard lib/rumble/*.tcl)

.PHONY: run layout views-pre test signoff clean check-env studies study-ballast study-unit-slowhot study-char-sparam char char-plot \
  size cb-bias mc-unit rb-unit ops predict predict-check predict-speed stabilisation-ops stabilisation stabilisation-confirm stabilisation-elements kit-geometry bias-topology bias-mucm \
  netlist netlist-check core-netlist-check sparam sparam-stab bias mc startup balun pa-settle pa
.DELETE_ON_ERROR:

# the views go to a second make, because make -j would otherwise check the netlist against a record
# that the sizing is still writing
run: $(SPEC) headline
	$(MAKE) --no-print-directory signoff

.PHONY: headline
headline: size netlist
	bin/rumble-sizer headline $(SPEC)

check-env:
	@test -n "$${PDK_ROOT:-}" || { echo "PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2" >&2; exit 1; }
	@test -f "$(MAGICRC)" || { echo "no Magic set-up for ihp-sg13g2 under PDK_ROOT=$(PDK_ROOT)" >&2; exit 1; }

layout: $(GDS)

views-pre: netlist-check layout

# each layout is drawn in a fresh run folder, because Magic's load would read an old .mag left there
build/gds/%.gds: layout/%.tcl $(LIBTCL) rules/add_extblock.drc | check-env
	rm -rf build/layout/$* && mkdir -p build/layout/$* build/gds
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(ROOT)/layout/$*.tcl </dev/null >magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	@if grep -q 'Error parsing' build/layout/$*/magic.log; then grep -A3 'Error parsing' build/layout/$*/magic.log; exit 1; fi
	@test -s build/layout/$*/$*.raw.gds || { echo "Magic wrote no build/layout/$*/$*.raw.gds" >&2; exit 1; }
	klayout -b -r rules/add_extblock.drc -rd input=build/layout/$*/$*.raw.gds -rd output=$@ >build/layout/$*/extblock.log 2>&1 \
	  || { cat build/layout/$*/extblock.log; exit 1; }
	@test -s $@

test:
	tclsh tests/all.tcl

signoff: views-pre
	signoff run signoff/cascode135.toml

# characterisation: one run folder a point, so make -j spreads the points over the cores
CHAR_POINTS = $(shell bin/rumble-sizer char list)

# the committed tables (npn13G2.csv, the cb bias and ops tables) are made again only by make char, cb-bias
# or ops, because a clone checks them out at the same time as the decks and code they came from and without
# the run folders, and file rules would then send make size back to ngspice
char: $(CHAR_POINTS:%=build/char/%/row.csv)
	bin/rumble-sizer char table build/char char/npn13G2.csv

build/char/%/row.csv: char/npn13G2.sp bin/rumble-sizer lib/rumble/char.tcl lib/rumble/char_command.tcl lib/rumble/ngspice.tcl
	bin/rumble-sizer char point $* build/char

char-plot: char/npn13G2_ft_fmax.png

char/npn13G2_ft_fmax.png: char/npn13G2.csv char/plot_ft_fmax.py
	python3 char/plot_ft_fmax.py $< $@

# sizing record of the spec, and its second simulations
RECORD = cells/$(basename $(notdir $(SPEC))).size.tcl
size: $(RECORD)

cells/%.size.tcl: specs/%.tcl char/npn13G2.csv char/%.cb_bias.csv bin/rumble-sizer $(LIBTCL)
	bin/rumble-sizer size $<

# the cb base bias by its law at the bias row's fifteen points, from the spec and the characterisation
cb-bias: | check-env
	bin/rumble-sizer char cb-bias $(SPEC)

# seeds of the mismatch run, from FIRST_SEED
SEEDS ?= 40
FIRST_SEED ?= 1
mc-unit: $(RECORD) cells/hbt_unit.spice studies/sizing_checks/mc_unit.sp | check-env
	bin/rumble-sizer study mc-unit $(SPEC) --seeds $(SEEDS) --first $(FIRST_SEED)

rb-unit: $(RECORD) studies/sizing_checks/rb_unit.sp | check-env
	bin/rumble-sizer study rb-unit $(SPEC)

# the core, the bias cell and the cell that joins them, from the sizing record; CI writes them again into
# build/ and holds them to the committed files
DESIGN = $(basename $(notdir $(SPEC)))
CORE = cells/$(DESIGN)_core.spice
NETLISTS = $(CORE) cells/$(DESIGN)_bias.spice cells/$(DESIGN).spice
netlist: $(NETLISTS)

# one run writes all three
$(NETLISTS) &: $(RECORD) cells/hbt_unit.spice bin/rumble-sizer $(LIBTCL) | check-env
	bin/rumble-sizer netlist $(SPEC)

netlist-check: | check-env
	mkdir -p build/netlist && rm -f $(NETLISTS:cells/%=build/netlist/%)
	bin/rumble-sizer netlist $(SPEC) $(RECORD) build/netlist
	@status=0; for cell in $(NETLISTS); do \
	  diff $$cell build/netlist/$$(basename $$cell) \
	    || { echo "$$cell differs from the netlist that the committed record gives: run make netlist" >&2; status=1; }; \
	done; exit $$status

core-netlist-check: $(OPS) $(RECORD) $(CORE) studies/core_netlist/core.sp | check-env
	bin/rumble-sizer study core-netlist $(SPEC)

# the unit at the cascode's own operating points, and the two-port prediction from it
OPS = char/$(basename $(notdir $(SPEC))).ops.csv
ops: $(RECORD) | check-env
	bin/rumble-sizer char ops $(SPEC)

# the five corners of the specification
CORNERS = tt slow_hot fast_cold sf_res_bcs fs_res_wcs
predict: $(OPS) $(RECORD)
	for corner in $(CORNERS); do bin/rumble-sizer predict $(SPEC) --corner $$corner; done

predict-check: $(OPS) $(RECORD) studies/predict_check/cell.sp cells/hbt_unit.spice | check-env
	bin/rumble-sizer study predict $(SPEC)

predict-speed: $(OPS) $(RECORD) studies/predict_check/half.sp cells/hbt_unit.spice | check-env
	bin/rumble-sizer study predict-speed $(SPEC)

# stabilisation study: the unit at each searched count's ballast, one search a job on the cores, then the
# report, and the ngspice half circuits of the chosen point and its neighbours
STAB = studies/stabilisation
STAB_JOBS = build/studies/stabilisation/jobs
stabilisation-ops: $(RECORD) char/npn13G2_ops.sp | check-env
	bin/rumble-sizer stabilise ops $(SPEC)

$(STAB_JOBS)/%.txt: $(wildcard $(STAB)/ops_n*.csv) $(SPEC) $(LIBTCL)
	@mkdir -p $(STAB_JOBS)
	bin/rumble-sizer stabilise job $(SPEC) $* $@

stabilisation: $(patsubst %,$(STAB_JOBS)/%.txt,$(shell bin/rumble-sizer stabilise jobs))
	bin/rumble-sizer stabilise report $(SPEC) $(STAB_JOBS)
	python3 $(STAB)/plot.py $(STAB)/search.csv $(STAB)/tradeoff.png

stabilisation-confirm: $(OPS) $(RECORD) $(STAB)/half_dm.sp $(STAB)/half_cm.sp | check-env
	bin/rumble-sizer stabilise confirm $(SPEC)

stabilisation-elements: $(RECORD) $(STAB)/half_dm.sp $(STAB)/half_cm.sp char/npn13G2_ops.sp | check-env
	bin/rumble-sizer stabilise elements $(SPEC)

# bias topology study: every candidate and the emitted top at the fifteen points, one run folder a job
BIAS = studies/bias_topology
BIAS_RUNS = build/studies/bias_topology/results
$(BIAS_RUNS)/%.txt: $(BIAS)/bandgap.sp $(BIAS)/betamult.sp $(BIAS)/top.sp $(BIAS)/mirror.inc $(BIAS)/load.inc $(BIAS)/trims.csv $(RECORD) $(CORE) $(LIBTCL) | check-env
	@mkdir -p $(BIAS_RUNS)
	bin/rumble-sizer bias job $(SPEC) $* $@

bias-topology: $(patsubst %,$(BIAS_RUNS)/%.txt,$(shell bin/rumble-sizer bias jobs))
	bin/rumble-sizer bias report $(SPEC) $(BIAS_RUNS)
	python3 $(BIAS)/plot.py $(BIAS)/results.csv $(BIAS)/error_temp.png

# the cb base generator's impedance at the five corners, and the common mode's mu with it, predicted and in
# the half deck
bias-mucm: $(RECORD) | check-env
	bin/rumble-sizer bias rf $(SPEC)

# the S-parameter bench at the five corners through signoff, and its report against the headline
SPARAM_RUN = build/signoff/cascode135.sim.sparam/spec/sparam
sparam: $(NETLISTS) $(OPS) benches/sparam.tcl benches/sparam.sp benches/leads.csv | check-env
	signoff sim signoff/cascode135.toml sparam --schematic
	bin/rumble-sizer bench sparam $(SPEC) $(SPARAM_RUN)

# the bias bench at the fifteen points with vdd on and at 0 V through signoff, and its report against the bias
# study and the kit's ratings
BIAS_RUN = build/signoff/cascode135.sim.bias/spec/bias
bias: $(NETLISTS) benches/bias.tcl benches/bias.sp | check-env
	signoff sim signoff/cascode135.toml bias --schematic
	bin/rumble-sizer bench bias $(SPEC) $(BIAS_RUN)

# the mismatch bench at tt as signoff runs it, one run folder a seed from FIRST_SEED so that make -j spreads the
# seeds over the cores, then signoff's own 40 samples and the report on both; signoff sim exits 1 when a row
# misses its limit, and the report still reads its runs
SAMPLES ?= 400
# signoff sim takes every core unless told
SIM_CORES ?= 4
MC_RUNS = build/mc
MC_SIGNOFF = build/signoff/cascode135.sim.mc/spec
MC_SEEDS = $(shell seq $(FIRST_SEED) $$(($(FIRST_SEED) + $(SAMPLES) - 1)))
mc: $(MC_SEEDS:%=$(MC_RUNS)/seed%/command.log)
	signoff sim signoff/cascode135.toml mc --schematic -j $(SIM_CORES) || true
	bin/rumble-sizer bench mc report $(MC_RUNS) $(MC_SIGNOFF) --first $(FIRST_SEED) --samples $(SAMPLES)

$(MC_RUNS)/seed%/command.log: $(NETLISTS) cells/hbt_unit.spice benches/mc.tcl benches/mc.sp lib/rumble/mc.tcl | check-env
	bin/rumble-sizer bench mc seed $* $(MC_RUNS)

# the start-up bench: 40 mismatch samples at each of the bias row's 15 points, each with its operating point and
# its supply ramp in a run folder of its own, then benches/startup.md and benches/startup.csv
STARTUP_RUNS = build/startup
startup: $(patsubst %,$(STARTUP_RUNS)/%/sample.txt,$(shell bin/rumble-sizer bench startup samples))
	bin/rumble-sizer bench startup report $(STARTUP_RUNS)

$(STARTUP_RUNS)/%/sample.txt: $(NETLISTS) benches/startup.sp benches/models/balun.sp lib/rumble/startup.tcl | check-env
	bin/rumble-sizer bench startup sample $* $(STARTUP_RUNS)

# the balun model from the sizing record and the cell's predicted output admittance, and its check against the
# thesis's efficiency equation and a nodal solution
balun: $(RECORD) $(OPS) benches/balun_check.sp | check-env
	bin/rumble-sizer bench balun $(SPEC)

# the bias network's settling at each corner, without drive: a step of load current out of each bias node
PA_RUNS = build/pa
PA_CORNERS = $(CORNERS)
PA_INPUTS = $(NETLISTS) benches/pa.sp benches/models/balun.sp benches/leads.csv $(LIBTCL)
pa-settle: $(PA_CORNERS:%=$(PA_RUNS)/step/%/steps.txt)
	bin/rumble-sizer bench pa step-table $(PA_RUNS)

$(PA_RUNS)/step/%/steps.txt: $(PA_INPUTS) | check-env
	bin/rumble-sizer bench pa step $* $(PA_RUNS)

# the full sweep at the five corners, one run folder a corner because each point starts where the one below it
# settled, the small-signal gain through the same balun and the base impedances, then signoff's short form and
# the report on all
PA_JOBS = $(PA_CORNERS:%=$(PA_RUNS)/sweep/%/figures.txt) $(PA_CORNERS:%=$(PA_RUNS)/gain/%/gain.txt) \
  $(PA_CORNERS:%=$(PA_RUNS)/bases/%/bases.txt)
pa: $(PA_JOBS)
	signoff sim signoff/cascode135.toml pa --schematic -j $(SIM_CORES) || true
	bin/rumble-sizer bench pa report $(PA_RUNS) build/signoff/cascode135.sim.pa/spec/pa

$(PA_RUNS)/sweep/%/figures.txt: $(PA_INPUTS) | check-env
	bin/rumble-sizer bench pa sweep $* $(PA_RUNS)

$(PA_RUNS)/gain/%/gain.txt: $(PA_INPUTS) benches/pa_gain.sp | check-env
	bin/rumble-sizer bench pa gain $* $(PA_RUNS)

$(PA_RUNS)/bases/%/bases.txt: $(PA_INPUTS) benches/pa_bases.sp | check-env
	bin/rumble-sizer bench pa bases $* $(PA_RUNS)

# the bench with the cb base resistors at 0, 0.5, 5 and 20 ohm, each in a copy of the project; 0 ohm is the
# no_cb_resistor fault's patch, and a row that fails in signoff sim still leaves its figures for the report
STAB_OHMS = 0 0.5 5 20
STAB_SWEEP = build/sparam_stab
sparam-stab: | check-env
	rm -rf $(STAB_SWEEP)
	for ohm in $(STAB_OHMS); do \
	  copy=$(STAB_SWEEP)/r$$ohm; mkdir -p $$copy; \
	  tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C $$copy; \
	  if [ $$ohm = 0 ]; then patch -s -p1 -d $$copy <tests/faults/no_cb_resistor.patch; \
	  else sed -i "s/^set stab_ohm .*/set stab_ohm $$ohm/" $$copy/$(RECORD); fi; \
	  (cd $$copy && bin/rumble-sizer netlist $(SPEC) >netlist.out && { signoff sim signoff/cascode135.toml sparam --schematic >sim.out || true; }); \
	done
	bin/rumble-sizer bench stab $(foreach ohm,$(STAB_OHMS),$(ohm)=$(STAB_SWEEP)/r$(ohm)/$(SPARAM_RUN))

# design studies
studies: study-ballast study-unit-slowhot study-char-sparam mc-unit rb-unit predict-check stabilisation-confirm stabilisation-elements kit-geometry core-netlist-check bias-topology bias-mucm

study-ballast: | check-env
	$(call run_deck,ballast,ballast_r)

study-char-sparam: | check-env
	$(call run_deck,char_sparam,char_sparam)

study-unit-slowhot: build/gds/hbt_unit.gds | check-env
	signoff extract signoff/cascode135.toml hbt_unit
	$(call run_deck,unit_slowhot,unit_slowhot,build/extracted/hbt_unit.spice)

kit-geometry: | check-env
	bin/rumble-sizer kit check

# run_deck study,deck,extra files
define run_deck
	bin/rumble-sizer deck build/studies/$(1) studies/$(1)/$(2).sp $(3)
	{ echo "# generated by make study-$(subst _,-,$(1)) from studies/$(1)/$(2).sp: the figures the deck printed"; \
	  grep -E '^[a-z_0-9]+ = ' build/studies/$(1)/$(2).log; } >studies/$(1)/$(2).out
	@test $$(wc -l <studies/$(1)/$(2).out) -gt 1 || { echo "studies/$(1)/$(2).sp printed no figure" >&2; exit 1; }
endef

clean:
	rm -rf build
