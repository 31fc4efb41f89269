* tx_predrv
.subckt tx_predrv d zpu5 zpu4 zpu3 zpu2 zpu1 zpu0 zpd5 zpd4 zpd3 zpd2 zpd1 zpd0 gpb gp5 gp4 gp3 gp2 gp1 gp0 gnb gn5 gn4 gn3 gn2 gn1 gn0 vdd vss

* DATA INPUT
Nnd1 db d vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}   $ eight fins of load on the serialiser output
Npd1 db d vdd vdd pmos_lvt l=20n nfin=5 delvtrand={agauss(0, sigvt/sqrt(5), 1)}   $ wider than n for equal rise and fall
Cdb db vss {0.15f*cscale*wscale}
Nnd2 dt db vss vss nmos_lvt l=20n nfin=10 delvtrand={agauss(0, sigvt/sqrt(10), 1)}   $ fan-out 3.5 into the fourteen leg gates
Npd2 dt db vdd vdd pmos_lvt l=20n nfin=15 delvtrand={agauss(0, sigvt/sqrt(15), 1)}   $ wider than n for equal rise and fall
Cdt dt vss {0.15f*cscale*wscale}

* ENABLE DECODE
Nnz5 zpdb5 zpd5 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Npz5 zpdb5 zpd5 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Czpdb5 zpdb5 vss {0.15f*cscale*wscale}
Nnz4 zpdb4 zpd4 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Npz4 zpdb4 zpd4 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Czpdb4 zpdb4 vss {0.15f*cscale*wscale}
Nnz3 zpdb3 zpd3 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Npz3 zpdb3 zpd3 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Czpdb3 zpdb3 vss {0.15f*cscale*wscale}
Nnz2 zpdb2 zpd2 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Npz2 zpdb2 zpd2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Czpdb2 zpdb2 vss {0.15f*cscale*wscale}
Nnz1 zpdb1 zpd1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Npz1 zpdb1 zpd1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Czpdb1 zpdb1 vss {0.15f*cscale*wscale}
Nnz0 zpdb0 zpd0 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Npz0 zpdb0 zpd0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ static code, minimum size
Czpdb0 zpdb0 vss {0.15f*cscale*wscale}

* PULL-UP LEGS
* The base leg keeps the NAND2 with its enable tied high, so its delay matches the trim legs.
Nnpab apb dt spb vss nmos_lvt l=20n nfin=12 delvtrand={agauss(0, sigvt/sqrt(12), 1)}   $ NAND2 stack, twice the p width
Nnpeb spb vdd vss vss nmos_lvt l=20n nfin=12 delvtrand={agauss(0, sigvt/sqrt(12), 1)}   $ NAND2 stack, enable at the rail
Nppab apb dt vdd vdd pmos_lvt l=20n nfin=6 delvtrand={agauss(0, sigvt/sqrt(6), 1)}   $ fan-out 1.7 into the middle inverter
Nppeb apb vdd vdd vdd pmos_lvt l=20n nfin=6 delvtrand={agauss(0, sigvt/sqrt(6), 1)}   $ NAND2 enable, same as the data input
Capb apb vss {0.15f*cscale*wscale}
Nnpmb bpb apb vss vss nmos_lvt l=20n nfin=12 delvtrand={agauss(0, sigvt/sqrt(12), 1)}   $ fan-out 3.0 into the final inverter
Nppmb bpb apb vdd vdd pmos_lvt l=20n nfin=18 delvtrand={agauss(0, sigvt/sqrt(18), 1)}   $ wider than n for equal rise and fall
Cbpb bpb vss {0.15f*cscale*wscale}
Nnpob gpb bpb vss vss nmos_lvt l=20n nfin=36 delvtrand={agauss(0, sigvt/sqrt(36), 1)}   $ fan-out 3.2 into the 288-fin leg gate
Nppob gpb bpb vdd vdd pmos_lvt l=20n nfin=54 delvtrand={agauss(0, sigvt/sqrt(54), 1)}   $ wider than n for equal rise and fall
Cgpb gpb vss {0.15f*cscale*wscale}
Nnpa5 ap5 dt sp5 vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0, sigvt/sqrt(8), 1)}   $ NAND2 stack, twice the p width
Nnpe5 sp5 zpu5 vss vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0, sigvt/sqrt(8), 1)}   $ NAND2 stack, enable at the rail
Nppa5 ap5 dt vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}   $ fan-out 1.7 into the middle inverter
Nppe5 ap5 zpu5 vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}   $ NAND2 enable, same as the data input
Cap5 ap5 vss {0.15f*cscale*wscale}
Nnpm5 bp5 ap5 vss vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0, sigvt/sqrt(8), 1)}   $ fan-out 3.0 into the final inverter
Nppm5 bp5 ap5 vdd vdd pmos_lvt l=20n nfin=12 delvtrand={agauss(0, sigvt/sqrt(12), 1)}   $ wider than n for equal rise and fall
Cbp5 bp5 vss {0.15f*cscale*wscale}
Nnpo5 gp5 bp5 vss vss nmos_lvt l=20n nfin=24 delvtrand={agauss(0, sigvt/sqrt(24), 1)}   $ fan-out 3.2 into the 192-fin leg gate
Nppo5 gp5 bp5 vdd vdd pmos_lvt l=20n nfin=36 delvtrand={agauss(0, sigvt/sqrt(36), 1)}   $ wider than n for equal rise and fall
Cgp5 gp5 vss {0.15f*cscale*wscale}
Nnpa4 ap4 dt sp4 vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}   $ NAND2 stack, twice the p width
Nnpe4 sp4 zpu4 vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}   $ NAND2 stack, enable at the rail
Nppa4 ap4 dt vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ fan-out 1.7 into the middle inverter
Nppe4 ap4 zpu4 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ NAND2 enable, same as the data input
Cap4 ap4 vss {0.15f*cscale*wscale}
Nnpm4 bp4 ap4 vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}   $ fan-out 3.0 into the final inverter
Nppm4 bp4 ap4 vdd vdd pmos_lvt l=20n nfin=6 delvtrand={agauss(0, sigvt/sqrt(6), 1)}   $ wider than n for equal rise and fall
Cbp4 bp4 vss {0.15f*cscale*wscale}
Nnpo4 gp4 bp4 vss vss nmos_lvt l=20n nfin=12 delvtrand={agauss(0, sigvt/sqrt(12), 1)}   $ fan-out 3.2 into the 96-fin leg gate
Nppo4 gp4 bp4 vdd vdd pmos_lvt l=20n nfin=18 delvtrand={agauss(0, sigvt/sqrt(18), 1)}   $ wider than n for equal rise and fall
Cgp4 gp4 vss {0.15f*cscale*wscale}
Nnpa3 ap3 dt sp3 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ NAND2 stack, twice the p width
Nnpe3 sp3 zpu3 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ NAND2 stack, enable at the rail
Nppa3 ap3 dt vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ fan-out 1.7 into the middle inverter
Nppe3 ap3 zpu3 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ NAND2 enable, same as the data input
Cap3 ap3 vss {0.15f*cscale*wscale}
Nnpm3 bp3 ap3 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ fan-out 3.0 into the final inverter
Nppm3 bp3 ap3 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}   $ wider than n for equal rise and fall
Cbp3 bp3 vss {0.15f*cscale*wscale}
Nnpo3 gp3 bp3 vss vss nmos_lvt l=20n nfin=6 delvtrand={agauss(0, sigvt/sqrt(6), 1)}   $ fan-out 3.2 into the 48-fin leg gate
Nppo3 gp3 bp3 vdd vdd pmos_lvt l=20n nfin=9 delvtrand={agauss(0, sigvt/sqrt(9), 1)}   $ wider than n for equal rise and fall
Cgp3 gp3 vss {0.15f*cscale*wscale}
Nnpa2 ap2 dt sp2 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ NAND2 stack, twice the p width
Nnpe2 sp2 zpu2 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ NAND2 stack, enable at the rail
Nppa2 ap2 dt vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ fan-out 1.0 into the middle inverter
Nppe2 ap2 zpu2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ NAND2 enable, same as the data input
Cap2 ap2 vss {0.15f*cscale*wscale}
Nnpm2 bp2 ap2 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ fan-out 2.7 into the final inverter
Nppm2 bp2 ap2 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ wider than n for equal rise and fall
Cbp2 bp2 vss {0.15f*cscale*wscale}
Nnpo2 gp2 bp2 vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}   $ fan-out 3.0 into the 24-fin leg gate
Nppo2 gp2 bp2 vdd vdd pmos_lvt l=20n nfin=5 delvtrand={agauss(0, sigvt/sqrt(5), 1)}   $ wider than n for equal rise and fall
Cgp2 gp2 vss {0.15f*cscale*wscale}
Nnpa1 ap1 dt sp1 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ NAND2 stack, twice the p width
Nnpe1 sp1 zpu1 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ NAND2 stack, enable at the rail
Nppa1 ap1 dt vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ fan-out 1.0 into the middle inverter
Nppe1 ap1 zpu1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ NAND2 enable, same as the data input
Cap1 ap1 vss {0.15f*cscale*wscale}
Nnpm1 bp1 ap1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ fan-out 1.7 into the final inverter
Nppm1 bp1 ap1 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ wider than n for equal rise and fall
Cbp1 bp1 vss {0.15f*cscale*wscale}
Nnpo1 gp1 bp1 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ fan-out 2.4 into the 12-fin leg gate
Nppo1 gp1 bp1 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}   $ wider than n for equal rise and fall
Cgp1 gp1 vss {0.15f*cscale*wscale}
Nnpa0 ap0 dt sp0 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ NAND2 stack, twice the p width
Nnpe0 sp0 zpu0 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ NAND2 stack, enable at the rail
Nppa0 ap0 dt vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ fan-out 1.0 into the middle inverter
Nppe0 ap0 zpu0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ NAND2 enable, same as the data input
Cap0 ap0 vss {0.15f*cscale*wscale}
Nnpm0 bp0 ap0 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ fan-out 1.0 into the final inverter
Nppm0 bp0 ap0 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ wider than n for equal rise and fall
Cbp0 bp0 vss {0.15f*cscale*wscale}
Nnpo0 gp0 bp0 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ fan-out 2.0 into the 6-fin leg gate
Nppo0 gp0 bp0 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ wider than n for equal rise and fall
Cgp0 gp0 vss {0.15f*cscale*wscale}

* PULL-DOWN LEGS
* The base leg keeps the NOR2 with its enable tied low, so its delay matches the trim legs.
Nnnab anb dt vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}   $ fan-out 1.7 into the middle inverter
Nnneb anb vss vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}   $ NOR2 enable, same as the data input
Npneb snb vss vdd vdd pmos_lvt l=20n nfin=8 delvtrand={agauss(0, sigvt/sqrt(8), 1)}   $ NOR2 stack, enable at the rail
Npnab anb dt snb vdd pmos_lvt l=20n nfin=8 delvtrand={agauss(0, sigvt/sqrt(8), 1)}   $ NOR2 stack, twice the n width
Canb anb vss {0.15f*cscale*wscale}
Nnnmb bnb anb vss vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0, sigvt/sqrt(8), 1)}   $ fan-out 3.0 into the final inverter
Npnmb bnb anb vdd vdd pmos_lvt l=20n nfin=12 delvtrand={agauss(0, sigvt/sqrt(12), 1)}   $ wider than n for equal rise and fall
Cbnb bnb vss {0.15f*cscale*wscale}
Nnnob gnb bnb vss vss nmos_lvt l=20n nfin=24 delvtrand={agauss(0, sigvt/sqrt(24), 1)}   $ fan-out 3.2 into the 192-fin leg gate
Npnob gnb bnb vdd vdd pmos_lvt l=20n nfin=36 delvtrand={agauss(0, sigvt/sqrt(36), 1)}   $ wider than n for equal rise and fall
Cgnb gnb vss {0.15f*cscale*wscale}
Nnna5 an5 dt vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}   $ fan-out 1.7 into the middle inverter
Nnne5 an5 zpdb5 vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}   $ NOR2 enable, same as the data input
Npne5 sn5 zpdb5 vdd vdd pmos_lvt l=20n nfin=6 delvtrand={agauss(0, sigvt/sqrt(6), 1)}   $ NOR2 stack, enable at the rail
Npna5 an5 dt sn5 vdd pmos_lvt l=20n nfin=6 delvtrand={agauss(0, sigvt/sqrt(6), 1)}   $ NOR2 stack, twice the n width
Can5 an5 vss {0.15f*cscale*wscale}
Nnnm5 bn5 an5 vss vss nmos_lvt l=20n nfin=6 delvtrand={agauss(0, sigvt/sqrt(6), 1)}   $ fan-out 2.7 into the final inverter
Npnm5 bn5 an5 vdd vdd pmos_lvt l=20n nfin=9 delvtrand={agauss(0, sigvt/sqrt(9), 1)}   $ wider than n for equal rise and fall
Cbn5 bn5 vss {0.15f*cscale*wscale}
Nnno5 gn5 bn5 vss vss nmos_lvt l=20n nfin=16 delvtrand={agauss(0, sigvt/sqrt(16), 1)}   $ fan-out 3.2 into the 128-fin leg gate
Npno5 gn5 bn5 vdd vdd pmos_lvt l=20n nfin=24 delvtrand={agauss(0, sigvt/sqrt(24), 1)}   $ wider than n for equal rise and fall
Cgn5 gn5 vss {0.15f*cscale*wscale}
Nnna4 an4 dt vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ fan-out 1.3 into the middle inverter
Nnne4 an4 zpdb4 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ NOR2 enable, same as the data input
Npne4 sn4 zpdb4 vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}   $ NOR2 stack, enable at the rail
Npna4 an4 dt sn4 vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}   $ NOR2 stack, twice the n width
Can4 an4 vss {0.15f*cscale*wscale}
Nnnm4 bn4 an4 vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}   $ fan-out 2.5 into the final inverter
Npnm4 bn4 an4 vdd vdd pmos_lvt l=20n nfin=5 delvtrand={agauss(0, sigvt/sqrt(5), 1)}   $ wider than n for equal rise and fall
Cbn4 bn4 vss {0.15f*cscale*wscale}
Nnno4 gn4 bn4 vss vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0, sigvt/sqrt(8), 1)}   $ fan-out 3.2 into the 64-fin leg gate
Npno4 gn4 bn4 vdd vdd pmos_lvt l=20n nfin=12 delvtrand={agauss(0, sigvt/sqrt(12), 1)}   $ wider than n for equal rise and fall
Cgn4 gn4 vss {0.15f*cscale*wscale}
Nnna3 an3 dt vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ fan-out 1.7 into the middle inverter
Nnne3 an3 zpdb3 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ NOR2 enable, same as the data input
Npne3 sn3 zpdb3 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ NOR2 stack, enable at the rail
Npna3 an3 dt sn3 vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ NOR2 stack, twice the n width
Can3 an3 vss {0.15f*cscale*wscale}
Nnnm3 bn3 an3 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ fan-out 2.0 into the final inverter
Npnm3 bn3 an3 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}   $ wider than n for equal rise and fall
Cbn3 bn3 vss {0.15f*cscale*wscale}
Nnno3 gn3 bn3 vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}   $ fan-out 3.2 into the 32-fin leg gate
Npno3 gn3 bn3 vdd vdd pmos_lvt l=20n nfin=6 delvtrand={agauss(0, sigvt/sqrt(6), 1)}   $ wider than n for equal rise and fall
Cgn3 gn3 vss {0.15f*cscale*wscale}
Nnna2 an2 dt vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ fan-out 1.0 into the middle inverter
Nnne2 an2 zpdb2 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ NOR2 enable, same as the data input
Npne2 sn2 zpdb2 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ NOR2 stack, enable at the rail
Npna2 an2 dt sn2 vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ NOR2 stack, twice the n width
Can2 an2 vss {0.15f*cscale*wscale}
Nnnm2 bn2 an2 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ fan-out 1.7 into the final inverter
Npnm2 bn2 an2 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ wider than n for equal rise and fall
Cbn2 bn2 vss {0.15f*cscale*wscale}
Nnno2 gn2 bn2 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ fan-out 3.2 into the 16-fin leg gate
Npno2 gn2 bn2 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}   $ wider than n for equal rise and fall
Cgn2 gn2 vss {0.15f*cscale*wscale}
Nnna1 an1 dt vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ fan-out 1.0 into the middle inverter
Nnne1 an1 zpdb1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ NOR2 enable, same as the data input
Npne1 sn1 zpdb1 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ NOR2 stack, enable at the rail
Npna1 an1 dt sn1 vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ NOR2 stack, twice the n width
Can1 an1 vss {0.15f*cscale*wscale}
Nnnm1 bn1 an1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ fan-out 1.0 into the final inverter
Npnm1 bn1 an1 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ wider than n for equal rise and fall
Cbn1 bn1 vss {0.15f*cscale*wscale}
Nnno1 gn1 bn1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ fan-out 2.7 into the 8-fin leg gate
Npno1 gn1 bn1 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ wider than n for equal rise and fall
Cgn1 gn1 vss {0.15f*cscale*wscale}
Nnna0 an0 dt vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ fan-out 1.0 into the middle inverter
Nnne0 an0 zpdb0 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ NOR2 enable, same as the data input
Npne0 sn0 zpdb0 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ NOR2 stack, enable at the rail
Npna0 an0 dt sn0 vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ NOR2 stack, twice the n width
Can0 an0 vss {0.15f*cscale*wscale}
Nnnm0 bn0 an0 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ fan-out 1.0 into the final inverter
Npnm0 bn0 an0 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ wider than n for equal rise and fall
Cbn0 bn0 vss {0.15f*cscale*wscale}
Nnno0 gn0 bn0 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}   $ fan-out 1.3 into the 4-fin leg gate
Npno0 gn0 bn0 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ wider than n for equal rise and fall
Cgn0 gn0 vss {0.15f*cscale*wscale}
.ends
