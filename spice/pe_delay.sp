* pe_delay
.subckt pe_delay ck code3 code2 code1 code0 cko vdd vss

* INPUT BUFFER
Nn1 a ck vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}                   $ spine load kept under 0.5 fF, threshold sigma 7.5 mV
Np1 a ck vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}                   $ matched to n for a mid-rail trip point
Nn2 b a vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}                    $ sharpens the edge into the loaded stage
Np2 b a vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}                    $ matched to n

* LOADED STAGE
Nn3 x b vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}                    $ sets the step, about 0.55 ps per 6-fin unit
Np3 x b vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}                    $ matched to n
Nn4 cko x vss vss nmos_lvt l=20n nfin=6 delvtrand={agauss(0, sigvt/sqrt(6), 1)}                  $ drives the 2 fF output wire and one mux input
Np4 cko x vdd vdd pmos_lvt l=20n nfin=6 delvtrand={agauss(0, sigvt/sqrt(6), 1)}                  $ matched to n

* CODE DRIVERS
Nc3 ctl3 code3 vss vss nmos_lvt l=20n nfin=16 delvtrand={agauss(0, sigvt/sqrt(16), 1)}           $ holds ctl3 against the channel current of 8 units
Nc3p ctl3 code3 vdd vdd pmos_lvt l=20n nfin=16 delvtrand={agauss(0, sigvt/sqrt(16), 1)}          $ holds the idle units' overlap charge
Nc2 ctl2 code2 vss vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0, sigvt/sqrt(8), 1)}             $ holds ctl2 against the channel current of 4 units
Nc2p ctl2 code2 vdd vdd pmos_lvt l=20n nfin=8 delvtrand={agauss(0, sigvt/sqrt(8), 1)}            $ holds the idle units' overlap charge
Nc1 ctl1 code1 vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}             $ holds ctl1 against the channel current of 2 units
Nc1p ctl1 code1 vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}            $ holds the idle units' overlap charge
Nc0 ctl0 code0 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}             $ holds ctl0 against the channel current of one unit
Nc0p ctl0 code0 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}            $ holds the idle units' overlap charge

* SWITCHED LOAD
* Each code bit drives the source and drain of a 2^i x 6-fin device whose gate sits on x. The device is
* inverted while x falls only when its bit is set (ctl low), so the delay moves in equal steps.
Ncap3 ctl3 x ctl3 vss nmos_lvt l=20n nfin=48 delvtrand={agauss(0, sigvt/sqrt(48), 1)}            $ eight units
Ncap2 ctl2 x ctl2 vss nmos_lvt l=20n nfin=24 delvtrand={agauss(0, sigvt/sqrt(24), 1)}            $ four units
Ncap1 ctl1 x ctl1 vss nmos_lvt l=20n nfin=12 delvtrand={agauss(0, sigvt/sqrt(12), 1)}            $ two units
Ncap0 ctl0 x ctl0 vss nmos_lvt l=20n nfin=6 delvtrand={agauss(0, sigvt/sqrt(6), 1)}              $ one unit of 0.55 ps at tt

* WIRES
Ca a vss {0.15f*cscale*wscale}
Cb b vss {0.15f*cscale*wscale}
Cx x vss {0.15f*cscale*wscale}
Cctl3 ctl3 vss {0.15f*cscale*wscale}
Cctl2 ctl2 vss {0.15f*cscale*wscale}
Cctl1 ctl1 vss {0.15f*cscale*wscale}
Cctl0 ctl0 vss {0.15f*cscale*wscale}
Ccko cko vss {2f*cscale*wscale}
.ends
