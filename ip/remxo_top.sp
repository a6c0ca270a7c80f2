* ---------------------------------------------------------------
* remxo_top.sp  REMXO analog blocks and interconnect
* ---------------------------------------------------------------
.subckt remxo_top XI XO IREF VREF CLK EN
+ CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ CMP CLK_OUT VDD VSS

* ---------------------------------------------------------------
* Blocks
* ---------------------------------------------------------------
xcore    XI XO VREF IBS VDD VSS remxo_core
xmirror  IREF EN PSUM IN_LAD IPK IBS XO VDD VSS remxo_mirror
xladder  CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+        PSUM IN_LAD VDD VSS remxo_ladder
xpkdet   XI VREF IPK VPK VREP VDD VSS remxo_pkdet
xcmp     VPK VREP CLK EN CMP VDD VSS remxo_cmp
xsquarer XI CLK_OUT EN VDD VSS remxo_squarer

* ---------------------------------------------------------------
* Wire loads between blocks
* ---------------------------------------------------------------
xw_xi    XI     VSS cparasitic c=40f    ; core gate to detector and squarer, 200 um
xw_xo    XO     VSS cparasitic c=20f    ; mirror output to core drain, 100 um
xw_psum  PSUM   VSS cparasitic c=15f    ; ladder to mirror diode, 80 um
xw_inlad IN_LAD VSS cparasitic c=10f    ; ladder input to mirror sink, 50 um
xw_ibs   IBS    VSS cparasitic c=10f    ; servo bias, 50 um
xw_ipk   IPK    VSS cparasitic c=10f    ; detector bias, 50 um
xw_vref  VREF   VSS cparasitic c=20f    ; reference to core and detector, 100 um
xw_vpk   VPK    VSS cparasitic c=5f     ; detector to comparator, 20 um, matched
xw_vrep  VREP   VSS cparasitic c=5f     ; replica to comparator, 20 um, matched
xw_cmp   CMP    VSS cparasitic c=10f    ; comparator to logic, 50 um
xw_clk   CLK    VSS cparasitic c=10f    ; logic clock to comparator, 50 um
xw_out   CLK_OUT VSS cparasitic c=10f   ; squarer output to pin, 50 um
.ends remxo_top
