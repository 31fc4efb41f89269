* rocpet_lane
.subckt rocpet_lane ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0
+ hw_next7 hw_next6 hw_next5 hw_next4 hw_next3 hw_next2 hw_next1 hw_next0
+ pe1_3 pe1_2 pe1_1 pe1_0 pe2_2 pe2_1 pe2_0 pe3_2 pe3_1 pe3_0
+ zpu5 zpu4 zpu3 zpu2 zpu1 zpu0 zpd5 zpd4 zpd3 zpd2 zpd1 zpd0
+ phsel2 phsel1 phsel0 fine2 fine1 fine0
+ tx_pad_d tx_pad_ck rx_pad_d rx_pad_ck ck2q ck1
+ vref rck rckb dec_e dec_o rck2 rd7 rd6 rd5 rd4 rd3 rd2 rd1 rd0
+ vdd_tx vdd_clk vdd_rx vss
Xtx ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 hw_next7 hw_next6 hw_next5 hw_next4 hw_next3 hw_next2 hw_next1 hw_next0
+ pe1_3 pe1_2 pe1_1 pe1_0 pe2_2 pe2_1 pe2_0 pe3_2 pe3_1 pe3_0
+ zpu5 zpu4 zpu3 zpu2 zpu1 zpu0 zpd5 zpd4 zpd3 zpd2 zpd1 zpd0
+ phsel2 phsel1 phsel0 fine2 fine1 fine0
+ tx_pad_d tx_pad_ck ck2q ck1 vdd_tx vdd_clk vss tx_lane
Xrx rx_pad_d rx_pad_ck vref rck rckb dec_e dec_o rck2 rd7 rd6 rd5 rd4 rd3 rd2 rd1 rd0 vdd_rx vss rx_lane
.ends
