* rx_clkbuf, behavioural: ideal limiter and 5 ps of delay
.subckt rx_clkbuf pad rck rckb vdd vss
Bl a vss V = 0.5*v(vdd)*(1 + tanh(30*(v(pad) - 0.5*v(vdd))))
Ra a b 1k
Cb b vss 5f
Bo rck vss V = 0.5*v(vdd)*(1 + tanh(30*(v(b) - 0.5*v(vdd))))
Bob rckb vss V = 0.5*v(vdd)*(1 - tanh(30*(v(b) - 0.5*v(vdd))))
.ends
