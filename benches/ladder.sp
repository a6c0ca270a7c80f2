* remxo_ladder weights, no-missing-code margin and LSB headroom
* ---------------------------------------------------------------
* ladder.sp  ladder weights per bit, DC
* ---------------------------------------------------------------

* ---------------------------------------------------------------
* Supply, reference and enable
* ---------------------------------------------------------------
.param code = 0
VDD   vdd  0 {vdd}
VREFS vref_sup 0 {vdd}
IREF  vref_sup iref 10u
RREF  vref_sup iref 10meg
VEN   en   0 {vdd}

* ---------------------------------------------------------------
* Code, one bit source each
* ---------------------------------------------------------------
VC9   c9 0 {vdd*floor(code/512)}
VC8   c8 0 {vdd*(floor(code/256)-2*floor(code/512))}
VC7   c7 0 {vdd*(floor(code/128)-2*floor(code/256))}
VC6   c6 0 {vdd*(floor(code/64)-2*floor(code/128))}
VC5   c5 0 {vdd*(floor(code/32)-2*floor(code/64))}
VC4   c4 0 {vdd*(floor(code/16)-2*floor(code/32))}
VC3   c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
VC2   c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VC1   c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VC0   c0 0 {vdd*(code-2*floor(code/2))}

* ---------------------------------------------------------------
* Ladder, mirror and the XO load
* ---------------------------------------------------------------
* VOUT reads the ladder's output current into the PSUM diode. XO is held
* at its 0.55 V servo level.
XLAD  c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 psum_lad in_lad vdd 0 remxo_ladder
VOUT  psum psum_lad 0
XMIR  iref en psum in_lad ipk ibs xo vdd 0 remxo_mirror
VXO   xo  0 0.55
VIPK  ipk 0 0.3
VIBS  ibs 0 0.5

* Thermal voltage at the run temperature
BUT   ut 0 v = 8.617333e-5*(temper+273.15)

* ---------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------
.control
set num_threads=1

* Output current for each bit alone and for code 0
foreach c 1 2 4 8 16 32 64 128 256 512 0
  alterparam code = $c
  reset
  op
  let iread = i(vout)*1e6
  set iout$c = $&iread
end

* Every bit on
alterparam code = 1023
reset
op
let full = i(vout)*1e6
let satmv = (v(psum) - v(xlad.n0) - 5*v(ut))*1000
let vinmv = v(in_lad)*1000

* Weights, LSB first
let w = vector(10)
let w[0] = $iout1 - $iout0
let w[1] = $iout2 - $iout0
let w[2] = $iout4 - $iout0
let w[3] = $iout8 - $iout0
let w[4] = $iout16 - $iout0
let w[5] = $iout32 - $iout0
let w[6] = $iout64 - $iout0
let w[7] = $iout128 - $iout0
let w[8] = $iout256 - $iout0
let w[9] = $iout512 - $iout0
let k = 0
foreach name w1_ua w2_ua w3_ua w4_ua w5_ua w6_ua w7_ua w8_ua w9_ua w10_ua
  let wk = w[k]
  echo "$name = $&wk"
  let k = k + 1
end
let ratio = w[1]/w[0]
echo "w2_w1 = $&ratio"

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
echo "lsb_sat_mv = $&satmv"
echo "full_ua = $&full"
echo "in_lad_mv = $&vinmv"
let pmv = v(psum)*1000
echo "psum_mv = $&pmv"
let n0mv = v(xlad.n0)*1000
echo "n0_mv = $&n0mv"
.endc
.end
