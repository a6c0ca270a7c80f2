* ---------------------------------------------------------------
* remxo_squarer.sp  self-biased inverter squarer for XI
* ---------------------------------------------------------------

* ---------------------------------------------------------------
* Squarer with the self-bias loop opened at R_F
* ---------------------------------------------------------------
* F is the far end of R_F. The cell ties F to Y, and the stability
* bench breaks the loop there.
.subckt remxo_squarer_loop IN OUT Y F EN VDD VSS

* input coupling and self-bias
XC1  IN A     cap_cmim w=12.9u l=12.9u                                       ; 250 fF, passes 210 of 320 mV to A and loads XI with about 70 fF
XR1  F  A VSS rhigh    w=0.5u  l=1840u b=0                                   ; 5 MOhm, loop phase margin 45.3 deg at ss_cold, 51.6 deg at tt

* With EN low A is pulled to VDD, so every stage sits at a rail and only
* R_F carries 0.24 uA.
XM7  A  EN VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long, so its leakage moves A by under 1 mV through R_F

* self-biased stage
XM1  Y  A VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 9 uA at the trip point and loop gain 49 at tt, L=1u for gain
XM2  Y  A VDD VDD sg13_lv_pmos w=3u   l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; Wp/Wn 6 puts the trip point within 21 mV of VDD/2 at every corner

* second inverter
XM3  Z  Y VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; copy of XM1, so its trip point tracks the first stage
XM4  Z  Y VDD VDD sg13_lv_pmos w=3u   l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; copy of XM2

* output inverter
XM5  OUT Z VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; short channel for sharp edges into sg13g2_buf_1
XM6  OUT Z VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice XM5 for equal rise and fall

* wire loads
XCP1 A   VSS cparasitic c=3f                                                 ; R_F and C_C plates
XCP2 Y   VSS cparasitic c=2f
XCP3 Z   VSS cparasitic c=1f
XCP4 OUT VSS cparasitic c=2f

.ends remxo_squarer_loop

* ---------------------------------------------------------------
* Squarer
* ---------------------------------------------------------------
.subckt remxo_squarer IN OUT EN VDD VSS
X1 IN OUT Y Y EN VDD VSS remxo_squarer_loop
.ends remxo_squarer
