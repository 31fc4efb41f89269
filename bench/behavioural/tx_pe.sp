* tx_pe, behavioural: a plain 2:1 without emphasis
.subckt tx_pe de do ck ckb pe1_3 pe1_2 pe1_1 pe1_0 pe2_2 pe2_1 pe2_0 pe3_2 pe3_1 pe3_0 q vdd vss
Xmux de do ck ckb q vdd vss ser2_5latch
.ends
