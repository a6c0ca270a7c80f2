* ---------------------------------------------------------------
* supplies.inc  bench supplies, references, enable and clock source
* ---------------------------------------------------------------
* The including deck sets .param enable (0 or 1), supply_start (VDD at
* time zero as a fraction of vdd) and supply_ramp (rise time to vdd).
* The logic supply VDDL is separate, so that the macro's current is
* read from VDD alone.

* ---------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------
VDD     vdd      0        pwl(0 {supply_start*vdd} {supply_ramp} {vdd})
VDDL    vddl     0        pwl(0 {supply_start*vdd} {supply_ramp} {vdd})
VSS     vss      0        dc 0

* ---------------------------------------------------------------
* References and enable
* ---------------------------------------------------------------
VIREF   iref_sup 0        pwl(0 {supply_start*vdd} {supply_ramp} {vdd})
IREF    iref_sup iref     dc 10u
RIREF   iref_sup iref     10meg
VREFS   vref_src 0        dc 0.8
RVREF   vref_src vref     10k
VENS    en_src   0        pwl(0 {enable*supply_start*vdd} {supply_ramp} {enable*vdd})
REN     en_src   en       1k

* ---------------------------------------------------------------
* 1 MHz clock source
* ---------------------------------------------------------------
VCLKS   clk_src  0        pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
