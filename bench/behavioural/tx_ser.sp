* tx_ser, behavioural
.subckt tx_ser hw7 hw6 hw5 hw4 hw3 hw2 hw1 hw0 ck ckb pe1_3 pe1_2 pe1_1 pe1_0 pe2_2 pe2_1 pe2_0 pe3_2 pe3_1 pe3_0 q ck2q ck1 vdd_tx vdd_clk vss
Xd4 ck ck4 ck4b vdd_clk vss div2
Xd2 ck4 ck2 ck2b vdd_clk vss div2
Xd1 ck2 ck1 ck1b vdd_clk vss div2
Xq ck2 ck4b ck2q ck2qb vdd_clk vss ck_retime
Xp hw0 hw4 ck2b ck2 p vdd_tx vss ser2_5latch
Xr hw1 hw5 ck2b ck2 r vdd_tx vss ser2_5latch
Xs hw2 hw6 ck2b ck2 s vdd_tx vss ser2_5latch
Xt hw3 hw7 ck2b ck2 t vdd_tx vss ser2_5latch
Xe p s ck4 ck4b de vdd_tx vss ser2_5latch
Xo r t ck4 ck4b do vdd_tx vss ser2_5latch
Xpe de do ck ckb pe1_3 pe1_2 pe1_1 pe1_0 pe2_2 pe2_1 pe2_0 pe3_2 pe3_1 pe3_0 q vdd_tx vss tx_pe
.ends
