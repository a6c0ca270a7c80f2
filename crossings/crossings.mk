# ---------------------------------------------------------------
# crossings.mk  block benches at the corner crossings
# ---------------------------------------------------------------

CROSSING_CONFIG  := crossings/remxo_crossings.toml
CROSSING_BENCHES := core ladder cmp pkdet squarer
CROSSING_CORNERS := ss_hot_low,ff_hot_low,ff_cold_high,sf_cold_low,sf_hot_low,fs_cold_low,fs_hot_low,ss_cold_bcs,ff_hot_wcs
CROSSING_JOBS    ?= 4

.PHONY: crossings

# Outside CI. The figures are recorded in doc/crossings.rst.
crossings: all
	@mkdir -p build
	signoff sim $(CROSSING_CONFIG) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
	    --samples 0 -j $(CROSSING_JOBS) --out build/crossings > build/crossings.log 2>&1; \
	    status=$$?; cat build/crossings.log; exit $$status

# ---------------------------------------------------------------
# Top bench at the ends of IREF and VREF
# ---------------------------------------------------------------
BIAS_CONFIG := crossings/remxo_bias.toml
BIAS_DIR    := build/bias
BIAS_CASES  := iref_low:ss_cold:iref=8u iref_high:ff_hot:iref=12u \
               vref_low:tt:vref=0.78 vref_high:tt:vref=0.82 \
               vref_low_ss_cold:ss_cold:vref=0.78 vref_low_ff_hot:ff_hot:vref=0.78

.PHONY: reference-range

# Outside CI, one top bench at a time, each with its own folder and
# three workers, 10 to 17 minutes each. The figures are recorded in
# doc/crossings.rst.
reference-range: all
	@mkdir -p $(BIAS_DIR)
	@status=0; \
	for case in $(BIAS_CASES); do \
	    name=$${case%%:*}; rest=$${case#*:}; corner=$${rest%%:*}; setting=$${rest#*:}; \
	    echo "signoff sim $(BIAS_CONFIG) top --corner $$corner --at $$setting"; \
	    signoff sim $(BIAS_CONFIG) top --corner $$corner --at $$setting -j 1 \
	        --out $(BIAS_DIR)/$$name > $(BIAS_DIR)/$$name.log 2>&1 || status=1; \
	    cat $(BIAS_DIR)/$$name.log; \
	done; \
	exit $$status
