* remxo_mirror XO source ratio
* ---------------------------------------------------------------
* mirror_cell.sp  K = 4 ratio of the PMOS pair
* ---------------------------------------------------------------

* ---------------------------------------------------------------
* Supply and bias
* ---------------------------------------------------------------
* IREF is held at VSS, so every NMOS sink is off and the PSUM diode
* carries exactly the bench current ISUM, which stands in for the
* sinks and the ladder. For the ratio XO follows PSUM, so both halves
* of the pair see the same source-drain voltage. At the 0.55 V servo
* level the XO half sees up to 0.3 V more, and its channel-length
* modulation adds a few percent of current, which the search absorbs
* like any other gain error; that figure is printed apart.
.param isum = 15u
.param xo_servo = 0
VDD   vdd    0 {vdd}
VEN   en     0 {vdd}
VIREF iref   0 0
ISUM  psum   0 {isum}
VXO   xo     xo_set 0
EXO   xo_set 0 vol = '(1 - xo_servo)*v(psum) + xo_servo*0.55'
VLAD  in_lad 0 0.3
VIPK  ipk    0 0.3
VIBS  ibs    0 0.5
XMIR  iref en psum in_lad ipk ibs xo vdd 0 remxo_mirror
.save i(vxo) v(psum)

* ---------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------
* Two operating points, the nominal share (15 uA) and full scale
* with the ladder (65 uA). Each is a DC point, so the bias is settled.
.control
set num_threads=1
op
let k = i(vxo)/(4*15u)
set k_low = $&k
alterparam isum = 65u
reset
op
let k = i(vxo)/(4*65u)
set k_high = $&k
let psum = v(psum)*1000
set psum_mv = $&psum

* XO at its servo level, full scale
alterparam xo_servo = 1
reset
op
let k_servo = i(vxo)/(4*65u)
let k_low = $k_low
let k_high = $k_high
let psum_mv = $psum_mv
let err_low = 100*abs(k_low - 1)
let err_high = 100*abs(k_high - 1)
let k_error_pct = err_low
if err_high > err_low
  let k_error_pct = err_high
end
echo "k_low = $&k_low"
echo "k_servo = $&k_servo"
echo "k_high = $&k_high"
echo "psum_full_mv = $&psum_mv"
echo "k_error_pct = $&k_error_pct"
.endc
.end
