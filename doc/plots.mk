# ---------------------------------------------------------------
# plots.mk  datasheet plots from a model bench run
# ---------------------------------------------------------------
PYTHON        ?= python3
PLOTS_RUN     ?= 0
PLOTS_DIR     ?= build/signoff/remxo/spec
PLOTS_OWN_RUN := build/plots/model_tt
PLOTS_OUT     ?= doc/img

.PHONY: plots

# PLOTS_RUN=1 first runs both model benches at tt into their own folder,
# the short one with the balance sweep, and plots that run, in which only
# tt has ladder weights. A missed row makes signoff sim exit non-zero, so its exit is
# not fatal here, and plots.py refuses inputs that the run did not leave.
# Otherwise the plots read an existing spec folder, by default the last
# sign-off run.
ifeq ($(PLOTS_RUN),1)
plots: all
	REMXO_BALANCE_SWEEP=1 signoff sim signoff/remxo.toml model_trials model --corner tt -j 2 --out $(PLOTS_OWN_RUN) \
	    || echo "signoff sim exited non-zero (a missed row or a failed run); the plots check their inputs"
	$(PYTHON) doc/plots.py --run $(PLOTS_OWN_RUN)/spec --out $(PLOTS_OUT)
else
plots:
	$(PYTHON) doc/plots.py --run $(PLOTS_DIR) --out $(PLOTS_OUT)
endif
