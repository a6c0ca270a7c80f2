* remxo_ladder single-bit weights on its own
* ---------------------------------------------------------------
* ladder_cell.sp  ladder weights and no-missing-code margin, DC
* ---------------------------------------------------------------

* ---------------------------------------------------------------
* Supply, PSUM diode and ladder input
* ---------------------------------------------------------------
* A PMOS diode of the mirror's XP0 size holds PSUM and also carries
* the 15 uA nominal share, as in the mirror. The ladder's gate line bias
* feeds mirror this diode, and its dump diode is inside the cell. VOUT
* reads the ladder's output current into PSUM, and IN_LAD is fed 50 uA.
.param code = 0
VDD   vdd    0 {vdd}
XPD   psum_d psum_d vdd vdd sg13_lv_pmos w=160u l=0.5u ng=16 as=30.6p ad=27.2p ps=186.1u pd=165.4u ; the mirror's PSUM diode
INOM  psum_d 0 15u
VOUT  psum_d psum 0
ILAD  in_lad 0 50u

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
XLAD  c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 psum in_lad vdd 0 remxo_ladder
.save i(vout) v(xlad.vgl)

* ---------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------
* Eleven operating points, one for each bit alone and one for code 0.
* Each is a DC point, so every weight is read from a settled bias. VGL
* at code 0 shows that the gate line bias has found its working point.
.control
set num_threads=1
foreach c 0 1 2 4 8 16 32 64 128 256 512
  alterparam code = $c
  reset
  op
  let iread = i(vout)*1e6
  set iout$c = $&iread
  if $c = 0
    let vgl = v(xlad.vgl)*1000
    set vgl_mv = $&vgl
  end
end
echo "vgl_mv = $vgl_mv"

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
if w[0] <= 0
  echo "ladder_cell: LSB weight is not positive"
  quit 1
end
let k = 0
foreach name w1_ua w2_ua w3_ua w4_ua w5_ua w6_ua w7_ua w8_ua w9_ua w10_ua
  let wk = w[k]
  echo "$name = $&wk"
  let k = k + 1
end

* No-missing-code margin: each weight against the LSB and all lower weights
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
.endc
.end
