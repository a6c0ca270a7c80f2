* remxo_top comparator reads below and above the threshold amplitude
* ---------------------------------------------------------------
* macro.sp  whole macro, comparator reads at two gate amplitudes
* ---------------------------------------------------------------
.include ip/remxo_core.sp
.include ip/remxo_top.sp

* ---------------------------------------------------------------
* Bench parameters
* ---------------------------------------------------------------
* clock_hz, iref_current and vref_level hold the nominal clock and
* references for bench supplies that take them as parameters. The code
* is the searched code at tt in the sign-off run of d534574.
.param enable       = 1
.param supply_start = 1
.param supply_ramp  = 1n
.param clock_hz     = 1e6
.param iref_current = 10u
.param vref_level   = 0.8
.param code         = 358
.param fload        = 16.0006e6

* The threshold is the top bench's a_th_mv, 419.6 mV at the three corners
* in the sign-off run of d534574 (extracted core, mirror and ladder,
* schematic detector and comparator). The drive steps from the low to
* the high level over two periods from a whole period, which leaves the
* gate's mean charge unchanged.
.param a_th         = 0.4196
.param amp_low      = {0.85*a_th}
.param amp_high     = {1.15*a_th}
.param t_step       = {100/fload}

.csparam fload      = {fload}
.csparam amp_low    = {amp_low}
.csparam amp_high   = {amp_high}

.include benches/supplies.inc
.include benches/stages.inc
.include benches/codes.inc

* ---------------------------------------------------------------
* Macro and motional current
* ---------------------------------------------------------------
* The motional arm is a sine current, a cosine switched on after the
* operating point, so that C1 starts at its mean and the servo sets the
* gate's DC as with the crystal.
XTOP    xi xo iref vref clk en code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 cmp clk_out vdd vss remxo_top ; whole macro, pins as in the top bench
CSHUNT  xi    xo    3p                                                      ; crystal's shunt capacitance, as in crystal.inc
VDRIVE  drive 0     dc 0                                                    ; low-level current in A, set from the AC run
BARM    xi    xo    i = v(drive) * (time > 0) * (1 + (amp_high/amp_low - 1) * min(max((time - t_step)*fload/2, 0), 1)) * cos(2*pi*fload*time) ; motional current, amplitude ratio of the two levels
IAC     xi    xo    dc 0 ac 1                                               ; 1 A test current for the swing per ampere, open in the transient

* A relative tolerance of 1e-3 took 2.5 times fewer Newton iterations
* than the configuration's 1e-4 in a 6 us trial of this deck at tt
* (extracted core, mirror and ladder).
.option reltol=1e-3

* ---------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------
.control
save v(xi) v(clk) v(cmp) v(vdd)

* Gate swing per ampere at the operating point
* The small-signal swing per ampere at the loaded frequency sets the drive
* for both levels. It spans 462 to 533 V/A over the three corners, and the
* transient's amplitudes came within 0.8 % of their targets (this deck,
* extracted core, mirror and ladder).
ac lin 1 $&fload $&fload
let gate_per_ampere = mag(v(xi))
if gate_per_ampere le 0
  echo "error: no gate swing in the AC run"
  quit 1
end
let drive = amp_low/gate_per_ampere
echo "gate_ohm = $&gate_per_ampere"
alter vdrive dc = $&drive

* Low level to 6.25 us, high level after it
tran 2n 12.25u 0 2n
let supply = v(vdd)[0]
let half   = supply/2

* Gate amplitude in two successive windows at each level
* The low level is read from 4 to 6 us and the high one from 10 to 12 us.
* An amplitude counts as settled when the 1 us window before it agrees
* within 1 %, which it did within 0.2 % at the three corners (this deck,
* extracted core, mirror and ladder). The run stops when either level has
* not settled or lies more than 5 % from its target, because its reads
* would then be taken at an unknown amplitude.
let low_max         = 1e9
let low_min         = 1e9
let low_before_max  = 1e9
let low_before_min  = 1e9
let high_max        = 1e9
let high_min        = 1e9
let high_before_max = 1e9
let high_before_min = 1e9
meas tran low_before_max  max v(xi) from=3u   to=4u
meas tran low_before_min  min v(xi) from=3u   to=4u
meas tran low_max         max v(xi) from=4u   to=6u
meas tran low_min         min v(xi) from=4u   to=6u
meas tran high_before_max max v(xi) from=9u   to=10u
meas tran high_before_min min v(xi) from=9u   to=10u
meas tran high_max        max v(xi) from=10u  to=12u
meas tran high_min        min v(xi) from=10u  to=12u
let found = (low_before_max lt 1e8) and (low_before_min lt 1e8) and (low_max lt 1e8) and (low_min lt 1e8)
let found = found and (high_before_max lt 1e8) and (high_before_min lt 1e8) and (high_max lt 1e8) and (high_min lt 1e8)
if found eq 0
  echo "error: a gate amplitude measure found nothing"
  quit 1
end
let amp_low_mv          = 500*(low_max - low_min)
let amp_high_mv         = 500*(high_max - high_min)
let amp_low_change_pct  = 100*abs(amp_low_mv - 500*(low_before_max - low_before_min))/amp_low_mv
let amp_high_change_pct = 100*abs(amp_high_mv - 500*(high_before_max - high_before_min))/amp_high_mv
echo "amp_low_change_pct = $&amp_low_change_pct"
echo "amp_high_change_pct = $&amp_high_change_pct"
if (amp_low_change_pct gt 1) or (amp_high_change_pct gt 1)
  echo "error: the gate amplitude has not settled"
  quit 1
end
let amp_low_error_pct  = 100*abs(amp_low_mv/(1000*amp_low) - 1)
let amp_high_error_pct = 100*abs(amp_high_mv/(1000*amp_high) - 1)
if (amp_low_error_pct gt 5) or (amp_high_error_pct gt 5)
  echo "error: a gate amplitude lies more than 5 % from its target"
  quit 1
end

* Comparator reads at falling clock edges
* CMP is read at the three falls after 3.5 us and after 9.5 us, each
* holding the decision of the rising edge before it. A reading counts as
* low under 20 % of the supply and as high over 80 %.
let low_reads  = 0
let high_reads = 0
let window = 0
while window lt 2
  let edge = 0
  while edge lt 3
    let from   = 3.5e-6 + 6e-6*window + 1e-6*edge
    let t_fall = -1
    meas tran t_fall when v(clk)=$&half fall=1 td=$&from
    if (t_fall lt from) or (t_fall gt from + 1e-6)
      echo "error: no falling clock edge within 1 us of $&from s"
      quit 1
    end
    let level = -1
    meas tran level find v(cmp) at=$&t_fall
    if level lt -0.5
      echo "error: no CMP level at $&t_fall s"
      quit 1
    end
    if (window eq 0) and (level lt 0.2*supply)
      let low_reads = low_reads + 1
    end
    if (window eq 1) and (level gt 0.8*supply)
      let high_reads = high_reads + 1
    end
    let edge = edge + 1
  end
  let window = window + 1
end
let reads_below = low_reads eq 3
let reads_above = high_reads eq 3

echo "amp_low_mv = $&amp_low_mv"
echo "amp_high_mv = $&amp_high_mv"
echo "reads_below = $&reads_below"
echo "reads_above = $&reads_above"
.endc

.end
