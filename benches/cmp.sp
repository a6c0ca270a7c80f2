* remxo_cmp decisions, reset hold, offset and current
* ---------------------------------------------------------------
* cmp.sp  comparator decisions, hold, offset and current
* ---------------------------------------------------------------

* ---------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------
VDDC  vddc 0 {vdd}
VDDL  vddl 0 {vdd}

* ---------------------------------------------------------------
* Clock, 1 MHz through a logic buffer
* ---------------------------------------------------------------
* Rising edges fall on whole microseconds from 1 us on.
VCLK  clk_src 0 pulse(0 {vdd} 1u 1n 1n 499n 1u)
XBCLK clk clk_src vddl 0 sg13g2_buf_1

* ---------------------------------------------------------------
* Inputs through the hold capacitors
* ---------------------------------------------------------------
* INN sits at 0.4 V. INP is 10 mV above until 3 us, 10 mV below until 8 us,
* then ramps 0.5 mV/us from -10 mV to +10 mV for the offset search. Both
* sides see 100 kOhm, so the kickback settles within each clock phase.
VINN  inn_src 0 0.4
RINN  inn_src inn 100k
XCHN  inn 0 cap_cmim w=36.5u l=36.5u

VINP  inp_src 0 pwl(0 0.41 3u 0.41 3.1u 0.39 8u 0.39 8.1u 0.39 48.1u 0.41)
RINP  inp_src inp 100k
XCHP  inp 0 cap_cmim w=36.5u l=36.5u

* ---------------------------------------------------------------
* Device and load
* ---------------------------------------------------------------
XDUT  inp inn clk vddc out vddc 0 remxo_cmp
XBOUT out_buf out vddl 0 sg13g2_buf_1

* ---------------------------------------------------------------
* Noise operating point
* ---------------------------------------------------------------
* The pins stay open through the transient. Before .noise they are set to
* 1 Ohm, which holds OP and ON at VPIN as in the integration phase. They
* are noiseless to leave the comparator's devices as the only sources.
RPINP xdut.op pin 1e15 noisy=0                                                  ; 1.2 fA at most in the transient
RPINN xdut.on pin 1e15 noisy=0                                                  ; matches RPINP
VPIN  pin 0 0                                                                   ; set to half the threshold before .noise
XVT   vt vt 0 0 sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; size of XM5 and XM6, for their threshold
IVT   0 vt 1u                                                                   ; just below threshold, as XM5 when regeneration starts

* ---------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------
* KLU breaks .noise.
.option sparse

.control
save v(out) v(inp) v(inn) v(vddc) i(vddc) v(xdut.clkb) v(xdut.op) v(xdut.on)
tran 10n 50u
let supply = v(vddc)[0]

* decisions at the 2 us and 6 us edges
meas tran out_up   find v(out) at=2.3u
meas tran out_down find v(out) at=6.3u
let dec_up   = out_up   gt 0.9*supply
let dec_down = out_down lt 0.1*supply

* OUT through the reset phase after each decision
meas tran up1   find v(out) at=2.52u
meas tran up2   find v(out) at=2.75u
meas tran up3   find v(out) at=2.99u
meas tran down1 find v(out) at=6.52u
meas tran down2 find v(out) at=6.75u
meas tran down3 find v(out) at=6.99u
let low_up   = min(up1, min(up2, up3))
let high_dn  = max(down1, max(down2, down3))
let held     = dec_up and dec_down and (low_up gt 0.9*supply) and (high_dn lt 0.1*supply)

* Offset is INP - INN 10 ns before the edge that first decides high; the
* ramp moves 0.5 mV a clock, which is the resolution.
meas tran t_first when v(out)=0.6 rise=1 from=8.5u
let t_sample = floor(t_first/1u)*1u - 10n
let v_diff = v(inp) - v(inn)
meas tran offset_v find v_diff at=$&t_sample
let offset_mv = offset_v*1000

* current over ten clock cycles of the ramp
meas tran i_avg avg i(vddc) from=20u to=30u
let idd_ua = -i_avg*1e6

* integration time at the 2 us edge, from CLKB falling to the outputs'
* common mode reaching the threshold of XM5 and XM6
let vtn    = @n.xvt.nsg13_lv_nmos[vth]
let out_cm = (v(xdut.op) + v(xdut.on))/2
let half   = supply/2
meas tran t_tail  when v(xdut.clkb)=$&half fall=1 td=1.9u
meas tran t_regen when out_cm=$&vtn rise=1 td=1.9u
let t_int    = t_regen - t_tail
let t_int_ns = t_int*1e9
let f_noise  = 1/(2*t_int)
let f_read   = f_noise/10

* ngspice's devices are silent in transient, so the decision's noise is an
* estimate. The input-referred density comes from .noise with CLK high,
* both inputs at INN's level and OP and ON held at half the threshold,
* midway through their integration, and is spread over the integration's
* noise bandwidth 1/(2 T_int). It is read at a tenth of that bandwidth,
* above the flicker corner and below the frequency where the gain from
* the gates starts to rise.
let vcm = @vinn[dc]
let pin = vtn/2
alter vclk dc = $&supply
alter vinp dc = $&vcm
alter vinp acmag = 1
alter rinp = 1
alter rinn = 1
alter rinp noisy = 0
alter rinn noisy = 0
alter vpin dc = $&pin
alter rpinp = 1
alter rpinn = 1

* The save list above would leave .noise without data.
save all
noise v(xdut.op, xdut.on) vinp lin 1 $&f_read $&f_read
setplot tran1
let density = noise1.inoise_spectrum
if density > 0
  let density_nv = density*1e9
  let noise_mv   = density*sqrt(f_noise)*1000
else
  echo "error: the devices make no noise in .noise"
  quit 1
end

echo "dec_up = $&dec_up"
echo "dec_down = $&dec_down"
echo "held = $&held"
echo "offset_mv = $&offset_mv"
echo "idd_ua = $&idd_ua"
echo "t_int_ns = $&t_int_ns"
echo "density_nv = $&density_nv"
echo "noise_mv = $&noise_mv"
.endc

.end
