* rx_term, behavioural
.subckt rx_term pad vref vdd vss
Rup vdd pad 100
Rdn pad vss 100
Rru vdd vref 1k
Rrd vref vss 1k
Cref vref vss 1p
.ends
