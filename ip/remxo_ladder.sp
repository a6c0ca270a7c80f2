* ---------------------------------------------------------------
* remxo_ladder.sp  M/3M current ladder, ten bits
* ---------------------------------------------------------------
.subckt remxo_ladder CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 PSUM IN_LAD VDD VSS

* Every unit is one W/L of 20 um2, so that weak-inversion mismatch at the
* LSB end keeps sigma(w2/w1) within budget. Unit gates sit at PSUM: each
* out unit is then a diode of PSUM, its own replica, and the pinch-off
* tracks PSUM when VDD falls.

* ---------------------------------------------------------------
* Bit 9
* ---------------------------------------------------------------
XV9A    V9A    PSUM   IN_LAD VSS sg13_lv_nmos w=14u l=1.4u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; unit, vertical 3M branch
XV9B    V9B    PSUM   V9A    VSS sg13_lv_nmos w=14u l=1.4u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; unit, vertical 3M branch
XO9     PSUM   P9     V9B    VSS sg13_lv_nmos w=14u l=1.4u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; unit, out half of switched pair
XD9     VDD    Q9     V9B    VSS sg13_lv_nmos w=14u l=1.4u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; unit, dump half of switched pair
XH9     N8     PSUM   IN_LAD VSS sg13_lv_nmos w=14u l=1.4u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; unit, horizontal M toward LSB
XPQ9    Q9     CODE9  PSUM   PSUM sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; driver from PSUM, slow edge is harmless
XNQ9    Q9     CODE9  VSS    VSS  sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long, low leakage at ff_hot
XPP9    P9     Q9     PSUM   PSUM sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; driver from PSUM, slow edge is harmless
XNP9    P9     Q9     VSS    VSS  sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long, low leakage at ff_hot

* ---------------------------------------------------------------
* Bit 8
* ---------------------------------------------------------------
XV8A    V8A    PSUM   N8     VSS sg13_lv_nmos w=14u l=1.4u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; unit, vertical 3M branch
XV8B    V8B    PSUM   V8A    VSS sg13_lv_nmos w=14u l=1.4u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; unit, vertical 3M branch
XO8     PSUM   P8     V8B    VSS sg13_lv_nmos w=14u l=1.4u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; unit, out half of switched pair
XD8     VDD    Q8     V8B    VSS sg13_lv_nmos w=14u l=1.4u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; unit, dump half of switched pair
XH8     N7     PSUM   N8     VSS sg13_lv_nmos w=14u l=1.4u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; unit, horizontal M toward LSB
XPQ8    Q8     CODE8  PSUM   PSUM sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; driver from PSUM, slow edge is harmless
XNQ8    Q8     CODE8  VSS    VSS  sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long, low leakage at ff_hot
XPP8    P8     Q8     PSUM   PSUM sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; driver from PSUM, slow edge is harmless
XNP8    P8     Q8     VSS    VSS  sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long, low leakage at ff_hot

* ---------------------------------------------------------------
* Bit 7
* ---------------------------------------------------------------
XV7A    V7A    PSUM   N7     VSS sg13_lv_nmos w=14u l=1.4u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; unit, vertical 3M branch
XV7B    V7B    PSUM   V7A    VSS sg13_lv_nmos w=14u l=1.4u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; unit, vertical 3M branch
XO7     PSUM   P7     V7B    VSS sg13_lv_nmos w=14u l=1.4u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; unit, out half of switched pair
XD7     VDD    Q7     V7B    VSS sg13_lv_nmos w=14u l=1.4u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; unit, dump half of switched pair
XH7     N6     PSUM   N7     VSS sg13_lv_nmos w=14u l=1.4u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; unit, horizontal M toward LSB
XPQ7    Q7     CODE7  PSUM   PSUM sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; driver from PSUM, slow edge is harmless
XNQ7    Q7     CODE7  VSS    VSS  sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long, low leakage at ff_hot
XPP7    P7     Q7     PSUM   PSUM sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; driver from PSUM, slow edge is harmless
XNP7    P7     Q7     VSS    VSS  sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long, low leakage at ff_hot

* ---------------------------------------------------------------
* Bit 6
* ---------------------------------------------------------------
XV6A    V6A    PSUM   N6     VSS sg13_lv_nmos w=14u l=1.4u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; unit, vertical 3M branch
XV6B    V6B    PSUM   V6A    VSS sg13_lv_nmos w=14u l=1.4u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; unit, vertical 3M branch
XO6     PSUM   P6     V6B    VSS sg13_lv_nmos w=14u l=1.4u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; unit, out half of switched pair
XD6     VDD    Q6     V6B    VSS sg13_lv_nmos w=14u l=1.4u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; unit, dump half of switched pair
XH6     N5     PSUM   N6     VSS sg13_lv_nmos w=14u l=1.4u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; unit, horizontal M toward LSB
XPQ6    Q6     CODE6  PSUM   PSUM sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; driver from PSUM, slow edge is harmless
XNQ6    Q6     CODE6  VSS    VSS  sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long, low leakage at ff_hot
XPP6    P6     Q6     PSUM   PSUM sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; driver from PSUM, slow edge is harmless
XNP6    P6     Q6     VSS    VSS  sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long, low leakage at ff_hot

* ---------------------------------------------------------------
* Bit 5
* ---------------------------------------------------------------
XV5A    V5A    PSUM   N5     VSS sg13_lv_nmos w=14u l=1.4u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; unit, vertical 3M branch
XV5B    V5B    PSUM   V5A    VSS sg13_lv_nmos w=14u l=1.4u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; unit, vertical 3M branch
XO5     PSUM   P5     V5B    VSS sg13_lv_nmos w=14u l=1.4u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; unit, out half of switched pair
XD5     VDD    Q5     V5B    VSS sg13_lv_nmos w=14u l=1.4u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; unit, dump half of switched pair
XH5     N4     PSUM   N5     VSS sg13_lv_nmos w=14u l=1.4u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; unit, horizontal M toward LSB
XPQ5    Q5     CODE5  PSUM   PSUM sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; driver from PSUM, slow edge is harmless
XNQ5    Q5     CODE5  VSS    VSS  sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long, low leakage at ff_hot
XPP5    P5     Q5     PSUM   PSUM sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; driver from PSUM, slow edge is harmless
XNP5    P5     Q5     VSS    VSS  sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long, low leakage at ff_hot

* ---------------------------------------------------------------
* Bit 4
* ---------------------------------------------------------------
XV4A    V4A    PSUM   N4     VSS sg13_lv_nmos w=14u l=1.4u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; unit, vertical 3M branch
XV4B    V4B    PSUM   V4A    VSS sg13_lv_nmos w=14u l=1.4u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; unit, vertical 3M branch
XO4     PSUM   P4     V4B    VSS sg13_lv_nmos w=14u l=1.4u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; unit, out half of switched pair
XD4     VDD    Q4     V4B    VSS sg13_lv_nmos w=14u l=1.4u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; unit, dump half of switched pair
XH4     N3     PSUM   N4     VSS sg13_lv_nmos w=14u l=1.4u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; unit, horizontal M toward LSB
XPQ4    Q4     CODE4  PSUM   PSUM sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; driver from PSUM, slow edge is harmless
XNQ4    Q4     CODE4  VSS    VSS  sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long, low leakage at ff_hot
XPP4    P4     Q4     PSUM   PSUM sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; driver from PSUM, slow edge is harmless
XNP4    P4     Q4     VSS    VSS  sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long, low leakage at ff_hot

* ---------------------------------------------------------------
* Bit 3
* ---------------------------------------------------------------
XV3A    V3A    PSUM   N3     VSS sg13_lv_nmos w=14u l=1.4u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; unit, vertical 3M branch
XV3B    V3B    PSUM   V3A    VSS sg13_lv_nmos w=14u l=1.4u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; unit, vertical 3M branch
XO3     PSUM   P3     V3B    VSS sg13_lv_nmos w=14u l=1.4u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; unit, out half of switched pair
XD3     VDD    Q3     V3B    VSS sg13_lv_nmos w=14u l=1.4u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; unit, dump half of switched pair
XH3     N2     PSUM   N3     VSS sg13_lv_nmos w=14u l=1.4u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; unit, horizontal M toward LSB
XPQ3    Q3     CODE3  PSUM   PSUM sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; driver from PSUM, slow edge is harmless
XNQ3    Q3     CODE3  VSS    VSS  sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long, low leakage at ff_hot
XPP3    P3     Q3     PSUM   PSUM sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; driver from PSUM, slow edge is harmless
XNP3    P3     Q3     VSS    VSS  sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long, low leakage at ff_hot

* ---------------------------------------------------------------
* Bit 2
* ---------------------------------------------------------------
XV2A    V2A    PSUM   N2     VSS sg13_lv_nmos w=14u l=1.4u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; unit, vertical 3M branch
XV2B    V2B    PSUM   V2A    VSS sg13_lv_nmos w=14u l=1.4u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; unit, vertical 3M branch
XO2     PSUM   P2     V2B    VSS sg13_lv_nmos w=14u l=1.4u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; unit, out half of switched pair
XD2     VDD    Q2     V2B    VSS sg13_lv_nmos w=14u l=1.4u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; unit, dump half of switched pair
XH2     N1     PSUM   N2     VSS sg13_lv_nmos w=14u l=1.4u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; unit, horizontal M toward LSB
XPQ2    Q2     CODE2  PSUM   PSUM sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; driver from PSUM, slow edge is harmless
XNQ2    Q2     CODE2  VSS    VSS  sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long, low leakage at ff_hot
XPP2    P2     Q2     PSUM   PSUM sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; driver from PSUM, slow edge is harmless
XNP2    P2     Q2     VSS    VSS  sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long, low leakage at ff_hot

* ---------------------------------------------------------------
* Bit 1
* ---------------------------------------------------------------
XV1A    V1A    PSUM   N1     VSS sg13_lv_nmos w=14u l=1.4u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; unit, vertical 3M branch
XV1B    V1B    PSUM   V1A    VSS sg13_lv_nmos w=14u l=1.4u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; unit, vertical 3M branch
XO1     PSUM   P1     V1B    VSS sg13_lv_nmos w=14u l=1.4u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; unit, out half of switched pair
XD1     VDD    Q1     V1B    VSS sg13_lv_nmos w=14u l=1.4u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; unit, dump half of switched pair
XH1     N0     PSUM   N1     VSS sg13_lv_nmos w=14u l=1.4u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; unit, horizontal M toward LSB
XPQ1    Q1     CODE1  PSUM   PSUM sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; driver from PSUM, slow edge is harmless
XNQ1    Q1     CODE1  VSS    VSS  sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long, low leakage at ff_hot
XPP1    P1     Q1     PSUM   PSUM sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; driver from PSUM, slow edge is harmless
XNP1    P1     Q1     VSS    VSS  sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long, low leakage at ff_hot

* ---------------------------------------------------------------
* Bit 0
* ---------------------------------------------------------------
XV0A    V0A    PSUM   N0     VSS sg13_lv_nmos w=14u l=1.4u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; unit, vertical 3M branch
XV0B    V0B    PSUM   V0A    VSS sg13_lv_nmos w=14u l=1.4u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; unit, vertical 3M branch
XO0     PSUM   P0     V0B    VSS sg13_lv_nmos w=14u l=1.4u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; unit, out half of switched pair
XD0     VDD    Q0     V0B    VSS sg13_lv_nmos w=14u l=1.4u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; unit, dump half of switched pair
XH0     NT1    PSUM   N0     VSS sg13_lv_nmos w=14u l=1.4u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; unit, horizontal M toward LSB
XPQ0    Q0     CODE0  PSUM   PSUM sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; driver from PSUM, slow edge is harmless
XNQ0    Q0     CODE0  VSS    VSS  sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long, low leakage at ff_hot
XPP0    P0     Q0     PSUM   PSUM sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; driver from PSUM, slow edge is harmless
XNP0    P0     Q0     VSS    VSS  sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long, low leakage at ff_hot

* ---------------------------------------------------------------
* Termination, one dumped stage
* ---------------------------------------------------------------
XT1A    T1A    PSUM   NT1    VSS sg13_lv_nmos w=14u l=1.4u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; unit, dummy 3M branch
XT1B    T1B    PSUM   T1A    VSS sg13_lv_nmos w=14u l=1.4u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; unit, dummy 3M branch
XT1C    VDD    PSUM   T1B    VSS sg13_lv_nmos w=14u l=1.4u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; unit, dummy 3M branch, always dumped

.ends remxo_ladder
