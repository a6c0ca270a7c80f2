* ---------------------------------------------------------------
* supplies.inc  bench supplies, references, enable and clock source
* ---------------------------------------------------------------
* The including deck sets .param enable (0 or 1), supply_start (VDD at
* time zero as a fraction of vdd), supply_ramp (rise time to vdd),
* clock_hz (CLK frequency), iref_current (IREF's current, nominally
* 10u) and vref_level (VREF's level, nominally 0.8). The logic supply
* VDDL is separate, so that the macro's current is read from VDD alone.

* ---------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------
VDD     vdd      0        pwl(0 {supply_start*vdd} {supply_ramp} {vdd})    ; macro supply, read for IDD
VDDL    vddl     0        pwl(0 {supply_start*vdd} {supply_ramp} {vdd})    ; bench logic and buffers
VSS     vss      0        dc 0                                             ; ground pin as a net

* ---------------------------------------------------------------
* References and enable
* ---------------------------------------------------------------
VIREF   iref_sup 0        pwl(0 {supply_start*vdd} {supply_ramp} {vdd})    ; IREF follows the supply
IREF    iref_sup iref     dc {iref_current}                                ; reference current into the mirror
RIREF   iref_sup iref     10meg                                            ; DC path across the source, 0.1 uA at 1 V
VREFS   vref_src 0        dc {vref_level}                                  ; servo and detector reference
RVREF   vref_src vref     10k                                              ; source impedance of a bias pin
VENS    en_src   0        pwl(0 {enable*supply_start*vdd} {supply_ramp} {enable*vdd})  ; EN follows the supply
REN     en_src   en       1k                                               ; as from a logic output

* ---------------------------------------------------------------
* Clock source
* ---------------------------------------------------------------
* Every breakpoint costs a crystal about (omega h)^2/2 of its amplitude,
* so the clock is a behavioural source without breakpoints. Its rising
* edges cross vdd/2 at 0.5 us and every period after, and it sits at
* vdd/2 at time zero, in an operating point too.
BCLKS   clk_src  0        v = {vdd/2} * (1 + tanh(30 * sin({2*pi*clock_hz} * (time - 0.5e-6))))
