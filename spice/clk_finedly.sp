* clk_finedly
.subckt clk_finedly ck fine2 fine1 fine0 ckd vdd vss

* CODE COMPLEMENTS
Nnc2 fineb2 fine2 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Npc2 fineb2 fine2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Cfineb2 fineb2 vss {0.15f*cscale*wscale}
Nnc1 fineb1 fine1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Npc1 fineb1 fine1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Cfineb1 fineb1 vss {0.15f*cscale*wscale}
Nnc0 fineb0 fine0 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Npc0 fineb0 fine0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Cfineb0 fineb0 vss {0.15f*cscale*wscale}

* DELAY STAGES
* An unloaded node follows every loaded one, so the slow edge of a bank never drives the next bank.
* The banks sit in pairs on both clock polarities (n1, n3 and n6, n8), so the trip-point offsets of
* the inverters after them cancel in the duty cycle. n4 and n5 only set the polarity.
Nnd1 n1 ck vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}   $ sets the delay per unit of load
Npd1 n1 ck vdd vdd pmos_lvt l=20n nfin=5 delvtrand={agauss(0, sigvt/sqrt(5), 1)}   $ wider than n for equal rise and fall
Cn1 n1 vss {0.15f*cscale*wscale}
Nsn1_2 n1 fine2 c1_2 vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}   $ switch of 4 units, well below the stage resistance
Nsp1_2 n1 fineb2 c1_2 vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}   $ switch of 4 units, passes the full swing
Cl1_2 c1_2 vss {0.96f*cscale}   $ 4 units of load
Nsn1_1 n1 fine1 c1_1 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ switch of 2 units, well below the stage resistance
Nsp1_1 n1 fineb1 c1_1 vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ switch of 2 units, passes the full swing
Cl1_1 c1_1 vss {0.48f*cscale}   $ 2 units of load
Nsn1_0 n1 fine0 c1_0 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ switch of 1 unit, well below the stage resistance
Nsp1_0 n1 fineb0 c1_0 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ switch of 1 unit, passes the full swing
Cl1_0 c1_0 vss {0.24f*cscale}   $ 1 unit of load
Nnd2 n2 n1 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ restores the edge
Npd2 n2 n1 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}   $ wider than n for equal rise and fall
Cn2 n2 vss {0.15f*cscale*wscale}
Nnd3 n3 n2 vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}   $ sets the delay per unit of load
Npd3 n3 n2 vdd vdd pmos_lvt l=20n nfin=5 delvtrand={agauss(0, sigvt/sqrt(5), 1)}   $ wider than n for equal rise and fall
Cn3 n3 vss {0.15f*cscale*wscale}
Nsn3_2 n3 fine2 c3_2 vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}   $ switch of 4 units, well below the stage resistance
Nsp3_2 n3 fineb2 c3_2 vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}   $ switch of 4 units, passes the full swing
Cl3_2 c3_2 vss {0.96f*cscale}   $ 4 units of load
Nsn3_1 n3 fine1 c3_1 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ switch of 2 units, well below the stage resistance
Nsp3_1 n3 fineb1 c3_1 vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ switch of 2 units, passes the full swing
Cl3_1 c3_1 vss {0.48f*cscale}   $ 2 units of load
Nsn3_0 n3 fine0 c3_0 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ switch of 1 unit, well below the stage resistance
Nsp3_0 n3 fineb0 c3_0 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ switch of 1 unit, passes the full swing
Cl3_0 c3_0 vss {0.24f*cscale}   $ 1 unit of load
Nnd4 n4 n3 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ restores the edge
Npd4 n4 n3 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}   $ wider than n for equal rise and fall
Cn4 n4 vss {0.15f*cscale*wscale}
Nnd5 n5 n4 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ restores the edge
Npd5 n5 n4 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}   $ wider than n for equal rise and fall
Cn5 n5 vss {0.15f*cscale*wscale}
Nnd6 n6 n5 vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}   $ sets the delay per unit of load
Npd6 n6 n5 vdd vdd pmos_lvt l=20n nfin=5 delvtrand={agauss(0, sigvt/sqrt(5), 1)}   $ wider than n for equal rise and fall
Cn6 n6 vss {0.15f*cscale*wscale}
Nsn6_2 n6 fine2 c6_2 vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}   $ switch of 4 units, well below the stage resistance
Nsp6_2 n6 fineb2 c6_2 vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}   $ switch of 4 units, passes the full swing
Cl6_2 c6_2 vss {0.96f*cscale}   $ 4 units of load
Nsn6_1 n6 fine1 c6_1 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ switch of 2 units, well below the stage resistance
Nsp6_1 n6 fineb1 c6_1 vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ switch of 2 units, passes the full swing
Cl6_1 c6_1 vss {0.48f*cscale}   $ 2 units of load
Nsn6_0 n6 fine0 c6_0 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ switch of 1 unit, well below the stage resistance
Nsp6_0 n6 fineb0 c6_0 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ switch of 1 unit, passes the full swing
Cl6_0 c6_0 vss {0.24f*cscale}   $ 1 unit of load
Nnd7 n7 n6 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ restores the edge
Npd7 n7 n6 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}   $ wider than n for equal rise and fall
Cn7 n7 vss {0.15f*cscale*wscale}
Nnd8 n8 n7 vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}   $ sets the delay per unit of load
Npd8 n8 n7 vdd vdd pmos_lvt l=20n nfin=5 delvtrand={agauss(0, sigvt/sqrt(5), 1)}   $ wider than n for equal rise and fall
Cn8 n8 vss {0.15f*cscale*wscale}
Nsn8_2 n8 fine2 c8_2 vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}   $ switch of 4 units, well below the stage resistance
Nsp8_2 n8 fineb2 c8_2 vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}   $ switch of 4 units, passes the full swing
Cl8_2 c8_2 vss {0.96f*cscale}   $ 4 units of load
Nsn8_1 n8 fine1 c8_1 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ switch of 2 units, well below the stage resistance
Nsp8_1 n8 fineb1 c8_1 vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ switch of 2 units, passes the full swing
Cl8_1 c8_1 vss {0.48f*cscale}   $ 2 units of load
Nsn8_0 n8 fine0 c8_0 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ switch of 1 unit, well below the stage resistance
Nsp8_0 n8 fineb0 c8_0 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ switch of 1 unit, passes the full swing
Cl8_0 c8_0 vss {0.24f*cscale}   $ 1 unit of load
Nnd9 n9 n8 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ restores the edge
Npd9 n9 n8 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}   $ wider than n for equal rise and fall
Cn9 n9 vss {0.15f*cscale*wscale}
Nno ckd n9 vss vss nmos_lvt l=20n nfin=6 delvtrand={agauss(0, sigvt/sqrt(6), 1)}   $ drives the spine and the pre-driver input
Npo ckd n9 vdd vdd pmos_lvt l=20n nfin=8 delvtrand={agauss(0, sigvt/sqrt(8), 1)}   $ wider than n for equal rise and fall
Cckd ckd vss {2f*cscale*wscale}
.ends
