* ser2_5latch
.subckt ser2_5latch d0 d1 ck ckb q vdd vss

* D0 MASTER
Np11 u1 d0 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)} $ pull-up pair, wider because falling data sets the setup at ss
Np12 m1 ck u1 vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}  $ same as its series partner
Nn12 m1 ckb w1 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)} $ same as its series partner
Nn11 w1 d0 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)} $ input inverter, settles within the setup window at ss
Np13 e0 m1 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)} $ drives one latch or mux input
Nn13 e0 m1 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)} $ drives one latch or mux input
Np14 x1 e0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)} $ keeper, smallest device
Np15 m1 ckb x1 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)} $ keeper, smallest device
Nn15 m1 ck y1 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}  $ keeper, smallest device
Nn14 y1 e0 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)} $ keeper, smallest device

* D0 SLAVE
Np21 u2 e0 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)} $ pull-up pair, wider because falling data sets the setup at ss
Np22 m2 ckb u2 vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)} $ same as its series partner
Nn22 m2 ck w2 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}  $ same as its series partner
Nn21 w2 e0 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)} $ input inverter, settles within the setup window at ss
Np23 f0 m2 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)} $ drives one latch or mux input
Nn23 f0 m2 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)} $ drives one latch or mux input
Np24 x2 f0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)} $ keeper, smallest device
Np25 m2 ck x2 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}  $ keeper, smallest device
Nn25 m2 ckb y2 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)} $ keeper, smallest device
Nn24 y2 f0 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)} $ keeper, smallest device

* D1 MASTER
Np31 u3 d1 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)} $ pull-up pair, wider because falling data sets the setup at ss
Np32 m3 ck u3 vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}  $ same as its series partner
Nn32 m3 ckb w3 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)} $ same as its series partner
Nn31 w3 d1 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)} $ input inverter, settles within the setup window at ss
Np33 e1 m3 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)} $ drives one latch or mux input
Nn33 e1 m3 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)} $ drives one latch or mux input
Np34 x3 e1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)} $ keeper, smallest device
Np35 m3 ckb x3 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)} $ keeper, smallest device
Nn35 m3 ck y3 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}  $ keeper, smallest device
Nn34 y3 e1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)} $ keeper, smallest device

* D1 SLAVE
Np41 u4 e1 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)} $ pull-up pair, wider because falling data sets the setup at ss
Np42 m4 ckb u4 vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)} $ same as its series partner
Nn42 m4 ck w4 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}  $ same as its series partner
Nn41 w4 e1 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)} $ input inverter, settles within the setup window at ss
Np43 f1 m4 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)} $ drives one latch or mux input
Nn43 f1 m4 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)} $ drives one latch or mux input
Np44 x4 f1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)} $ keeper, smallest device
Np45 m4 ck x4 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}  $ keeper, smallest device
Nn45 m4 ckb y4 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)} $ keeper, smallest device
Nn44 y4 f1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)} $ keeper, smallest device

* D1 HALF-CYCLE DELAY
Np51 u5 f1 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)} $ pull-up pair, wider because falling data sets the setup at ss
Np52 m5 ck u5 vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}  $ same as its series partner
Nn52 m5 ckb w5 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)} $ same as its series partner
Nn51 w5 f1 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)} $ input inverter, settles within the setup window at ss
Np53 g1 m5 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)} $ drives one latch or mux input
Nn53 g1 m5 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)} $ drives one latch or mux input
Np54 x5 g1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)} $ keeper, smallest device
Np55 m5 ckb x5 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)} $ keeper, smallest device
Nn55 m5 ck y5 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}  $ keeper, smallest device
Nn54 y5 g1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)} $ keeper, smallest device

* CLOCKED MUX
* d0 leaves first. Both inputs are captured on the rising edge of ck, and q carries d0
* while ck is low after that edge and d1 while ck is high after the next one.
Np61 u6 f0 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)} $ mux leg, switches q within 25 ps of the clock at ss
Np62 y ck u6 vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}   $ same as its series partner
Nn62 y ckb w6 vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}  $ same as its series partner
Nn61 w6 f0 vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)} $ mux leg, switches q within 25 ps of the clock at ss
Np71 u7 g1 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)} $ mux leg, same as the d0 leg
Np72 y ckb u7 vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}  $ same as its series partner
Nn72 y ck w7 vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}   $ same as its series partner
Nn71 w7 g1 vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)} $ mux leg, same as the d0 leg
Np8 q y vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}    $ drives the next stage's latch inputs and wire
Nn8 q y vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}    $ equal rise and fall on q

* WIRES
Cm1 m1 vss {0.15f*cscale*wscale}
Ce0 e0 vss {0.15f*cscale*wscale}
Cm2 m2 vss {0.15f*cscale*wscale}
Cf0 f0 vss {0.15f*cscale*wscale}
Cm3 m3 vss {0.15f*cscale*wscale}
Ce1 e1 vss {0.15f*cscale*wscale}
Cm4 m4 vss {0.15f*cscale*wscale}
Cf1 f1 vss {0.15f*cscale*wscale}
Cm5 m5 vss {0.15f*cscale*wscale}
Cg1 g1 vss {0.15f*cscale*wscale}
Cy y vss {0.15f*cscale*wscale}
Cq q vss {0.15f*cscale*wscale}
.ends
