* zq_replica
.subckt zq_replica zpu5 zpu4 zpu3 zpu2 zpu1 zpu0 zpd5 zpd4 zpd3 zpd2 zpd1 zpd0 en sel rzq node sense vmid vdd vss

* ENABLE DECODE
* onr turns on the reference copy of the pull-up, onp the node copy and the pull-down.
Nnenb enb en vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static level, minimum size
Npenb enb en vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ twice the n width for a balanced trip point
Cenb enb vss {0.15f*cscale*wscale}
Nnselb selb sel vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static level, minimum size
Npselb selb sel vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ twice the n width for a balanced trip point
Cselb selb vss {0.15f*cscale*wscale}
Nnonr1 onr enb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static level, minimum size
Nnonr2 onr sel vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static level, minimum size
Nponr2 sonr sel vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ NOR2 stack, twice the n width
Nponr1 onr enb sonr vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ NOR2 stack, twice the n width
Conr onr vss {0.15f*cscale*wscale}
Nnonp1 onp enb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static level, minimum size
Nnonp2 onp selb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static level, minimum size
Nponp2 sonp selb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ NOR2 stack, twice the n width
Nponp1 onp enb sonp vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ NOR2 stack, twice the n width
Conp onp vss {0.15f*cscale*wscale}
Nnonrb onrb onr vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static level, minimum size
Nponrb onrb onr vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ twice the n width for a balanced trip point
Conrb onrb vss {0.15f*cscale*wscale}
Nnonpb onpb onp vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static level, minimum size
Nponpb onpb onp vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ twice the n width for a balanced trip point
Conpb onpb vss {0.15f*cscale*wscale}

* LEG DECODE
Nngr51 gr5 zpu5 sgr5 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ NAND2 stack, twice the p width
Nngr52 sgr5 onr vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ NAND2 stack, twice the p width
Npgr51 gr5 zpu5 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static level, minimum size
Npgr52 gr5 onr vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static level, minimum size
Cgr5 gr5 vss {0.15f*cscale*wscale}
Nngr41 gr4 zpu4 sgr4 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ NAND2 stack, twice the p width
Nngr42 sgr4 onr vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ NAND2 stack, twice the p width
Npgr41 gr4 zpu4 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static level, minimum size
Npgr42 gr4 onr vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static level, minimum size
Cgr4 gr4 vss {0.15f*cscale*wscale}
Nngr31 gr3 zpu3 sgr3 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ NAND2 stack, twice the p width
Nngr32 sgr3 onr vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ NAND2 stack, twice the p width
Npgr31 gr3 zpu3 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static level, minimum size
Npgr32 gr3 onr vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static level, minimum size
Cgr3 gr3 vss {0.15f*cscale*wscale}
Nngr21 gr2 zpu2 sgr2 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ NAND2 stack, twice the p width
Nngr22 sgr2 onr vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ NAND2 stack, twice the p width
Npgr21 gr2 zpu2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static level, minimum size
Npgr22 gr2 onr vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static level, minimum size
Cgr2 gr2 vss {0.15f*cscale*wscale}
Nngr11 gr1 zpu1 sgr1 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ NAND2 stack, twice the p width
Nngr12 sgr1 onr vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ NAND2 stack, twice the p width
Npgr11 gr1 zpu1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static level, minimum size
Npgr12 gr1 onr vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static level, minimum size
Cgr1 gr1 vss {0.15f*cscale*wscale}
Nngr01 gr0 zpu0 sgr0 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ NAND2 stack, twice the p width
Nngr02 sgr0 onr vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ NAND2 stack, twice the p width
Npgr01 gr0 zpu0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static level, minimum size
Npgr02 gr0 onr vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static level, minimum size
Cgr0 gr0 vss {0.15f*cscale*wscale}
Nngn51 gn5 zpu5 sgn5 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ NAND2 stack, twice the p width
Nngn52 sgn5 onp vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ NAND2 stack, twice the p width
Npgn51 gn5 zpu5 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static level, minimum size
Npgn52 gn5 onp vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static level, minimum size
Cgn5 gn5 vss {0.15f*cscale*wscale}
Nngn41 gn4 zpu4 sgn4 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ NAND2 stack, twice the p width
Nngn42 sgn4 onp vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ NAND2 stack, twice the p width
Npgn41 gn4 zpu4 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static level, minimum size
Npgn42 gn4 onp vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static level, minimum size
Cgn4 gn4 vss {0.15f*cscale*wscale}
Nngn31 gn3 zpu3 sgn3 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ NAND2 stack, twice the p width
Nngn32 sgn3 onp vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ NAND2 stack, twice the p width
Npgn31 gn3 zpu3 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static level, minimum size
Npgn32 gn3 onp vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static level, minimum size
Cgn3 gn3 vss {0.15f*cscale*wscale}
Nngn21 gn2 zpu2 sgn2 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ NAND2 stack, twice the p width
Nngn22 sgn2 onp vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ NAND2 stack, twice the p width
Npgn21 gn2 zpu2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static level, minimum size
Npgn22 gn2 onp vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static level, minimum size
Cgn2 gn2 vss {0.15f*cscale*wscale}
Nngn11 gn1 zpu1 sgn1 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ NAND2 stack, twice the p width
Nngn12 sgn1 onp vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ NAND2 stack, twice the p width
Npgn11 gn1 zpu1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static level, minimum size
Npgn12 gn1 onp vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static level, minimum size
Cgn1 gn1 vss {0.15f*cscale*wscale}
Nngn01 gn0 zpu0 sgn0 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ NAND2 stack, twice the p width
Nngn02 sgn0 onp vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ NAND2 stack, twice the p width
Npgn01 gn0 zpu0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static level, minimum size
Npgn02 gn0 onp vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static level, minimum size
Cgn0 gn0 vss {0.15f*cscale*wscale}
Nnzpdb5 zpdb5 zpd5 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static level, minimum size
Npzpdb5 zpdb5 zpd5 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ twice the n width for a balanced trip point
Czpdb5 zpdb5 vss {0.15f*cscale*wscale}
Nngd51 gd5 zpdb5 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static level, minimum size
Nngd52 gd5 onpb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static level, minimum size
Npgd52 sgd5 onpb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ NOR2 stack, twice the n width
Npgd51 gd5 zpdb5 sgd5 vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ NOR2 stack, twice the n width
Cgd5 gd5 vss {0.15f*cscale*wscale}
Nnzpdb4 zpdb4 zpd4 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static level, minimum size
Npzpdb4 zpdb4 zpd4 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ twice the n width for a balanced trip point
Czpdb4 zpdb4 vss {0.15f*cscale*wscale}
Nngd41 gd4 zpdb4 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static level, minimum size
Nngd42 gd4 onpb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static level, minimum size
Npgd42 sgd4 onpb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ NOR2 stack, twice the n width
Npgd41 gd4 zpdb4 sgd4 vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ NOR2 stack, twice the n width
Cgd4 gd4 vss {0.15f*cscale*wscale}
Nnzpdb3 zpdb3 zpd3 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static level, minimum size
Npzpdb3 zpdb3 zpd3 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ twice the n width for a balanced trip point
Czpdb3 zpdb3 vss {0.15f*cscale*wscale}
Nngd31 gd3 zpdb3 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static level, minimum size
Nngd32 gd3 onpb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static level, minimum size
Npgd32 sgd3 onpb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ NOR2 stack, twice the n width
Npgd31 gd3 zpdb3 sgd3 vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ NOR2 stack, twice the n width
Cgd3 gd3 vss {0.15f*cscale*wscale}
Nnzpdb2 zpdb2 zpd2 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static level, minimum size
Npzpdb2 zpdb2 zpd2 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ twice the n width for a balanced trip point
Czpdb2 zpdb2 vss {0.15f*cscale*wscale}
Nngd21 gd2 zpdb2 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static level, minimum size
Nngd22 gd2 onpb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static level, minimum size
Npgd22 sgd2 onpb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ NOR2 stack, twice the n width
Npgd21 gd2 zpdb2 sgd2 vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ NOR2 stack, twice the n width
Cgd2 gd2 vss {0.15f*cscale*wscale}
Nnzpdb1 zpdb1 zpd1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static level, minimum size
Npzpdb1 zpdb1 zpd1 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ twice the n width for a balanced trip point
Czpdb1 zpdb1 vss {0.15f*cscale*wscale}
Nngd11 gd1 zpdb1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static level, minimum size
Nngd12 gd1 onpb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static level, minimum size
Npgd12 sgd1 onpb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ NOR2 stack, twice the n width
Npgd11 gd1 zpdb1 sgd1 vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ NOR2 stack, twice the n width
Cgd1 gd1 vss {0.15f*cscale*wscale}
Nnzpdb0 zpdb0 zpd0 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static level, minimum size
Npzpdb0 zpdb0 zpd0 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ twice the n width for a balanced trip point
Czpdb0 zpdb0 vss {0.15f*cscale*wscale}
Nngd01 gd0 zpdb0 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static level, minimum size
Nngd02 gd0 onpb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static level, minimum size
Npgd02 sgd0 onpb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ NOR2 stack, twice the n width
Npgd01 gd0 zpdb0 sgd0 vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ NOR2 stack, twice the n width
Cgd0 gd0 vss {0.15f*cscale*wscale}

* PULL-UP COPY ON THE REFERENCE PIN
* Each leg has a quarter of the driver leg's fins and four times its resistor, so the copy
* draws a quarter of the driver's current at every code and corner.
Nprb xrb onrb vdd vdd pmos_lvt l=20n nfin=72 delvtrand={agauss(0, sigvt/sqrt(72), 1)}   $ 48 units, a quarter of the driver's base leg
Rrb xrb rzq {222.48*rscale}   $ four times the driver's base leg
Npr5 xr5 gr5 vdd vdd pmos_lvt l=20n nfin=48 delvtrand={agauss(0, sigvt/sqrt(48), 1)}   $ 32 units, a quarter of the driver's leg
Rr5 xr5 rzq {333.76*rscale}   $ four times the driver's leg
Npr4 xr4 gr4 vdd vdd pmos_lvt l=20n nfin=24 delvtrand={agauss(0, sigvt/sqrt(24), 1)}   $ 16 units, a quarter of the driver's leg
Rr4 xr4 rzq {667.52*rscale}   $ four times the driver's leg
Npr3 xr3 gr3 vdd vdd pmos_lvt l=20n nfin=12 delvtrand={agauss(0, sigvt/sqrt(12), 1)}   $ 8 units, a quarter of the driver's leg
Rr3 xr3 rzq {1335.00*rscale}   $ four times the driver's leg
Npr2 xr2 gr2 vdd vdd pmos_lvt l=20n nfin=6 delvtrand={agauss(0, sigvt/sqrt(6), 1)}   $ 4 units, a quarter of the driver's leg
Rr2 xr2 rzq {2670.00*rscale}   $ four times the driver's leg
Npr1 xr1 gr1 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}   $ 2 units, a quarter of the driver's leg
Rr1 xr1 rzq {5340.00*rscale}   $ four times the driver's leg
* A quarter of the driver's 6-fin unit leg is 1.5 fins. Two 3-fin devices in series stand for it,
* and the leg carries 1.25 % of the code range's conductance, so its residual error is negligible.
Npr0a yr0 gr0 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}   $ upper half of the 1.5-fin unit leg
Npr0b xr0 gr0 yr0 vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}   $ lower half of the 1.5-fin unit leg
Rr0 xr0 rzq {10680.00*rscale}   $ four times the driver's leg
Crzq rzq vss {0.15f*cscale*wscale}

* PULL-UP COPY ON THE NODE
Npnb xnb onpb vdd vdd pmos_lvt l=20n nfin=72 delvtrand={agauss(0, sigvt/sqrt(72), 1)}   $ 48 units, a quarter of the driver's base leg
Rnb xnb node {222.48*rscale}   $ four times the driver's base leg
Npn5 xn5 gn5 vdd vdd pmos_lvt l=20n nfin=48 delvtrand={agauss(0, sigvt/sqrt(48), 1)}   $ 32 units, a quarter of the driver's leg
Rn5 xn5 node {333.76*rscale}   $ four times the driver's leg
Npn4 xn4 gn4 vdd vdd pmos_lvt l=20n nfin=24 delvtrand={agauss(0, sigvt/sqrt(24), 1)}   $ 16 units, a quarter of the driver's leg
Rn4 xn4 node {667.52*rscale}   $ four times the driver's leg
Npn3 xn3 gn3 vdd vdd pmos_lvt l=20n nfin=12 delvtrand={agauss(0, sigvt/sqrt(12), 1)}   $ 8 units, a quarter of the driver's leg
Rn3 xn3 node {1335.00*rscale}   $ four times the driver's leg
Npn2 xn2 gn2 vdd vdd pmos_lvt l=20n nfin=6 delvtrand={agauss(0, sigvt/sqrt(6), 1)}   $ 4 units, a quarter of the driver's leg
Rn2 xn2 node {2670.00*rscale}   $ four times the driver's leg
Npn1 xn1 gn1 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}   $ 2 units, a quarter of the driver's leg
Rn1 xn1 node {5340.00*rscale}   $ four times the driver's leg
Npn0a yn0 gn0 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}   $ upper half of the 1.5-fin unit leg
Npn0b xn0 gn0 yn0 vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}   $ lower half of the 1.5-fin unit leg
Rn0 xn0 node {10680.00*rscale}   $ four times the driver's leg
Cnode node vss {0.15f*cscale*wscale}

* PULL-DOWN COPY ON THE NODE
Nndb xdb onp vss vss nmos_lvt l=20n nfin=48 delvtrand={agauss(0, sigvt/sqrt(48), 1)}   $ 48 units, a quarter of the driver's base leg
Rdb xdb node {206.24*rscale}   $ four times the driver's base leg
Nnd5 xd5 gd5 vss vss nmos_lvt l=20n nfin=32 delvtrand={agauss(0, sigvt/sqrt(32), 1)}   $ 32 units, a quarter of the driver's leg
Rd5 xd5 node {309.36*rscale}   $ four times the driver's leg
Nnd4 xd4 gd4 vss vss nmos_lvt l=20n nfin=16 delvtrand={agauss(0, sigvt/sqrt(16), 1)}   $ 16 units, a quarter of the driver's leg
Rd4 xd4 node {618.76*rscale}   $ four times the driver's leg
Nnd3 xd3 gd3 vss vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0, sigvt/sqrt(8), 1)}   $ 8 units, a quarter of the driver's leg
Rd3 xd3 node {1237.52*rscale}   $ four times the driver's leg
Nnd2 xd2 gd2 vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}   $ 4 units, a quarter of the driver's leg
Rd2 xd2 node {2475.00*rscale}   $ four times the driver's leg
Nnd1 xd1 gd1 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ 2 units, a quarter of the driver's leg
Rd1 xd1 node {4950.00*rscale}   $ four times the driver's leg
Nnd0 xd0 gd0 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ 1 unit, a quarter of the driver's leg
Rd0 xd0 node {9900.00*rscale}   $ four times the driver's leg

* MIDPOINT DIVIDER
* The switch resistances are a twentieth of each resistor and the p switch has 1.4 times the
* n fins, the ratio of their on-resistances, so vmid stays within 0.2 % of vdd/2 over the corners.
Npmt mtop enb vdd vdd pmos_lvt l=20n nfin=28 delvtrand={agauss(0, sigvt/sqrt(28), 1)}   $ about 250 ohm, equal to the n switch
Rmt mtop mid {5000*rscale}   $ 70 uA while on, settles vmid within 16 ns with its capacitor
Rmb mid mbot {5000*rscale}   $ same as the upper half
Nnmb mbot en vss vss nmos_lvt l=20n nfin=20 delvtrand={agauss(0, sigvt/sqrt(20), 1)}   $ about 250 ohm, a twentieth of the resistor
* The divider faces the comparator's kickback at every strobe with 2.5 kohm behind it, so it is decoupled.
Cmid mid vss {500f*cscale}   $ a kickback of 0.5 fC moves it by 1 mV
* vmid leaves through a pass gate equal to the sense mux, so both comparator inputs see the same
* source impedance during a decision and the kickback that reaches them stays common mode.
Nnvm vmid vdd mid vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0, sigvt/sqrt(8), 1)}   $ same as the sense mux, always on
Npvm vmid vss mid vdd pmos_lvt l=20n nfin=8 delvtrand={agauss(0, sigvt/sqrt(8), 1)}   $ same as the sense mux, always on
Cvmid vmid vss {0.15f*cscale*wscale}

* SENSE MUX
* The mux carries no current, so its resistance is not part of the comparison.
Nnsr sense selb rzq vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0, sigvt/sqrt(8), 1)}   $ charges the comparator's 50 fF input within 1 ns
Npsr sense sel rzq vdd pmos_lvt l=20n nfin=8 delvtrand={agauss(0, sigvt/sqrt(8), 1)}   $ charges the comparator's 50 fF input within 1 ns
Nnsn sense sel node vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0, sigvt/sqrt(8), 1)}   $ charges the comparator's 50 fF input within 1 ns
Npsn sense selb node vdd pmos_lvt l=20n nfin=8 delvtrand={agauss(0, sigvt/sqrt(8), 1)}   $ charges the comparator's 50 fF input within 1 ns
Csense sense vss {0.15f*cscale*wscale}
.ends
