* remxo_ladder weights, no-missing-code margin, radix and headroom
* ---------------------------------------------------------------
* ladder.sp  ladder and mirror, weights per bit and headroom
* ---------------------------------------------------------------

* ---------------------------------------------------------------
* Run parameters
* ---------------------------------------------------------------
* One transient steps the code through 0, each bit alone and every bit
* on, then lifts XO to the top of its swing. Every figure is
* read 0.1 us before the end of its step and again 5 us earlier, and is
* printed only when the two readings agree, which shows that VGL and the
* ladder have settled. Supply and EN ramp up together in 10 us, so the
* first step also covers the start of the gate line bias. A run takes
* about 2,300 time steps.
.param tfirst = 60u
.param tstep  = 20u
.param tedge  = 100n
.param xotop  = 0.82

* ---------------------------------------------------------------
* Supply, reference and enable
* ---------------------------------------------------------------
VDD   vdd      0 pwl(0 0 10u {vdd})
VREFS vref_sup 0 pwl(0 0 10u {vdd})
IREF  vref_sup iref 10u
RREF  vref_sup iref 10meg
VEN   en_src   0 pwl(0 0 10u {vdd})
REN   en_src   en 1k

* ---------------------------------------------------------------
* Code, one bit source each
* ---------------------------------------------------------------
* Bit k is high alone in step k + 1 and with every other bit from step 11.
VC0   c0_src 0 pwl(0 0 {tfirst} 0 {tfirst+tedge} {vdd} {tfirst+tstep} {vdd} {tfirst+tstep+tedge} 0 {tfirst+10*tstep} 0 {tfirst+10*tstep+tedge} {vdd})
VC1   c1_src 0 pwl(0 0 {tfirst+tstep} 0 {tfirst+tstep+tedge} {vdd} {tfirst+2*tstep} {vdd} {tfirst+2*tstep+tedge} 0 {tfirst+10*tstep} 0 {tfirst+10*tstep+tedge} {vdd})
VC2   c2_src 0 pwl(0 0 {tfirst+2*tstep} 0 {tfirst+2*tstep+tedge} {vdd} {tfirst+3*tstep} {vdd} {tfirst+3*tstep+tedge} 0 {tfirst+10*tstep} 0 {tfirst+10*tstep+tedge} {vdd})
VC3   c3_src 0 pwl(0 0 {tfirst+3*tstep} 0 {tfirst+3*tstep+tedge} {vdd} {tfirst+4*tstep} {vdd} {tfirst+4*tstep+tedge} 0 {tfirst+10*tstep} 0 {tfirst+10*tstep+tedge} {vdd})
VC4   c4_src 0 pwl(0 0 {tfirst+4*tstep} 0 {tfirst+4*tstep+tedge} {vdd} {tfirst+5*tstep} {vdd} {tfirst+5*tstep+tedge} 0 {tfirst+10*tstep} 0 {tfirst+10*tstep+tedge} {vdd})
VC5   c5_src 0 pwl(0 0 {tfirst+5*tstep} 0 {tfirst+5*tstep+tedge} {vdd} {tfirst+6*tstep} {vdd} {tfirst+6*tstep+tedge} 0 {tfirst+10*tstep} 0 {tfirst+10*tstep+tedge} {vdd})
VC6   c6_src 0 pwl(0 0 {tfirst+6*tstep} 0 {tfirst+6*tstep+tedge} {vdd} {tfirst+7*tstep} {vdd} {tfirst+7*tstep+tedge} 0 {tfirst+10*tstep} 0 {tfirst+10*tstep+tedge} {vdd})
VC7   c7_src 0 pwl(0 0 {tfirst+7*tstep} 0 {tfirst+7*tstep+tedge} {vdd} {tfirst+8*tstep} {vdd} {tfirst+8*tstep+tedge} 0 {tfirst+10*tstep} 0 {tfirst+10*tstep+tedge} {vdd})
VC8   c8_src 0 pwl(0 0 {tfirst+8*tstep} 0 {tfirst+8*tstep+tedge} {vdd} {tfirst+9*tstep} {vdd} {tfirst+9*tstep+tedge} 0 {tfirst+10*tstep} 0 {tfirst+10*tstep+tedge} {vdd})
VC9   c9_src 0 pwl(0 0 {tfirst+9*tstep} 0 {tfirst+9*tstep+tedge} {vdd})
RC0   c0_src c0 1k
RC1   c1_src c1 1k
RC2   c2_src c2 1k
RC3   c3_src c3 1k
RC4   c4_src c4 1k
RC5   c5_src c5 1k
RC6   c6_src c6 1k
RC7   c7_src c7 1k
RC8   c8_src c8 1k
RC9   c9_src c9 1k

* ---------------------------------------------------------------
* Ladder, mirror and loads
* ---------------------------------------------------------------
* VOUT reads the ladder's output current into the PSUM diode. XO is held
* at its 0.55 V servo level, then lifted to the top of its swing.
XLAD  c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 psum_lad in_lad vdd 0 remxo_ladder
VOUT  psum psum_lad 0
XMIR  iref en psum in_lad ipk ibs xo vdd 0 remxo_mirror
VXO   xo  0 pwl(0 0.55 {tfirst+11*tstep} 0.55 {tfirst+11*tstep+tedge} {xotop})
VIPK  ipk 0 0.3
VIBS  ibs 0 0.5

* Thermal voltage at the run temperature
BUT   ut 0 v = 8.617333e-5*(temper+273.15)

* ---------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------
.control
set num_threads=1
save i(vout) i(vxo) v(psum) v(in_lad) v(xlad.n0) v(xlad.pdump) v(xlad.vgl) v(ut)
tran 200n 300u

* A transient that stopped early reads as unsettled
let tlast = time[length(time) - 1]
set tlast = "$&tlast"

* Readings on a uniform 200 ns grid
linearize i(vout) i(vxo) v(psum) v(in_lad) v(xlad.n0) v(xlad.pdump) v(xlad.vgl) v(ut)
let iout = i(vout)
let ixo = i(vxo)
let vpsum = v(psum)
let vin = v(in_lad)
let vn0 = v(xlad.n0)
let vdump = v(xlad.pdump)
let vgl = v(xlad.vgl)
let vut = v(ut)

* Step j ends at 60 us + j 20 us. Readings are taken one grid point
* before each end and 25 points (5 us) earlier.
let grid = 200e-9
let unsettled = 0
if $tlast < 299.9e-6
  let unsettled = unsettled + 1
end
let iend = vector(13)
let j = 0
while j < 13
  let kend = floor((60e-6 + j*20e-6)/grid + 0.5) - 1
  let kearly = kend - 25
  let now = iout[kend]
  let before = iout[kearly]
  if abs(now - before) > 1e-3*abs(now) + 2e-12
    let unsettled = unsettled + 1
  end
  let iend[j] = now
  let j = j + 1
end

* Dump side of the LSB branch at code 0, where the dump diode carries
* the whole ladder
let kzero = floor(60e-6/grid + 0.5) - 1
let dumpzero = vdump[kzero] - vn0[kzero]
let utzero = vut[kzero]
if abs(dumpzero - vdump[kzero - 25] + vn0[kzero - 25]) > 0.2e-3
  let unsettled = unsettled + 1
end

* Node voltages with every bit on, XO at 0.55 V
let kend = floor(280e-6/grid + 0.5) - 1
let kearly = kend - 25
let psumend = vpsum[kend]
let inend = vin[kend]
let n0end = vn0[kend]
let vglend = vgl[kend]
let utend = vut[kend]
let drift = abs(psumend - vpsum[kearly]) + abs(inend - vin[kearly])
let drift = drift + abs(n0end - vn0[kearly]) + abs(vglend - vgl[kearly])
if drift > 0.2e-3
  let unsettled = unsettled + 1
end

* XO source current at 0.55 V and at the top of the swing
let ixomid = ixo[kend]
let ktop = floor(300e-6/grid + 0.5) - 1
let ixotop = ixo[ktop]
if abs(ixotop - ixo[ktop - 25]) > 1e-3*abs(ixotop)
  let unsettled = unsettled + 1
end

echo "unsettled = $&unsettled"

if unsettled eq 0

* Weights, LSB first
  let w = vector(10)
  let k = 0
  while k < 10
    let w[k] = iend[k+1] - iend[0]
    let k = k + 1
  end
  let k = 0
  foreach name w1_ua w2_ua w3_ua w4_ua w5_ua w6_ua w7_ua w8_ua w9_ua w10_ua
    let wk = w[k]*1e6
    echo "$name = $&wk"
    let k = k + 1
  end
  let ratio = w[1]/w[0]
  echo "w2_w1 = $&ratio"

* Mean radix over stages 3 to 10, seven adjacent ratios
  let radix = 0
  let k = 2
  while k < 9
    let radix = radix + w[k+1]/w[k]/7
    let k = k + 1
  end
  echo "radix_mean = $&radix"

* No-missing-code margin
  let lower = w[0]
  let worst = 1e9
  let k = 1
  while k < 10
    let margin = 100*(w[0] + lower - w[k])/w[k]
    if margin < worst
      let worst = margin
    end
    let lower = lower + w[k]
    let k = k + 1
  end
  echo "nmc_margin_pct = $&worst"

* Headroom, out side with every bit on, dump side at code 0
  let satmv = (psumend - n0end - 5*utend)*1000
  let dumpmv = (dumpzero - 5*utzero)*1000
  let inmv = inend*1000
  let inmargin = inmv - 150
  let full = iend[11]*1e6
  let psummv = psumend*1000
  let n0mv = n0end*1000
  let vglmv = vglend*1000
  echo "lsb_sat_mv = $&satmv"
  echo "dump_sat_mv = $&dumpmv"
  echo "in_lad_mv = $&inmv"
  echo "in_lad_margin_mv = $&inmargin"
  echo "full_ua = $&full"
  echo "psum_mv = $&psummv"
  echo "n0_mv = $&n0mv"
  echo "vgl_mv = $&vglmv"

* XO source droop from 0.55 V to the top of the swing
  let droop = 100*(1 - ixotop/ixomid)
  echo "xo_droop_pct = $&droop"
end
.endc
.end
