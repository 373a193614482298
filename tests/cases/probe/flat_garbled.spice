* top, extracted, with its last transistor cut short
.subckt top vdd vss trk trk_b
X0 cmm__1 trk cmc vss sg13_hv_nmos w=2u l=0.45u
X1 cmc trk_b cmm__1 vdd sg13_hv_pmos w=4u l=0.4u
X2 cmm__1 trk cmc sg13_hv_nmos w=2u l=0.45u
.ends top
