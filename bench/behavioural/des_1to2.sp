* des_1to2, behavioural: q0 takes d on the rising edge of ck, q1 on the falling edge
.subckt des_1to2 d ck q1 q0 vdd vss
Ain [d ck] [dd ckd] beh_in
Ainv ckd ckbd beh_inv
Af0 dd ckd null null q0d q0b beh_dff
Af1 dd ckbd null null q1d q1b beh_dff
Aout [q1d q0d] [q1 q0] beh_out
.ends
