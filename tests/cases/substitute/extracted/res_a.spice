* res_a, extracted
.subckt res_a a b vss
X0 a__t b vss rppd l=10u w=1u b=0 postsim=1
Rw0 a a__t 5.0
Cw0 a vss 1e-16
Rfloat0 net_0 0 1e15
.ends res_a
