* des_2to4, behavioural: every input is taken on both edges of ck and the four words leave together on the rising edge
.subckt des_2to4 d1 d0 ck q3 q2 q1 q0 vdd vss
Ain [d1 d0 ck] [d1d d0d ckd] beh_in
Ainv ckd ckbd beh_inv
Ah0 d0d ckbd null null h0 h0b beh_dff
Ah1 d1d ckbd null null h1 h1b beh_dff
Af0 h0 ckd null null q0d x0 beh_dff
Af1 h1 ckd null null q1d x1 beh_dff
Af2 d0d ckd null null q2d x2 beh_dff
Af3 d1d ckd null null q3d x3 beh_dff
Aout [q3d q2d q1d q0d] [q3 q2 q1 q0] beh_out
.ends
