* ck_retime
.subckt ck_retime d ck q qb vdd vss

* INPUT STAGE
Np1 s1 d vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}    $ series pair, follows d within the low phase at ss
Np2 a ck s1 vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}     $ same as its series partner
Nn1 a d vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}     $ single device, smaller than the p stack

* PRECHARGE STAGE
Np3 b ck vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}    $ precharge has the whole low phase
Nn2 b a s2 vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}      $ series pair, evaluates b early in the high phase
Nn3 s2 ck vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}   $ same as its series partner

* STATE STAGE
Np4 x b vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}     $ drives both output branches
Nn4 x ck s3 vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}     $ series pair, matches the pull-up
Nn5 s3 b vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}    $ same as its series partner

* TRUE OUTPUT
* An always-on pass gate stands in for the predriver of qb, so q and qb switch together.
Np5 xt vss x vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}    $ delay matched to the complement predriver
Nn6 xt vdd x vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}    $ delay matched to the complement predriver
Np6 q xt vdd vdd pmos_lvt l=20n nfin=8 delvtrand={agauss(0, sigvt/sqrt(8), 1)}    $ spine plus eight launch flop clocks in 19 ps at ss
Nn7 q xt vss vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0, sigvt/sqrt(8), 1)}    $ equal rise and fall on the spine

* COMPLEMENT OUTPUT
Np7 xb x vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}    $ predriver, one quarter of the output inverter
Nn8 xb x vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}    $ predriver, one quarter of the output inverter
Np8 qb xb vdd vdd pmos_lvt l=20n nfin=8 delvtrand={agauss(0, sigvt/sqrt(8), 1)}   $ same load as q
Nn9 qb xb vss vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0, sigvt/sqrt(8), 1)}   $ same load as q

* WIRES
Ca a vss {0.15f*cscale*wscale}
Cb b vss {0.15f*cscale*wscale}
Cx x vss {0.15f*cscale*wscale}
Cxt xt vss {0.15f*cscale*wscale}
Cxb xb vss {0.15f*cscale*wscale}
Cq q vss {2f*cscale*wscale}
Cqb qb vss {2f*cscale*wscale}
.ends
