# ---------------------------------------------------------------
# Makefile  REMXO build, simulation and test entry points
# ---------------------------------------------------------------
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt

.PHONY: all test pytest signoff sim-top clean

all: rtl layout

include rtl/rtl.mk
include layout/layout.mk
include crossings/crossings.mk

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
