* rx_lane, behavioural leaves wired as the level
.subckt rx_lane pad_d pad_ck vref rck rckb dec_e dec_o rck2 rd7 rd6 rd5 rd4 rd3 rd2 rd1 rd0 vdd vss
Cpd pad_d vss {150f*cscale}
Cpc pad_ck vss {150f*cscale}
Xtd pad_d vref vdd vss rx_term
Xtc pad_ck vrefc vdd vss rx_term
Xcb pad_ck rck rckb vdd vss rx_clkbuf
Xse pad_d vref rck sep sen vdd vss slicer
Xle sen sep dec_e dec_eb vdd vss srlatch
Xso pad_d vref rckb sop son vdd vss slicer
Xlo son sop dec_o dec_ob vdd vss srlatch
Xd4 rck rck4 rck4b vdd vss div2
Xq rck4 rckb rck4q rck4qb vdd vss ck_retime
Xd2 rck4 rck2 rck2b vdd vss div2
Xde dec_e rck4q e1 e0 vdd vss des_1to2
Xdo dec_o rck4 o1 o0 vdd vss des_1to2
Xwe e1 e0 rck2 rd6 rd4 rd2 rd0 vdd vss des_2to4
Xwo o0 o1 rck2 rd7 rd5 rd3 rd1 vdd vss des_2to4
.ends
