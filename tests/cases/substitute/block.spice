** a block with two cells of the table and one of its own
.subckt blk vdd vss inp outp
+ outn
xr inp mid vss res_a
xc mid outp mid outn vss cap_a
xs1 inp mid outp outn mid outp vdd vss th_stage1
.ends

.subckt th_stage1 g1p g1n g2p g2n g3p out vdd vss
XM1p out g1p s1p vss sg13_hv_nmos w=16u l=1u ng=4 m=1
XM1n out g1n s1n vss sg13_hv_nmos w=16u l=1u ng=4 m=1
XM2p out g2p s2p vss sg13_hv_nmos w=16u l=1u ng=4 m=1
XM2n out g2n s2n vss sg13_hv_nmos w=16u l=1u ng=4 m=1
XM3p out g3p s vss sg13_hv_nmos w=16u l=1u ng=4 m=1
.ends

.subckt res_a a b vss
XR1 a b vss rppd w=1u l=10u m=1 b=0
.ends

.subckt cap_a a_top a_bottom b_top b_bottom
+ vss
XC1 a_top a_bottom cap_cmim w=10u l=10u m=1
XC2 b_top b_bottom cap_cmim w=10u l=10u m=1
.ends
