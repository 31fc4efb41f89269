* ck_retime, behavioural
.subckt ck_retime d ck q qb vdd vss
Ain [d ck] [dd ckd] beh_in
Aff dd ckd null null qd qbd beh_dff
Aout [qd qbd] [q qb] beh_out
.ends
