* pe_detect
.subckt pe_detect de do ck ckb tck2 tck1 tck0 tckb2 tckb1 tckb0 vdd vss

* LOCAL CLOCKS
Nnk1 ckn ck vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}                $ one small gate on the spine, same as on ckb
Npk1 ckn ck vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}                $ matched to n
Nnk2 ckl ckn vss vss nmos_lvt l=20n nfin=6 delvtrand={agauss(0, sigvt/sqrt(6), 1)}               $ drives twenty flop clock gates and a 2 fF wire
Npk2 ckl ckn vdd vdd pmos_lvt l=20n nfin=6 delvtrand={agauss(0, sigvt/sqrt(6), 1)}               $ matched to n
Nnk3 ckbn ckb vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}              $ one small gate on the spine
Npk3 ckbn ckb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}              $ matched to n
Nnk4 ckbl ckbn vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}             $ drives six latch clock gates and a 2 fF wire
Npk4 ckbl ckbn vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}             $ matched to n

* DATA DELAY
* de and do pass four small inverters, about the delay of the local ck buffer, so that the history
* flops capture them as if clocked by the spine and hold as long as the capture flops of ser2_pe.
Nnh1 de_1 de vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}               $ light load on de
Nph1 de_1 de vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}               $ matched to n
Nnh2 de_2 de_1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}             $ delay stage
Nph2 de_2 de_1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}             $ matched to n
Nnh3 de_3 de_2 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}             $ delay stage
Nph3 de_3 de_2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}             $ matched to n
Nnh4 de_d de_3 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}             $ drives one flop input
Nph4 de_d de_3 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}             $ matched to n
Nnh5 do_1 do vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}               $ light load on do
Nph5 do_1 do vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}               $ matched to n
Nnh6 do_2 do_1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}             $ delay stage
Nph6 do_2 do_1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}             $ matched to n
Nnh7 do_3 do_2 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}             $ delay stage
Nph7 do_3 do_2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}             $ matched to n
Nnh8 do_d do_3 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}             $ drives one flop input
Nph8 do_d do_3 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}             $ matched to n

* HISTORY FLOP E1
Npe1a e1s1 de_d vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}              $ series pair, follows the input within the low phase
Npe1b e1a ckl e1s1 vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}             $ same as its series partner
Nne1a e1a de_d vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}               $ single device, weaker than the p stack
Npe1c e1b ckl vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}              $ precharge has the whole low phase
Nne1b e1b e1a e1s2 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}             $ series pair, evaluates early in the high phase
Nne1c e1s2 ckl vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}             $ same as its series partner
Npe1d e1n e1b vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}              $ drives the inverter and two gate inputs
Nne1d e1n ckl e1s3 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}             $ series pair, matches the pull-up
Nne1e e1s3 e1b vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}             $ same as its series partner
Npe1e e1 e1n vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}               $ true output for the gates and the next flop
Nne1f e1 e1n vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}               $ matched to p

* HISTORY FLOP E2
Npe2a e2s1 e1 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}              $ series pair, follows the input within the low phase
Npe2b e2a ckl e2s1 vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}             $ same as its series partner
Nne2a e2a e1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}               $ single device, weaker than the p stack
Npe2c e2b ckl vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}              $ precharge has the whole low phase
Nne2b e2b e2a e2s2 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}             $ series pair, evaluates early in the high phase
Nne2c e2s2 ckl vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}             $ same as its series partner
Npe2d e2n e2b vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}              $ drives the inverter and two gate inputs
Nne2d e2n ckl e2s3 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}             $ series pair, matches the pull-up
Nne2e e2s3 e2b vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}             $ same as its series partner
Npe2e e2 e2n vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}               $ true output for the gates and the next flop
Nne2f e2 e2n vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}               $ matched to p

* HISTORY FLOP O1
Npo1a o1s1 do_d vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}              $ series pair, follows the input within the low phase
Npo1b o1a ckl o1s1 vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}             $ same as its series partner
Nno1a o1a do_d vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}               $ single device, weaker than the p stack
Npo1c o1b ckl vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}              $ precharge has the whole low phase
Nno1b o1b o1a o1s2 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}             $ series pair, evaluates early in the high phase
Nno1c o1s2 ckl vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}             $ same as its series partner
Npo1d o1n o1b vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}              $ drives the inverter and two gate inputs
Nno1d o1n ckl o1s3 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}             $ series pair, matches the pull-up
Nno1e o1s3 o1b vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}             $ same as its series partner
Npo1e o1 o1n vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}               $ true output for the gates and the next flop
Nno1f o1 o1n vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}               $ matched to p

* HISTORY FLOP O2
Npo2a o2s1 o1 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}              $ series pair, follows the input within the low phase
Npo2b o2a ckl o2s1 vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}             $ same as its series partner
Nno2a o2a o1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}               $ single device, weaker than the p stack
Npo2c o2b ckl vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}              $ precharge has the whole low phase
Nno2b o2b o2a o2s2 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}             $ series pair, evaluates early in the high phase
Nno2c o2s2 ckl vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}             $ same as its series partner
Npo2d o2n o2b vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}              $ drives the inverter and two gate inputs
Nno2d o2n ckl o2s3 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}             $ series pair, matches the pull-up
Nno2e o2s3 o2b vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}             $ same as its series partner
Npo2e o2 o2n vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}               $ true output for the gates and the next flop
Nno2f o2 o2n vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}               $ matched to p

* HISTORY FLOP O3
Npo3a o3s1 o2 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}              $ series pair, follows the input within the low phase
Npo3b o3a ckl o3s1 vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}             $ same as its series partner
Nno3a o3a o2 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}               $ single device, weaker than the p stack
Npo3c o3b ckl vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}              $ precharge has the whole low phase
Nno3b o3b o3a o3s2 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}             $ series pair, evaluates early in the high phase
Nno3c o3s2 ckl vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}             $ same as its series partner
Npo3d o3n o3b vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}              $ drives the inverter and two gate inputs
Nno3d o3n ckl o3s3 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}             $ series pair, matches the pull-up
Nno3e o3s3 o3b vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}             $ same as its series partner
Npo3e o3 o3n vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}               $ true output for the gates and the next flop
Nno3f o3 o3n vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}               $ matched to p

* CKB PATH TRANSITIONS
* ckbfin launches do of the pair captured at the last ck rise, so its D[-1] is e1 and its D[-2] to
* D[-4] are o2, e2 and o3. These hold from shortly after that rise to shortly after the next.
Nnxb0a tckb0 e1 xb0s1 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}          $ series pair, settles within a quarter period
Nnxb0b xb0s1 o2 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}            $ same as its series partner
Nnxb0c tckb0 e1n xb0s2 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}         $ series pair, settles within a quarter period
Nnxb0d xb0s2 o2n vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}           $ same as its series partner
Npxb0a xb0s3 e1 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}            $ parallel pair, either input low
Npxb0b xb0s3 o2 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}            $ parallel pair, either input low
Npxb0c tckb0 e1n xb0s3 vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}         $ parallel pair, either complement low
Npxb0d tckb0 o2n xb0s3 vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}         $ parallel pair, either complement low
Nnxb1a tckb1 e1 xb1s1 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}          $ series pair, settles within a quarter period
Nnxb1b xb1s1 e2 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}            $ same as its series partner
Nnxb1c tckb1 e1n xb1s2 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}         $ series pair, settles within a quarter period
Nnxb1d xb1s2 e2n vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}           $ same as its series partner
Npxb1a xb1s3 e1 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}            $ parallel pair, either input low
Npxb1b xb1s3 e2 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}            $ parallel pair, either input low
Npxb1c tckb1 e1n xb1s3 vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}         $ parallel pair, either complement low
Npxb1d tckb1 e2n xb1s3 vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}         $ parallel pair, either complement low
Nnxb2a tckb2 e1 xb2s1 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}          $ series pair, settles within a quarter period
Nnxb2b xb2s1 o3 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}            $ same as its series partner
Nnxb2c tckb2 e1n xb2s2 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}         $ series pair, settles within a quarter period
Nnxb2d xb2s2 o3n vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}           $ same as its series partner
Npxb2a xb2s3 e1 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}            $ parallel pair, either input low
Npxb2b xb2s3 o3 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}            $ parallel pair, either input low
Npxb2c tckb2 e1n xb2s3 vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}         $ parallel pair, either complement low
Npxb2d tckb2 o3n xb2s3 vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}         $ parallel pair, either complement low

* CK PATH TRANSITIONS
* ckfin launches de of the pair captured at the same ck rise, so its history is one pair older. Its
* D[-1] is o1 and its D[-2] to D[-4] are e1, o2 and e2 before that capture. The differences are
* formed after the previous capture and held by latches that are transparent while ck is low.
Nnx0a dk0 o1 x0s1 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}              $ series pair, settles within a quarter period
Nnx0b x0s1 e1 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}              $ same as its series partner
Nnx0c dk0 o1n x0s2 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}             $ series pair, settles within a quarter period
Nnx0d x0s2 e1n vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}             $ same as its series partner
Npx0a x0s3 o1 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}              $ parallel pair, either input low
Npx0b x0s3 e1 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}              $ parallel pair, either input low
Npx0c dk0 o1n x0s3 vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}             $ parallel pair, either complement low
Npx0d dk0 e1n x0s3 vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}             $ parallel pair, either complement low
Nnx1a dk1 o1 x1s1 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}              $ series pair, settles within a quarter period
Nnx1b x1s1 o2 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}              $ same as its series partner
Nnx1c dk1 o1n x1s2 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}             $ series pair, settles within a quarter period
Nnx1d x1s2 o2n vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}             $ same as its series partner
Npx1a x1s3 o1 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}              $ parallel pair, either input low
Npx1b x1s3 o2 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}              $ parallel pair, either input low
Npx1c dk1 o1n x1s3 vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}             $ parallel pair, either complement low
Npx1d dk1 o2n x1s3 vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}             $ parallel pair, either complement low
Nnx2a dk2 o1 x2s1 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}              $ series pair, settles within a quarter period
Nnx2b x2s1 e2 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}              $ same as its series partner
Nnx2c dk2 o1n x2s2 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}             $ series pair, settles within a quarter period
Nnx2d x2s2 e2n vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}             $ same as its series partner
Npx2a x2s3 o1 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}              $ parallel pair, either input low
Npx2b x2s3 e2 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}              $ parallel pair, either input low
Npx2c dk2 o1n x2s3 vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}             $ parallel pair, either complement low
Npx2d dk2 e2n x2s3 vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}             $ parallel pair, either complement low

* CK PATH LATCH 0
Npl0a lx0 dk0 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}              $ keeps the middle node high while ckb is low
Nnl0a lx0 ckbl l0s1 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}            $ series pair, passes the difference in the ckb high phase
Nnl0b l0s1 dk0 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}             $ same as its series partner
Npl0b tck0 lx0 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}             $ drives one select or enable gate
Nnl0c tck0 ckbl l0s2 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}           $ series pair, matches the pull-up
Nnl0d l0s2 lx0 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}             $ same as its series partner

* CK PATH LATCH 1
Npl1a lx1 dk1 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}              $ keeps the middle node high while ckb is low
Nnl1a lx1 ckbl l1s1 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}            $ series pair, passes the difference in the ckb high phase
Nnl1b l1s1 dk1 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}             $ same as its series partner
Npl1b tck1 lx1 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}             $ drives one select or enable gate
Nnl1c tck1 ckbl l1s2 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}           $ series pair, matches the pull-up
Nnl1d l1s2 lx1 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}             $ same as its series partner

* CK PATH LATCH 2
Npl2a lx2 dk2 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}              $ keeps the middle node high while ckb is low
Nnl2a lx2 ckbl l2s1 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}            $ series pair, passes the difference in the ckb high phase
Nnl2b l2s1 dk2 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}             $ same as its series partner
Npl2b tck2 lx2 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}             $ drives one select or enable gate
Nnl2c tck2 ckbl l2s2 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}           $ series pair, matches the pull-up
Nnl2d l2s2 lx2 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}             $ same as its series partner

* WIRES
Cde_1 de_1 vss {0.15f*cscale*wscale}
Cde_2 de_2 vss {0.15f*cscale*wscale}
Cde_3 de_3 vss {0.15f*cscale*wscale}
Cde_d de_d vss {0.15f*cscale*wscale}
Cdo_1 do_1 vss {0.15f*cscale*wscale}
Cdo_2 do_2 vss {0.15f*cscale*wscale}
Cdo_3 do_3 vss {0.15f*cscale*wscale}
Cdo_d do_d vss {0.15f*cscale*wscale}
Cckn ckn vss {0.15f*cscale*wscale}
Cckl ckl vss {2f*cscale*wscale}
Cckbn ckbn vss {0.15f*cscale*wscale}
Ce1a e1a vss {0.15f*cscale*wscale}
Ce1b e1b vss {0.15f*cscale*wscale}
Ce1n e1n vss {0.15f*cscale*wscale}
Ce1 e1 vss {0.15f*cscale*wscale}
Ce2a e2a vss {0.15f*cscale*wscale}
Ce2b e2b vss {0.15f*cscale*wscale}
Ce2n e2n vss {0.15f*cscale*wscale}
Ce2 e2 vss {0.15f*cscale*wscale}
Co1a o1a vss {0.15f*cscale*wscale}
Co1b o1b vss {0.15f*cscale*wscale}
Co1n o1n vss {0.15f*cscale*wscale}
Co1 o1 vss {0.15f*cscale*wscale}
Co2a o2a vss {0.15f*cscale*wscale}
Co2b o2b vss {0.15f*cscale*wscale}
Co2n o2n vss {0.15f*cscale*wscale}
Co2 o2 vss {0.15f*cscale*wscale}
Co3a o3a vss {0.15f*cscale*wscale}
Co3b o3b vss {0.15f*cscale*wscale}
Co3n o3n vss {0.15f*cscale*wscale}
Co3 o3 vss {0.15f*cscale*wscale}
Ctckb0 tckb0 vss {0.15f*cscale*wscale}
Ctckb1 tckb1 vss {0.15f*cscale*wscale}
Ctckb2 tckb2 vss {0.15f*cscale*wscale}
Cdk0 dk0 vss {0.15f*cscale*wscale}
Cdk1 dk1 vss {0.15f*cscale*wscale}
Cdk2 dk2 vss {0.15f*cscale*wscale}
Clx0 lx0 vss {0.15f*cscale*wscale}
Clx1 lx1 vss {0.15f*cscale*wscale}
Clx2 lx2 vss {0.15f*cscale*wscale}
Ctck0 tck0 vss {0.15f*cscale*wscale}
Ctck1 tck1 vss {0.15f*cscale*wscale}
Ctck2 tck2 vss {0.15f*cscale*wscale}
Cckbl ckbl vss {2f*cscale*wscale}
.ends
