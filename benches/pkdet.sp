* remxo_pkdet and remxo_cmp threshold amplitude
* ---------------------------------------------------------------
* pkdet.sp  detector and comparator threshold amplitude
* ---------------------------------------------------------------

.param amp = 0.4

* ---------------------------------------------------------------
* Supplies and references
* ---------------------------------------------------------------
VDDA  vdda 0 {vdd}
VDDL  vddl 0 {vdd}

VREFS vref_src 0 0.8
RREF  vref_src vref 10k

* mirror sink of 2 uA, built as the mirror builds it
IBIAS vddl nbias 2u
XMBD  nbias nbias 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBS  ipk   nbias 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---------------------------------------------------------------
* Core gate, 16 MHz around 0.4 V
* ---------------------------------------------------------------
* The 200 Ohm source loses under 0.1 % into the 40 fF that the detector
* presents at 16 MHz, so the source amplitude is taken as the gate amplitude.
VXI   xi_src 0 sin(0.4 {amp} 16meg)
RXI   xi_src xi 200

* ---------------------------------------------------------------
* Clock, 1 MHz through a logic buffer
* ---------------------------------------------------------------
VCLK  clk_src 0 pulse(0 {vdd} 1u 1n 1n 499n 1u)
XBCLK clk clk_src vddl 0 sg13g2_buf_1

* ---------------------------------------------------------------
* Devices and load
* ---------------------------------------------------------------
XPK   xi vref ipk vpk vrep vdda 0 remxo_pkdet
XCMP  vpk vrep clk vdda out vdda 0 remxo_cmp
XBOUT out_buf out vddl 0 sg13g2_buf_1

* ---------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------
* Bisection on the amplitude from 350 to 450 mV. Each run decides at the
* 5 us edge, after the detector has settled from power-up, and the bracket
* closes to 3.1 mV.
.control
save v(out) v(vpk) v(vrep) i(vdda)
let low  = 0.35
let high = 0.45
let step = 0
while step < 5
  let mid = (low + high)/2
  alterparam amp = $&mid
  reset
  tran 2n 5.45u
  meas tran out_mid find v(out) at=5.4u
  if out_mid > 0.6
    let high = mid
  else
    let low = mid
  end
  let step = step + 1
end
let a_th_mv = 1000*(low + high)/2

* VPK ripple over one 16 MHz period between clock edges
meas tran vpk_max max v(vpk) from=4.7u to=4.7625u
meas tran vpk_min min v(vpk) from=4.7u to=4.7625u
let droop_mv = 1000*(vpk_max - vpk_min)

* detector and comparator current, bias sink included
meas tran i_avg avg i(vdda) from=4u to=5u
let idd_ua = -i_avg*1e6

echo "a_th_mv = $&a_th_mv"
echo "droop_mv = $&droop_mv"
echo "idd_ua = $&idd_ua"
.endc

.end
