* pe_capbank
.subckt pe_capbank node en code2 code1 code0 vdd vss

* SWITCHED CAPACITORS
* Each bit is an n-channel switch into a p-channel capacitor that is emptied while the switch is off.
* The switch passes the lower part of a rising edge, where the capacitor takes most charge, and opens
* again before the fall, so an enabled bit delays only the rise.

* BIT 2
Nna2 g2 en g2_m vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}                $ series pair, arms the bit in the low phase
Nnb2 g2_m code2 vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}            $ same as its series partner
Npa2 g2 en vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}                 $ reset, one stage after the enable falls
Npb2 g2 code2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}              $ static code level
Nns2 s2 g2 vss vss nmos_lvt l=20n nfin=6 delvtrand={agauss(0, sigvt/sqrt(6), 1)}                 $ turns the switch off, the first step of the reset
Nps2 s2 g2 vdd vdd pmos_lvt l=20n nfin=6 delvtrand={agauss(0, sigvt/sqrt(6), 1)}                 $ turns the switch on within the low phase
Nnd2 d2 s2 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}                 $ discharge follows the switch, so node is never tied to vss
Npd2 d2 s2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}                 $ discharge follows the switch, so node is never tied to vss
Nsw2 node s2 c2 vss nmos_lvt l=20n nfin=12 delvtrand={agauss(0, sigvt/sqrt(12), 1)}              $ passes the lower half of the rise into four units
Ndis2 c2 d2 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}                $ empties four units within the low phase
Ncap2 vdd c2 vdd vdd pmos_lvt l=20n nfin=48 delvtrand={agauss(0, sigvt/sqrt(48), 1)}             $ four units

* BIT 1
Nna1 g1 en g1_m vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}                $ series pair, arms the bit in the low phase
Nnb1 g1_m code1 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}            $ same as its series partner
Npa1 g1 en vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}                 $ reset, one stage after the enable falls
Npb1 g1 code1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}              $ static code level
Nns1 s1 g1 vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}                 $ turns the switch off, the first step of the reset
Nps1 s1 g1 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}                 $ turns the switch on within the low phase
Nnd1 d1 s1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}                 $ discharge follows the switch, so node is never tied to vss
Npd1 d1 s1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}                 $ discharge follows the switch, so node is never tied to vss
Nsw1 node s1 c1 vss nmos_lvt l=20n nfin=6 delvtrand={agauss(0, sigvt/sqrt(6), 1)}                $ passes the lower half of the rise into two units
Ndis1 c1 d1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}                $ empties two units within the low phase
Ncap1 vdd c1 vdd vdd pmos_lvt l=20n nfin=24 delvtrand={agauss(0, sigvt/sqrt(24), 1)}             $ two units

* BIT 0
Nna0 g0 en g0_m vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}                $ series pair, arms the bit in the low phase
Nnb0 g0_m code0 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}            $ same as its series partner
Npa0 g0 en vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}                 $ reset, one stage after the enable falls
Npb0 g0 code0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}              $ static code level
Nns0 s0 g0 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}                 $ turns the switch off, the first step of the reset
Nps0 s0 g0 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}                 $ turns the switch on within the low phase
Nnd0 d0 s0 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}                 $ discharge follows the switch, so node is never tied to vss
Npd0 d0 s0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}                 $ discharge follows the switch, so node is never tied to vss
Nsw0 node s0 c0 vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}                $ passes the lower half of the rise into one unit
Ndis0 c0 d0 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}                $ empties one unit within the low phase
Ncap0 vdd c0 vdd vdd pmos_lvt l=20n nfin=12 delvtrand={agauss(0, sigvt/sqrt(12), 1)}             $ one unit

* WIRES
Cg2 g2 vss {0.15f*cscale*wscale}
Cs2 s2 vss {0.15f*cscale*wscale}
Cd2 d2 vss {0.15f*cscale*wscale}
Cc2 c2 vss {0.15f*cscale*wscale}
Cg1 g1 vss {0.15f*cscale*wscale}
Cs1 s1 vss {0.15f*cscale*wscale}
Cd1 d1 vss {0.15f*cscale*wscale}
Cc1 c1 vss {0.15f*cscale*wscale}
Cg0 g0 vss {0.15f*cscale*wscale}
Cs0 s0 vss {0.15f*cscale*wscale}
Cd0 d0 vss {0.15f*cscale*wscale}
Cc0 c0 vss {0.15f*cscale*wscale}
.ends
