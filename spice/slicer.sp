* slicer
.subckt slicer inp inn ck outp outn vdd vss

* INPUT PAIR AND TAIL
Nntail s ck vss vss nmos_lvt l=20n nfin=12 delvtrand={agauss(0, sigvt/sqrt(12), 1)}     $ evaluation current that resolves 20 mV in 17 ps at ss
Nninp dn inp s vss nmos_lvt l=20n nfin=16 delvtrand={agauss(0, sigvt/sqrt(16), 1)}      $ 16 fins keep the pair's offset near 5 mV sigma
Nninn dp inn s vss nmos_lvt l=20n nfin=16 delvtrand={agauss(0, sigvt/sqrt(16), 1)}      $ matched to inp

* REGENERATIVE LATCH
Nnlatn outn outp dn vss nmos_lvt l=20n nfin=6 delvtrand={agauss(0, sigvt/sqrt(6), 1)}   $ offset referred through the pair's gain, small load on dn
Nnlatp outp outn dp vss nmos_lvt l=20n nfin=6 delvtrand={agauss(0, sigvt/sqrt(6), 1)}   $ matched to its partner
Nplatn outn outp vdd vdd pmos_lvt l=20n nfin=6 delvtrand={agauss(0, sigvt/sqrt(6), 1)}  $ restores the winning side to vdd within the evaluation phase
Nplatp outp outn vdd vdd pmos_lvt l=20n nfin=6 delvtrand={agauss(0, sigvt/sqrt(6), 1)}  $ matched to its partner

* PRECHARGE
Npren outn ck vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}     $ resets the output within the 62 ps low phase at ss
Nprep outp ck vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}     $ same as its partner
Nprdn dn ck vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}       $ clears the inner node so no decision is remembered
Nprdp dp ck vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}       $ same as its partner

* WIRES
Coutn outn vss {0.15f*cscale*wscale}
Coutp outp vss {0.15f*cscale*wscale}
.ends
