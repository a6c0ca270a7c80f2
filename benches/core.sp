* remxo_core servo margin, start-up, headroom at the gate peak and current
* ---------------------------------------------------------------
* core.sp  core, mirror and ladder with the crystal
* ---------------------------------------------------------------
.include ip/remxo_core.sp

* ---------------------------------------------------------------
* Run parameters
* ---------------------------------------------------------------
* vstart 0 ramps VDD from zero, 1 holds it. cm = 1e-24 opens the motional
* arm. IKICK circulates ikick through LM at the operating point and is
* released in 1 ns, so the crystal starts near 400 mV at the gate.
.param vstart = 0
.param ikick  = 0
.param cm     = 10f
.param code   = 1023

* ---------------------------------------------------------------
* Supplies, reference and enable
* ---------------------------------------------------------------
VDD   vdd      0 pwl(0 {vstart*vdd} 10u {vdd})
VREFS vref_sup 0 pwl(0 {vstart*vdd} 10u {vdd})
IREF  vref_sup iref 10u
RREF  vref_sup iref 10meg
VVREF vref_src 0 0.8 ac 1
RVREF vref_src vref 10k
VEN   en 0 pwl(0 {vstart*vdd} 10u {vdd})

* ---------------------------------------------------------------
* Ladder code
* ---------------------------------------------------------------
VC9   c9 0 pwl(0 {vstart*vdd*floor(code/512)} 10u {vdd*floor(code/512)})
VC8   c8 0 pwl(0 {vstart*vdd*(floor(code/256)-2*floor(code/512))} 10u {vdd*(floor(code/256)-2*floor(code/512))})
VC7   c7 0 pwl(0 {vstart*vdd*(floor(code/128)-2*floor(code/256))} 10u {vdd*(floor(code/128)-2*floor(code/256))})
VC6   c6 0 pwl(0 {vstart*vdd*(floor(code/64)-2*floor(code/128))} 10u {vdd*(floor(code/64)-2*floor(code/128))})
VC5   c5 0 pwl(0 {vstart*vdd*(floor(code/32)-2*floor(code/64))} 10u {vdd*(floor(code/32)-2*floor(code/64))})
VC4   c4 0 pwl(0 {vstart*vdd*(floor(code/16)-2*floor(code/32))} 10u {vdd*(floor(code/16)-2*floor(code/32))})
VC3   c3 0 pwl(0 {vstart*vdd*(floor(code/8)-2*floor(code/16))} 10u {vdd*(floor(code/8)-2*floor(code/16))})
VC2   c2 0 pwl(0 {vstart*vdd*(floor(code/4)-2*floor(code/8))} 10u {vdd*(floor(code/4)-2*floor(code/8))})
VC1   c1 0 pwl(0 {vstart*vdd*(floor(code/2)-2*floor(code/4))} 10u {vdd*(floor(code/2)-2*floor(code/4))})
VC0   c0 0 pwl(0 {vstart*vdd*(code-2*floor(code/2))} 10u {vdd*(code-2*floor(code/2))})

* ---------------------------------------------------------------
* Blocks
* ---------------------------------------------------------------
XCORE xi xo vref ibs vdd 0 remxo_core
XMIR  iref en psum in_lad ipk ibs xo vdd 0 remxo_mirror
XLAD  c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 psum in_lad vdd 0 remxo_ladder
VIPK  ipk 0 0.3

* ---------------------------------------------------------------
* Crystal
* ---------------------------------------------------------------
C0    xo xi 3p
RM    xo m2 80
LM    m2 m3 9.9m
CM    m3 xi {cm}
IKICK m3 m2 pwl(0 {ikick} 1n 0)

.control
set num_threads=1

* Start-up from a supply ramp
alterparam vstart = 0
reset
tran 20n 150u 0 100n
let xi_end = v(xi)[length(v(xi))-1]
let xo_end = v(xo)[length(v(xo))-1]
let off = abs(v(xi) - xi_end) + abs(v(xo) - xo_end)
meas tran t_settle when off=0.01 cross=last
let t_start = t_settle*1e6
echo "t_start_us = $&t_start"
meas tran idd avg i(vdd) from=140u to=150u
let idd_ua = -idd*1e6
echo "idd_ua = $&idd_ua"
let xi_mv = xi_end*1000
let xo_mv = xo_end*1000
echo "xi_dc_mv = $&xi_mv"
echo "xo_dc_mv = $&xo_mv"

* Servo loop gain at the OTA input, motional arm open
* VREF carries the AC drive. The OTA answers only to VR - XD, so the loop
* gain is the fed-back XD over that error, as with a series injection.
alterparam vstart = 1
alterparam cm = 1e-24
reset
ac dec 40 1k 100meg
let loop = v(xcore.xd)/(v(xcore.vr) - v(xcore.xd))
let loop_mag = abs(loop)
let loop_ph = 180/pi*cph(loop)
meas ac f_cross when loop_mag=1 fall=1
meas ac ph_cross find loop_ph at=f_cross
meas ac dc_gain find loop_mag at=1k
let pm_deg = 180 + ph_cross
echo "pm_deg = $&pm_deg"
let f_khz = f_cross/1e3
echo "f_cross_khz = $&f_khz"

* Crystal started near 400 mV at the gate, code 512
* Trapezoidal integration is used here because gear damps the crystal.
alterparam cm = 10f
alterparam code = 512
alterparam ikick = 0.82m
reset
option method=trap
save xi xo @n.xcore.xfet.xm1.nsg13_lv_nmos[vdss]
tran 2n 16u 0 2n
meas tran xi_max max v(xi) from=15u to=16u
meas tran xi_min min v(xi) from=15u to=16u
meas tran t_peak max_at v(xi) from=15u to=16u
meas tran xo_peak find v(xo) at=t_peak
meas tran vdsat find @n.xcore.xfet.xm1.nsg13_lv_nmos[vdss] at=t_peak
meas tran xo_avg avg v(xo) from=15u to=16u
let gate_pk = (xi_max - xi_min)/2*1000
let xo_min = xo_peak*1000
let vds_margin = (xo_peak - vdsat)*1000
let xo_avg_mv = xo_avg*1000
echo "gate_pk_mv = $&gate_pk"
echo "xo_min_mv = $&xo_min"
echo "vds_margin_mv = $&vds_margin"
echo "xo_avg_mv = $&xo_avg_mv"
.endc
.end
