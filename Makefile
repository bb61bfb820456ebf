SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

SIGNOFF ?= signoff
CONFIG := signoff/ldo.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCK_BENCHES := blk_bias blk_fvf blk_stage2 blk_modecmp blk_pass
CORNERS := tt,slow_cold,fast_hot
PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
LAYOUT_SCRIPTS := $(filter-out layout/view.py layout/merge_fingers.py layout/route_loads.py,$(wildcard layout/*.py))
GDS := $(patsubst layout/%.py,build/layout/%.gds,$(LAYOUT_SCRIPTS))
MERGED := build/merged/ldo_pass.spice build/merged/ldo_stage2.spice build/merged/ldo.spice

.PHONY: all blocks layout layout-pictures test corners mismatch-handover model datasheet route-loads

# MAIN JOB AT TYPICAL
# The drawn blocks are simulated as extracted, so their layout is built first.
all: layout
	@status=0; \
	for bench in handover step_up; do \
		echo "$(SIGNOFF) sim $(CONFIG) $$bench --corner tt"; \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner tt || status=1; \
	done; \
	exit $$status

blocks:
	$(SIGNOFF) sim $(CONFIG) $(BLOCK_BENCHES) --corner tt

# REAL-NUMBER MODEL
# The model's own tests in Verilator, then its bench against the transistors at tt.
model:
	python3 -m pytest -q -p no:cacheprovider tests/test_model.py
	$(SIGNOFF) sim $(CONFIG) model --corner tt

# LAYOUT
# One script per drawn block. The GDS stays in build/ and is never committed.
layout: $(GDS) $(MERGED)

build/layout/%.gds: layout/%.py
	mkdir -p build/layout
	$(KLAYOUT) -r $< -rd out=$@

build/layout/ldo.gds: $(patsubst %,build/layout/%.gds,ldo_bias ldo_fvf ldo_stage2 ldo_modecmp ldo_pass)

# Magic's netlist of a drawn array, with its fingers merged, is the one that the benches simulate.
build/merged/%.spice: build/layout/%.gds layout/merge_fingers.py
	$(SIGNOFF) extract signoff/$*.toml $* -D merged=
	python3 layout/merge_fingers.py build/extracted/$*.spice $@

# The whole regulator's configuration is signoff/ldo_top.toml, because signoff/ldo.toml is the models one.
build/merged/ldo.spice: build/layout/ldo.gds layout/merge_fingers.py
	$(SIGNOFF) extract signoff/ldo_top.toml ldo -D merged=
	python3 layout/merge_fingers.py build/extracted/ldo.spice $@

layout-pictures: $(GDS)
	for gds in $(GDS); do \
		$(KLAYOUT) -r layout/view.py -rd gds=$$gds -rd png=doc/layout_$$(basename $$gds .gds).png || exit 1; \
	done

# ROUTE LOADS
# cir/ldo_routes.sp from the drawn top level's extraction less the blocks' own, for the regulator's
# benches, which simulate the blocks one by one. Run after the top level changes.
BLOCKS := ldo_bias ldo_fvf ldo_stage2 ldo_modecmp ldo_pass
route-loads: layout
	$(SIGNOFF) extract signoff/ldo_top.toml ldo -D merged=
	for block in ldo_bias ldo_fvf ldo_modecmp; do $(SIGNOFF) extract signoff/$$block.toml $$block || exit 1; done
	for block in ldo_stage2 ldo_pass; do $(SIGNOFF) extract signoff/$$block.toml $$block -D merged= || exit 1; done
	python3 layout/route_loads.py cir/ldo_routes.sp "signoff extract of the top level at $(RUN)" \
		build/extracted/ldo.spice cir/ldo_drawn.sp $(foreach block,$(BLOCKS),$(block)=build/extracted/$(block).spice)

# DATASHEET
# The curves of doc/datasheet.md, drawn from the folders of the last whole run of signoff/ldo.toml
# (make test, or signoff run), which each picture names. RUN names that run's commit.
RUN ?= $(shell git rev-parse --short HEAD)
datasheet:
	python3 benches/datasheet.py build/signoff/ldo "signoff run signoff/ldo.toml at $(RUN)" doc

# CI
# The configurations run side by side, each into its own log, which is printed whole when all are
# done. The regulator's run leaves most cores idle in its last minutes, which the others fill.
# A failing run does not stop the others, so that the log shows all of them.
test:
	python3 -m pytest -q -rxX -p no:cacheprovider tests
	$(MAKE) layout
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@mkdir -p build/logs
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		rm -f build/logs/$$name.status; \
		( $(SIGNOFF) run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status ) & \
	done; \
	wait; \
	status=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config"; \
		cat build/logs/$$name.log; \
		[ "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	exit $$status

# LONGER RUNS, RECORDED OUTSIDE CI
# signoff empties its --out folder, so the log is kept beside it rather than in it.
corners:
	mkdir -p build/corners
	$(SIGNOFF) sim $(CONFIG) stab --corner $(CORNERS) --out build/corners/signoff 2>&1 | tee build/corners/stab.log

mismatch-handover:
	mkdir -p build/mismatch-handover
	$(SIGNOFF) sim benches/mismatch/handover.toml handover --corner tt --samples 10 --out build/mismatch-handover/signoff 2>&1 | tee build/mismatch-handover/handover.log
