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
