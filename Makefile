SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

SIGNOFF ?= signoff
CONFIG := signoff/ldo.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCK_BENCHES := blk_bias blk_fvf blk_stage2 blk_modecmp blk_pass
CORNERS := tt,slow_cold,fast_hot

.PHONY: all blocks test corners mismatch-handover

# MAIN JOB AT TYPICAL
all:
	@status=0; \
	for bench in handover step_up; do \
		echo "$(SIGNOFF) sim $(CONFIG) $$bench --corner tt"; \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner tt || status=1; \
	done; \
	exit $$status

blocks:
	$(SIGNOFF) sim $(CONFIG) $(BLOCK_BENCHES) --corner tt

# CI
# A failing run does not stop the ones after it, so that the log shows all of them.
test:
	tests/run
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@status=0; \
	for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || status=1; \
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
