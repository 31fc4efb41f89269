* tx_driver, behavioural: 50 ohm source from the supply rails
.subckt tx_driver gpb gp5 gp4 gp3 gp2 gp1 gp0 gnb gn5 gn4 gn3 gn2 gn1 gn0 pad vdd vss
Bsrc src vss V = v(vdd) / (1 + exp(40*(v(gnb) - 0.5*v(vdd))))
Rout src pad 50
.ends
