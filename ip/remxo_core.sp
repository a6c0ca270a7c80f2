* ---------------------------------------------------------------
* remxo_core.sp  Pierce core, load capacitors and XO servo
* ---------------------------------------------------------------
.subckt remxo_core XI XO VREF IBS VDD VSS

* ---------------------------------------------------------------
* Core and load capacitors
* ---------------------------------------------------------------
XFET    XO     XI     VSS    VSS  remxo_core_fet
XC1     XI     VSS    cap_cmim w=100u l=100u                   ; 15 pF, with C2 gives the 10 pF crystal load
XC2     XO     VSS    cap_cmim w=137u l=137u                   ; 28 pF, with 2 pF of XO source C1:C2 is 1:2 and XO swings 200 mV

* ---------------------------------------------------------------
* Bias resistor
* ---------------------------------------------------------------
XRB     VB     XI     VSS  rhigh w=0.5u l=34u b=0              ; 100 kOhm, slews the gate DC 5 times faster than 500 kOhm
XCB     VB     VSS    cap_cmim w=26u l=26u                     ; 1 pF, pole at 1e7 rad/s, gate swing at VB under 40 mV

* ---------------------------------------------------------------
* XO sense divider and low-pass
* ---------------------------------------------------------------
* XO is halved so that the PMOS pair of the servo sits at 0.28 V and
* still has tail headroom at 1.08 V and -40 C.
XRX1    XO     XD     VSS  rhigh w=0.5u l=340u b=0             ; 1 MOhm, 0.27 uA drawn from XO
XRX2    XD     VSS    VSS  rhigh w=0.5u l=340u b=0             ; 1 MOhm, matches XRX1
XCF     XD     VSS    cap_cmim w=11.5u l=11.5u                 ; 0.2 pF, pole at 1e7 rad/s, five times the crossover

* ---------------------------------------------------------------
* Reference divider, 0.275 V from VREF
* ---------------------------------------------------------------
XRR1    VREF   VR     VSS  rhigh w=0.5u l=650u b=0             ; 1.91 MOhm, 11:32 of VREF
XRR2    VR     VSS    VSS  rhigh w=0.5u l=340u b=0             ; 1 MOhm, same strip as XRX2

* ---------------------------------------------------------------
* Servo OTA, PMOS pair into an NMOS mirror
* ---------------------------------------------------------------
XPB     IBS    IBS    VDD    VDD  sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; 0.5 uA bias diode
XPT     TAIL   IBS    VDD    VDD  sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 2 uA tail, slews the gate DC after a start
XP1     N1     XD     TAIL   TAIL sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; weak inversion, gm = I/(n UT)
XP2     VB     VR     TAIL   TAIL sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; matches XP1
XN1     N1     N1     VSS    VSS  sg13_lv_nmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; weak inversion, saturated down to 0.08 V
XN2     VB     N1     VSS    VSS  sg13_lv_nmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; VB keeps gain down to 0.08 V, the gate DC at 400 mV

* ---------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------
XCW1    XI     VSS    cparasitic c=20f                         ; gate strap across the core
XCW2    XO     VSS    cparasitic c=20f                         ; drain strap across the core
XCW3    VB     VSS    cparasitic c=5f                          ; servo output to XRB
.ends remxo_core
