v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=in}
C {iopin.sym} -300 40 0 0 {name=p2 lab=ref}
C {iopin.sym} -300 80 0 0 {name=p3 lab=out}
C {iopin.sym} -300 120 0 0 {name=p4 lab=nb}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Ma l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l7 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 0 0 0 {name=l8 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l9 sig_type=std_logic lab=sa}
C {lab_pin.sym} 20 0 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 0 0 0 {name=Mc l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l11 sig_type=std_logic lab=o2}
C {lab_pin.sym} 220 0 0 0 {name=l12 sig_type=std_logic lab=ref}
C {lab_pin.sym} 260 30 0 0 {name=l13 sig_type=std_logic lab=sc}
C {lab_pin.sym} 260 0 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 0 0 0 {name=Mta l=2u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l15 sig_type=std_logic lab=sa}
C {lab_pin.sym} 460 0 0 0 {name=l16 sig_type=std_logic lab=nb}
C {lab_pin.sym} 500 30 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 0 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=Ml1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 30 0 0 {name=l19 sig_type=std_logic lab=out}
C {lab_pin.sym} 700 0 0 0 {name=l20 sig_type=std_logic lab=out}
C {lab_pin.sym} 740 -30 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 0 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=Ml2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 30 0 0 {name=l23 sig_type=std_logic lab=o2}
C {lab_pin.sym} 940 0 0 0 {name=l24 sig_type=std_logic lab=o2}
C {lab_pin.sym} 980 -30 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=Mdn1 l=4u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 30 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 0 0 0 {name=Mdn2 l=2u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 30 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 0 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=Mdp l=0.5u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 0 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 30 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 0 0 0 {name=l38 sig_type=std_logic lab=vdd}
T {end dummies of the layout, all terminals on the rail} 1200 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 500 0 0 {name=Mtc l=2u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 470 0 0 {name=l60 sig_type=std_logic lab=sc}
C {lab_pin.sym} 460 500 0 0 {name=l61 sig_type=std_logic lab=nb}
C {lab_pin.sym} 500 530 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 500 0 0 {name=l63 sig_type=std_logic lab=vss}
C {primitives/res_w1_l21p7_s16.sym} 780 500 0 0 {name=xr}
C {lab_pin.sym} 720 500 0 0 {name=l64 sig_type=std_logic lab=sa}
C {lab_pin.sym} 720 520 0 0 {name=l65 sig_type=std_logic lab=sc}
C {lab_pin.sym} 720 540 0 0 {name=l66 sig_type=std_logic lab=vss}
