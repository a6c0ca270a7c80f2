squarer duty cycle, self-bias start-up, phase margin and supply current
* ---------------------------------------------------------------
* squarer.sp  squarer bench into one sg13g2_buf_1
* ---------------------------------------------------------------

.param vin_dc  = 0.45
.param vin_pk  = 0.32
.param f_xtal  = 16meg
.param t_ramp  = 10u
.param t_sine  = 15u

* ---------------------------------------------------------------
* Squarer under test
* ---------------------------------------------------------------
* XI is quiet until t_sine, then swings 320 mV peak through the
* crystal node's own impedance (about 1 kOhm at 16 MHz).
VDD   vdd   0 PWL(0 0 {t_ramp} {vdd})
VDDB  vddb  0 PWL(0 0 {t_ramp} {vdd})
VIN   xs    0 SIN({vin_dc} {vin_pk} {f_xtal} {t_sine})
RS    xs    xi 1k
XDUT  xi    out vdd vdd 0 remxo_squarer
XB    y     out vddb 0 sg13g2_buf_1
CY    y     0  10f

* ---------------------------------------------------------------
* Self-bias loop return ratio
* ---------------------------------------------------------------
* Y also carries R_F and node A, so the loop is broken at Y-F by a
* 0 V source that keeps every load in place. One copy takes a series
* voltage there and one a shunt current, and Middlebrook's double
* injection combines the two.
VDDL  vddl  0 {vdd}
VINL  xil   0 {vin_dc}
XLV   xil   outv yv fv vddl vddl 0 remxo_squarer_loop
XBV   ybv   outv vddl 0 sg13g2_buf_1
VTV   fv    yv   DC 0 AC 1
XLI   xil   outi yi fi vddl vddl 0 remxo_squarer_loop
XBI   ybi   outi vddl 0 sg13g2_buf_1
VTI   fi    yi   DC 0 AC 0
ITI   0     yi   DC 0 AC 1

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* loop gain and phase margin
ac dec 40 1k 10g
let tv   = -v(yv)/v(fv)
let ti   = (1 + i(VTI))/(-i(VTI))
let lg   = (tv*ti - 1)/(tv + ti + 2)
let lgm  = abs(lg)
let lgp  = 180/pi*cph(lg)
meas ac f_unity when lgm=1 fall=1
meas ac ph_unity find lgp at=f_unity
let pm = 180 + ph_unity
let lg0 = lgm[0]
echo "loop_dc_gain = $&lg0"
let fu_mhz = f_unity/1e6
echo "f_unity_mhz = $&fu_mhz"
echo "pm_deg = $&pm"

* start-up, then squaring
save v(xdut.x1.a) v(xi) v(out) v(y) i(VDD)
tran 0.1n 17u 0 1n
meas tran a_final avg v(xdut.x1.a) from=13u to=14.5u
let dev = abs(v(xdut.x1.a) - a_final)
meas tran t_settle when dev=0.01 fall=last from=0 to=14.5u
let t_start = t_settle*1e6
echo "t_start_us = $&t_start"
let a_mv = a_final*1000
echo "a_bias_mv = $&a_mv"

let iq = -i(VDD)
meas tran idd_avg avg iq from=15.5u to=17u
let idd = idd_avg*1e6
echo "idd_ua = $&idd"
meas tran xi_max max v(xi) from=15.5u to=17u
meas tran xi_min min v(xi) from=15.5u to=17u
let xi_pk = (xi_max - xi_min)/2*1000
echo "xi_pk_mv = $&xi_pk"
meas tran a_max max v(xdut.x1.a) from=15.5u to=17u
meas tran a_min min v(xdut.x1.a) from=15.5u to=17u
let a_pk = (a_max - a_min)/2*1000
echo "a_pk_mv = $&a_pk"

* duty window on a uniform grid, because breakpoints repeat time points
linearize v(y) v(out)
let first = 15.4u/0.1n
let last  = length(time) - 1
let t_window   = time[first,last]
let y_window   = v(y)[first,last]
let out_window = v(out)[first,last]
setscale t_window
wrdata squarer_out.txt y_window out_window
.endc
.end
