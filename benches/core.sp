* remxo_core servo loop, start-up, and levels with 400 mV at the gate
* ---------------------------------------------------------------
* core.sp  core, mirror and ladder with the crystal
* ---------------------------------------------------------------
.include ip/remxo_core.sp

* ---------------------------------------------------------------
* Run parameters
* ---------------------------------------------------------------
* vstart 0 ramps VDD from zero, 1 holds it. cm = 1e-24 opens the motional
* arm, and drive is the sine current that stands in for it. acref and
* acarm put the AC source at VREF or across the arm. warm = 1 starts a
* transient from the levels xi0 to xd0 (.ic without uic), force = 1 holds
* XO from the bench, and vstep steps VREF at tstep.
.param vstart = 0
.param code   = 1023
.param cm     = 1e-24
.param drive  = 0
.param ramp   = 2u
.param phase  = 0
.param ikick  = 0
.param acref  = 0
.param acarm  = 0
.param vstep  = 0
.param tstep  = 1
.param warm   = 0
.param force  = 0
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
VDD   vdd      0 dc {vstart*vdd} pwl(0 {vstart*vdd} 10u {vdd})
VREFS vref_sup 0 dc {vstart*vdd} pwl(0 {vstart*vdd} 10u {vdd})
IREF  vref_sup iref 10u
RREF  vref_sup iref 10meg
VVREF vref_src 0 dc 0.8 ac {acref} pwl(0 0.8 {tstep} 0.8 {tstep+10n} {0.8+vstep})
RVREF vref_src vref 10k
VEN   en 0 dc {vstart*vdd} pwl(0 {vstart*vdd} 10u {vdd})

* ---------------------------------------------------------------
* Ladder code
* ---------------------------------------------------------------
VC9   c9 0 dc {vstart*vdd*floor(code/512)} pwl(0 {vstart*vdd*floor(code/512)} 10u {vdd*floor(code/512)})
VC8   c8 0 dc {vstart*vdd*(floor(code/256)-2*floor(code/512))} pwl(0 {vstart*vdd*(floor(code/256)-2*floor(code/512))} 10u {vdd*(floor(code/256)-2*floor(code/512))})
VC7   c7 0 dc {vstart*vdd*(floor(code/128)-2*floor(code/256))} pwl(0 {vstart*vdd*(floor(code/128)-2*floor(code/256))} 10u {vdd*(floor(code/128)-2*floor(code/256))})
VC6   c6 0 dc {vstart*vdd*(floor(code/64)-2*floor(code/128))} pwl(0 {vstart*vdd*(floor(code/64)-2*floor(code/128))} 10u {vdd*(floor(code/64)-2*floor(code/128))})
VC5   c5 0 dc {vstart*vdd*(floor(code/32)-2*floor(code/64))} pwl(0 {vstart*vdd*(floor(code/32)-2*floor(code/64))} 10u {vdd*(floor(code/32)-2*floor(code/64))})
VC4   c4 0 dc {vstart*vdd*(floor(code/16)-2*floor(code/32))} pwl(0 {vstart*vdd*(floor(code/16)-2*floor(code/32))} 10u {vdd*(floor(code/16)-2*floor(code/32))})
VC3   c3 0 dc {vstart*vdd*(floor(code/8)-2*floor(code/16))} pwl(0 {vstart*vdd*(floor(code/8)-2*floor(code/16))} 10u {vdd*(floor(code/8)-2*floor(code/16))})
VC2   c2 0 dc {vstart*vdd*(floor(code/4)-2*floor(code/8))} pwl(0 {vstart*vdd*(floor(code/4)-2*floor(code/8))} 10u {vdd*(floor(code/4)-2*floor(code/8))})
VC1   c1 0 dc {vstart*vdd*(floor(code/2)-2*floor(code/4))} pwl(0 {vstart*vdd*(floor(code/2)-2*floor(code/4))} 10u {vdd*(floor(code/2)-2*floor(code/4))})
VC0   c0 0 dc {vstart*vdd*(code-2*floor(code/2))} pwl(0 {vstart*vdd*(code-2*floor(code/2))} 10u {vdd*(code-2*floor(code/2))})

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
BARM  xi xo i = {drive} * min(time / {ramp}, 1) * sin(2 * pi * {fload} * time + {phase})
IAC   xi xo dc 0 ac {acarm}

* ---------------------------------------------------------------
* XO held from the bench for the servo's output range
* ---------------------------------------------------------------
.if (force == 1)
VXO   xo 0 0.55
.endif

* ---------------------------------------------------------------
* Warm start
* ---------------------------------------------------------------
.if (warm == 1)
.ic v(xi)={xi0} v(xo)={xo0} v(xcore.vb)={vb0} v(xcore.na)={na0} v(xcore.cz)={cz0} v(xcore.xd)={xd0}
.endif

* ---------------------------------------------------------------
* Saturation voltage of the core
* ---------------------------------------------------------------
* A drawn remxo_core_fet is simulated from its extracted netlist, whose
* devices are renumbered, so its vdss cannot be probed. XREP is the same
* device as remxo_core_fet (keep the two lines alike), driven at the
* core's gate and drain voltages, and its vdss stands for the core's.
EREPG xi_rep 0 xi 0 1
EREPD xo_rep 0 xo 0 1
XREP  xo_rep xi_rep 0 0 sg13_lv_nmos w=26u l=0.13u ng=16 as=5.43p ad=4.94p ps=35.93u pd=32.08u ; as remxo_core_fet

* ---------------------------------------------------------------
* DC levels of XI and XO
* ---------------------------------------------------------------
* Three buffered RC sections at 1.6 MHz take the 16 MHz swing down by
* 4000 and delay the level by 0.3 us; they load nothing in the circuit.
* A mean over windows of simulator points would carry up to 2 ns of
* error at each end, which is 1 mV on XO.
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

* ---------------------------------------------------------------
* Power into the sine current, filtered alike
* ---------------------------------------------------------------
BPW0  pw_f0 0 v = (v(xi) - v(xo)) * {drive} * min(time / {ramp}, 1) * sin(2 * pi * {fload} * time + {phase})
RPW1  pw_f0 pw_f1 1k
CPW1  pw_f1 0 100p
EPW1  pw_b1 0 pw_f1 0 1
RPW2  pw_b1 pw_f2 1k
CPW2  pw_f2 0 100p
EPW2  pw_b2 0 pw_f2 0 1
RPW3  pw_b2 pw_dc 1k
CPW3  pw_dc 0 100p

.control
set num_threads=1
set failed = 0

* ---------------------------------------------------------------
* Start-up from a supply ramp, code 1023, motional arm open
* ---------------------------------------------------------------
* A bias that has settled stays within 10 mV of its end value from
* t_start on.
alterparam vstart = 0
reset
destroy all
delete all
save xi xo i(vdd)
tran 20n 150u 0 100n
let xi_end = v(xi)[length(v(xi))-1]
let xo_end = v(xo)[length(v(xo))-1]
let off = abs(v(xi) - xi_end) + abs(v(xo) - xo_end)
let t_settle = -1
let idd = 1
meas tran t_settle when off=0.01 cross=last
meas tran idd avg i(vdd) from=140u to=150u
if t_settle < 0 | idd > 0
  echo "note: start-up measure failed"
  set failed = 1
else
  let t_start = t_settle*1e6
  let idd_ua = -idd*1e6
  echo "t_start_us = $&t_start"
  echo "idd_ua = $&idd_ua"
end

* ---------------------------------------------------------------
* Servo loop gain at code 0 and code 1023, motional arm open
* ---------------------------------------------------------------
* VREF carries the AC drive. The OTA answers only to VR - XD, so the loop
* gain is the fed-back XD over that error, as with a series injection.
alterparam vstart = 1
alterparam acref = 1
set pm_low = 1000
set fc_low = 1e12
foreach c 0 1023
  alterparam code = $c
  reset
  destroy all
  delete all
  save xcore.xd xcore.vr
  ac dec 40 1k 100meg
  let loop = v(xcore.xd)/(v(xcore.vr) - v(xcore.xd))
  let loop_mag = abs(loop)
  let loop_ph = 180/pi*cph(loop)
  let f_cross = -1
  let ph_cross = 1000
  meas ac f_cross when loop_mag=1 fall=1
  meas ac ph_cross find loop_ph at=f_cross
  if f_cross < 0 | ph_cross > 999
    echo "note: code $c: no servo crossover found"
    set failed = 1
  else
    let pm = 180 + ph_cross
    let fk = f_cross/1e3
    echo "note: code $c: servo phase margin $&pm deg at $&fk kHz"
    if pm < $pm_low
      set pm_low = "$&pm"
    end
    if fk < $fc_low
      set fc_low = "$&fk"
    end
  end
end
if $failed = 0
  echo "pm_deg = $pm_low"
  echo "f_cross_khz = $fc_low"
end
alterparam acref = 0

* ---------------------------------------------------------------
* Lowest VB with gain, XO held from the bench
* ---------------------------------------------------------------
* Below this VB the servo's DC gain from XO to VB is under 10, so each
* further 10 mV of gate DC would cost XO more than 1 mV.
alterparam force = 1
reset
destroy all
delete all
save xcore.vb
dc vxo 0.45 0.65 0.5m
let vb_gain = deriv(v(xcore.vb))
let vb_floor = -1
meas dc vb_floor find v(xcore.vb) when vb_gain=10 rise=1
if vb_floor < 0
  echo "note: the servo's DC gain never reaches 10"
  set failed = 1
else
  let vb_floor_mv = vb_floor*1000
  echo "vb_floor_mv = $&vb_floor_mv"
end
set vb_floor_v = "$&vb_floor"
alterparam force = 0

* ---------------------------------------------------------------
* 400 mV at the gate, settled
* ---------------------------------------------------------------
* A sine current in place of the motional arm fixes the gate amplitude
* at any code. Its amplitude is 0.4 V over the gate impedance that a
* one-point AC run gives at the code, which predicts the transient
* amplitude within 2 %.
*
* Runs, each ending at the positive peak of the drive:
*   1  code 128, from the operating point with a 2 us ramp, 256.25
*      periods. Every corner's searched code lies above 128 (the least
*      is about 166, at ff_hot), so this gate DC is lower than at any
*      balance at 400 mV and bounds the servo floor and the XI trough.
*   2  code 1023, warm from run 1, 64 periods. It only gives a second,
*      rough, large-signal negative resistance, and no figure.
*   3  the code where that resistance equals ESR, interpolated in code
*      from runs 1 and 2 (an estimate of the searched code at a 400 mV
*      threshold), started as run 1.
*   4  the code where it equals 1.2 ESR, which the search would reach at
*      the largest amplitude allowed (480 mV); the drain margin, worst at
*      the highest code, is read here. Warm from run 3, 128 periods.
* A warm run starts from the end levels of another (.ic without uic),
* with the drive at its peak. Run 3 is not started warm from run 1,
* because the servo's lag network recovers from a large code step with a
* time constant near 5 us. Figures come from the last 32 periods of runs
* 1, 3 and 4. The bias has settled when XO's and XI's DC levels over the
* last 16 periods differ from the 16 before by the printed drift.
set xo_err_max = 0
set drift_max = 0
set vds_min = 1e6
set xi_min_v = 1e6
set xi_max_v = -1e6
set xo_min_v = 1e6
set xo_max_v = -1e6
foreach run 1 2 3 4
  if $run = 1
    set code_run = 128
    set periods = 256.25
  end
  if $run = 2
    set code_run = 1023
    set periods = 64
    set from = 1
  end
  if $run = 3
    set code_run = $code_bal
    set periods = 256.25
  end
  if $run = 4
    set code_run = $code_high
    set periods = 128
    set from = 3
  end

  * drive for 400 mV at this code
  alterparam code = $code_run
  alterparam warm = 0
  alterparam drive = 0
  alterparam acarm = 1
  reset
  destroy all
  delete all
  save xi
  ac lin 1 16.0006e6 16.0006e6
  let z_gate = abs(v(xi))
  let i_drive = 0.4/z_gate
  set drive_$run = "$&i_drive"
  set i_drive_v = "$&i_drive"
  alterparam acarm = 0
  alterparam drive = $&i_drive

  * start: cold with a ramp, or warm at the drive's peak
  if $run = 1 | $run = 3
    alterparam ramp = 2e-6
    alterparam phase = 0
  else
    alterparam ramp = 1e-12
    alterparam phase = 1.5707963
    alterparam warm = 1
    if $from = 1
      alterparam xi0 = $xi_end_1
      alterparam xo0 = $xo_end_1
      alterparam vb0 = $vb_end_1
      alterparam na0 = $na_end_1
      alterparam cz0 = $cz_end_1
      alterparam xd0 = $xd_end_1
    end
    if $from = 3
      alterparam xi0 = $xi_end_3
      alterparam xo0 = $xo_end_3
      alterparam vb0 = $vb_end_3
      alterparam na0 = $na_end_3
      alterparam cz0 = $cz_end_3
      alterparam xd0 = $xd_end_3
    end
  end
  reset
  option method=trap
  destroy all
  delete all
  save xi xo xi_dc xo_dc pw_dc xcore.vb xcore.na xcore.cz xcore.xd @n.xrep.nsg13_lv_nmos[vdss]
  let t_stop = $periods/16.0006e6
  set t_stop_v = "$&t_stop"
  tran 2n $t_stop_v 0 2n

  let t_end = $periods/16.0006e6
  let t_mid = t_end - 16/16.0006e6
  let t_begin = t_end - 32/16.0006e6
  let headroom = v(xo) - @n.xrep.nsg13_lv_nmos[vdss]
  let xi_a = -1e3
  let xi_b = -1e3
  let xo_a = -1e3
  let xo_b = -1e3
  let xi_hi = -1e3
  let xi_lo = 1e3
  let xo_hi = -1e3
  let xo_lo = 1e3
  let margin = 1e3
  let power = -1e3
  meas tran xi_a avg v(xi_dc) from=$&t_begin to=$&t_mid
  meas tran xi_b avg v(xi_dc) from=$&t_mid to=$&t_end
  meas tran xo_a avg v(xo_dc) from=$&t_begin to=$&t_mid
  meas tran xo_b avg v(xo_dc) from=$&t_mid to=$&t_end
  meas tran xi_hi max v(xi) from=$&t_begin to=$&t_end
  meas tran xi_lo min v(xi) from=$&t_begin to=$&t_end
  meas tran xo_hi max v(xo) from=$&t_begin to=$&t_end
  meas tran xo_lo min v(xo) from=$&t_begin to=$&t_end
  meas tran margin min headroom from=$&t_begin to=$&t_end
  meas tran power avg v(pw_dc) from=$&t_mid to=$&t_end
  if xi_a < -999 | xi_b < -999 | xo_a < -999 | xo_b < -999 | xi_hi < -999 | xi_lo > 999 | xo_hi < -999 | xo_lo > 999 | margin > 999 | power < -999
    echo "note: run $run: a window measure failed"
    set failed = 1
  else
    let gate_pk = (xi_hi - xi_lo)/2*1000
    let xi_dc = (xi_a + xi_b)/2
    let xo_dc = (xo_a + xo_b)/2
    let drift = 1000*max(abs(xo_b - xo_a), abs(xi_b - xi_a))
    let xo_err = abs(xo_dc - 0.55)*1000
    let rneg = power/($i_drive_v*$i_drive_v/2)
    let xi_dc_mv = xi_dc*1000
    let xo_dc_mv = xo_dc*1000
    let margin_mv = margin*1000
    echo "note: run $run, code $code_run: gate $&gate_pk mV peak, gate DC $&xi_dc_mv mV, XO DC $&xo_dc_mv mV, drift $&drift mV, drain margin $&margin_mv mV, large-signal rneg $&rneg ohm"
    set rneg_$run = "$&rneg"
    set xi_dc_$run = "$&xi_dc"
    if $run <> 2
      echo "gate_pk_mv = $&gate_pk"
      if xo_err > $xo_err_max
        set xo_err_max = "$&xo_err"
      end
      if drift > $drift_max
        set drift_max = "$&drift"
      end
      if margin_mv < $vds_min
        set vds_min = "$&margin_mv"
      end
      if xi_lo < $xi_min_v
        set xi_min_v = "$&xi_lo"
      end
      if xi_hi > $xi_max_v
        set xi_max_v = "$&xi_hi"
      end
      if xo_lo < $xo_min_v
        set xo_min_v = "$&xo_lo"
      end
      if xo_hi > $xo_max_v
        set xo_max_v = "$&xo_hi"
      end
    end
  end

  * end levels for the warm starts
  let last = length(time) - 1
  let xi_last = v(xi)[last]
  let xo_last = v(xo)[last]
  let vb_last = v(xcore.vb)[last]
  let na_last = v(xcore.na)[last]
  let cz_last = v(xcore.cz)[last]
  let xd_last = v(xcore.xd)[last]
  set xi_end_$run = "$&xi_last"
  set xo_end_$run = "$&xo_last"
  set vb_end_$run = "$&vb_last"
  set na_end_$run = "$&na_last"
  set cz_end_$run = "$&cz_last"
  set xd_end_$run = "$&xd_last"

  * codes for runs 3 and 4, linear in code between runs 1 and 2
  if $run = 2
    if $failed = 0
      let slope = ($rneg_2 - $rneg_1)/(1023 - 128)
      let code_a = floor(128 + (80 - $rneg_1)/slope + 0.5)
      let code_b = floor(128 + (96 - $rneg_1)/slope + 0.5)
      let code_a = max(min(code_a, 1023), 128)
      let code_b = max(min(code_b, 1023), code_a)
    else
      let code_a = 128
      let code_b = 128
    end
    set code_bal = "$&code_a"
    set code_high = "$&code_b"
  end
end
alterparam drive = 0
alterparam warm = 0

if $failed = 0
  let xi_min_mv = $xi_min_v*1000
  let xi_max_mv = $xi_max_v*1000
  let xo_min_mv = $xo_min_v*1000
  let xo_max_mv = $xo_max_v*1000
  let gate_floor_mv = ($xi_dc_1 - $vb_floor_v)*1000
  echo "balance_code = $code_bal"
  echo "xo_err_mv = $xo_err_max"
  echo "settle_drift_mv = $drift_max"
  echo "vds_margin_mv = $vds_min"
  echo "xi_min_mv = $&xi_min_mv"
  echo "xi_max_mv = $&xi_max_mv"
  echo "xo_min_mv = $&xo_min_mv"
  echo "xo_max_mv = $&xo_max_mv"
  echo "gate_floor_mv = $&gate_floor_mv"
end

* ---------------------------------------------------------------
* Servo reference step with the crystal running near balance
* ---------------------------------------------------------------
* The crystal starts from the end levels of run 3, at its code, with its
* motional current at the drive's peak. Its bias first settles for 5 us
* (the drift before the step is printed), then VREF steps up 10 mV, which
* moves XO's level by 6.9 mV. The overshoot is the peak of XO's DC level
* after the step beyond its mean over the last 2 us, over the step. The
* longest runs are runs 1 and 3, 16 us at 2 ns, about 8200 steps each.
if $failed = 0
  alterparam code = $code_bal
  alterparam warm = 1
  alterparam xi0 = $xi_end_3
  alterparam xo0 = $xo_end_3
  alterparam vb0 = $vb_end_3
  alterparam na0 = $na_end_3
  alterparam cz0 = $cz_end_3
  alterparam xd0 = $xd_end_3
  alterparam ikick = $drive_3
  alterparam cm = 1e-14
  alterparam vstep = 0.01
  alterparam tstep = 5e-6
  reset
  option method=trap
  destroy all
  delete all
  save xi xo_dc
  tran 2n 12u 0 2n
  let xo_3 = -1
  let xo_before = -1
  let xo_after = -1
  let xo_peak = -1
  let gate_a = -1
  let gate_b = -1
  meas tran xo_3 avg v(xo_dc) from=2.5u to=3u
  meas tran xo_before avg v(xo_dc) from=4.5u to=5u
  meas tran xo_peak max v(xo_dc) from=5u to=12u
  meas tran xo_after avg v(xo_dc) from=10u to=12u
  meas tran gate_a pp v(xi) from=1u to=2u
  meas tran gate_b pp v(xi) from=11u to=12u
  if xo_3 < 0 | xo_before < 0 | xo_after < 0 | xo_peak < 0 | gate_a < 0 | gate_b < 0
    echo "note: a measure of the crystal run failed"
    set failed = 1
  else
    let step_mv = (xo_after - xo_before)*1000
    let pre_drift = (xo_before - xo_3)*1000
    let overshoot = max(xo_peak - xo_after, 0)/(xo_after - xo_before)*100
    let before_mv = xo_before*1000
    let gate_a_mv = gate_a*500
    let gate_b_mv = gate_b*500
    echo "note: crystal at code $code_bal: gate $&gate_a_mv mV peak at 1 us, $&gate_b_mv mV at 11 us; XO level $&before_mv mV before the step, drifting $&pre_drift mV over the 2 us before it"
    echo "note: XO moved $&step_mv mV for 6.9 mV"
    if step_mv < 3.4 | step_mv > 10.3
      echo "note: the step response is not the servo's"
    else
      echo "step_overshoot_pct = $&overshoot"
    end
  end
end
.endc
.end
