* tx_clkin
.subckt tx_clkin in out vdd vss
Nn1 mid in vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}   $ one x4 kit buffer input load on the bench side
Np1 mid in vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}   $ matched to n so the pad trip point sits near vdd/2
Nn2 out mid vss vss nmos_lvt l=20n nfin=14 delvtrand={agauss(0, sigvt/sqrt(14), 1)} $ drives 2 fF spine plus about 4 fF of clock pins in 10 ps at ss
Np2 out mid vdd vdd pmos_lvt l=20n nfin=14 delvtrand={agauss(0, sigvt/sqrt(14), 1)} $ equal rise and fall on the spine
Cmid mid vss {0.15f*cscale*wscale}
Cspine out vss {2f*cscale*wscale}
.ends
