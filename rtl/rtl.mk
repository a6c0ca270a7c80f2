# ---------------------------------------------------------------
# rtl.mk  build rules for the remxo_ctrl logic
# ---------------------------------------------------------------

RTL_BUILD   := build/rtl
RTL_SOURCES := rtl/remxo_ctrl_cosim.sv rtl/remxo_ctrl.sv
RTL_TOP     := remxo_ctrl_cosim

# short counts for the transistor benches
RTL_BENCH_PARAMS := -P$(RTL_TOP).KICK_TIMEOUT=100 \
                    -P$(RTL_TOP).EARLY_FLOOR=1    \
                    -P$(RTL_TOP).VOTE=1           \
                    -P$(RTL_TOP).RISE_FLOOR=2     \
                    -P$(RTL_TOP).RISE_STEP=0      \
                    -P$(RTL_TOP).FALL_FLOOR=2     \
                    -P$(RTL_TOP).FALL_STEP=0      \
                    -P$(RTL_TOP).FINAL_SETTLE=4   \
                    -P$(RTL_TOP).LOAD_SETTLE=2

.PHONY: rtl rtl-lint

rtl: $(RTL_BUILD)/remxo_ctrl.vvp $(RTL_BUILD)/remxo_ctrl_bench.vvp $(RTL_BUILD)/verilated/remxo_ctrl_cosim.so

# real counts, the defaults of remxo_ctrl_cosim, for the model bench
$(RTL_BUILD)/remxo_ctrl.vvp: $(RTL_SOURCES)
	@mkdir -p $(RTL_BUILD)
	iverilog -g2012 -s $(RTL_TOP) -o $@ $(RTL_SOURCES)

$(RTL_BUILD)/remxo_ctrl_bench.vvp: $(RTL_SOURCES)
	@mkdir -p $(RTL_BUILD)
	iverilog -g2012 -s $(RTL_TOP) $(RTL_BENCH_PARAMS) -o $@ $(RTL_SOURCES)

# Real counts compiled by Verilator for the model bench's long runs,
# where Icarus doubled the time. ngspice's vlnggen takes the base name
# of the first source ending in .v, so the sources are copied under that
# suffix and read as SystemVerilog.
$(RTL_BUILD)/verilated/remxo_ctrl_cosim.so: $(RTL_SOURCES)
	@rm -rf $(RTL_BUILD)/verilated
	@mkdir -p $(RTL_BUILD)/verilated
	cp rtl/remxo_ctrl_cosim.sv $(RTL_BUILD)/verilated/remxo_ctrl_cosim.v
	cp rtl/remxo_ctrl.sv $(RTL_BUILD)/verilated/remxo_ctrl.v
	cd $(RTL_BUILD)/verilated && ngspice vlnggen remxo_ctrl_cosim.v remxo_ctrl.v +systemverilogext+v > vlnggen.log 2>&1
	@test -f $@ || { cat $(RTL_BUILD)/verilated/vlnggen.log; echo "vlnggen made no $@" >&2; exit 1; }

rtl-lint: $(RTL_SOURCES)
	verilator --lint-only -Wall --top-module $(RTL_TOP) $(RTL_SOURCES)
