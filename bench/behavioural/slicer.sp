* slicer, behavioural: outputs precharged high while ck is low, outn falls for inp above inn
.subckt slicer inp inn ck outp outn vdd vss
Bd diff vss V = 0.5*v(vdd)*(1 + tanh(200*(v(inp) - v(inn))))
Ain [diff ck] [dd ckd] beh_in
Aff dd ckd null null s sb beh_dff
Adel ckd ckl beh_evaluate
Ap [ckl s] np beh_and
An [ckl sb] nn beh_and
Aip np outnd beh_inv
Ain2 nn outpd beh_inv
Aout [outpd outnd] [outp outn] beh_out
.model beh_evaluate d_buffer(rise_delay=15p fall_delay=1p)
.ends
