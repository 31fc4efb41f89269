* ser2_pe
.subckt ser2_pe de do ck ckb ck_early ck_late ckb_early ckb_late tck2 tck1 tck0 tckb2 tckb1 tckb0
+ ckfin ckbfin en2 en3 enb2 enb3 q vdd vss

* EVEN CAPTURE FLOP
Npe1 ea1 de vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}                $ series pair, follows de within the low phase
Npe2 ea ck ea1 vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}                 $ same as its series partner
Nne1 ea de vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}                 $ minimum for a clean low
Npe3 eb ck vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}                 $ precharge has the whole low phase
Nne2 eb ea eb1 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}                 $ series pair, evaluates early in the high phase
Nne3 eb1 ck vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}                $ same as its series partner
Npe4 deb0 eb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}               $ drives the ckfin latch and one inverter
Nne4 deb0 ck ec1 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}               $ series pair, matches the pull-up
Nne5 ec1 eb vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}                $ same as its series partner

* ODD CAPTURE FLOP
Npo1 oa1 do vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}                $ series pair, follows do within the low phase
Npo2 oa ck oa1 vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}                 $ same as its series partner
Nno1 oa do vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}                 $ minimum for a clean low
Npo3 ob ck vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}                 $ precharge has the whole low phase
Nno2 ob oa ob1 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}                 $ series pair, evaluates early in the high phase
Nno3 ob1 ck vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}                $ same as its series partner
Npo4 dob1 ob vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}               $ drives one latch input
Nno4 dob1 ck oc1 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}               $ series pair, matches the pull-up
Nno5 oc1 ob vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}                $ same as its series partner

* ODD HOLD LATCH
Npo5 ox dob1 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}               $ keeps ox high while ckb is low
Nno6 ox ckb ox1 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}                $ series pair, passes dob1 in the ckb high phase
Nno7 ox1 dob1 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}              $ same as its series partner
Npo6 dob0 ox vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}               $ drives the ckbfin latch and one inverter
Nno8 dob0 ckb od1 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}              $ series pair, matches the pull-up
Nno9 od1 ox vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}                $ same as its series partner

* CKB LOAD BALANCE
* The capture flops load ck with 12 fins more than the hold latch loads ckb. These two gates make up
* the difference, so that ckfin and ckbfin stay half a period apart.
Nnl1 vss ckb vss vss nmos_lvt l=20n nfin=6 delvtrand={agauss(0, sigvt/sqrt(6), 1)}               $ n half of the balancing load
Npl1 vdd ckb vdd vdd pmos_lvt l=20n nfin=6 delvtrand={agauss(0, sigvt/sqrt(6), 1)}               $ p half of the balancing load

* DATA TRUE RAILS
Nnt1 de0 deb0 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}              $ drives one pull-down gate
Npt1 de0 deb0 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}              $ matched to n
Nnt2 do0 dob0 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}              $ drives one pull-down gate
Npt2 do0 dob0 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}              $ matched to n

* GATE CLOCKS
* Four inverters like the input of pe_delay, without its switched load and output wire, so that the
* gating clock leads ck_early by 5 to 9 ps over the corners.
Nng1 ck_g1 ck vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}              $ one small gate on the spine
Npg1 ck_g1 ck vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}              $ matched to n
Nng2 ck_g2 ck_g1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}           $ slow stage, sets the advance
Npg2 ck_g2 ck_g1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}           $ matched to n
Nng3 ck_g3 ck_g2 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}           $ chain stage
Npg3 ck_g3 ck_g2 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}           $ matched to n
Nng4 ck_gate ck_g3 vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}         $ drives the gating pair
Npg4 ck_gate ck_g3 vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}         $ matched to n
Nngb1 ckb_g1 ckb vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}           $ one small gate on the spine
Npgb1 ckb_g1 ckb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}           $ matched to n
Nngb2 ckb_g2 ckb_g1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}        $ slow stage, sets the advance
Npgb2 ckb_g2 ckb_g1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}        $ matched to n
Nngb3 ckb_g3 ckb_g2 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}        $ chain stage
Npgb3 ckb_g3 ckb_g2 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}        $ matched to n
Nngb4 ckb_gate ckb_g3 vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}      $ drives the gating pair
Npgb4 ckb_gate ckb_g3 vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}      $ matched to n

* CK SELECT WITH RESET
Nns1 ckfin_n ckfin vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}         $ reset sense, one fixed load on ckfin whatever the taps do
Nps1 ckfin_n ckfin vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}         $ matched to n
Nns2 select_ck_n tck0 select_ck_s vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)} $ series pair, sets the select in the low phase
Nns3 select_ck_s ckfin_n vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}   $ same as its series partner
Nps2 select_ck_n tck0 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}      $ detector input
Nps3 select_ck_n ckfin_n vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ reset, clears the select a few ps after the rise
Nns4 select_ck select_ck_n vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)} $ true select for the late branch
Nps4 select_ck select_ck_n vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)} $ matched to n

* CK CLOCK GATE
* ckfin is ck_gate AND (ck_early when the select is low, ck_late when it is high). ck_gate is already
* high when either branch switches, so both selects rise through the same stack, and the fall follows
* ck_gate a few ps before ckbfin rises. The select only moves while ckfin is high or ck_gate is low,
* so neither its reset nor the next select can glitch the gate.
Nnm1 ckfin_b ck_early ckfin_m1 vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0, sigvt/sqrt(8), 1)} $ early branch, clock next to the output
Nnm2 ckfin_m1 select_ck_n ckfin_m0 vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0, sigvt/sqrt(8), 1)} $ early branch select, same size as the late one
Nnm3 ckfin_b ck_late ckfin_m2 vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0, sigvt/sqrt(8), 1)}  $ late branch, same as the early one, so code 0 adds no delay
Nnm4 ckfin_m2 select_ck ckfin_m0 vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0, sigvt/sqrt(8), 1)} $ late branch select, same size as the early one
Nnm5 ckfin_m0 ck_gate vss vss nmos_lvt l=20n nfin=6 delvtrand={agauss(0, sigvt/sqrt(6), 1)}      $ gating device, already on when a branch switches
Npm1 ckfin_b ck_gate vdd vdd pmos_lvt l=20n nfin=6 delvtrand={agauss(0, sigvt/sqrt(6), 1)}       $ fall follows ck_gate alone
Npm2 ckfin_m3 select_ck vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}    $ early branch pull-up, select at the rail
Npm3 ckfin_b ck_early ckfin_m3 vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)} $ early branch pull-up, clock next to the output
Npm4 ckfin_m4 select_ck_n vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}  $ late branch pull-up, mirror of the early one
Npm5 ckfin_b ck_late ckfin_m4 vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}  $ late branch pull-up, mirror of the early one
Nnf1 ckfin ckfin_b vss vss nmos_lvt l=20n nfin=12 delvtrand={agauss(0, sigvt/sqrt(12), 1)}       $ 2 fF spine, two latches, reset sense and two banks
Npf1 ckfin ckfin_b vdd vdd pmos_lvt l=20n nfin=16 delvtrand={agauss(0, sigvt/sqrt(16), 1)}       $ settles the top before the fall, the banks load the lower part of this rise

* CKB SELECT WITH RESET
Nnsb1 ckbfin_n ckbfin vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}      $ reset sense, one fixed load on ckbfin whatever the taps do
Npsb1 ckbfin_n ckbfin vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}      $ matched to n
Nnsb2 select_ckb_n tckb0 select_ckb_s vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)} $ series pair, sets the select in the low phase
Nnsb3 select_ckb_s ckbfin_n vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)} $ same as its series partner
Npsb2 select_ckb_n tckb0 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}   $ detector input
Npsb3 select_ckb_n ckbfin_n vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)} $ reset, clears the select a few ps after the rise
Nnsb4 select_ckb select_ckb_n vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)} $ true select for the late branch
Npsb4 select_ckb select_ckb_n vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)} $ matched to n

* CKB CLOCK GATE
Nnmb1 ckbfin_b ckb_early ckbfin_m1 vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0, sigvt/sqrt(8), 1)} $ early branch, clock next to the output
Nnmb2 ckbfin_m1 select_ckb_n ckbfin_m0 vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0, sigvt/sqrt(8), 1)} $ early branch select, same size as the late one
Nnmb3 ckbfin_b ckb_late ckbfin_m2 vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0, sigvt/sqrt(8), 1)} $ late branch, same as the early one, so code 0 adds no delay
Nnmb4 ckbfin_m2 select_ckb ckbfin_m0 vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0, sigvt/sqrt(8), 1)} $ late branch select, same size as the early one
Nnmb5 ckbfin_m0 ckb_gate vss vss nmos_lvt l=20n nfin=6 delvtrand={agauss(0, sigvt/sqrt(6), 1)}   $ gating device, already on when a branch switches
Npmb1 ckbfin_b ckb_gate vdd vdd pmos_lvt l=20n nfin=6 delvtrand={agauss(0, sigvt/sqrt(6), 1)}    $ fall follows ckb_gate alone
Npmb2 ckbfin_m3 select_ckb vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)} $ early branch pull-up, select at the rail
Npmb3 ckbfin_b ckb_early ckbfin_m3 vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)} $ early branch pull-up, clock next to the output
Npmb4 ckbfin_m4 select_ckb_n vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)} $ late branch pull-up, mirror of the early one
Npmb5 ckbfin_b ckb_late ckbfin_m4 vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)} $ late branch pull-up, mirror of the early one
Nnfb1 ckbfin ckbfin_b vss vss nmos_lvt l=20n nfin=12 delvtrand={agauss(0, sigvt/sqrt(12), 1)}    $ 2 fF spine, two latches, reset sense and two banks
Npfb1 ckbfin ckbfin_b vdd vdd pmos_lvt l=20n nfin=16 delvtrand={agauss(0, sigvt/sqrt(16), 1)}    $ settles the top before the fall, the banks load the lower part of this rise

* BANK ENABLES
* An enable is armed in the low phase and reset once its sampling clock has risen, so a bank loads
* the rising edge only. The enable gates take the sampling clock directly, so the bank switches open
* three stages after the rise.
Nne1a tck1_n tck1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}          $ static between edges
Npe1a tck1_n tck1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}          $ static between edges
Nne1b en2 tck1_n vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}           $ detector input
Nne1c en2 ckfin vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}            $ reset, drops the enable one stage after the rise
Npe1b en2_s tck1_n vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}         $ series pair, arms the enable one stage after the fall
Npe1c en2 ckfin en2_s vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}          $ same as its series partner
Nne2a tck2_n tck2 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}          $ static between edges
Npe2a tck2_n tck2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}          $ static between edges
Nne2b en3 tck2_n vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}           $ detector input
Nne2c en3 ckfin vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}            $ reset, drops the enable one stage after the rise
Npe2b en3_s tck2_n vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}         $ series pair, arms the enable one stage after the fall
Npe2c en3 ckfin en3_s vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}          $ same as its series partner
Nne3a tckb1_n tckb1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}        $ static between edges
Npe3a tckb1_n tckb1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}        $ static between edges
Nne3b enb2 tckb1_n vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}         $ detector input
Nne3c enb2 ckbfin vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}          $ reset, drops the enable one stage after the rise
Npe3b enb2_s tckb1_n vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}       $ series pair, arms the enable one stage after the fall
Npe3c enb2 ckbfin enb2_s vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}       $ same as its series partner
Nne4a tckb2_n tckb2 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}        $ static between edges
Npe4a tckb2_n tckb2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}        $ static between edges
Nne4b enb3 tckb2_n vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}         $ detector input
Nne4c enb3 ckbfin vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}          $ reset, drops the enable one stage after the rise
Npe4b enb3_s tckb2_n vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}       $ series pair, arms the enable one stage after the fall
Npe4c enb3 ckbfin enb3_s vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}       $ same as its series partner

* MUX LATCHES
* The middle node is precharged while its clock is low, so a latch whose clock is low drives nothing
* and y only holds its level in the gap between the two sampling clocks. The pull-down of y takes the
* true data rail rather than the middle node, so it cannot fire before a falling middle node stops it,
* and the pull-up is cut by the inverted clock, so it stops as soon as its clock falls.
Npx1 xe ckfin vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}              $ middle node reset in the low phase
Npx2 xe deb0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}               $ holds a high middle node while ckfin is high
Nnx1 xe deb0 xe1 vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}               $ series pair, data on top so a low input hides the stack node
Nnx2 xe1 ckfin vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}             $ same as its series partner
Npx3 y xe xe3 vdd pmos_lvt l=20n nfin=6 delvtrand={agauss(0, sigvt/sqrt(6), 1)}                  $ series pair, output pull-up of the ckfin latch
Npx7 xe3 ckfin_b vdd vdd pmos_lvt l=20n nfin=6 delvtrand={agauss(0, sigvt/sqrt(6), 1)}           $ same as its series partner
Nnx3 y de0 xe2 vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}                 $ series pair, data on top so a low input hides the stack node
Nnx4 xe2 ckfin vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}             $ same as its series partner
Npx4 xo ckbfin vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, sigvt/sqrt(2), 1)}             $ middle node reset in the low phase
Npx5 xo dob0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, sigvt/sqrt(1), 1)}               $ holds a high middle node while ckbfin is high
Nnx5 xo dob0 xo1 vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}               $ series pair, data on top so a low input hides the stack node
Nnx6 xo1 ckbfin vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}            $ same as its series partner
Npx6 y xo xo3 vdd pmos_lvt l=20n nfin=6 delvtrand={agauss(0, sigvt/sqrt(6), 1)}                  $ series pair, output pull-up of the ckbfin latch
Npx8 xo3 ckbfin_b vdd vdd pmos_lvt l=20n nfin=6 delvtrand={agauss(0, sigvt/sqrt(6), 1)}          $ same as its series partner
Nnx7 y do0 xo2 vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}                 $ series pair, data on top so a low input hides the stack node
Nnx8 xo2 ckbfin vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0, sigvt/sqrt(4), 1)}            $ same as its series partner

* OUTPUT
* A falling q needs one stage more than a rising one inside the latches, so the output inverter is
* skewed to fall faster and rise slower.
Nnq q y vss vss nmos_lvt l=20n nfin=5 delvtrand={agauss(0, sigvt/sqrt(5), 1)}                    $ drives the pre-driver input, strong fall
Npq q y vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}                    $ weak rise

* WIRES
Ctck1_n tck1_n vss {0.15f*cscale*wscale}
Ctck2_n tck2_n vss {0.15f*cscale*wscale}
Ctckb1_n tckb1_n vss {0.15f*cscale*wscale}
Ctckb2_n tckb2_n vss {0.15f*cscale*wscale}
Cckfin_n ckfin_n vss {0.15f*cscale*wscale}
Cckbfin_n ckbfin_n vss {0.15f*cscale*wscale}
Cck_g1 ck_g1 vss {0.15f*cscale*wscale}
Cck_g2 ck_g2 vss {0.15f*cscale*wscale}
Cck_g3 ck_g3 vss {0.15f*cscale*wscale}
Cck_gate ck_gate vss {0.15f*cscale*wscale}
Cckb_g1 ckb_g1 vss {0.15f*cscale*wscale}
Cckb_g2 ckb_g2 vss {0.15f*cscale*wscale}
Cckb_g3 ckb_g3 vss {0.15f*cscale*wscale}
Cckb_gate ckb_gate vss {0.15f*cscale*wscale}
Cea ea vss {0.15f*cscale*wscale}
Ceb eb vss {0.15f*cscale*wscale}
Cdeb0 deb0 vss {0.15f*cscale*wscale}
Coa oa vss {0.15f*cscale*wscale}
Cob ob vss {0.15f*cscale*wscale}
Cdob1 dob1 vss {0.15f*cscale*wscale}
Cox ox vss {0.15f*cscale*wscale}
Cdob0 dob0 vss {0.15f*cscale*wscale}
Cde0 de0 vss {0.15f*cscale*wscale}
Cdo0 do0 vss {0.15f*cscale*wscale}
Cselect_ck_n select_ck_n vss {0.15f*cscale*wscale}
Cselect_ck select_ck vss {0.15f*cscale*wscale}
Cckfin_b ckfin_b vss {0.15f*cscale*wscale}
Cselect_ckb_n select_ckb_n vss {0.15f*cscale*wscale}
Cselect_ckb select_ckb vss {0.15f*cscale*wscale}
Cckbfin_b ckbfin_b vss {0.15f*cscale*wscale}
Cckfin ckfin vss {2f*cscale*wscale}
Cckbfin ckbfin vss {2f*cscale*wscale}
Cen2 en2 vss {0.15f*cscale*wscale}
Cen3 en3 vss {0.15f*cscale*wscale}
Cenb2 enb2 vss {0.15f*cscale*wscale}
Cenb3 enb3 vss {0.15f*cscale*wscale}
Cxe xe vss {0.15f*cscale*wscale}
Cxo xo vss {0.15f*cscale*wscale}
Cy y vss {0.15f*cscale*wscale}
Cq q vss {0.15f*cscale*wscale}
.ends
