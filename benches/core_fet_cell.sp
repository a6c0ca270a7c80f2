* remxo_core_fet transconductance at the core bias
* ---------------------------------------------------------------
* core_fet_cell.sp  core transistor gm at 150 uA, VDS 0.55 V
* ---------------------------------------------------------------

* ---------------------------------------------------------------
* Supply, drain and gate
* ---------------------------------------------------------------
* The drain is held at the servo level of 0.55 V and the gate is swept
* from VSS to the supply. Every point is a DC operating point, so the
* bias under the figure is settled by construction.
VDD   vdd 0 {vdd}
VD    d   0 0.55
VG    g   0 0
XFET  d g 0 0 remxo_core_fet
.save i(vd) v(vdd)

* ---------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------
* The sweep has about 1300 points at 1.32 V.
.control
set num_threads=1
op
let vmax = v(vdd)
dc vg 0 $&vmax 1m
let id = -i(vd)
let gm = deriv(id)

* A failed measure keeps the value set before it
let vg_q = -1
let gm_q = -1
meas dc vg_q when id=150u
meas dc gm_q find gm at=vg_q
if vg_q < 0 | gm_q < 0
  echo "core_fet_cell: no 150 uA point in the sweep"
  quit 1
end
let gm_ms = gm_q*1000
let vg_mv = vg_q*1000
echo "gm_ms = $&gm_ms"
echo "vg_mv = $&vg_mv"
.endc
.end
