* ---------------------------------------------------------------
* remxo_core_fet.sp  REMXO Pierce core NMOS
* ---------------------------------------------------------------
.subckt remxo_core_fet D G S B
XM1     D      G      S      B    sg13_lv_nmos w=26u l=0.13u ng=16 as=5.43p ad=4.94p ps=35.93u pd=32.08u ; shortest L for the highest V_T, width for 240 ohm of small-signal rneg at ss, 1.08 V, 85 C
.ends remxo_core_fet
