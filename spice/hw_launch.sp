* hw_launch
.subckt hw_launch d7 d6 d5 d4 d3 d2 d1 d0 ck q7 q6 q5 q4 q3 q2 q1 q0 vdd vss

* BIT 7
* x droops by about 0.1 V at each rising ck while d stays low, until b discharges.
* The output inverter keeps q within a few mV, so the droop is left alone.
Np1_7 s7a d7 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)} $ series pair, sets a well within the 250 ps low phase at ss
Np2_7 a7 ck s7a vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}  $ same as its series partner
Nn1_7 a7 d7 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}  $ single fin, so d moving after the edge reaches a only after b has evaluated
Np3_7 b7 ck vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}  $ precharge has the whole low phase
Nn2_7 b7 a7 s7b vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}  $ series pair, twice the x pull-down, so b falls before x droops far
Nn3_7 s7b ck vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)} $ same as its series partner
Np4_7 x7 b7 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}  $ charges x for a falling q
Nn4_7 x7 ck s7c vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}  $ series pair, small for the spine load and the droop of x
Nn5_7 s7c b7 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)} $ same as its series partner
Np5_7 q7 x7 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}  $ drives one 8:4 latch input and its wire
Nn6_7 q7 x7 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}  $ equal rise and fall on q

* BIT 6
Np1_6 s6a d6 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)} $ series pair, sets a well within the 250 ps low phase at ss
Np2_6 a6 ck s6a vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}  $ same as its series partner
Nn1_6 a6 d6 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}  $ single fin, so d moving after the edge reaches a only after b has evaluated
Np3_6 b6 ck vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}  $ precharge has the whole low phase
Nn2_6 b6 a6 s6b vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}  $ series pair, twice the x pull-down, so b falls before x droops far
Nn3_6 s6b ck vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)} $ same as its series partner
Np4_6 x6 b6 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}  $ charges x for a falling q
Nn4_6 x6 ck s6c vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}  $ series pair, small for the spine load and the droop of x
Nn5_6 s6c b6 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)} $ same as its series partner
Np5_6 q6 x6 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}  $ drives one 8:4 latch input and its wire
Nn6_6 q6 x6 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}  $ equal rise and fall on q

* BIT 5
Np1_5 s5a d5 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)} $ series pair, sets a well within the 250 ps low phase at ss
Np2_5 a5 ck s5a vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}  $ same as its series partner
Nn1_5 a5 d5 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}  $ single fin, so d moving after the edge reaches a only after b has evaluated
Np3_5 b5 ck vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}  $ precharge has the whole low phase
Nn2_5 b5 a5 s5b vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}  $ series pair, twice the x pull-down, so b falls before x droops far
Nn3_5 s5b ck vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)} $ same as its series partner
Np4_5 x5 b5 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}  $ charges x for a falling q
Nn4_5 x5 ck s5c vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}  $ series pair, small for the spine load and the droop of x
Nn5_5 s5c b5 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)} $ same as its series partner
Np5_5 q5 x5 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}  $ drives one 8:4 latch input and its wire
Nn6_5 q5 x5 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}  $ equal rise and fall on q

* BIT 4
Np1_4 s4a d4 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)} $ series pair, sets a well within the 250 ps low phase at ss
Np2_4 a4 ck s4a vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}  $ same as its series partner
Nn1_4 a4 d4 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}  $ single fin, so d moving after the edge reaches a only after b has evaluated
Np3_4 b4 ck vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}  $ precharge has the whole low phase
Nn2_4 b4 a4 s4b vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}  $ series pair, twice the x pull-down, so b falls before x droops far
Nn3_4 s4b ck vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)} $ same as its series partner
Np4_4 x4 b4 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}  $ charges x for a falling q
Nn4_4 x4 ck s4c vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}  $ series pair, small for the spine load and the droop of x
Nn5_4 s4c b4 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)} $ same as its series partner
Np5_4 q4 x4 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}  $ drives one 8:4 latch input and its wire
Nn6_4 q4 x4 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}  $ equal rise and fall on q

* BIT 3
Np1_3 s3a d3 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)} $ series pair, sets a well within the 250 ps low phase at ss
Np2_3 a3 ck s3a vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}  $ same as its series partner
Nn1_3 a3 d3 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}  $ single fin, so d moving after the edge reaches a only after b has evaluated
Np3_3 b3 ck vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}  $ precharge has the whole low phase
Nn2_3 b3 a3 s3b vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}  $ series pair, twice the x pull-down, so b falls before x droops far
Nn3_3 s3b ck vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)} $ same as its series partner
Np4_3 x3 b3 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}  $ charges x for a falling q
Nn4_3 x3 ck s3c vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}  $ series pair, small for the spine load and the droop of x
Nn5_3 s3c b3 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)} $ same as its series partner
Np5_3 q3 x3 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}  $ drives one 8:4 latch input and its wire
Nn6_3 q3 x3 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}  $ equal rise and fall on q

* BIT 2
Np1_2 s2a d2 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)} $ series pair, sets a well within the 250 ps low phase at ss
Np2_2 a2 ck s2a vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}  $ same as its series partner
Nn1_2 a2 d2 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}  $ single fin, so d moving after the edge reaches a only after b has evaluated
Np3_2 b2 ck vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}  $ precharge has the whole low phase
Nn2_2 b2 a2 s2b vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}  $ series pair, twice the x pull-down, so b falls before x droops far
Nn3_2 s2b ck vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)} $ same as its series partner
Np4_2 x2 b2 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}  $ charges x for a falling q
Nn4_2 x2 ck s2c vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}  $ series pair, small for the spine load and the droop of x
Nn5_2 s2c b2 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)} $ same as its series partner
Np5_2 q2 x2 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}  $ drives one 8:4 latch input and its wire
Nn6_2 q2 x2 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}  $ equal rise and fall on q

* BIT 1
Np1_1 s1a d1 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)} $ series pair, sets a well within the 250 ps low phase at ss
Np2_1 a1 ck s1a vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}  $ same as its series partner
Nn1_1 a1 d1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}  $ single fin, so d moving after the edge reaches a only after b has evaluated
Np3_1 b1 ck vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}  $ precharge has the whole low phase
Nn2_1 b1 a1 s1b vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}  $ series pair, twice the x pull-down, so b falls before x droops far
Nn3_1 s1b ck vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)} $ same as its series partner
Np4_1 x1 b1 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}  $ charges x for a falling q
Nn4_1 x1 ck s1c vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}  $ series pair, small for the spine load and the droop of x
Nn5_1 s1c b1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)} $ same as its series partner
Np5_1 q1 x1 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}  $ drives one 8:4 latch input and its wire
Nn6_1 q1 x1 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}  $ equal rise and fall on q

* BIT 0
Np1_0 s0a d0 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)} $ series pair, sets a well within the 250 ps low phase at ss
Np2_0 a0 ck s0a vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}  $ same as its series partner
Nn1_0 a0 d0 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}  $ single fin, so d moving after the edge reaches a only after b has evaluated
Np3_0 b0 ck vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}  $ precharge has the whole low phase
Nn2_0 b0 a0 s0b vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}  $ series pair, twice the x pull-down, so b falls before x droops far
Nn3_0 s0b ck vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)} $ same as its series partner
Np4_0 x0 b0 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}  $ charges x for a falling q
Nn4_0 x0 ck s0c vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}  $ series pair, small for the spine load and the droop of x
Nn5_0 s0c b0 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)} $ same as its series partner
Np5_0 q0 x0 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}  $ drives one 8:4 latch input and its wire
Nn6_0 q0 x0 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}  $ equal rise and fall on q

* WIRES
Cck ck vss {2f*cscale*wscale}
Ca7 a7 vss {0.15f*cscale*wscale}
Cb7 b7 vss {0.15f*cscale*wscale}
Cx7 x7 vss {0.15f*cscale*wscale}
Cq7 q7 vss {0.15f*cscale*wscale}
Ca6 a6 vss {0.15f*cscale*wscale}
Cb6 b6 vss {0.15f*cscale*wscale}
Cx6 x6 vss {0.15f*cscale*wscale}
Cq6 q6 vss {0.15f*cscale*wscale}
Ca5 a5 vss {0.15f*cscale*wscale}
Cb5 b5 vss {0.15f*cscale*wscale}
Cx5 x5 vss {0.15f*cscale*wscale}
Cq5 q5 vss {0.15f*cscale*wscale}
Ca4 a4 vss {0.15f*cscale*wscale}
Cb4 b4 vss {0.15f*cscale*wscale}
Cx4 x4 vss {0.15f*cscale*wscale}
Cq4 q4 vss {0.15f*cscale*wscale}
Ca3 a3 vss {0.15f*cscale*wscale}
Cb3 b3 vss {0.15f*cscale*wscale}
Cx3 x3 vss {0.15f*cscale*wscale}
Cq3 q3 vss {0.15f*cscale*wscale}
Ca2 a2 vss {0.15f*cscale*wscale}
Cb2 b2 vss {0.15f*cscale*wscale}
Cx2 x2 vss {0.15f*cscale*wscale}
Cq2 q2 vss {0.15f*cscale*wscale}
Ca1 a1 vss {0.15f*cscale*wscale}
Cb1 b1 vss {0.15f*cscale*wscale}
Cx1 x1 vss {0.15f*cscale*wscale}
Cq1 q1 vss {0.15f*cscale*wscale}
Ca0 a0 vss {0.15f*cscale*wscale}
Cb0 b0 vss {0.15f*cscale*wscale}
Cx0 x0 vss {0.15f*cscale*wscale}
Cq0 q0 vss {0.15f*cscale*wscale}
.ends
