* zq_comp
.subckt zq_comp inp inn swap strobe out vdd vss

* INPUT SWAP
* The pass gates carry no current, so they add no offset of their own. Swapping them turns the
* comparator's offset into an error of the opposite sign, which the swapped search repeat cancels.
Nnswb swapb swap vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static level, minimum size
Npswb swapb swap vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ twice the n width for a balanced trip point
Cswapb swapb vss {0.15f*cscale*wscale}
Nnpp ip swapb inp vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0, sigvt/sqrt(8), 1)}   $ mid-rail pass gate, about 2 kohm into the input capacitor
Nppp ip swap inp vdd pmos_lvt l=20n nfin=8 delvtrand={agauss(0, sigvt/sqrt(8), 1)}   $ p half of the same pass gate
Nnnp ip swap inn vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0, sigvt/sqrt(8), 1)}   $ same as the straight pass gate
Npnp ip swapb inn vdd pmos_lvt l=20n nfin=8 delvtrand={agauss(0, sigvt/sqrt(8), 1)}   $ same as the straight pass gate
Nnnn in swapb inn vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0, sigvt/sqrt(8), 1)}   $ same as the straight pass gate
Npnn in swap inn vdd pmos_lvt l=20n nfin=8 delvtrand={agauss(0, sigvt/sqrt(8), 1)}   $ same as the straight pass gate
Nnpn in swap inp vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0, sigvt/sqrt(8), 1)}   $ same as the straight pass gate
Nppn in swapb inp vdd pmos_lvt l=20n nfin=8 delvtrand={agauss(0, sigvt/sqrt(8), 1)}   $ same as the straight pass gate
* The pair's gates kick back at each strobe edge. Equal capacitors on both sides take the charge
* faster than either source can answer through its pass gate, so the kick stays common mode
* whatever the source impedances of node and vmid.
Cip ip vss {50f*cscale}   $ holds the input through the decision, settles through the pass gate in about 100 ps
Cin in vss {50f*cscale}   $ same as ip

* INPUT PAIR AND TAIL
Nntail s strobe vss vss nmos_lvt l=20n nfin=12 delvtrand={agauss(0, sigvt/sqrt(12), 1)}   $ evaluation current for the pair, decision well inside a 500 ps strobe
Nnip dn ip s vss nmos_lvt l=20n nfin=64 delvtrand={agauss(0, sigvt/sqrt(64), 1)}   $ 64 fins hold the pair's offset near 2.7 mV sigma
Nnin dp in s vss nmos_lvt l=20n nfin=64 delvtrand={agauss(0, sigvt/sqrt(64), 1)}   $ matched to ip

* REGENERATIVE LATCH
Nnlatn outn outp dn vss nmos_lvt l=20n nfin=16 delvtrand={agauss(0, sigvt/sqrt(16), 1)}   $ wide so its offset referred through the pair stays near 1 mV
Nnlatp outp outn dp vss nmos_lvt l=20n nfin=16 delvtrand={agauss(0, sigvt/sqrt(16), 1)}   $ matched to its partner
Nplatn outn outp vdd vdd pmos_lvt l=20n nfin=8 delvtrand={agauss(0, sigvt/sqrt(8), 1)}   $ switches on late in the decision, so half the n width is enough
Nplatp outp outn vdd vdd pmos_lvt l=20n nfin=8 delvtrand={agauss(0, sigvt/sqrt(8), 1)}   $ matched to its partner

* PRECHARGE
Npren outn strobe vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}   $ resets the output well within the 500 ps low phase
Nprep outp strobe vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}   $ same as its partner
Nprdn dn strobe vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}   $ clears the inner node so no decision is remembered
Nprdp dp strobe vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}   $ same as its partner
Coutn outn vss {0.15f*cscale*wscale}
Coutp outp vss {0.15f*cscale*wscale}

* SR LATCH
* outn falls when ip is the higher input, which sets q.
Npset q outn vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ no speed needed at 1 GHz
Npholdq q qb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ same as the input device
Nnholdq q qb ms vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}   $ series pair, 1.5 times the pull-up
Nnset ms outn vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}   $ same as its series partner
Npreset qb outp vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ mirror of the set side
Npholdqb qb q vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ mirror of the set side
Nnholdqb qb q mr vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}   $ mirror of the set side
Nnreset mr outp vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}   $ mirror of the set side
Cq q vss {0.15f*cscale*wscale}
Cqb qb vss {0.15f*cscale*wscale}

* OUTPUT BUFFER
Nnob ob q vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ light load on the latch
Npob ob q vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ twice the n width for a balanced trip point
Cob ob vss {0.15f*cscale*wscale}
Nnout out ob vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ drives the logic's input and its wire
Npout out ob vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}   $ twice the n width for a balanced trip point
Cout out vss {0.15f*cscale*wscale}
.ends
