* remxo_core envelope and bias over 500 us with the crystal at a fixed code
* ---------------------------------------------------------------
* hunting.sp  envelope hunting of core, servo and crystal
* ---------------------------------------------------------------
.include ip/remxo_core.sp

* ---------------------------------------------------------------
* Run parameters
* ---------------------------------------------------------------
* The code is given from outside (--at code=N), because the run is made
* at the searched code of each corner. cm = 1e-24 opens the motional arm,
* and drive is the sine current that stands in for it while the bias
* settles. warm = 1 starts a transient from the levels xi0 to xd0.
.param cm     = 1e-24
.param drive  = 0
.param ikick  = 0
.param acarm  = 0
.param warm   = 0
.param xi0    = 0
.param xo0    = 0
.param vb0    = 0
.param na0    = 0
.param cz0    = 0
.param xd0    = 0
.param fload  = 16.0006e6

* ---------------------------------------------------------------
* Supplies, reference and enable
* ---------------------------------------------------------------
VDD   vdd      0 dc {vdd}
IREF  vdd      iref 10u
RREF  vdd      iref 10meg
VVREF vref_src 0 dc 0.8
RVREF vref_src vref 10k
VEN   en_src   0 dc {vdd}
REN   en_src   en 1k

* ---------------------------------------------------------------
* Ladder code
* ---------------------------------------------------------------
VC9   c9 0 dc {vdd*floor(code/512)}
VC8   c8 0 dc {vdd*(floor(code/256)-2*floor(code/512))}
VC7   c7 0 dc {vdd*(floor(code/128)-2*floor(code/256))}
VC6   c6 0 dc {vdd*(floor(code/64)-2*floor(code/128))}
VC5   c5 0 dc {vdd*(floor(code/32)-2*floor(code/64))}
VC4   c4 0 dc {vdd*(floor(code/16)-2*floor(code/32))}
VC3   c3 0 dc {vdd*(floor(code/8)-2*floor(code/16))}
VC2   c2 0 dc {vdd*(floor(code/4)-2*floor(code/8))}
VC1   c1 0 dc {vdd*(floor(code/2)-2*floor(code/4))}
VC0   c0 0 dc {vdd*(code-2*floor(code/2))}

* ---------------------------------------------------------------
* Blocks
* ---------------------------------------------------------------
XCORE xi xo vref ibs vdd 0 remxo_core
XMIR  iref en psum in_lad ipk ibs xo vdd 0 remxo_mirror
XLAD  c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 psum in_lad vdd 0 remxo_ladder
VIPK  ipk 0 0.3

* ---------------------------------------------------------------
* Crystal, and the sine current that replaces its motional arm
* ---------------------------------------------------------------
C0    xo xi 3p
RM    xi m1 80
LM    m1 m2 9.9m
CM    m2 xo {cm}
IKICK m2 m1 pwl(0 {ikick} 1n 0)
BARM  xi xo i = {drive} * min(time / 2u, 1) * sin(2 * pi * {fload} * time)
IAC   xi xo dc 0 ac {acarm}

* ---------------------------------------------------------------
* Warm start
* ---------------------------------------------------------------
.if (warm == 1)
.ic v(xi)={xi0} v(xo)={xo0} v(xcore.vb)={vb0} v(xcore.na)={na0} v(xcore.cz)={cz0} v(xcore.xd)={xd0}
.endif

* ---------------------------------------------------------------
* DC levels of XI and XO
* ---------------------------------------------------------------
* Three buffered RC sections at 1.6 MHz take the 16 MHz swing down by
* 4000; they load nothing in the circuit.
EXO0  xo_f0 0 xo 0 1
RXO1  xo_f0 xo_f1 1k
CXO1  xo_f1 0 100p
EXO1  xo_b1 0 xo_f1 0 1
RXO2  xo_b1 xo_f2 1k
CXO2  xo_f2 0 100p
EXO2  xo_b2 0 xo_f2 0 1
RXO3  xo_b2 xo_dc 1k
CXO3  xo_dc 0 100p
EXI0  xi_f0 0 xi 0 1
RXI1  xi_f0 xi_f1 1k
CXI1  xi_f1 0 100p
EXI1  xi_b1 0 xi_f1 0 1
RXI2  xi_b1 xi_f2 1k
CXI2  xi_f2 0 100p
EXI2  xi_b2 0 xi_f2 0 1
RXI3  xi_b2 xi_dc 1k
CXI3  xi_dc 0 100p

.control
set num_threads=1
set failed = 0

* ---------------------------------------------------------------
* Bias settled with a sine current for 400 mV at the gate
* ---------------------------------------------------------------
* The drive is 0.4 V over the gate impedance from a one-point AC run.
* The run stops after 256.25 periods, at the positive peak of the drive,
* and its end levels start the crystal run.
alterparam acarm = 1
reset
destroy all
delete all
save xi
ac lin 1 16.0006e6 16.0006e6
let z_gate = abs(v(xi))
let i_drive = 0.4/z_gate
set drive_v = "$&i_drive"
alterparam acarm = 0
alterparam drive = $&i_drive
reset
option method=trap
destroy all
delete all
save xi xo xcore.vb xcore.na xcore.cz xcore.xd
tran 2n 16.0156e-6 0 2n
let last = length(time) - 1
let xi_last = v(xi)[last]
let xo_last = v(xo)[last]
let vb_last = v(xcore.vb)[last]
let na_last = v(xcore.na)[last]
let cz_last = v(xcore.cz)[last]
let xd_last = v(xcore.xd)[last]

* ---------------------------------------------------------------
* Crystal, 500 us
* ---------------------------------------------------------------
* The crystal starts from those levels with its motional current at the
* drive's peak, and runs 500 us at 1 ns, about 500,000 steps, which took
* 25 minutes at ss_cold and at ff_hot. The gate amplitude is half the
* peak-to-peak swing of XI in each microsecond. The ripple is the
* peak-to-peak of those amplitudes from 200 to 500 us over their mean,
* and the residual ripple is the same after the straight line that fits
* them is taken away, so a slow growth or decay at a code just off
* balance does not count as hunting.
alterparam drive = 0
alterparam warm = 1
alterparam xi0 = $&xi_last
alterparam xo0 = $&xo_last
alterparam vb0 = $&vb_last
alterparam na0 = $&na_last
alterparam cz0 = $&cz_last
alterparam xd0 = $&xd_last
alterparam ikick = $drive_v
alterparam cm = 1e-14
reset
option method=trap
destroy all
delete all
save xi xi_dc xo_dc
tran 1n 500u 0 1n

let n_window = 300
let amp = vector(n_window)
let t_window = vector(n_window)
let k = 0
while k < n_window
  let ta = 200e-6 + k*1e-6
  let tb = ta + 1e-6
  let swing = -1
  meas tran swing pp v(xi) from=$&ta to=$&tb
  if swing < 0
    set failed = 1
  end
  let amp[k] = swing/2
  let t_window[k] = ta
  let k = k + 1
end
let xi_level = -1
let xo_level = -1
meas tran xi_level avg v(xi_dc) from=490u to=500u
meas tran xo_level avg v(xo_dc) from=490u to=500u
if xi_level < -0.5 | xo_level < 0
  set failed = 1
end

if $failed = 0
  let amp_mean = mean(amp)
  let t_mean = mean(t_window)
  let slope = mean((t_window - t_mean)*(amp - amp_mean))/mean((t_window - t_mean)*(t_window - t_mean))
  let residual = amp - amp_mean - slope*(t_window - t_mean)
  let ripple_pct = (vecmax(amp) - vecmin(amp))/amp_mean*100
  let residual_pct = (vecmax(residual) - vecmin(residual))/amp_mean*100
  let trend_pct = slope*300e-6/amp_mean*100
  let amp_mv = amp_mean*1000
  let amp_first_mv = amp[0]*1000
  let amp_last_mv = amp[n_window - 1]*1000
  let gate_dc_mv = xi_level*1000
  let xo_dc_mv = xo_level*1000
  echo "note: gate amplitude $&amp_first_mv mV at 200 us, $&amp_last_mv mV at 500 us"
  echo "amp_mv = $&amp_mv"
  echo "ripple_pct = $&ripple_pct"
  echo "residual_ripple_pct = $&residual_pct"
  echo "trend_pct = $&trend_pct"
  echo "gate_dc_mv = $&gate_dc_mv"
  echo "xo_dc_mv = $&xo_dc_mv"
else
  echo "note: a measure of the crystal run failed"
end
.endc
.end
