* ---------------------------------------------------------------
* remxo_core.sp  Pierce core, load capacitors and XO servo
* ---------------------------------------------------------------
.subckt remxo_core XI XO VREF IBS VDD VSS

* ---------------------------------------------------------------
* Core and load capacitors
* ---------------------------------------------------------------
XFET    XO     XI     VSS    VSS  remxo_core_fet
XC1     XI     VSS    cap_cmim w=100u l=100u                   ; 15 pF, with C2 gives the 10 pF crystal load
XC2     XO     VSS    cap_cmim w=137u l=137u                   ; 28 pF, with 2 pF of XO source XO swings 250 mV for 400 mV at XI

* ---------------------------------------------------------------
* Bias resistor
* ---------------------------------------------------------------
XRB     VB     XI     VSS  rhigh w=0.5u l=68u b=0              ; 200 kOhm, costs about 1 ohm of negative resistance at 16 MHz
XCB     VB     VSS    cap_cmim w=18u l=18u                     ; 0.5 pF, gate swing at VB under 40 mV, pole at 1.6 MHz

* ---------------------------------------------------------------
* XO sense divider and low-pass
* ---------------------------------------------------------------
* XO is halved so that the PMOS pair of the servo sits at 0.28 V and
* still has tail headroom at 1.08 V and -40 C.
XRX1    XO     XD     VSS  rhigh w=0.5u l=340u b=0             ; 1 MOhm, 0.27 uA drawn from XO
XRX2    XD     VSS    VSS  rhigh w=0.5u l=340u b=0             ; 1 MOhm, matches XRX1
XCF     XD     VSS    cap_cmim w=8u l=8u                       ; 0.1 pF, pole at 3 MHz, XO swing at XD under 30 mV

* ---------------------------------------------------------------
* Reference divider, 0.275 V from VREF
* ---------------------------------------------------------------
XRR1    VREF   VR     VSS  rhigh w=0.5u l=650u b=0             ; 1.91 MOhm, 11:32 of VREF
XRR2    VR     VSS    VSS  rhigh w=0.5u l=340u b=0             ; 1 MOhm, same strip as XRX2

* ---------------------------------------------------------------
* Servo input stage, degenerated PMOS pair into an NMOS mirror
* ---------------------------------------------------------------
* The degeneration sets the transconductance that the crossover rests
* on, so it varies little with temperature.
XPB     IBS    IBS    VDD    VDD  sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; 0.5 uA bias diode
XPT     TAIL   IBS    VDD    VDD  sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 1 uA tail, 0.17 V left across it at 1.08 V and -40 C
XRD1    TAIL   S1     VSS  rhigh w=0.5u l=68u b=0              ; 200 kOhm, 0.1 V drop, about 4 uS for the pair
XRD2    TAIL   S2     VSS  rhigh w=0.5u l=68u b=0              ; matches XRD1
XP1     N1     VR     S1     TAIL sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; weak inversion, long for matching
XP2     NA     XD     S2     TAIL sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; matches XP1
XN1     N1     N1     VSS    VSS  sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; weak inversion, long for output resistance
XN2     NA     N1     VSS    VSS  sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; matches XN1

* ---------------------------------------------------------------
* Servo output stage and lag compensation
* ---------------------------------------------------------------
* The core with C0 already integrates from VB to XO above about 10 kHz,
* so the servo must have flat gain around the crossover. RZ and CC give
* it a high gain only below 35 kHz, which holds XO at its level.
XN3     VB     NA     VSS    VSS  sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; same current density as XN1, so NA rests at N1; keeps gain down to 80 mV
XP3     VB     IBS    VDD    VDD  sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; 0.5 uA pull-up, matches XPB
XRZ     VB     CZ     VSS  rhigh w=0.5u l=340u b=0             ; 1 MOhm, mid-band gain for a crossover near 150 kHz
XCC     NA     CZ     cap_cmim w=55u l=55u                     ; 4.5 pF, lag zero at 35 kHz, bottom plate on CZ

* ---------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------
XCW1    XI     VSS    cparasitic c=20f                         ; gate strap across the core
XCW2    XO     VSS    cparasitic c=20f                         ; drain strap across the core
XCW3    VB     VSS    cparasitic c=5f                          ; servo output to XRB
XCW4    NA     VSS    cparasitic c=5f                          ; servo first stage to XN3 and XCC
.ends remxo_core
