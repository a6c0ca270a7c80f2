* ---------------------------------------------------------------
* remxo_pkdet.sp  Source-follower peak detector with matched replica
* ---------------------------------------------------------------
.subckt remxo_pkdet XI VREF IPK VPK VREP VDD VSS

* ---------------------------------------------------------------
* Bias from the 2 uA mirror sink
* ---------------------------------------------------------------
XMPD  IPK  IPK  VDD  VDD  sg13_lv_pmos w=1u   l=4u    ng=1 m=8 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  ; 250 nA a unit, IPK at 0.53 V at ss_cold
XMPB  NB   IPK  VDD  VDD  sg13_lv_pmos w=1u   l=4u    ng=1 m=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  ; one eighth of IPK feeds the sink diode
XMND  NB   NB   VSS  VSS  sg13_lv_nmos w=1u   l=8u    ng=1 m=5 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  ; five sink units, about 58 nA each

* ---------------------------------------------------------------
* Coupling and gate bias
* ---------------------------------------------------------------
* The top plate faces XI. With PLUS on PKIN the operating point diverges
* (PKIN near -1e14 V), so keep this orientation.
XCC   XI   PKIN cap_cmim w=18.26u l=18.26u                                                            ; 500 fF, 7 % lost to 39 fF at PKIN
* PKIN sits at 8/15 of VREF rather than half, which returns the 28 mV of
* threshold lost to the coupling divider.
XRD1  VREF PKIN VSS  rhigh w=0.5u l=157.8u b=0                                                        ; seven 67 kOhm units, 0.8 uA divider
XRD2  PKIN VSS  VSS  rhigh w=0.5u l=180.4u b=0                                                        ; eight units, 250 kOhm at PKIN for a 1.2 MHz corner

* ---------------------------------------------------------------
* Peak follower
* ---------------------------------------------------------------
XMF   VDD  PKIN VPK  VSS  sg13_lv_nmos w=8u   l=1u    ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; weak inversion at the 0.5 uA peak, 2 mV sigma of dVT
XMNS  VPK  NB   VSS  VSS  sg13_lv_nmos w=1u   l=8u    ng=1 m=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  ; one unit, 1.8 mV droop a cycle on C_H
XCHP  VPK  VSS  cap_cmim w=36.51u l=36.51u                                                            ; 2 pF, 0.9 us recovery against kickback

* ---------------------------------------------------------------
* Replica at nine times the current density
* ---------------------------------------------------------------
XMR   VDD  VREF VREP VSS  sg13_lv_nmos w=8u   l=1u    ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; matches XMF
XMRS1 VREP NB   VSS  VSS  sg13_lv_nmos w=1u   l=8u    ng=1 m=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  ; unit sink, one of nine
XMRS2 VREP NB   VSS  VSS  sg13_lv_nmos w=1u   l=8u    ng=1 m=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  ; unit sink
XMRS3 VREP NB   VSS  VSS  sg13_lv_nmos w=1u   l=8u    ng=1 m=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  ; unit sink
XMRS4 VREP NB   VSS  VSS  sg13_lv_nmos w=1u   l=8u    ng=1 m=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  ; unit sink
XMRS5 VREP NB   VSS  VSS  sg13_lv_nmos w=1u   l=8u    ng=1 m=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  ; unit sink
XMRS6 VREP NB   VSS  VSS  sg13_lv_nmos w=1u   l=8u    ng=1 m=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  ; unit sink
XMRS7 VREP NB   VSS  VSS  sg13_lv_nmos w=1u   l=8u    ng=1 m=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  ; unit sink
XMRS8 VREP NB   VSS  VSS  sg13_lv_nmos w=1u   l=8u    ng=1 m=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  ; unit sink
XMRS9 VREP NB   VSS  VSS  sg13_lv_nmos w=1u   l=8u    ng=1 m=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  ; unit sink
XCHR  VREP VSS  cap_cmim w=36.51u l=36.51u                                                            ; matches XCHP for kickback

* ---------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------
XCP1  PKIN VSS  cparasitic c=3f
XCP2  NB   VSS  cparasitic c=5f

.ends remxo_pkdet
