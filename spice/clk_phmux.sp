* clk_phmux
.subckt clk_phmux ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 phsel2 phsel1 phsel0 ck vdd vss

* SELECT DECODE
Nns2 phselb2 phsel2 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Nps2 phselb2 phsel2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Cphselb2 phselb2 vss {0.15f*cscale*wscale}
Nns1 phselb1 phsel1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Nps1 phselb1 phsel1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Cphselb1 phselb1 vss {0.15f*cscale*wscale}
Nns0 phselb0 phsel0 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Nps0 phselb0 phsel0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Cphselb0 phselb0 vss {0.15f*cscale*wscale}
Nnd7a enb7 phsel2 d7a vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Nnd7b d7a phsel1 d7b vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Nnd7c d7b phsel0 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Npd7a enb7 phsel2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Npd7b enb7 phsel1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Npd7c enb7 phsel0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Cenb7 enb7 vss {0.15f*cscale*wscale}
Nne7 en7 enb7 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Npe7 en7 enb7 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Cen7 en7 vss {0.15f*cscale*wscale}
Nnd6a enb6 phsel2 d6a vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Nnd6b d6a phsel1 d6b vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Nnd6c d6b phselb0 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Npd6a enb6 phsel2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Npd6b enb6 phsel1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Npd6c enb6 phselb0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Cenb6 enb6 vss {0.15f*cscale*wscale}
Nne6 en6 enb6 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Npe6 en6 enb6 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Cen6 en6 vss {0.15f*cscale*wscale}
Nnd5a enb5 phsel2 d5a vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Nnd5b d5a phselb1 d5b vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Nnd5c d5b phsel0 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Npd5a enb5 phsel2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Npd5b enb5 phselb1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Npd5c enb5 phsel0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Cenb5 enb5 vss {0.15f*cscale*wscale}
Nne5 en5 enb5 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Npe5 en5 enb5 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Cen5 en5 vss {0.15f*cscale*wscale}
Nnd4a enb4 phsel2 d4a vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Nnd4b d4a phselb1 d4b vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Nnd4c d4b phselb0 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Npd4a enb4 phsel2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Npd4b enb4 phselb1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Npd4c enb4 phselb0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Cenb4 enb4 vss {0.15f*cscale*wscale}
Nne4 en4 enb4 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Npe4 en4 enb4 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Cen4 en4 vss {0.15f*cscale*wscale}
Nnd3a enb3 phselb2 d3a vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Nnd3b d3a phsel1 d3b vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Nnd3c d3b phsel0 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Npd3a enb3 phselb2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Npd3b enb3 phsel1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Npd3c enb3 phsel0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Cenb3 enb3 vss {0.15f*cscale*wscale}
Nne3 en3 enb3 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Npe3 en3 enb3 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Cen3 en3 vss {0.15f*cscale*wscale}
Nnd2a enb2 phselb2 d2a vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Nnd2b d2a phsel1 d2b vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Nnd2c d2b phselb0 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Npd2a enb2 phselb2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Npd2b enb2 phsel1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Npd2c enb2 phselb0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Cenb2 enb2 vss {0.15f*cscale*wscale}
Nne2 en2 enb2 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Npe2 en2 enb2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Cen2 en2 vss {0.15f*cscale*wscale}
Nnd1a enb1 phselb2 d1a vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Nnd1b d1a phselb1 d1b vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Nnd1c d1b phsel0 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Npd1a enb1 phselb2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Npd1b enb1 phselb1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Npd1c enb1 phsel0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Cenb1 enb1 vss {0.15f*cscale*wscale}
Nne1 en1 enb1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Npe1 en1 enb1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Cen1 en1 vss {0.15f*cscale*wscale}
Nnd0a enb0 phselb2 d0a vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Nnd0b d0a phselb1 d0b vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Nnd0c d0b phselb0 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Npd0a enb0 phselb2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Npd0b enb0 phselb1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Npd0c enb0 phselb0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Cenb0 enb0 vss {0.15f*cscale*wscale}
Nne0 en0 enb0 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Npe0 en0 enb0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Cen0 en0 vss {0.15f*cscale*wscale}

* PHASE BRANCHES
* The enable devices sit next to the shared node, so the seven phases that are off toggle only their own stack nodes.
Nnt7 mux en7 tn7 vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}   $ stack of two, drives the shared node
Nnp7 tn7 ph7 vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}   $ eight fins of load on each phase spine
Npt7 mux enb7 tp7 vdd pmos_lvt l=20n nfin=5 delvtrand={agauss(0, sigvt/sqrt(5), 1)}   $ wider than n, so the shared node rises as fast as it falls
Npp7 tp7 ph7 vdd vdd pmos_lvt l=20n nfin=5 delvtrand={agauss(0, sigvt/sqrt(5), 1)}   $ matches the enable device above it
Nnt6 mux en6 tn6 vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}   $ stack of two, drives the shared node
Nnp6 tn6 ph6 vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}   $ eight fins of load on each phase spine
Npt6 mux enb6 tp6 vdd pmos_lvt l=20n nfin=5 delvtrand={agauss(0, sigvt/sqrt(5), 1)}   $ wider than n, so the shared node rises as fast as it falls
Npp6 tp6 ph6 vdd vdd pmos_lvt l=20n nfin=5 delvtrand={agauss(0, sigvt/sqrt(5), 1)}   $ matches the enable device above it
Nnt5 mux en5 tn5 vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}   $ stack of two, drives the shared node
Nnp5 tn5 ph5 vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}   $ eight fins of load on each phase spine
Npt5 mux enb5 tp5 vdd pmos_lvt l=20n nfin=5 delvtrand={agauss(0, sigvt/sqrt(5), 1)}   $ wider than n, so the shared node rises as fast as it falls
Npp5 tp5 ph5 vdd vdd pmos_lvt l=20n nfin=5 delvtrand={agauss(0, sigvt/sqrt(5), 1)}   $ matches the enable device above it
Nnt4 mux en4 tn4 vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}   $ stack of two, drives the shared node
Nnp4 tn4 ph4 vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}   $ eight fins of load on each phase spine
Npt4 mux enb4 tp4 vdd pmos_lvt l=20n nfin=5 delvtrand={agauss(0, sigvt/sqrt(5), 1)}   $ wider than n, so the shared node rises as fast as it falls
Npp4 tp4 ph4 vdd vdd pmos_lvt l=20n nfin=5 delvtrand={agauss(0, sigvt/sqrt(5), 1)}   $ matches the enable device above it
Nnt3 mux en3 tn3 vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}   $ stack of two, drives the shared node
Nnp3 tn3 ph3 vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}   $ eight fins of load on each phase spine
Npt3 mux enb3 tp3 vdd pmos_lvt l=20n nfin=5 delvtrand={agauss(0, sigvt/sqrt(5), 1)}   $ wider than n, so the shared node rises as fast as it falls
Npp3 tp3 ph3 vdd vdd pmos_lvt l=20n nfin=5 delvtrand={agauss(0, sigvt/sqrt(5), 1)}   $ matches the enable device above it
Nnt2 mux en2 tn2 vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}   $ stack of two, drives the shared node
Nnp2 tn2 ph2 vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}   $ eight fins of load on each phase spine
Npt2 mux enb2 tp2 vdd pmos_lvt l=20n nfin=5 delvtrand={agauss(0, sigvt/sqrt(5), 1)}   $ wider than n, so the shared node rises as fast as it falls
Npp2 tp2 ph2 vdd vdd pmos_lvt l=20n nfin=5 delvtrand={agauss(0, sigvt/sqrt(5), 1)}   $ matches the enable device above it
Nnt1 mux en1 tn1 vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}   $ stack of two, drives the shared node
Nnp1 tn1 ph1 vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}   $ eight fins of load on each phase spine
Npt1 mux enb1 tp1 vdd pmos_lvt l=20n nfin=5 delvtrand={agauss(0, sigvt/sqrt(5), 1)}   $ wider than n, so the shared node rises as fast as it falls
Npp1 tp1 ph1 vdd vdd pmos_lvt l=20n nfin=5 delvtrand={agauss(0, sigvt/sqrt(5), 1)}   $ matches the enable device above it
Nnt0 mux en0 tn0 vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}   $ stack of two, drives the shared node
Nnp0 tn0 ph0 vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}   $ eight fins of load on each phase spine
Npt0 mux enb0 tp0 vdd pmos_lvt l=20n nfin=5 delvtrand={agauss(0, sigvt/sqrt(5), 1)}   $ wider than n, so the shared node rises as fast as it falls
Npp0 tp0 ph0 vdd vdd pmos_lvt l=20n nfin=5 delvtrand={agauss(0, sigvt/sqrt(5), 1)}   $ matches the enable device above it
Cmux mux vss {0.15f*cscale*wscale}

* OUTPUT
Nno ck mux vss vss nmos_lvt l=20n nfin=6 delvtrand={agauss(0, sigvt/sqrt(6), 1)}   $ drives the spine and the fine delay input
Npo ck mux vdd vdd pmos_lvt l=20n nfin=8 delvtrand={agauss(0, sigvt/sqrt(8), 1)}   $ wider than n for equal rise and fall
Cck ck vss {2f*cscale*wscale}
.ends
