* ---------------------------------------------------------------
* remxo_mirror.sp  REMXO bias mirror and XO current source
* ---------------------------------------------------------------
.subckt remxo_mirror IREF EN PSUM IN_LAD IPK IBS XO VDD VSS

* ---------------------------------------------------------------
* Reference diode and enable
* ---------------------------------------------------------------
XN0     IREF   IREF   VSS    VSS  sg13_lv_nmos w=10u l=2u ng=2  as=3.4p ad=1.7p ps=21.36u pd=10.68u ; two 5 uA units, moderate inversion
XNOFF   IREF   ENB    VSS    VSS  sg13_lv_nmos w=2u l=0.13u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u ; pulls every sink gate down when EN is low
XPOFF   PSUM   EN     VDD    VDD  sg13_lv_pmos w=2u l=0.13u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u ; lifts PSUM so the XO source is off
XPEN    ENB    EN     VDD    VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u ; enable inverter, minimum
XNEN    ENB    EN     VSS    VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u ; enable inverter, minimum

* ---------------------------------------------------------------
* NMOS sinks
* ---------------------------------------------------------------
XN1     PSUM   IREF   VSS    VSS  sg13_lv_nmos w=15u l=2u ng=3  as=3.4p ad=3.4p ps=21.36u pd=21.36u ; three units, 15 uA nominal share
XN2     IN_LAD IREF   VSS    VSS  sg13_lv_nmos w=50u l=2u ng=10 as=10.2p ad=8.5p ps=64.08u pd=53.4u ; ten units, 50 uA ladder input down to 0.12 V
XN3     IPK    IREF   VSS    VSS  sg13_lv_nmos w=2u l=2u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 0.4 unit, 2 uA peak detector bias
XN4     IBS    IREF   VSS    VSS  sg13_lv_nmos w=1u l=4u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 0.1 unit, 0.5 uA servo bias

* ---------------------------------------------------------------
* PMOS diode and XO source, K = 4
* ---------------------------------------------------------------
XP0     PSUM   PSUM   VDD    VDD  sg13_lv_pmos w=160u l=0.5u ng=16 as=30.6p ad=27.2p ps=186.1u pd=165.4u ; weak inversion keeps PSUM high at ss_cold
XP1     XO     PSUM   VDD    VDD  sg13_lv_pmos w=640u l=0.5u ng=64 as=112.2p ad=108.8p ps=682.4u pd=661.8u ; four times XP0, saturated up to XO = 0.85 V

.ends remxo_mirror
