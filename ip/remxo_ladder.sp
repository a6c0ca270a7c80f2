* ---------------------------------------------------------------
* remxo_ladder.sp  M/3M current ladder, ten bits
* ---------------------------------------------------------------
.subckt remxo_ladder CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ PSUM IN_LAD VDD VSS

* Every unit is one 28u/2u NMOS. The area keeps weak-inversion mismatch
* at the LSB end within the w2/w1 budget, and one W/L keeps the division
* exact.
*
* Unit gates sit on VGL, one replica V_GS above VREP, and VREP sits a
* PTAT step under PSUM. VGL therefore follows PSUM down when VDD falls and
* tracks the units' threshold over process and temperature, so the LSB
* branch keeps its margin over 5 UT while the ladder input keeps room for
* its sink.
*
* Dumped current goes to PDUMP, a diode twice the PSUM diode, not to VDD.
* A saturated unit in weak inversion conducts more as its drain rises, and
* dump drains at VDD lifted the radix to about 1.83.
*
* The switch drivers run from VDRV, a copy of VGL, so that the gate
* charge of a code step is not drawn from the unit gate line.

* ---------------------------------------------------------------
* Bit 9
* ---------------------------------------------------------------
XV9A    V9A    VGL    IN_LAD VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, 3M branch
XV9B    V9B    VGL    V9A    VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, 3M branch
XO9     PSUM   P9     V9B    VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, out half of switched pair
XD9     PDUMP  Q9     V9B    VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, dump half of switched pair
XH9     N8     VGL    IN_LAD VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, horizontal M toward LSB
XPQ9    Q9     CODE9  VDRV   VDRV  sg13_lv_pmos w=1u l=0.5u ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; driver from VDRV, slow edge is harmless
XNQ9    Q9     CODE9  VSS    VSS   sg13_lv_nmos w=0.5u l=1u ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; long, low leakage at ff_hot
XPP9    P9     Q9     VDRV   VDRV  sg13_lv_pmos w=1u l=0.5u ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; driver from VDRV, slow edge is harmless
XNP9    P9     Q9     VSS    VSS   sg13_lv_nmos w=0.5u l=1u ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; long, low leakage at ff_hot

* ---------------------------------------------------------------
* Bit 8
* ---------------------------------------------------------------
XV8A    V8A    VGL    N8     VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, 3M branch
XV8B    V8B    VGL    V8A    VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, 3M branch
XO8     PSUM   P8     V8B    VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, out half of switched pair
XD8     PDUMP  Q8     V8B    VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, dump half of switched pair
XH8     N7     VGL    N8     VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, horizontal M toward LSB
XPQ8    Q8     CODE8  VDRV   VDRV  sg13_lv_pmos w=1u l=0.5u ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; driver from VDRV, slow edge is harmless
XNQ8    Q8     CODE8  VSS    VSS   sg13_lv_nmos w=0.5u l=1u ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; long, low leakage at ff_hot
XPP8    P8     Q8     VDRV   VDRV  sg13_lv_pmos w=1u l=0.5u ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; driver from VDRV, slow edge is harmless
XNP8    P8     Q8     VSS    VSS   sg13_lv_nmos w=0.5u l=1u ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; long, low leakage at ff_hot

* ---------------------------------------------------------------
* Bit 7
* ---------------------------------------------------------------
XV7A    V7A    VGL    N7     VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, 3M branch
XV7B    V7B    VGL    V7A    VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, 3M branch
XO7     PSUM   P7     V7B    VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, out half of switched pair
XD7     PDUMP  Q7     V7B    VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, dump half of switched pair
XH7     N6     VGL    N7     VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, horizontal M toward LSB
XPQ7    Q7     CODE7  VDRV   VDRV  sg13_lv_pmos w=1u l=0.5u ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; driver from VDRV, slow edge is harmless
XNQ7    Q7     CODE7  VSS    VSS   sg13_lv_nmos w=0.5u l=1u ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; long, low leakage at ff_hot
XPP7    P7     Q7     VDRV   VDRV  sg13_lv_pmos w=1u l=0.5u ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; driver from VDRV, slow edge is harmless
XNP7    P7     Q7     VSS    VSS   sg13_lv_nmos w=0.5u l=1u ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; long, low leakage at ff_hot

* ---------------------------------------------------------------
* Bit 6
* ---------------------------------------------------------------
XV6A    V6A    VGL    N6     VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, 3M branch
XV6B    V6B    VGL    V6A    VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, 3M branch
XO6     PSUM   P6     V6B    VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, out half of switched pair
XD6     PDUMP  Q6     V6B    VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, dump half of switched pair
XH6     N5     VGL    N6     VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, horizontal M toward LSB
XPQ6    Q6     CODE6  VDRV   VDRV  sg13_lv_pmos w=1u l=0.5u ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; driver from VDRV, slow edge is harmless
XNQ6    Q6     CODE6  VSS    VSS   sg13_lv_nmos w=0.5u l=1u ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; long, low leakage at ff_hot
XPP6    P6     Q6     VDRV   VDRV  sg13_lv_pmos w=1u l=0.5u ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; driver from VDRV, slow edge is harmless
XNP6    P6     Q6     VSS    VSS   sg13_lv_nmos w=0.5u l=1u ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; long, low leakage at ff_hot

* ---------------------------------------------------------------
* Bit 5
* ---------------------------------------------------------------
XV5A    V5A    VGL    N5     VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, 3M branch
XV5B    V5B    VGL    V5A    VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, 3M branch
XO5     PSUM   P5     V5B    VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, out half of switched pair
XD5     PDUMP  Q5     V5B    VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, dump half of switched pair
XH5     N4     VGL    N5     VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, horizontal M toward LSB
XPQ5    Q5     CODE5  VDRV   VDRV  sg13_lv_pmos w=1u l=0.5u ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; driver from VDRV, slow edge is harmless
XNQ5    Q5     CODE5  VSS    VSS   sg13_lv_nmos w=0.5u l=1u ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; long, low leakage at ff_hot
XPP5    P5     Q5     VDRV   VDRV  sg13_lv_pmos w=1u l=0.5u ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; driver from VDRV, slow edge is harmless
XNP5    P5     Q5     VSS    VSS   sg13_lv_nmos w=0.5u l=1u ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; long, low leakage at ff_hot

* ---------------------------------------------------------------
* Bit 4
* ---------------------------------------------------------------
XV4A    V4A    VGL    N4     VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, 3M branch
XV4B    V4B    VGL    V4A    VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, 3M branch
XO4     PSUM   P4     V4B    VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, out half of switched pair
XD4     PDUMP  Q4     V4B    VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, dump half of switched pair
XH4     N3     VGL    N4     VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, horizontal M toward LSB
XPQ4    Q4     CODE4  VDRV   VDRV  sg13_lv_pmos w=1u l=0.5u ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; driver from VDRV, slow edge is harmless
XNQ4    Q4     CODE4  VSS    VSS   sg13_lv_nmos w=0.5u l=1u ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; long, low leakage at ff_hot
XPP4    P4     Q4     VDRV   VDRV  sg13_lv_pmos w=1u l=0.5u ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; driver from VDRV, slow edge is harmless
XNP4    P4     Q4     VSS    VSS   sg13_lv_nmos w=0.5u l=1u ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; long, low leakage at ff_hot

* ---------------------------------------------------------------
* Bit 3
* ---------------------------------------------------------------
XV3A    V3A    VGL    N3     VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, 3M branch
XV3B    V3B    VGL    V3A    VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, 3M branch
XO3     PSUM   P3     V3B    VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, out half of switched pair
XD3     PDUMP  Q3     V3B    VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, dump half of switched pair
XH3     N2     VGL    N3     VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, horizontal M toward LSB
XPQ3    Q3     CODE3  VDRV   VDRV  sg13_lv_pmos w=1u l=0.5u ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; driver from VDRV, slow edge is harmless
XNQ3    Q3     CODE3  VSS    VSS   sg13_lv_nmos w=0.5u l=1u ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; long, low leakage at ff_hot
XPP3    P3     Q3     VDRV   VDRV  sg13_lv_pmos w=1u l=0.5u ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; driver from VDRV, slow edge is harmless
XNP3    P3     Q3     VSS    VSS   sg13_lv_nmos w=0.5u l=1u ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; long, low leakage at ff_hot

* ---------------------------------------------------------------
* Bit 2
* ---------------------------------------------------------------
XV2A    V2A    VGL    N2     VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, 3M branch
XV2B    V2B    VGL    V2A    VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, 3M branch
XO2     PSUM   P2     V2B    VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, out half of switched pair
XD2     PDUMP  Q2     V2B    VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, dump half of switched pair
XH2     N1     VGL    N2     VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, horizontal M toward LSB
XPQ2    Q2     CODE2  VDRV   VDRV  sg13_lv_pmos w=1u l=0.5u ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; driver from VDRV, slow edge is harmless
XNQ2    Q2     CODE2  VSS    VSS   sg13_lv_nmos w=0.5u l=1u ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; long, low leakage at ff_hot
XPP2    P2     Q2     VDRV   VDRV  sg13_lv_pmos w=1u l=0.5u ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; driver from VDRV, slow edge is harmless
XNP2    P2     Q2     VSS    VSS   sg13_lv_nmos w=0.5u l=1u ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; long, low leakage at ff_hot

* ---------------------------------------------------------------
* Bit 1
* ---------------------------------------------------------------
XV1A    V1A    VGL    N1     VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, 3M branch
XV1B    V1B    VGL    V1A    VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, 3M branch
XO1     PSUM   P1     V1B    VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, out half of switched pair
XD1     PDUMP  Q1     V1B    VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, dump half of switched pair
XH1     N0     VGL    N1     VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, horizontal M toward LSB
XPQ1    Q1     CODE1  VDRV   VDRV  sg13_lv_pmos w=1u l=0.5u ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; driver from VDRV, slow edge is harmless
XNQ1    Q1     CODE1  VSS    VSS   sg13_lv_nmos w=0.5u l=1u ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; long, low leakage at ff_hot
XPP1    P1     Q1     VDRV   VDRV  sg13_lv_pmos w=1u l=0.5u ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; driver from VDRV, slow edge is harmless
XNP1    P1     Q1     VSS    VSS   sg13_lv_nmos w=0.5u l=1u ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; long, low leakage at ff_hot

* ---------------------------------------------------------------
* Bit 0
* ---------------------------------------------------------------
XV0A    V0A    VGL    N0     VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, 3M branch
XV0B    V0B    VGL    V0A    VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, 3M branch
XO0     PSUM   P0     V0B    VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, out half of switched pair
XD0     PDUMP  Q0     V0B    VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, dump half of switched pair
XH0     NT     VGL    N0     VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, horizontal M toward LSB
XPQ0    Q0     CODE0  VDRV   VDRV  sg13_lv_pmos w=1u l=0.5u ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; driver from VDRV, slow edge is harmless
XNQ0    Q0     CODE0  VSS    VSS   sg13_lv_nmos w=0.5u l=1u ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; long, low leakage at ff_hot
XPP0    P0     Q0     VDRV   VDRV  sg13_lv_pmos w=1u l=0.5u ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; driver from VDRV, slow edge is harmless
XNP0    P0     Q0     VSS    VSS   sg13_lv_nmos w=0.5u l=1u ng=1   as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; long, low leakage at ff_hot

* ---------------------------------------------------------------
* Termination, one dumped branch
* ---------------------------------------------------------------
XT1     T1     VGL    NT     VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, dummy 3M branch
XT2     T2     VGL    T1     VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, dummy 3M branch
XT3     PDUMP  VGL    T2     VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, dummy 3M branch, always dumped

* ---------------------------------------------------------------
* Dump diode
* ---------------------------------------------------------------
XPD     PDUMP  PDUMP  VDD    VDD   sg13_lv_pmos w=320u l=0.5u ng=32 as=63.8p ad=60.8p ps=352.8u pd=332.2u      ; two PSUM diodes, so dumped drains sit at or above PSUM

* ---------------------------------------------------------------
* Gate line bias
* ---------------------------------------------------------------
* VGL = PSUM - (VGS,F - VGS,B) + VGS,R. F and B share their source and
* F runs much denser, so VREP sits a step under PSUM that grows with
* temperature like the 5 UT that the LSB branch needs. R copies the LSB
* branch at about half its density, so N0 sits up to 30 mV under VREP.
* The feeds are resistors, not mirrors of the PSUM diode, because such a
* mirror closes a loop through the ladder current that stalls the start
* and the operating point. XPG and XPB open the feeds when EN is low.
XPG     GTOP   PSUM   VDD    VDD   sg13_lv_pmos w=10u l=0.5u ng=1  as=3.4p ad=3.4p ps=20.68u pd=20.68u        ; a PSUM diode finger, opens with EN low
XRG     GTOP   VGL    VSS   rhigh w=0.5u l=340u b=0                          ; 1 MOhm, about 0.4 uA into the replica
XRD     GTOP   VDRV   VSS   rhigh w=0.5u l=340u b=0                          ; 1 MOhm, the same feed for the driver supply
XPB     BTOP   PSUM   VDD    VDD   sg13_lv_pmos w=10u l=0.5u ng=1  as=3.4p ad=3.4p ps=20.68u pd=20.68u        ; a PSUM diode finger, opens with EN low
XRB     BTOP   VSINK  VSS   rhigh w=0.5u l=340u b=0                          ; 1 MOhm, sets the shift sink
XSD     VSINK  VSINK  VSS    VSS   sg13_lv_nmos w=1u l=4u ng=1     as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; sink reference, narrow so it leaks little
XSS     VSHIFT VSINK  VSS    VSS   sg13_lv_nmos w=8u l=4u ng=8     as=1.82p ad=1.52p ps=13.64u pd=11.04u      ; eight sink fingers, carries replica and follower
XR1     VGL    VGL    VREP   VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, replica of the LSB branch
XR2     VGL    VGL    VREP   VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, replica of the LSB branch
XR3     VDRV   VDRV   VREP   VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, copy of the replica for the drivers
XR4     VDRV   VDRV   VREP   VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, copy of the replica for the drivers
XB1     VREP   VREP   VSHIFT VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, low-density side of the PTAT step
XB2     VREP   VREP   VSHIFT VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, low-density side of the PTAT step
XB3     VREP   VREP   VSHIFT VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, low-density side of the PTAT step
XB4     VREP   VREP   VSHIFT VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, low-density side of the PTAT step
XF1     F1     PSUM   VSHIFT VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, follower stack of four, high density
XF2     F2     PSUM   F1     VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, follower stack of four, high density
XF3     F3     PSUM   F2     VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, follower stack of four, high density
XF4     VDD    PSUM   F3     VSS   sg13_lv_nmos w=28u l=2u ng=1    as=9.52p ad=9.52p ps=56.68u pd=56.68u      ; unit, follower stack of four, high density

.ends remxo_ladder
