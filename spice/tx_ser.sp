* tx_ser
.subckt tx_ser hw7 hw6 hw5 hw4 hw3 hw2 hw1 hw0 ck ckb
+ pe1_3 pe1_2 pe1_1 pe1_0 pe2_2 pe2_1 pe2_0 pe3_2 pe3_1 pe3_0
+ q ck2q ck1 vdd_tx vdd_clk vss

* DIVIDERS
Xdiv4 ck ck4 ck4b vdd_clk vss div2
Xdiv2 ck4 ck2 ck2b vdd_clk vss div2
Xdiv1 ck2 ck1 ck1b vdd_clk vss div2

* LAUNCH CLOCK
* ck2q is ck2 taken on the falling edge of ck4, a quarter period late, so the 8:4 stage
* captures the half-word 125 ps after its launch instead of a whole bit later.
Xretime ck2 ck4b ck2q ck2qb vdd_clk vss ck_retime

* 8:4 STAGE
* Its cells capture on the falling edge of ck2 and send d0 while ck2 is high.
Xs84a hw0 hw4 ck2b ck2 x0 vdd_tx vss ser2_5latch
Xs84b hw2 hw6 ck2b ck2 x2 vdd_tx vss ser2_5latch
Xs84c hw1 hw5 ck2b ck2 x1 vdd_tx vss ser2_5latch
Xs84d hw3 hw7 ck2b ck2 x3 vdd_tx vss ser2_5latch

* 4:2 STAGE
* Its cells capture on the falling edge of ck4, half a period after the 8:4 outputs change.
Xs42e x0 x2 ck4b ck4 de vdd_tx vss ser2_5latch
Xs42o x1 x3 ck4b ck4 do vdd_tx vss ser2_5latch

* 2:1 STAGE WITH PHASE EMPHASIS
Xpe de do ck ckb pe1_3 pe1_2 pe1_1 pe1_0 pe2_2 pe2_1 pe2_0 pe3_2 pe3_1 pe3_0 q vdd_tx vss tx_pe
.ends
