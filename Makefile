# ---------------------------------------------------------------
# Makefile  REMXO build, simulation and test entry points
# ---------------------------------------------------------------
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt

.PHONY: all test pytest signoff sim-top clean

all: rtl layout model

include rtl/rtl.mk
include model/model.mk
include layout/layout.mk
include crossings/crossings.mk
include doc/plots.mk

# ---------------------------------------------------------------
# Tests
# ---------------------------------------------------------------
test: all pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

# ---------------------------------------------------------------
# Design runs
# ---------------------------------------------------------------
sim-top: all
	signoff sim signoff/remxo.toml top --corner $(CORNER)

sim-%: all
	signoff sim signoff/remxo.toml $* --corner $(CORNER)

clean:
	rm -rf build

# ---------------------------------------------------------------
# Envelope hunting, outside CI
# ---------------------------------------------------------------
HUNTING_CODE_SS_COLD ?= 564
HUNTING_CODE_FF_HOT  ?= 165
HUNTING_DIR          := build/hunting

.PHONY: hunting

# 500 us of crystal at the searched code of ss_cold and of ff_hot, one
# core each, about 25 minutes. The bench is not in signoff/remxo.toml,
# so CI does not run it; a configuration that adds it is written here.
hunting: all
	@mkdir -p $(HUNTING_DIR)
	@printf 'include = "signoff/remxo.toml"\n\n[[bench]]\nname    = "hunting"\ndeck    = "benches/hunting.sp"\nminutes = 60\n' \
	    > $(HUNTING_DIR)/hunting.toml
	@signoff sim $(HUNTING_DIR)/hunting.toml hunting --corner ss_cold --at code=$(HUNTING_CODE_SS_COLD) \
	    -j 1 --out $(HUNTING_DIR)/ss_cold > $(HUNTING_DIR)/ss_cold.log 2>&1 & cold=$$!; \
	signoff sim $(HUNTING_DIR)/hunting.toml hunting --corner ff_hot --at code=$(HUNTING_CODE_FF_HOT) \
	    -j 1 --out $(HUNTING_DIR)/ff_hot > $(HUNTING_DIR)/ff_hot.log 2>&1; hot=$$?; \
	wait $$cold; cold=$$?; \
	cat $(HUNTING_DIR)/ss_cold.log $(HUNTING_DIR)/ff_hot.log; \
	test $$cold -eq 0 && test $$hot -eq 0
