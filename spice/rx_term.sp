* rx_term
.subckt rx_term pad vref vdd vss

* LINE TERMINATION
Rup pad vdd {100*rscale}       $ split 100/100 gives 50 ohm to the line's mid level
Rdown pad vss {100*rscale}     $ same as the pull-up so the mid level is vdd/2

* REFERENCE DIVIDER
* Its time constant is 10 ns, so a deck must start vref at vdd/2 or from an operating point.
Rrefup vref vdd {10k*rscale}   $ 35 uA replica of the line's midpoint
Rrefdown vref vss {10k*rscale} $ same ratio as the termination
Cref vref vss {2p*cscale}      $ holds vref within 1 mV against the kickback of two slicers

* WIRES
Cpad pad vss {0.15f*cscale*wscale}
Cvref vref vss {0.15f*cscale*wscale}
.ends
