# rumble-sizer: sizes D-band SiGe output cells on IHP SG13G2 and carries them through signoff.
# `make run` is the main job on the embedded default spec; `make test` runs the tests.

SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
export PDK := ihp-sg13g2
export ROOT := $(CURDIR)

SPEC ?= specs/cascode135.tcl
CELLS := hbt_unit
GDS := $(CELLS:%=build/gds/%.gds)
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LIBTCL := $(wildcard lib/rumble/*.tcl)

.PHONY: run layout views-pre test signoff clean check-env
.DELETE_ON_ERROR:

# The main job: for now it builds the cells' layouts (the netlists are hand-written in cells/) and runs signoff on them.
run: $(SPEC) views-pre signoff

check-env:
	@test -n "$${PDK_ROOT:-}" || { echo "PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2" >&2; exit 1; }
	@test -f "$(MAGICRC)" || { echo "no Magic set-up for ihp-sg13g2 under PDK_ROOT=$(PDK_ROOT)" >&2; exit 1; }

layout: $(GDS)

# Everything that signoff reads and that is built, not committed: the layouts for now.
views-pre: layout

# Each layout is drawn in a clean run folder (Magic's load would read an old .mag), then EXTBlock is added.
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

clean:
	rm -rf build
