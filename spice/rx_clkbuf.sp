* rx_clkbuf
.subckt rx_clkbuf pad rck rckb vdd vss

* FIRST GAIN STAGE
Ccouple1 pad x1 {30f*cscale}       $ large against the stage input, high-pass corner well below 8 GHz
Rfeedback1 a1 x1 {10k*rscale}      $ settles the bias within 1 ns of start-up
Nn1 a1 x1 vss vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0, sigvt/sqrt(8), 1)}     $ gain above 1 at 8 GHz into the second coupling network
Np1 a1 x1 vdd vdd pmos_lvt l=20n nfin=8 delvtrand={agauss(0, sigvt/sqrt(8), 1)}     $ equal to the n device, trip point near vdd/2

* SECOND GAIN STAGE
* Each self-biased stage shifts its bias with the curvature of its inverter. The shunt capacitor
* scales this stage's input so that its shift cancels the first stage's. Without it the two add
* up to about 2 ps of duty error at ss.
Ccouple2 a1 x2 {10f*cscale}        $ with the shunt, divides the first stage's swing by about 3
Cshunt2 x2 vss {25f*cscale}        $ sets the divider ratio
Rfeedback2 a x2 {10k*rscale}       $ same bias time constant as the first stage
Nn2 a x2 vss vss nmos_lvt l=20n nfin=12 delvtrand={agauss(0, sigvt/sqrt(12), 1)}    $ steep edges at a, so follower mismatch moves them little
Np2 a x2 vdd vdd pmos_lvt l=20n nfin=12 delvtrand={agauss(0, sigvt/sqrt(12), 1)}    $ equal to the n device

* COMPLEMENT BRANCH TO RCKB
Nn3 b a vss vss nmos_lvt l=20n nfin=12 delvtrand={agauss(0, sigvt/sqrt(12), 1)}     $ large for a low trip-point spread against the second stage
Np3 b a vdd vdd pmos_lvt l=20n nfin=12 delvtrand={agauss(0, sigvt/sqrt(12), 1)}     $ equal to the n device
Nn4 c b vss vss nmos_lvt l=20n nfin=6 delvtrand={agauss(0, sigvt/sqrt(6), 1)}       $ smaller than the true branch to match its pass-gate delay
Np4 c b vdd vdd pmos_lvt l=20n nfin=6 delvtrand={agauss(0, sigvt/sqrt(6), 1)}       $ equal to the n device
Nn5 rckb c vss vss nmos_lvt l=20n nfin=16 delvtrand={agauss(0, sigvt/sqrt(16), 1)}  $ 2 fF spine, a slicer and a divider in 7 ps at ss
Np5 rckb c vdd vdd pmos_lvt l=20n nfin=16 delvtrand={agauss(0, sigvt/sqrt(16), 1)}  $ equal rise and fall on the spine

* TRUE BRANCH TO RCK
Nn6 e vdd a vss nmos_lvt l=20n nfin=12 delvtrand={agauss(0, sigvt/sqrt(12), 1)}     $ always-on pass gate standing in for one inversion
Np6 e vss a vdd pmos_lvt l=20n nfin=12 delvtrand={agauss(0, sigvt/sqrt(12), 1)}     $ same as its n half, symmetric edges
Nn7 f e vss vss nmos_lvt l=20n nfin=16 delvtrand={agauss(0, sigvt/sqrt(16), 1)}     $ larger than the complement branch to recover the pass-gate delay
Np7 f e vdd vdd pmos_lvt l=20n nfin=16 delvtrand={agauss(0, sigvt/sqrt(16), 1)}     $ equal to the n device
Nn8 rck f vss vss nmos_lvt l=20n nfin=16 delvtrand={agauss(0, sigvt/sqrt(16), 1)}   $ same as the rckb driver
Np8 rck f vdd vdd pmos_lvt l=20n nfin=16 delvtrand={agauss(0, sigvt/sqrt(16), 1)}   $ same as the rckb driver

* CROSS-COUPLED ALIGNMENT
Nn9 f c vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}       $ weak, pulls the branches into step without slowing them
Np9 f c vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}       $ equal to the n device
Nn10 c f vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}      $ mirror of the pair above
Np10 c f vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}      $ mirror of the pair above

* WIRES
Cx1 x1 vss {0.15f*cscale*wscale}
Ca1 a1 vss {0.15f*cscale*wscale}
Cx2 x2 vss {0.15f*cscale*wscale}
Ca a vss {0.15f*cscale*wscale}
Cb b vss {0.15f*cscale*wscale}
Cc c vss {0.15f*cscale*wscale}
Ce e vss {0.15f*cscale*wscale}
Cf f vss {0.15f*cscale*wscale}
Crck rck vss {2f*cscale*wscale}
Crckb rckb vss {2f*cscale*wscale}
.ends
