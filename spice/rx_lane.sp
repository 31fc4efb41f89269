* rx_lane
.subckt rx_lane pad_d pad_ck vref rck rckb dec_e dec_o rck2 rd7 rd6 rd5 rd4 rd3 rd2 rd1 rd0 vdd vss

* PADS AND TERMINATION
Cpadd pad_d vss {150f*cscale}     $ pad and ESD of the data line
Cpadck pad_ck vss {150f*cscale}   $ pad and ESD of the clock line
Xtermd pad_d vref vdd vss rx_term
Xtermck pad_ck vrefck vdd vss rx_term

* CLOCKS
Xclkbuf pad_ck rck rckb vdd vss rx_clkbuf
Xdiv4 rck rck4 rck4b vdd vss div2
Xretime rck4 rckb rck4q rck4qb vdd vss ck_retime
Xdiv2 rck4 rck2 rck2b vdd vss div2

* SLICERS AND LATCHES
Xslicee pad_d vref rck outpe outne vdd vss slicer
Xlatche outne outpe dec_e dec_eb vdd vss srlatch
Xsliceo pad_d vref rckb outpo outno vdd vss slicer
Xlatcho outno outpo dec_o dec_ob vdd vss srlatch

* DESERIALISER
* The even line captures on rck4q and the odd line on rck4b. Each capture edge then follows the
* opposite slicer clock by about one slicer-and-latch delay, which keeps it mid-bit at every
* corner, and the 1:2 pairs of the two lines belong to the same half-word.
* The even pairs leave des_1to2 a quarter of an rck4 period before the odd ones, so the even 2:4
* takes rck2 retimed on the fall of rck4q. Its complement puts each even pair on a capture edge of
* the same polarity as the odd pair that follows it, so both lines fill the same half-word.
Xdes2e dec_e rck4q de1 de0 vdd vss des_1to2
Xdes2o dec_o rck4b do1 do0 vdd vss des_1to2
Xretime2 rck2 rck4qb rck2q rck2qb vdd vss ck_retime
Xdes4e de1 de0 rck2qb rd6 rd4 rd2 rd0 vdd vss des_2to4
Xdes4o do1 do0 rck2 rd7 rd5 rd3 rd1 vdd vss des_2to4

.ends
