* tx_lane
.subckt tx_lane ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0
+ hw_next7 hw_next6 hw_next5 hw_next4 hw_next3 hw_next2 hw_next1 hw_next0
+ pe1_3 pe1_2 pe1_1 pe1_0 pe2_2 pe2_1 pe2_0 pe3_2 pe3_1 pe3_0
+ zpu5 zpu4 zpu3 zpu2 zpu1 zpu0 zpd5 zpd4 zpd3 zpd2 zpd1 zpd0
+ phsel2 phsel1 phsel0 fine2 fine1 fine0
+ pad_d pad_ck ck2q ck1 vdd_tx vdd_clk vss

* PHASE RECEIVERS
Xin0 ph0 sp0 vdd_clk vss tx_clkin
Xin1 ph1 sp1 vdd_clk vss tx_clkin
Xin2 ph2 sp2 vdd_clk vss tx_clkin
Xin3 ph3 sp3 vdd_clk vss tx_clkin
Xin4 ph4 sp4 vdd_clk vss tx_clkin
Xin5 ph5 sp5 vdd_clk vss tx_clkin
Xin6 ph6 sp6 vdd_clk vss tx_clkin
Xin7 ph7 sp7 vdd_clk vss tx_clkin

* DATA-PATH SPINES
* The serialiser takes ph0 and ph4 through receivers of its own, so the eight mux spines carry equal
* loads, and every other phase input carries a dummy receiver, so the phase sources are loaded
* equally too. The phase selects then stay 15.6 ps apart, which training's two-step centring relies on.
Xind0 ph0 sd0 vdd_clk vss tx_clkin
Xind4 ph4 sd4 vdd_clk vss tx_clkin
Xdummy1 ph1 sd1 vdd_clk vss tx_clkin
Xdummy2 ph2 sd2 vdd_clk vss tx_clkin
Xdummy3 ph3 sd3 vdd_clk vss tx_clkin
Xdummy5 ph5 sd5 vdd_clk vss tx_clkin
Xdummy6 ph6 sd6 vdd_clk vss tx_clkin
Xdummy7 ph7 sd7 vdd_clk vss tx_clkin

* HALF-WORD LAUNCH
Xlaunch hw_next7 hw_next6 hw_next5 hw_next4 hw_next3 hw_next2 hw_next1 hw_next0 ck2q
+ hw7 hw6 hw5 hw4 hw3 hw2 hw1 hw0 vdd_tx vss hw_launch

* DATA
Xser hw7 hw6 hw5 hw4 hw3 hw2 hw1 hw0 sd0 sd4 pe1_3 pe1_2 pe1_1 pe1_0 pe2_2 pe2_1 pe2_0 pe3_2 pe3_1 pe3_0
+ q ck2q ck1 vdd_tx vdd_clk vss tx_ser
Xpd q zpu5 zpu4 zpu3 zpu2 zpu1 zpu0 zpd5 zpd4 zpd3 zpd2 zpd1 zpd0
+ dgpb dgp5 dgp4 dgp3 dgp2 dgp1 dgp0 dgnb dgn5 dgn4 dgn3 dgn2 dgn1 dgn0 vdd_tx vss tx_predrv
Xdrv dgpb dgp5 dgp4 dgp3 dgp2 dgp1 dgp0 dgnb dgn5 dgn4 dgn3 dgn2 dgn1 dgn0 pad_d vdd_tx vss tx_driver

* FORWARDED CLOCK
Xmux sp7 sp6 sp5 sp4 sp3 sp2 sp1 sp0 phsel2 phsel1 phsel0 ckm vdd_clk vss clk_phmux
Xfine ckm fine2 fine1 fine0 ckf vdd_clk vss clk_finedly
Xpdc ckf zpu5 zpu4 zpu3 zpu2 zpu1 zpu0 zpd5 zpd4 zpd3 zpd2 zpd1 zpd0
+ cgpb cgp5 cgp4 cgp3 cgp2 cgp1 cgp0 cgnb cgn5 cgn4 cgn3 cgn2 cgn1 cgn0 vdd_clk vss tx_predrv
Xdrvc cgpb cgp5 cgp4 cgp3 cgp2 cgp1 cgp0 cgnb cgn5 cgn4 cgn3 cgn2 cgn1 cgn0 pad_ck vdd_clk vss tx_driver

* PADS AND ESD
Cpad_d pad_d vss {150f*cscale}
Cpad_ck pad_ck vss {150f*cscale}
.ends
