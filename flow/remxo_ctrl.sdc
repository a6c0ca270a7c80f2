# ---------------------------------------------------------------
# remxo_ctrl.sdc  timing constraints of remxo_ctrl
# ---------------------------------------------------------------
current_design remxo_ctrl

# ---------------------------------------------------------------
# Clock
# ---------------------------------------------------------------
set clk_period 1000
create_clock -name CLK -period $clk_period [get_ports clk]

# ---------------------------------------------------------------
# Derate
# ---------------------------------------------------------------
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late  -cell_delay -net_delay 1.05

# ---------------------------------------------------------------
# Comparator input
# ---------------------------------------------------------------
# The comparator decides on the rising edge of CLK and its latch holds
# the result until the next rising edge. The register above samples
# cmp on the falling edge, so the delay counts from the rising edge
# and setup is checked at the falling edge that follows. The 300 ns
# are where the comparator's testbench reads its decision.
set cmp_port [get_ports cmp]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y $cmp_port
set_input_delay -clock CLK -max 300 $cmp_port
set_input_delay -clock CLK -min 0   $cmp_port

# ---------------------------------------------------------------
# Control inputs
# ---------------------------------------------------------------
# RST_N, EN, LOAD and CODE_IN change without regard to CLK in use,
# and RST_N and EN pass a synchroniser. They still get delays
# against CLK, so that every path from them is timed.
set control_ports [get_ports {rst_n en load code_in[*]}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $control_ports
set_input_delay -clock CLK -max 200 $control_ports
set_input_delay -clock CLK -min 0   $control_ports

# ---------------------------------------------------------------
# Outputs
# ---------------------------------------------------------------
# CODE drives the ladder's switch drivers (two gates and a wire) and
# READY leaves the macro.
set_load 0.02 [get_ports {code[*]}]
set_load 0.05 [get_ports ready]
set_output_delay -clock CLK -max 200 [all_outputs]
set_output_delay -clock CLK -min 0   [all_outputs]
