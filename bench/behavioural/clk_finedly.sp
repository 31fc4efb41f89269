* clk_finedly, behavioural: a plain buffer that ignores its code
.subckt clk_finedly ck fine2 fine1 fine0 ckd vdd vss
Bbuf ckd vss V = 0.5*v(vdd)*(1 + tanh(30*(v(ck) - 0.5*v(vdd))))
.ends
