* written by xschem from xschem/track_hold/track_hold.sch (make build/xschem/track_hold.spice, a copy of
* build/xschem/track_hold.spice) for the prediction tests, with xschem's sch_path lines taken out
.subckt track_hold vdd vss inp inn fbp fbn outp outn vcm ibias clk en offset1_a offset1_b offset2_a offset2_b offset3_a offset3_b
+ aux_gate_p aux_gate_n
*.PININFO vdd:B vss:B inp:B inn:B fbp:B fbn:B outp:B outn:B vcm:B ibias:B clk:B en:B offset1_a:B offset1_b:B offset2_a:B
*+ offset2_b:B offset3_a:B offset3_b:B aux_gate_p:B aux_gate_n:B
xclk clk en trk trk_b hld hld_b en_b vdd vss th_clock
xbias ibias ncas pcas pb en en_b vdd vss th_bias
xs1p inp offset1_a trk trk_b vdd vss tgate_n4_p8
xs1n inn g1n trk trk_b vdd vss tgate_n4_p8
xh1p vcm offset1_a hld hld_b vdd vss tgate_n4_p8
xh1n vcm g1n hld hld_b vdd vss tgate_n4_p8
xs2p fbp g2p trk trk_b vdd vss tgate_n4_p8
xs2n fbn offset2_a trk trk_b vdd vss tgate_n4_p8
xh2p vcm g2p hld hld_b vdd vss tgate_n4_p8
xh2n vcm offset2_a hld hld_b vdd vss tgate_n4_p8
xb1 offset1_a offset1_b vss res_w1_l9p5_s2
xb2 offset2_a offset2_b vss res_w1_l9p5_s2
xb3 offset3_a offset3_b vss res_w1_l9p5_s2
xs1 offset1_b g1n g2p offset2_b g3p offset3_b a b cmc ibias ncas pcas pb vdd vss th_stage1
xr2p voc_p g3p vss res_w1_l28p9_s20
xr1p g3p mid vss res_w1_l10p1_s3
xr1n offset3_a mid vss res_w1_l10p1_s3
xr2n voc_n offset3_a vss res_w1_l28p9_s20
XCcmp voc_p mid cap_cmim w=8.2u l=8.2u m=1
XCcmn voc_n mid cap_cmim w=8.2u l=8.2u m=1
xsap a g6p trk trk_b vdd vss tgate_n2_p4
xsbn b g6n trk trk_b vdd vss tgate_n2_p4
xhap a aux_gate_p hld hld_b vdd vss tgate_n2_p4
xhbn b aux_gate_n hld hld_b vdd vss tgate_n2_p4
xo1p g6p outp ibias vdd vss th_outunit
xo2p g6p outp ibias vdd vss th_outunit
xo3p g6p outp ibias vdd vss th_outunit
xo4p g6p outp ibias vdd vss th_outunit
xo5p g6p outp ibias vdd vss th_outunit
xo1n g6n outn ibias vdd vss th_outunit
xo2n g6n outn ibias vdd vss th_outunit
xo3n g6n outn ibias vdd vss th_outunit
xo4n g6n outn ibias vdd vss th_outunit
xo5n g6n outn ibias vdd vss th_outunit
xoap aux_gate_p voc_p ibias vdd vss th_outunit
xoan aux_gate_n voc_n ibias vdd vss th_outunit
xrcp g6p ccp vss res_w1_l11p9_s3
xrcn g6n ccn vss res_w1_l11p9_s3
xcc ccp outp ccn outn vss cap_u9p2_abba_baab
xrzp aux_gate_p czp vss res_w1_l12p5_s8
xrzn aux_gate_n czn vss res_w1_l12p5_s8
xcoc czp voc_p czn voc_n vss cap_u12p9_ab_ba
xcm1 outp outn vcm cmm ibias vdd vss th_cmfb_main
xcm2 mid vcm cma ibias vdd vss th_cmfb_aux
xscm cmm cmc trk trk_b vdd vss tgate_n2_p4
xhcm cma cmc hld hld_b vdd vss tgate_n2_p4
.ends

* expanding   symbol:  track_hold/th_clock.sym # of pins=9
** sym_path: xschem/track_hold/th_clock.sym
.subckt th_clock clk en trk trk_b hld hld_b en_b vdd vss
*.PININFO clk:B en:B trk:B trk_b:B hld:B hld_b:B en_b:B vdd:B vss:B
xi0 clk clk_b vdd vss th_inv1
xie en en_b vdd vss th_inv1
xa clk en ca_b vdd vss th_nand2
xb clk_b en cb_b vdd vss th_nand2
xia ca_b ca vdd vss th_inv1
xib cb_b cb vdd vss th_inv1
xt ca hd t1_b vdd vss th_nand2
xh cb td h1_b vdd vss th_nand2
xdt1 t1_b td1 vdd vss th_inv_delay
xdt2 td1 td vdd vss th_inv_delay
xdh1 h1_b hd1 vdd vss th_inv_delay
xdh2 hd1 hd vdd vss th_inv_delay
xt1 t1_b t2 vdd vss th_inv2
xt2 t2 trk_b vdd vss th_inv4
xt3 trk_b trk vdd vss th_inv4
xh1 h1_b h2 vdd vss th_inv2
xh2 h2 hld_b vdd vss th_inv4
xh3 hld_b hld vdd vss th_inv4
.ends


* expanding   symbol:  track_hold/th_bias.sym # of pins=8
** sym_path: xschem/track_hold/th_bias.sym
.subckt th_bias ibias ncas pcas pb en en_b vdd vss
*.PININFO ibias:B ncas:B pcas:B pb:B en:B en_b:B vdd:B vss:B
XMref ibias ibias vss vss sg13_hv_nmos w=8u l=2u ng=4 m=1
XMoffn ibias en_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMnpb pb ibias vss vss sg13_hv_nmos w=4u l=2u ng=2 m=1
XMpb pb pb vdd vdd sg13_hv_pmos w=4u l=1u ng=2 m=1
XMoffp pb en vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XMpc ncas pb vdd vdd sg13_hv_pmos w=4u l=1u ng=2 m=1
XMnc1 ncas ncas nc1 vss sg13_hv_nmos w=1u l=6u ng=1 m=1
XMnc2 nc1 nc1 vss vss sg13_hv_nmos w=4u l=2u ng=2 m=1
XMoffc ncas en_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMnp pcas ibias vss vss sg13_hv_nmos w=4u l=2u ng=2 m=1
XMpp pcas pcas vdd vdd sg13_hv_pmos w=1u l=1.5u ng=1 m=1
XMoffq pcas en vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XMdn vss vss vss vss sg13_hv_nmos w=16u l=2u ng=8 m=1
XMdn1 vss vss vss vss sg13_hv_nmos w=2u l=0.45u ng=2 m=1
XMdp vdd vdd vdd vdd sg13_hv_pmos w=4u l=1u ng=2 m=1
XMdp1 vdd vdd vdd vdd sg13_hv_pmos w=2u l=1.5u ng=2 m=1
XMdp2 vdd vdd vdd vdd sg13_hv_pmos w=2u l=0.4u ng=2 m=1
.ends


* expanding   symbol:  primitives/tgate_n4_p8.sym # of pins=6
** sym_path: xschem/primitives/tgate_n4_p8.sym
.subckt tgate_n4_p8 a b en enb vdd vss
*.PININFO a:B b:B en:B enb:B vdd:B vss:B
XM1 b en a vss sg13_hv_nmos w=4u l=0.45u ng=2 m=1
XM2 b enb a vdd sg13_hv_pmos w=8u l=0.4u ng=2 m=1
.ends


* expanding   symbol:  primitives/res_w1_l9p5_s2.sym # of pins=3
** sym_path: xschem/primitives/res_w1_l9p5_s2.sym
.subckt res_w1_l9p5_s2 a b vss
*.PININFO a:B b:B vss:B
XR1 vss vss vss rppd w=1u l=9.5u m=1 b=0
XR2 a n1 vss rppd w=1u l=9.5u m=1 b=0
XR3 n1 b vss rppd w=1u l=9.5u m=1 b=0
XR4 vss vss vss rppd w=1u l=9.5u m=1 b=0
.ends


* expanding   symbol:  track_hold/th_stage1.sym # of pins=15
** sym_path: xschem/track_hold/th_stage1.sym
.subckt th_stage1 g1p g1n g2p g2n g3p g3n a b cmc ibias ncas pcas pb vdd vss
*.PININFO g1p:B g1n:B g2p:B g2n:B g3p:B g3n:B a:B b:B cmc:B ibias:B ncas:B pcas:B pb:B vdd:B vss:B
XM1p xa g1p s1p vss sg13_hv_nmos w=16u l=1u ng=4 m=1
XM1n xb g1n s1n vss sg13_hv_nmos w=16u l=1u ng=4 m=1
xr1 s1p s1n vss res_w1_l10p1_s3
XMt1p s1p ibias vss vss sg13_hv_nmos w=32u l=2u ng=4 m=1
XMt1n s1n ibias vss vss sg13_hv_nmos w=32u l=2u ng=4 m=1
XM2p xb g2p s2p vss sg13_hv_nmos w=16u l=1u ng=4 m=1
XM2n xa g2n s2n vss sg13_hv_nmos w=16u l=1u ng=4 m=1
xr2 s2p s2n vss res_w1_l10p1_s3
XMt2p s2p ibias vss vss sg13_hv_nmos w=32u l=2u ng=4 m=1
XMt2n s2n ibias vss vss sg13_hv_nmos w=32u l=2u ng=4 m=1
XM3p xb g3p s3 vss sg13_hv_nmos w=24u l=1u ng=8 m=1
XM3n xa g3n s3 vss sg13_hv_nmos w=24u l=1u ng=8 m=1
XMt3 s3 ibias vss vss sg13_hv_nmos w=17.6u l=2u ng=2 m=1
XMca a ncas xa vss sg13_hv_nmos w=20u l=0.45u ng=8 m=1
XMcb b ncas xb vss sg13_hv_nmos w=20u l=0.45u ng=8 m=1
XMla la pb vdd vdd sg13_hv_pmos w=32u l=1u ng=4 m=1
XMlb lb pb vdd vdd sg13_hv_pmos w=32u l=1u ng=4 m=1
XMlca la cmc vdd vdd sg13_hv_pmos w=20.4u l=0.5u ng=4 m=1
XMlcb lb cmc vdd vdd sg13_hv_pmos w=20.4u l=0.5u ng=4 m=1
XMpa a pcas la vdd sg13_hv_pmos w=40u l=0.4u ng=8 m=1
XMpb b pcas lb vdd sg13_hv_pmos w=40u l=0.4u ng=8 m=1
XMdn1 vss vss vss vss sg13_hv_nmos w=56u l=1u ng=16 m=1
XMdn2 vss vss vss vss sg13_hv_nmos w=67.2u l=2u ng=8 m=1
XMdn3 vss vss vss vss sg13_hv_nmos w=20u l=0.45u ng=8 m=1
XMdp1 vdd vdd vdd vdd sg13_hv_pmos w=32u l=1u ng=4 m=1
XMdp2 vdd vdd vdd vdd sg13_hv_pmos w=20.4u l=0.5u ng=4 m=1
XMdp3 vdd vdd vdd vdd sg13_hv_pmos w=40u l=0.4u ng=8 m=1
.ends


* expanding   symbol:  primitives/res_w1_l28p9_s20.sym # of pins=3
** sym_path: xschem/primitives/res_w1_l28p9_s20.sym
.subckt res_w1_l28p9_s20 a b vss
*.PININFO a:B b:B vss:B
XR1 vss vss vss rppd w=1u l=28.9u m=1 b=0
XR2 a n1 vss rppd w=1u l=28.9u m=1 b=0
XR3 n1 n2 vss rppd w=1u l=28.9u m=1 b=0
XR4 n2 n3 vss rppd w=1u l=28.9u m=1 b=0
XR5 n3 n4 vss rppd w=1u l=28.9u m=1 b=0
XR6 n4 n5 vss rppd w=1u l=28.9u m=1 b=0
XR7 n5 n6 vss rppd w=1u l=28.9u m=1 b=0
XR8 n6 n7 vss rppd w=1u l=28.9u m=1 b=0
XR9 n7 n8 vss rppd w=1u l=28.9u m=1 b=0
XR10 n8 n9 vss rppd w=1u l=28.9u m=1 b=0
XR11 n9 n10 vss rppd w=1u l=28.9u m=1 b=0
XR12 n10 n11 vss rppd w=1u l=28.9u m=1 b=0
XR13 n11 n12 vss rppd w=1u l=28.9u m=1 b=0
XR14 n12 n13 vss rppd w=1u l=28.9u m=1 b=0
XR15 n13 n14 vss rppd w=1u l=28.9u m=1 b=0
XR16 n14 n15 vss rppd w=1u l=28.9u m=1 b=0
XR17 n15 n16 vss rppd w=1u l=28.9u m=1 b=0
XR18 n16 n17 vss rppd w=1u l=28.9u m=1 b=0
XR19 n17 n18 vss rppd w=1u l=28.9u m=1 b=0
XR20 n18 n19 vss rppd w=1u l=28.9u m=1 b=0
XR21 n19 b vss rppd w=1u l=28.9u m=1 b=0
XR22 vss vss vss rppd w=1u l=28.9u m=1 b=0
.ends


* expanding   symbol:  primitives/res_w1_l10p1_s3.sym # of pins=3
** sym_path: xschem/primitives/res_w1_l10p1_s3.sym
.subckt res_w1_l10p1_s3 a b vss
*.PININFO a:B b:B vss:B
XR1 vss vss vss rppd w=1u l=10.1u m=1 b=0
XR2 a n1 vss rppd w=1u l=10.1u m=1 b=0
XR3 n1 n2 vss rppd w=1u l=10.1u m=1 b=0
XR4 n2 b vss rppd w=1u l=10.1u m=1 b=0
XR5 vss vss vss rppd w=1u l=10.1u m=1 b=0
.ends


* expanding   symbol:  primitives/tgate_n2_p4.sym # of pins=6
** sym_path: xschem/primitives/tgate_n2_p4.sym
.subckt tgate_n2_p4 a b en enb vdd vss
*.PININFO a:B b:B en:B enb:B vdd:B vss:B
XM1 b en a vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XM2 b enb a vdd sg13_hv_pmos w=4u l=0.4u ng=1 m=1
.ends


* expanding   symbol:  track_hold/th_outunit.sym # of pins=5
** sym_path: xschem/track_hold/th_outunit.sym
.subckt th_outunit g out nb vdd vss
*.PININFO g:B out:B nb:B vdd:B vss:B
XMp out g vdd vdd sg13_hv_pmos w=14u l=0.4u ng=2 m=1
XMn out nb vss vss sg13_hv_nmos w=12.8u l=2u ng=4 m=1
XMdp vdd vdd vdd vdd sg13_hv_pmos w=28u l=0.4u ng=4 m=1
XMdn vss vss vss vss sg13_hv_nmos w=25.6u l=2u ng=8 m=1
.ends


* expanding   symbol:  primitives/res_w1_l11p9_s3.sym # of pins=3
** sym_path: xschem/primitives/res_w1_l11p9_s3.sym
.subckt res_w1_l11p9_s3 a b vss
*.PININFO a:B b:B vss:B
XR1 vss vss vss rppd w=1u l=11.9u m=1 b=0
XR2 a n1 vss rppd w=1u l=11.9u m=1 b=0
XR3 n1 n2 vss rppd w=1u l=11.9u m=1 b=0
XR4 n2 b vss rppd w=1u l=11.9u m=1 b=0
XR5 vss vss vss rppd w=1u l=11.9u m=1 b=0
.ends


* expanding   symbol:  primitives/cap_u9p2_abba_baab.sym # of pins=5
** sym_path: xschem/primitives/cap_u9p2_abba_baab.sym
.subckt cap_u9p2_abba_baab a_top a_bottom b_top b_bottom vss
*.PININFO a_top:B a_bottom:B b_top:B b_bottom:B vss:B
XC1 vss vss cap_cmim w=9.2u l=9.2u m=1
XC2 vss vss cap_cmim w=9.2u l=9.2u m=1
XC3 vss vss cap_cmim w=9.2u l=9.2u m=1
XC4 vss vss cap_cmim w=9.2u l=9.2u m=1
XC5 vss vss cap_cmim w=9.2u l=9.2u m=1
XC6 vss vss cap_cmim w=9.2u l=9.2u m=1
XC7 vss vss cap_cmim w=9.2u l=9.2u m=1
XC8 a_top a_bottom cap_cmim w=9.2u l=9.2u m=1
XC9 b_top b_bottom cap_cmim w=9.2u l=9.2u m=1
XC10 b_top b_bottom cap_cmim w=9.2u l=9.2u m=1
XC11 a_top a_bottom cap_cmim w=9.2u l=9.2u m=1
XC12 vss vss cap_cmim w=9.2u l=9.2u m=1
XC13 vss vss cap_cmim w=9.2u l=9.2u m=1
XC14 b_top b_bottom cap_cmim w=9.2u l=9.2u m=1
XC15 a_top a_bottom cap_cmim w=9.2u l=9.2u m=1
XC16 a_top a_bottom cap_cmim w=9.2u l=9.2u m=1
XC17 b_top b_bottom cap_cmim w=9.2u l=9.2u m=1
XC18 vss vss cap_cmim w=9.2u l=9.2u m=1
XC19 vss vss cap_cmim w=9.2u l=9.2u m=1
XC20 vss vss cap_cmim w=9.2u l=9.2u m=1
XC21 vss vss cap_cmim w=9.2u l=9.2u m=1
XC22 vss vss cap_cmim w=9.2u l=9.2u m=1
XC23 vss vss cap_cmim w=9.2u l=9.2u m=1
XC24 vss vss cap_cmim w=9.2u l=9.2u m=1
.ends


* expanding   symbol:  primitives/res_w1_l12p5_s8.sym # of pins=3
** sym_path: xschem/primitives/res_w1_l12p5_s8.sym
.subckt res_w1_l12p5_s8 a b vss
*.PININFO a:B b:B vss:B
XR1 vss vss vss rppd w=1u l=12.5u m=1 b=0
XR2 a n1 vss rppd w=1u l=12.5u m=1 b=0
XR3 n1 n2 vss rppd w=1u l=12.5u m=1 b=0
XR4 n2 n3 vss rppd w=1u l=12.5u m=1 b=0
XR5 n3 n4 vss rppd w=1u l=12.5u m=1 b=0
XR6 n4 n5 vss rppd w=1u l=12.5u m=1 b=0
XR7 n5 n6 vss rppd w=1u l=12.5u m=1 b=0
XR8 n6 n7 vss rppd w=1u l=12.5u m=1 b=0
XR9 n7 b vss rppd w=1u l=12.5u m=1 b=0
XR10 vss vss vss rppd w=1u l=12.5u m=1 b=0
.ends


* expanding   symbol:  primitives/cap_u12p9_ab_ba.sym # of pins=5
** sym_path: xschem/primitives/cap_u12p9_ab_ba.sym
.subckt cap_u12p9_ab_ba a_top a_bottom b_top b_bottom vss
*.PININFO a_top:B a_bottom:B b_top:B b_bottom:B vss:B
XC1 vss vss cap_cmim w=12.9u l=12.9u m=1
XC2 vss vss cap_cmim w=12.9u l=12.9u m=1
XC3 vss vss cap_cmim w=12.9u l=12.9u m=1
XC4 vss vss cap_cmim w=12.9u l=12.9u m=1
XC5 vss vss cap_cmim w=12.9u l=12.9u m=1
XC6 a_top a_bottom cap_cmim w=12.9u l=12.9u m=1
XC7 b_top b_bottom cap_cmim w=12.9u l=12.9u m=1
XC8 vss vss cap_cmim w=12.9u l=12.9u m=1
XC9 vss vss cap_cmim w=12.9u l=12.9u m=1
XC10 b_top b_bottom cap_cmim w=12.9u l=12.9u m=1
XC11 a_top a_bottom cap_cmim w=12.9u l=12.9u m=1
XC12 vss vss cap_cmim w=12.9u l=12.9u m=1
XC13 vss vss cap_cmim w=12.9u l=12.9u m=1
XC14 vss vss cap_cmim w=12.9u l=12.9u m=1
XC15 vss vss cap_cmim w=12.9u l=12.9u m=1
XC16 vss vss cap_cmim w=12.9u l=12.9u m=1
.ends


* expanding   symbol:  track_hold/th_cmfb_main.sym # of pins=7
** sym_path: xschem/track_hold/th_cmfb_main.sym
.subckt th_cmfb_main inp inn ref out nb vdd vss
*.PININFO inp:B inn:B ref:B out:B nb:B vdd:B vss:B
XMa out inp s1 vss sg13_hv_nmos w=1u l=4u ng=1 m=1
XMc o2 ref s1 vss sg13_hv_nmos w=1u l=4u ng=1 m=1
XMb out inn s2 vss sg13_hv_nmos w=1u l=4u ng=1 m=1
XMd o2 ref s2 vss sg13_hv_nmos w=1u l=4u ng=1 m=1
XMt1 s1 nb vss vss sg13_hv_nmos w=4u l=2u ng=2 m=1
XMt2 s2 nb vss vss sg13_hv_nmos w=4u l=2u ng=2 m=1
XMl1 out out vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMl2 o2 o2 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMdn1 vss vss vss vss sg13_hv_nmos w=2u l=4u ng=2 m=1
XMdn2 vss vss vss vss sg13_hv_nmos w=4u l=2u ng=2 m=1
XMdp vdd vdd vdd vdd sg13_hv_pmos w=4u l=0.5u ng=2 m=1
.ends


* expanding   symbol:  track_hold/th_cmfb_aux.sym # of pins=6
** sym_path: xschem/track_hold/th_cmfb_aux.sym
.subckt th_cmfb_aux in ref out nb vdd vss
*.PININFO in:B ref:B out:B nb:B vdd:B vss:B
XMa out in s1 vss sg13_hv_nmos w=2u l=4u ng=1 m=1
XMc o2 ref s1 vss sg13_hv_nmos w=2u l=4u ng=1 m=1
XMt1 s1 nb vss vss sg13_hv_nmos w=8u l=2u ng=4 m=1
XMl1 out out vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMl2 o2 o2 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMdn1 vss vss vss vss sg13_hv_nmos w=2u l=4u ng=2 m=1
XMdn2 vss vss vss vss sg13_hv_nmos w=4u l=2u ng=2 m=1
XMdp vdd vdd vdd vdd sg13_hv_pmos w=4u l=0.5u ng=2 m=1
.ends


* expanding   symbol:  track_hold/th_inv1.sym # of pins=4
** sym_path: xschem/track_hold/th_inv1.sym
.subckt th_inv1 a y vdd vss
*.PININFO a:B y:B vdd:B vss:B
XMn y a vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMp y a vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 m=1
.ends


* expanding   symbol:  track_hold/th_nand2.sym # of pins=5
** sym_path: xschem/track_hold/th_nand2.sym
.subckt th_nand2 a b y vdd vss
*.PININFO a:B b:B y:B vdd:B vss:B
XMn1 y a n1 vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XMn2 n1 b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XMp1 y a vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XMp2 y b vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 m=1
.ends


* expanding   symbol:  track_hold/th_inv_delay.sym # of pins=4
** sym_path: xschem/track_hold/th_inv_delay.sym
.subckt th_inv_delay a y vdd vss
*.PININFO a:B y:B vdd:B vss:B
XMn y a vss vss sg13_hv_nmos w=0.5u l=2.6u ng=1 m=1
XMp y a vdd vdd sg13_hv_pmos w=0.5u l=2.6u ng=1 m=1
.ends


* expanding   symbol:  track_hold/th_inv2.sym # of pins=4
** sym_path: xschem/track_hold/th_inv2.sym
.subckt th_inv2 a y vdd vss
*.PININFO a:B y:B vdd:B vss:B
XMn y a vss vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XMp y a vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1 m=1
.ends


* expanding   symbol:  track_hold/th_inv4.sym # of pins=4
** sym_path: xschem/track_hold/th_inv4.sym
.subckt th_inv4 a y vdd vss
*.PININFO a:B y:B vdd:B vss:B
XMn y a vss vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1
XMp y a vdd vdd sg13_hv_pmos w=8u l=0.4u ng=1 m=1
.ends

