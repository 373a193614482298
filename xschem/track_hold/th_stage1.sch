v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=g1p}
C {iopin.sym} -300 40 0 0 {name=p2 lab=g1n}
C {iopin.sym} -300 80 0 0 {name=p3 lab=g2p}
C {iopin.sym} -300 120 0 0 {name=p4 lab=g2n}
C {iopin.sym} -300 160 0 0 {name=p5 lab=g3p}
C {iopin.sym} -300 200 0 0 {name=p6 lab=g3n}
C {iopin.sym} -300 240 0 0 {name=p7 lab=a}
C {iopin.sym} -300 280 0 0 {name=p8 lab=b}
C {iopin.sym} -300 320 0 0 {name=p9 lab=cmc}
C {iopin.sym} -300 360 0 0 {name=p10 lab=ibias}
C {iopin.sym} -300 400 0 0 {name=p11 lab=ncas}
C {iopin.sym} -300 440 0 0 {name=p12 lab=pcas}
C {iopin.sym} -300 480 0 0 {name=p13 lab=pb}
C {iopin.sym} -300 520 0 0 {name=p14 lab=vdd}
C {iopin.sym} -300 560 0 0 {name=p15 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1p l=1u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l16 sig_type=std_logic lab=xa}
C {lab_pin.sym} -20 0 0 0 {name=l17 sig_type=std_logic lab=g1p}
C {lab_pin.sym} 20 30 0 0 {name=l18 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 20 0 0 0 {name=l19 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 0 0 0 {name=M1n l=1u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l20 sig_type=std_logic lab=xb}
C {lab_pin.sym} 220 0 0 0 {name=l21 sig_type=std_logic lab=g1n}
C {lab_pin.sym} 260 30 0 0 {name=l22 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 260 0 0 0 {name=l23 sig_type=std_logic lab=vss}
C {primitives/res_w1_l10p1_s3.sym} 540 0 0 0 {name=xr1}
C {lab_pin.sym} 480 0 0 0 {name=l24 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 480 20 0 0 {name=l25 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 480 40 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=Mt1p l=2u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l27 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 700 0 0 0 {name=l28 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 740 30 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=Mt1n l=2u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l31 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 940 0 0 0 {name=l32 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 980 30 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M2p l=1u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l35 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1180 0 0 0 {name=l36 sig_type=std_logic lab=g2p}
C {lab_pin.sym} 1220 30 0 0 {name=l37 sig_type=std_logic lab=s2p}
C {lab_pin.sym} 1220 0 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=M2n l=1u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l39 sig_type=std_logic lab=xa}
C {lab_pin.sym} -20 500 0 0 {name=l40 sig_type=std_logic lab=g2n}
C {lab_pin.sym} 20 530 0 0 {name=l41 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 20 500 0 0 {name=l42 sig_type=std_logic lab=vss}
C {primitives/res_w1_l10p1_s3.sym} 300 500 0 0 {name=xr2}
C {lab_pin.sym} 240 500 0 0 {name=l43 sig_type=std_logic lab=s2p}
C {lab_pin.sym} 240 520 0 0 {name=l44 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 240 540 0 0 {name=l45 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 500 0 0 {name=Mt2p l=2u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 470 0 0 {name=l46 sig_type=std_logic lab=s2p}
C {lab_pin.sym} 460 500 0 0 {name=l47 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 500 530 0 0 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 500 0 0 {name=l49 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 500 0 0 {name=Mt2n l=2u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 470 0 0 {name=l50 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 700 500 0 0 {name=l51 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 740 530 0 0 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 500 0 0 {name=l53 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 500 0 0 {name=M3p l=1u w=24u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 470 0 0 {name=l54 sig_type=std_logic lab=xb}
C {lab_pin.sym} 940 500 0 0 {name=l55 sig_type=std_logic lab=g3p}
C {lab_pin.sym} 980 530 0 0 {name=l56 sig_type=std_logic lab=s3}
C {lab_pin.sym} 980 500 0 0 {name=l57 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 500 0 0 {name=M3n l=1u w=24u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l58 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1180 500 0 0 {name=l59 sig_type=std_logic lab=g3n}
C {lab_pin.sym} 1220 530 0 0 {name=l60 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1220 500 0 0 {name=l61 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=Mt3 l=2u w=17.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l62 sig_type=std_logic lab=s3}
C {lab_pin.sym} -20 1000 0 0 {name=l63 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 1030 0 0 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l65 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 1000 0 0 {name=Mca l=0.45u w=20u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 970 0 0 {name=l66 sig_type=std_logic lab=a}
C {lab_pin.sym} 220 1000 0 0 {name=l67 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 260 1030 0 0 {name=l68 sig_type=std_logic lab=xa}
C {lab_pin.sym} 260 1000 0 0 {name=l69 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1000 0 0 {name=Mcb l=0.45u w=20u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 970 0 0 {name=l70 sig_type=std_logic lab=b}
C {lab_pin.sym} 460 1000 0 0 {name=l71 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 500 1030 0 0 {name=l72 sig_type=std_logic lab=xb}
C {lab_pin.sym} 500 1000 0 0 {name=l73 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1000 0 0 {name=Mla l=1u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1030 0 0 {name=l74 sig_type=std_logic lab=la}
C {lab_pin.sym} 700 1000 0 0 {name=l75 sig_type=std_logic lab=pb}
C {lab_pin.sym} 740 970 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 1000 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1000 0 0 {name=Mlb l=1u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1030 0 0 {name=l78 sig_type=std_logic lab=lb}
C {lab_pin.sym} 940 1000 0 0 {name=l79 sig_type=std_logic lab=pb}
C {lab_pin.sym} 980 970 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 1000 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1000 0 0 {name=Mlca l=0.5u w=20.4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1030 0 0 {name=l82 sig_type=std_logic lab=la}
C {lab_pin.sym} 1180 1000 0 0 {name=l83 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1220 970 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1000 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1500 0 0 {name=Mlcb l=0.5u w=20.4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l86 sig_type=std_logic lab=lb}
C {lab_pin.sym} -20 1500 0 0 {name=l87 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 20 1470 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1500 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 1500 0 0 {name=Mpa l=0.4u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1530 0 0 {name=l90 sig_type=std_logic lab=a}
C {lab_pin.sym} 220 1500 0 0 {name=l91 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 260 1470 0 0 {name=l92 sig_type=std_logic lab=la}
C {lab_pin.sym} 260 1500 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 1500 0 0 {name=Mpb l=0.4u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1530 0 0 {name=l94 sig_type=std_logic lab=b}
C {lab_pin.sym} 460 1500 0 0 {name=l95 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 500 1470 0 0 {name=l96 sig_type=std_logic lab=lb}
C {lab_pin.sym} 500 1500 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 0 0 0 {name=Mdn1 l=1u w=56u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 30 0 0 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 0 0 0 {name=l101 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 500 0 0 {name=Mdn2 l=2u w=67.2u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 470 0 0 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 500 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 530 0 0 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 500 0 0 {name=l105 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 1000 0 0 {name=Mdn3 l=0.45u w=20u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 970 0 0 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1000 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 1030 0 0 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 1000 0 0 {name=l109 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=Mdp1 l=1u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 0 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 30 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 0 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 500 0 0 {name=Mdp2 l=0.5u w=20.4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 470 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 500 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 530 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 500 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1000 0 0 {name=Mdp3 l=0.4u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 970 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 1000 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 1030 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 1000 0 0 {name=l121 sig_type=std_logic lab=vdd}
T {end dummies of the layout, all terminals on the rail} 1440 -80 0 0 0.3 0.3 {}
