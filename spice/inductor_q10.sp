* lumped match inductor, Q = 10 at 24.125 GHz
.subckt inductor_q10 a b l=1n
l1 a mid {l}
r1 mid b {2*3.14159265*24.125e9*l/10}
.ends inductor_q10
