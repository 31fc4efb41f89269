* srlatch
.subckt srlatch s r q qb vdd vss

* SET SIDE
* The set and reset inputs drive the bottom of each stack, so their gate load is the same
* whatever the held state. With the inputs at the top, the slicer saw a state-dependent load
* and showed about 11 mV of hysteresis.
Npset q s vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}        $ raises q within 15 ps of the slicer decision at ss
Npholdq q qb vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}       $ same as the input device
Nnholdq q qb ms vss nmos_lvt l=20n nfin=6 delvtrand={agauss(0, sigvt/sqrt(6), 1)}        $ series pair, 1.5 times the pull-up
Nnset ms s vss vss nmos_lvt l=20n nfin=6 delvtrand={agauss(0, sigvt/sqrt(6), 1)}       $ same as its series partner

* RESET SIDE
Npreset qb r vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}       $ mirror of the set side
Npholdqb qb q vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}      $ mirror of the set side
Nnholdqb qb q mr vss nmos_lvt l=20n nfin=6 delvtrand={agauss(0, sigvt/sqrt(6), 1)}       $ mirror of the set side
Nnreset mr r vss vss nmos_lvt l=20n nfin=6 delvtrand={agauss(0, sigvt/sqrt(6), 1)}       $ mirror of the set side

* WIRES
Cq q vss {0.15f*cscale*wscale}
Cqb qb vss {0.15f*cscale*wscale}
.ends
