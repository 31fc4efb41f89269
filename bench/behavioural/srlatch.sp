* srlatch, behavioural NAND pair
.subckt srlatch s r q qb vdd vss
Ain [s r] [sd rd] beh_in
An1 [sd qbd] qd beh_nand
An2 [rd qd] qbd beh_nand
Aout [qd qbd] [q qb] beh_out
.model beh_nand d_nand(rise_delay=2p fall_delay=2p)
.ends
