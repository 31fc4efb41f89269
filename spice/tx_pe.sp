* tx_pe
.subckt tx_pe de do ck ckb pe1_3 pe1_2 pe1_1 pe1_0 pe2_2 pe2_1 pe2_0 pe3_2 pe3_1 pe3_0 q vdd vss

* TRANSITION DETECTOR
Xdetect de do ck ckb tck2 tck1 tck0 tckb2 tckb1 tckb0 vdd vss pe_detect

* TAP 1 CLOCKS
* The early clocks pass through copies held at code 0, so code 0 of the late clocks gives no shift.
Xck_early ck vss vss vss vss ck_early vdd vss pe_delay
Xck_late ck pe1_3 pe1_2 pe1_1 pe1_0 ck_late vdd vss pe_delay
Xckb_early ckb vss vss vss vss ckb_early vdd vss pe_delay
Xckb_late ckb pe1_3 pe1_2 pe1_1 pe1_0 ckb_late vdd vss pe_delay

* FINAL 2:1
Xser de do ck ckb ck_early ck_late ckb_early ckb_late tck2 tck1 tck0 tckb2 tckb1 tckb0
+ ckfin ckbfin en2 en3 enb2 enb3 q vdd vss ser2_pe

* TAP 2 AND TAP 3 BANKS
Xck_tap2 ckfin en2 pe2_2 pe2_1 pe2_0 vdd vss pe_capbank
Xck_tap3 ckfin en3 pe3_2 pe3_1 pe3_0 vdd vss pe_capbank
Xckb_tap2 ckbfin enb2 pe2_2 pe2_1 pe2_0 vdd vss pe_capbank
Xckb_tap3 ckbfin enb3 pe3_2 pe3_1 pe3_0 vdd vss pe_capbank
.ends
