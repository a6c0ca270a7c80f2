* ---------------------------------------------------------------
* remxo_logic.inc  remxo_ctrl placed in a deck through d_cosim
* ---------------------------------------------------------------
* The deck defines the model remxo_ctrl_model, so that each deck picks
* its own .vvp build by an absolute path ($ROOT under signoff), e.g.
*   .model remxo_ctrl_model d_cosim simulation="ivlng" delay=200p
*   + sim_args=["$ROOT/build/rtl/remxo_ctrl_bench.vvp"]
*
* remxo_logic drives its outputs through kit buffers, for transistor
* benches. remxo_logic_bridge stops at the bridges, for the model bench,
* whose runs are too long to carry eleven transistor buffers.

.subckt remxo_logic_bridge CLK RST_N EN LOAD CMP
+ CODE_IN9 CODE_IN8 CODE_IN7 CODE_IN6 CODE_IN5 CODE_IN4 CODE_IN3 CODE_IN2 CODE_IN1 CODE_IN0
+ a_code9 a_code8 a_code7 a_code6 a_code5 a_code4 a_code3 a_code2 a_code1 a_code0 a_ready

* ---------------------------------------------------------------
* Inputs
* ---------------------------------------------------------------
AIN [CLK RST_N EN LOAD CMP
+    CODE_IN9 CODE_IN8 CODE_IN7 CODE_IN6 CODE_IN5 CODE_IN4 CODE_IN3 CODE_IN2 CODE_IN1 CODE_IN0]
+   [d_clk d_rst_n d_en d_load d_cmp
+    d_in9 d_in8 d_in7 d_in6 d_in5 d_in4 d_in3 d_in2 d_in1 d_in0] remxo_logic_in

.model remxo_logic_in adc_bridge
+ in_low     = {0.5*vdd}
+ in_high    = {0.5*vdd}
+ rise_delay = 20p
+ fall_delay = 20p

* ---------------------------------------------------------------
* Logic
* ---------------------------------------------------------------
* Vector bits go MSB first: clk is pins_in[14], ready is pins_out[0].
ACTRL [d_clk d_rst_n d_en d_load d_cmp
+      d_in9 d_in8 d_in7 d_in6 d_in5 d_in4 d_in3 d_in2 d_in1 d_in0]
+     [d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_ready]
+     remxo_ctrl_model

* ---------------------------------------------------------------
* Outputs
* ---------------------------------------------------------------
AOUT [d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_ready]
+    [a_code9 a_code8 a_code7 a_code6 a_code5 a_code4 a_code3 a_code2 a_code1 a_code0 a_ready]
+    remxo_logic_out

.model remxo_logic_out dac_bridge
+ out_low    = 0
+ out_high   = {vdd}
+ out_undef  = {0.5*vdd}
+ input_load = 1f
+ t_rise     = 100p
+ t_fall     = 100p

.ends remxo_logic_bridge

* ---------------------------------------------------------------
* Buffered outputs
* ---------------------------------------------------------------
* Each output leaves through a kit buffer on VDD, so the ladder switches
* see real edges and a real source impedance.
.subckt remxo_logic CLK RST_N EN LOAD CMP
+ CODE_IN9 CODE_IN8 CODE_IN7 CODE_IN6 CODE_IN5 CODE_IN4 CODE_IN3 CODE_IN2 CODE_IN1 CODE_IN0
+ CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 READY VDD VSS
XBRIDGE CLK RST_N EN LOAD CMP
+ CODE_IN9 CODE_IN8 CODE_IN7 CODE_IN6 CODE_IN5 CODE_IN4 CODE_IN3 CODE_IN2 CODE_IN1 CODE_IN0
+ a_code9 a_code8 a_code7 a_code6 a_code5 a_code4 a_code3 a_code2 a_code1 a_code0 a_ready
+ remxo_logic_bridge
XB9  CODE9 a_code9 VDD VSS sg13g2_buf_1
XB8  CODE8 a_code8 VDD VSS sg13g2_buf_1
XB7  CODE7 a_code7 VDD VSS sg13g2_buf_1
XB6  CODE6 a_code6 VDD VSS sg13g2_buf_1
XB5  CODE5 a_code5 VDD VSS sg13g2_buf_1
XB4  CODE4 a_code4 VDD VSS sg13g2_buf_1
XB3  CODE3 a_code3 VDD VSS sg13g2_buf_1
XB2  CODE2 a_code2 VDD VSS sg13g2_buf_1
XB1  CODE1 a_code1 VDD VSS sg13g2_buf_1
XB0  CODE0 a_code0 VDD VSS sg13g2_buf_1
XBR  READY a_ready VDD VSS sg13g2_buf_1

.ends remxo_logic
