* cap_a, extracted
.subckt cap_a a_top a_bottom b_top b_bottom vss
X0 a_top a_bottom cap_cmim l=10u w=10u
X1 b_top b_bottom cap_cmim l=10u w=10u
Cw0 a_top vss 4.7e-14
Cw1 a_top untied_substrate 8.9e-15
Cw2 untied_substrate vss 7.8e-14
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends cap_a
