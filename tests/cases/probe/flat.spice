* top, extracted by Magic, with resistance
.subckt top vdd vss cmm_ok trk trk_b hld hld_b
X0 cmm__1 trk__2 cmc__1 vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.45u
X1 cmc__1 trk__1 cmm__3 vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.45u
X2 cmc__2 trk_b cmm__3 vdd
+ sg13_hv_pmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.4u
X3 cmm__label0xt2 trk_b__label3xt0 cmc__2 vdd sg13_hv_pmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.4u
X4 cmm__3 hld cma vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.45u
X5 cma hld_b__1 cmm vdd sg13_hv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.4u
X6 inp trk offset vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.45u
X7 cmm_ok trk__1 out vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.45u
X8 cmm__1 bias vdd vdd sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u
X9 cmm trk vss rppd w=1u l=10u
X11 cmc__1 trk__1 inp cmm__3 sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.45u
Rw0 cmm cmm__1 14.0215
Rw1 cmm cmm__3 20.7595
Rw2 cmm cmm__label0xt2 44.7012
Rw3 trk trk__1 24.267
Cw0 cmm__1 trk__2 3.03975e-17
Cw1 cmm__3 vss 2.02623e-16
.ends top
.subckt other cmm trk
X0 cmm trk cmc vss sg13_hv_nmos w=2u l=0.45u
.ends other
