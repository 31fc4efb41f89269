* ser2_5latch, behavioural: captures d0 and d1 on the rising edge of ck, sends d0 while ck is high and d1 while it is low
.subckt ser2_5latch d0 d1 ck ckb q vdd vss
Ain [d0 d1 ck] [d0d d1d ckd] beh_in
Af0 d0d ckd null null s0 s0b beh_dff
Af1 d1d ckd null null s1 s1b beh_dff
Ainv ckd ckbd beh_inv
Aa0 [ckd s0] p0 beh_and
Aa1 [ckbd s1] p1 beh_and
Aor [p0 p1] qd beh_or
Aout [qd] [q] beh_out
.ends
