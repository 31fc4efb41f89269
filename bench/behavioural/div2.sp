* div2, behavioural
.subckt div2 ck q qb vdd vss
Ain [ck] [ckd] beh_in
Aff qbd ckd null null qd qbd beh_dff
Aout [qd qbd] [q qb] beh_out
.ends
