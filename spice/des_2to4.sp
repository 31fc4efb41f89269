* des_2to4
.subckt des_2to4 d1 d0 ck q3 q2 q1 q0 vdd vss

* CLOCK DELAY
* Two slow stages into capacitors hold the capture clock back as the release delay of des_1to2
* holds back the pairs, so the capture edge stays near the middle of each pair over the corners.
Nnclock1 ckm1 ck vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}           $ light load on the rck2 spine, charges the first delay capacitor
Npclock1 ckm1 ck vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}           $ equal to the n device
Nnclock2 ckm2 ckm1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}         $ minimum device, slow into the second delay capacitor
Npclock2 ckm2 ckm1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}         $ equal to the n device
Cckm1 ckm1 vss {0.45f*cscale}                                                                    $ 0.6 fF with the wire load; with the second, about 27 ps of added delay at tt
Cckm2 ckm2 vss {0.95f*cscale}                                                                    $ 1.1 fF with the wire load, sets most of the added delay

* CLOCK BUFFER
Nnclock3 ckm ckm2 vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}          $ restores the edge
Npclock3 ckm ckm2 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}          $ equal to the n device
Nnclock4 ckd ckm vss vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0, sigvt/sqrt(8), 1)}           $ drives the clocks of six flops
Npclock4 ckd ckm vdd vdd pmos_lvt l=20n nfin=8 delvtrand={agauss(0, sigvt/sqrt(8), 1)}           $ equal to the n device

* FIRST PAIR ON THE RISING EDGE
Nphold01 hold0s1 d0 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}        $ series pair, follows the input within the low phase at ss
Nphold02 hold0a ckd hold0s1 vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}    $ same as its series partner
Nnhold01 hold0a d0 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}         $ single device, weaker than the p stack
Nphold03 hold0b ckd vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}        $ precharge has the whole low phase
Nnhold02 hold0b hold0a hold0s2 vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)} $ series pair, evaluates early in the high phase
Nnhold03 hold0s2 ckd vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}       $ same as its series partner
Nphold04 hold0x hold0b vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}     $ matches the n stack below
Nnhold04 hold0x ckd hold0s3 vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}    $ series pair, one output inverter of load
Nnhold05 hold0s3 hold0b vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}    $ same as its series partner
Nphold05 held0 hold0x vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}      $ drives one release flop
Nnhold06 held0 hold0x vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}      $ equal rise and fall
Nphold11 hold1s1 d1 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}        $ series pair, follows the input within the low phase at ss
Nphold12 hold1a ckd hold1s1 vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}    $ same as its series partner
Nnhold11 hold1a d1 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}         $ single device, weaker than the p stack
Nphold13 hold1b ckd vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}        $ precharge has the whole low phase
Nnhold12 hold1b hold1a hold1s2 vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)} $ series pair, evaluates early in the high phase
Nnhold13 hold1s2 ckd vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}       $ same as its series partner
Nphold14 hold1x hold1b vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}     $ matches the n stack below
Nnhold14 hold1x ckd hold1s3 vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}    $ series pair, one output inverter of load
Nnhold15 hold1s3 hold1b vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}    $ same as its series partner
Nphold15 held1 hold1x vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}      $ drives one release flop
Nnhold16 held1 hold1x vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}      $ equal rise and fall

* WORD ON THE FALLING EDGE
Nnword01 word0s1 held0 vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}     $ series pair, follows the input within the high phase at ss
Nnword02 word0a ckd word0s1 vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}    $ same as its series partner
Npword01 word0a held0 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}      $ single device, weaker than the n stack
Nnword03 word0b ckd vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}        $ predischarge has the whole high phase
Npword02 word0b word0a word0s2 vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)} $ series pair, evaluates early in the low phase
Npword03 word0s2 ckd vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}       $ same as its series partner
Nnword04 word0x word0b vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}     $ matches the p stack above
Npword04 word0x ckd word0s3 vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}    $ series pair, one output inverter of load
Npword05 word0s3 word0b vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}    $ same as its series partner
Npword06 q0 word0x vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}         $ drives the word logic
Nnword05 q0 word0x vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}         $ equal rise and fall
Nnword11 word1s1 held1 vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}     $ series pair, follows the input within the high phase at ss
Nnword12 word1a ckd word1s1 vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}    $ same as its series partner
Npword11 word1a held1 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}      $ single device, weaker than the n stack
Nnword13 word1b ckd vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}        $ predischarge has the whole high phase
Npword12 word1b word1a word1s2 vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)} $ series pair, evaluates early in the low phase
Npword13 word1s2 ckd vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}       $ same as its series partner
Nnword14 word1x word1b vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}     $ matches the p stack above
Npword14 word1x ckd word1s3 vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}    $ series pair, one output inverter of load
Npword15 word1s3 word1b vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}    $ same as its series partner
Npword16 q1 word1x vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}         $ drives the word logic
Nnword15 q1 word1x vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}         $ equal rise and fall
Nnword21 word2s1 d0 vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}        $ series pair, follows the input within the high phase at ss
Nnword22 word2a ckd word2s1 vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}    $ same as its series partner
Npword21 word2a d0 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}         $ single device, weaker than the n stack
Nnword23 word2b ckd vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}        $ predischarge has the whole high phase
Npword22 word2b word2a word2s2 vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)} $ series pair, evaluates early in the low phase
Npword23 word2s2 ckd vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}       $ same as its series partner
Nnword24 word2x word2b vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}     $ matches the p stack above
Npword24 word2x ckd word2s3 vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}    $ series pair, one output inverter of load
Npword25 word2s3 word2b vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}    $ same as its series partner
Npword26 q2 word2x vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}         $ drives the word logic
Nnword25 q2 word2x vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}         $ equal rise and fall
Nnword31 word3s1 d1 vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}        $ series pair, follows the input within the high phase at ss
Nnword32 word3a ckd word3s1 vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}    $ same as its series partner
Npword31 word3a d1 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}         $ single device, weaker than the n stack
Nnword33 word3b ckd vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}        $ predischarge has the whole high phase
Npword32 word3b word3a word3s2 vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)} $ series pair, evaluates early in the low phase
Npword33 word3s2 ckd vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}       $ same as its series partner
Nnword34 word3x word3b vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}     $ matches the p stack above
Npword34 word3x ckd word3s3 vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}    $ series pair, one output inverter of load
Npword35 word3s3 word3b vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}    $ same as its series partner
Npword36 q3 word3x vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}         $ drives the word logic
Nnword35 q3 word3x vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}         $ equal rise and fall

* WIRES
Chold0a hold0a vss {0.15f*cscale*wscale}
Chold0b hold0b vss {0.15f*cscale*wscale}
Chold0x hold0x vss {0.15f*cscale*wscale}
Chold1a hold1a vss {0.15f*cscale*wscale}
Chold1b hold1b vss {0.15f*cscale*wscale}
Chold1x hold1x vss {0.15f*cscale*wscale}
Cword0a word0a vss {0.15f*cscale*wscale}
Cword0b word0b vss {0.15f*cscale*wscale}
Cword0x word0x vss {0.15f*cscale*wscale}
Cword1a word1a vss {0.15f*cscale*wscale}
Cword1b word1b vss {0.15f*cscale*wscale}
Cword1x word1x vss {0.15f*cscale*wscale}
Cword2a word2a vss {0.15f*cscale*wscale}
Cword2b word2b vss {0.15f*cscale*wscale}
Cword2x word2x vss {0.15f*cscale*wscale}
Cword3a word3a vss {0.15f*cscale*wscale}
Cword3b word3b vss {0.15f*cscale*wscale}
Cword3x word3x vss {0.15f*cscale*wscale}
Cckm ckm vss {0.15f*cscale*wscale}
Cwckm1 ckm1 vss {0.15f*cscale*wscale}
Cwckm2 ckm2 vss {0.15f*cscale*wscale}
Cheld0 held0 vss {0.15f*cscale*wscale}
Cheld1 held1 vss {0.15f*cscale*wscale}
Cq3 q3 vss {0.15f*cscale*wscale}
Cq2 q2 vss {0.15f*cscale*wscale}
Cq1 q1 vss {0.15f*cscale*wscale}
Cq0 q0 vss {0.15f*cscale*wscale}
Cckd ckd vss {2f*cscale*wscale}
.ends
