logic smoke test of remxo_ctrl through d_cosim
* ---------------------------------------------------------------
* logic_smoke.sp  kick and first trial of remxo_ctrl
* ---------------------------------------------------------------

.model remxo_ctrl_model d_cosim simulation="ivlng" delay=200p
+ sim_args=["$ROOT/build/rtl/remxo_ctrl_bench.vvp"]

.include benches/remxo_logic.inc

* ---------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------
VDD   vdd    0 {vdd}
VCLK  clk_s  0 PULSE(0 {vdd} 0.25u 1n 1n 499n 1u)
XBC   clk    clk_s vdd 0 sg13g2_buf_1
VRST  rst_s  0 PWL(0 0 2u 0 2.001u {vdd})
RRST  rst_s  rst_n 1k
VCMP  cmp_s  0 PWL(0 0 10u 0 10.001u {vdd})
RCMP  cmp_s  cmp 1k
VEN   en     0 {vdd}
VLOAD load   0 0
VCIN  cin    0 0

* ---------------------------------------------------------------
* Logic under test
* ---------------------------------------------------------------
XLOGIC clk rst_n en load cmp
+ cin cin cin cin cin cin cin cin cin cin
+ c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 ready vdd 0 remxo_logic

.control
save v(vdd) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(ready) v(clk) v(cmp)
tran 10n 40u
let half = 0.5*v(vdd)[0]
let upper = 512*(v(c9) gt half) + 256*(v(c8) gt half) + 128*(v(c7) gt half) + 64*(v(c6) gt half) + 32*(v(c5) gt half)
let lower = 16*(v(c4) gt half) + 8*(v(c3) gt half) + 4*(v(c2) gt half) + 2*(v(c1) gt half) + (v(c0) gt half)
let code  = upper + lower

* code while cmp reads below, and first trial after cmp goes high
meas tran kick_code find code at=9.5u
meas tran t_leave when code=1000 fall=1 from=10u
let t_probe = t_leave + 0.3u
meas tran first_trial_code find code at=$&t_probe
meas tran reset_code find code at=1.5u
meas tran ready_rise when v(ready)=half rise=1
meas tran final_code find code at=39.9u
echo "kick_code = $&kick_code"
echo "first_trial_code = $&first_trial_code"
let t_leave_us = t_leave*1e6
echo "kick_exit_us = $&t_leave_us"
echo "reset_code = $&reset_code"
let t_ready_us = ready_rise*1e6
echo "t_ready_us = $&t_ready_us"
echo "final_code = $&final_code"
.endc
.end
