* tx_driver
.subckt tx_driver gpb gp5 gp4 gp3 gp2 gp1 gp0 gnb gn5 gn4 gn3 gn2 gn1 gn0 pad vdd vss

* BASE LEG
* A unit leg is 4 kohm at tt and its device takes about a third of the leg voltage,
* so a leg moves by about +25 % and -20 % over the corners and the code range covers it.
Npb xpb gpb vdd vdd pmos_lvt l=20n nfin=288 delvtrand={agauss(0, sigvt/sqrt(288), 1)}   $ 48 units, 0.6 of the 50 ohm conductance
Rpb xpb pad {55.62*rscale}   $ 48 units
Nnb xnb gnb vss vss nmos_lvt l=20n nfin=192 delvtrand={agauss(0, sigvt/sqrt(192), 1)}   $ 48 units, 0.6 of the 50 ohm conductance
Rnb xnb pad {51.56*rscale}   $ 48 units

* TRIM LEGS
* One unit is 0.0125 of the 50 ohm conductance, so the code trims it by about +-40 %.
Np5 xp5 gp5 vdd vdd pmos_lvt l=20n nfin=192 delvtrand={agauss(0, sigvt/sqrt(192), 1)}   $ 32 units, six fins a unit
Rp5 xp5 pad {83.44*rscale}   $ 32 units
Nn5 xn5 gn5 vss vss nmos_lvt l=20n nfin=128 delvtrand={agauss(0, sigvt/sqrt(128), 1)}   $ 32 units, four fins a unit
Rn5 xn5 pad {77.34*rscale}   $ 32 units
Np4 xp4 gp4 vdd vdd pmos_lvt l=20n nfin=96 delvtrand={agauss(0, sigvt/sqrt(96), 1)}   $ 16 units, six fins a unit
Rp4 xp4 pad {166.88*rscale}   $ 16 units
Nn4 xn4 gn4 vss vss nmos_lvt l=20n nfin=64 delvtrand={agauss(0, sigvt/sqrt(64), 1)}   $ 16 units, four fins a unit
Rn4 xn4 pad {154.69*rscale}   $ 16 units
Np3 xp3 gp3 vdd vdd pmos_lvt l=20n nfin=48 delvtrand={agauss(0, sigvt/sqrt(48), 1)}   $ 8 units, six fins a unit
Rp3 xp3 pad {333.75*rscale}   $ 8 units
Nn3 xn3 gn3 vss vss nmos_lvt l=20n nfin=32 delvtrand={agauss(0, sigvt/sqrt(32), 1)}   $ 8 units, four fins a unit
Rn3 xn3 pad {309.38*rscale}   $ 8 units
Np2 xp2 gp2 vdd vdd pmos_lvt l=20n nfin=24 delvtrand={agauss(0, sigvt/sqrt(24), 1)}   $ 4 units, six fins a unit
Rp2 xp2 pad {667.50*rscale}   $ 4 units
Nn2 xn2 gn2 vss vss nmos_lvt l=20n nfin=16 delvtrand={agauss(0, sigvt/sqrt(16), 1)}   $ 4 units, four fins a unit
Rn2 xn2 pad {618.75*rscale}   $ 4 units
Np1 xp1 gp1 vdd vdd pmos_lvt l=20n nfin=12 delvtrand={agauss(0, sigvt/sqrt(12), 1)}   $ 2 units, six fins a unit
Rp1 xp1 pad {1335.00*rscale}   $ 2 units
Nn1 xn1 gn1 vss vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0, sigvt/sqrt(8), 1)}   $ 2 units, four fins a unit
Rn1 xn1 pad {1237.50*rscale}   $ 2 units
Np0 xp0 gp0 vdd vdd pmos_lvt l=20n nfin=6 delvtrand={agauss(0, sigvt/sqrt(6), 1)}   $ 1 unit, six fins a unit
Rp0 xp0 pad {2670.00*rscale}   $ 1 unit
Nn0 xn0 gn0 vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}   $ 1 unit, four fins a unit
Rn0 xn0 pad {2475.00*rscale}   $ 1 unit

Cpad pad vss {0.15f*cscale*wscale}
.ends
