# ---------------------------------------------------------------
# rtl.mk  build rules for the remxo_ctrl logic
# ---------------------------------------------------------------

RTL_BUILD   := build/rtl
RTL_SOURCES := rtl/remxo_ctrl_cosim.sv rtl/remxo_ctrl.sv
RTL_TOP     := remxo_ctrl_cosim

# short settle counts for benches
RTL_BENCH_PARAMS := -P$(RTL_TOP).KICK_TIMEOUT=100 \
                    -P$(RTL_TOP).SETTLE_FLOOR=2   \
                    -P$(RTL_TOP).SETTLE_STEP=0    \
                    -P$(RTL_TOP).FINAL_SETTLE=4

.PHONY: rtl rtl-lint

rtl: $(RTL_BUILD)/remxo_ctrl.vvp $(RTL_BUILD)/remxo_ctrl_bench.vvp

$(RTL_BUILD)/remxo_ctrl.vvp: $(RTL_SOURCES)
	@mkdir -p $(RTL_BUILD)
	iverilog -g2012 -s $(RTL_TOP) -o $@ $(RTL_SOURCES)

$(RTL_BUILD)/remxo_ctrl_bench.vvp: $(RTL_SOURCES)
	@mkdir -p $(RTL_BUILD)
	iverilog -g2012 -s $(RTL_TOP) $(RTL_BENCH_PARAMS) -o $@ $(RTL_SOURCES)

rtl-lint: $(RTL_SOURCES)
	verilator --lint-only -Wall --top-module $(RTL_TOP) $(RTL_SOURCES)
