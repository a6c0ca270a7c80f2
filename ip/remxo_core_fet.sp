* ---------------------------------------------------------------
* remxo_core_fet.sp  REMXO Pierce core NMOS
* ---------------------------------------------------------------
.subckt remxo_core_fet D G S B
XM1     D      G      S      B    sg13_lv_nmos w=64u l=0.5u ng=16 as=12.24p ad=10.88p ps=102.72u pd=90.96u ; moderate inversion, gm 2.3 mS at 150 uA for rneg above 3 ESR
.ends remxo_core_fet
