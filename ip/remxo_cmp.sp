* ---------------------------------------------------------------
* remxo_cmp.sp  PMOS StrongARM comparator with NOR latch
* ---------------------------------------------------------------
.subckt remxo_cmp INP INN CLK EN OUT VDD VSS

* ---------------------------------------------------------------
* Clock gate
* ---------------------------------------------------------------
* CLKB is NAND(CLK, EN). With EN low it stays high, which holds the
* StrongARM in reset while CLK runs on.
XMCN  CLKB CLK  CLKN VSS  sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.34p ps=4.68u  pd=2.34u  ; two in series, twice the inverter's 1 um for the same edge
XMEN  CLKN EN   VSS  VSS  sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.34p ad=0.68p ps=2.34u  pd=4.68u  ; series with XMCN
XMCP  CLKB CLK  VDD  VDD  sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u  ; twice the NMOS for a balanced edge
XMEP  CLKB EN   VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u  ; holds CLKB high with EN low, switches only with EN

* ---------------------------------------------------------------
* StrongARM
* ---------------------------------------------------------------
XMT   TAIL CLKB VDD  VDD  sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u  ; minimum L, 16 um of input pair decides in ns

* input pair
XM1   XP   INP  TAIL VDD  sg13_lv_pmos w=16u  l=1u    ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; 16 um2 by width, since a longer L raised the latch share
XM2   XN   INN  TAIL VDD  sg13_lv_pmos w=16u  l=1u    ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; matches XM1

* cross-coupled pairs
XM3   ON   OP   XP   VDD  sg13_lv_pmos w=8u   l=0.5u  ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; 4 um2, total sigma 1.2 mV against 1.8 mV at 2 um2
XM4   OP   ON   XN   VDD  sg13_lv_pmos w=8u   l=0.5u  ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; matches XM3
XM5   ON   OP   VSS  VSS  sg13_lv_nmos w=8u   l=1u    ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; 8 um2 by width, L of 2 um raised the offset
XM6   OP   ON   VSS  VSS  sg13_lv_nmos w=8u   l=1u    ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; matches XM5

* reset to VSS while CLK is low
XMR1  ON   CLKB VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u  ; minimum, 500 ns to clear the outputs
XMR2  OP   CLKB VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u  ; matches XMR1
XMR3  XP   CLKB VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u  ; clears the input drains
XMR4  XN   CLKB VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u  ; matches XMR3

* ---------------------------------------------------------------
* NOR SR latch
* ---------------------------------------------------------------
* Q is set by OP and cleared by ON, and holds while both are low.
XMLN1 Q    ON   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u  ; small load on the StrongARM
XMLN2 Q    QB   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u  ; minimum, static logic
XMLP1 QS   ON   VDD  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  ; two in series, so twice the NMOS
XMLP2 Q    QB   QS   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  ; series with XMLP1
XMLN3 QB   OP   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u  ; mirrors XMLN1
XMLN4 QB   Q    VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u  ; mirrors XMLN2
XMLP3 QBS  OP   VDD  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  ; mirrors XMLP1
XMLP4 QB   Q    QBS  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  ; mirrors XMLP2

* With EN low the StrongARM never decides, so Q is cleared. Left alone,
* the latch can power up balanced with both outputs at mid-rail and draw
* crowbar current through itself and the output buffer.
XMEI  ENB  EN   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u  ; enable inverter, minimum
XMEJ  ENB  EN   VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u  ; enable inverter, minimum
XMLR  Q    ENB  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u  ; clears Q against the off PMOS stack, minimum

* ---------------------------------------------------------------
* Output buffer
* ---------------------------------------------------------------
XMON  OUT  QB   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u  ; one logic input as load
XMOP  OUT  QB   VDD  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  ; balances XMON

* ---------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------
XCP1  CLKB VSS  cparasitic c=3f
XCP2  TAIL VSS  cparasitic c=2f
XCP3  OP   VSS  cparasitic c=2f
XCP4  ON   VSS  cparasitic c=2f

.ends remxo_cmp
