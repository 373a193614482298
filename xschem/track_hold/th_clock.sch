v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=clk}
C {iopin.sym} -300 40 0 0 {name=p2 lab=en}
C {iopin.sym} -300 80 0 0 {name=p3 lab=trk}
C {iopin.sym} -300 120 0 0 {name=p4 lab=trk_b}
C {iopin.sym} -300 160 0 0 {name=p5 lab=hld}
C {iopin.sym} -300 200 0 0 {name=p6 lab=hld_b}
C {iopin.sym} -300 240 0 0 {name=p7 lab=en_b}
C {iopin.sym} -300 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 320 0 0 {name=p9 lab=vss}
C {track_hold/th_inv1.sym} 60 0 0 0 {name=xi0}
C {lab_pin.sym} 0 0 0 0 {name=l10 sig_type=std_logic lab=clk}
C {lab_pin.sym} 0 20 0 0 {name=l11 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 0 40 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 60 0 0 {name=l13 sig_type=std_logic lab=vss}
C {track_hold/th_inv1.sym} 300 0 0 0 {name=xie}
C {lab_pin.sym} 240 0 0 0 {name=l14 sig_type=std_logic lab=en}
C {lab_pin.sym} 240 20 0 0 {name=l15 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 240 40 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 60 0 0 {name=l17 sig_type=std_logic lab=vss}
C {track_hold/th_nand2.sym} 540 0 0 0 {name=xa}
C {lab_pin.sym} 480 0 0 0 {name=l18 sig_type=std_logic lab=clk}
C {lab_pin.sym} 480 20 0 0 {name=l19 sig_type=std_logic lab=en}
C {lab_pin.sym} 480 40 0 0 {name=l20 sig_type=std_logic lab=ca_b}
C {lab_pin.sym} 480 60 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 80 0 0 {name=l22 sig_type=std_logic lab=vss}
C {track_hold/th_nand2.sym} 780 0 0 0 {name=xb}
C {lab_pin.sym} 720 0 0 0 {name=l23 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 720 20 0 0 {name=l24 sig_type=std_logic lab=en}
C {lab_pin.sym} 720 40 0 0 {name=l25 sig_type=std_logic lab=cb_b}
C {lab_pin.sym} 720 60 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 80 0 0 {name=l27 sig_type=std_logic lab=vss}
C {track_hold/th_inv1.sym} 1020 0 0 0 {name=xia}
C {lab_pin.sym} 960 0 0 0 {name=l28 sig_type=std_logic lab=ca_b}
C {lab_pin.sym} 960 20 0 0 {name=l29 sig_type=std_logic lab=ca}
C {lab_pin.sym} 960 40 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 60 0 0 {name=l31 sig_type=std_logic lab=vss}
C {track_hold/th_inv1.sym} 1260 0 0 0 {name=xib}
C {lab_pin.sym} 1200 0 0 0 {name=l32 sig_type=std_logic lab=cb_b}
C {lab_pin.sym} 1200 20 0 0 {name=l33 sig_type=std_logic lab=cb}
C {lab_pin.sym} 1200 40 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 60 0 0 {name=l35 sig_type=std_logic lab=vss}
C {track_hold/th_nand2.sym} 60 500 0 0 {name=xt}
C {lab_pin.sym} 0 500 0 0 {name=l36 sig_type=std_logic lab=ca}
C {lab_pin.sym} 0 520 0 0 {name=l37 sig_type=std_logic lab=hd}
C {lab_pin.sym} 0 540 0 0 {name=l38 sig_type=std_logic lab=t1_b}
C {lab_pin.sym} 0 560 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 580 0 0 {name=l40 sig_type=std_logic lab=vss}
C {track_hold/th_nand2.sym} 300 500 0 0 {name=xh}
C {lab_pin.sym} 240 500 0 0 {name=l41 sig_type=std_logic lab=cb}
C {lab_pin.sym} 240 520 0 0 {name=l42 sig_type=std_logic lab=td}
C {lab_pin.sym} 240 540 0 0 {name=l43 sig_type=std_logic lab=h1_b}
C {lab_pin.sym} 240 560 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 580 0 0 {name=l45 sig_type=std_logic lab=vss}
C {track_hold/th_inv_delay.sym} 540 500 0 0 {name=xdt1}
C {lab_pin.sym} 480 500 0 0 {name=l46 sig_type=std_logic lab=t1_b}
C {lab_pin.sym} 480 520 0 0 {name=l47 sig_type=std_logic lab=td1}
C {lab_pin.sym} 480 540 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 560 0 0 {name=l49 sig_type=std_logic lab=vss}
C {track_hold/th_inv_delay.sym} 780 500 0 0 {name=xdt2}
C {lab_pin.sym} 720 500 0 0 {name=l50 sig_type=std_logic lab=td1}
C {lab_pin.sym} 720 520 0 0 {name=l51 sig_type=std_logic lab=td}
C {lab_pin.sym} 720 540 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 560 0 0 {name=l53 sig_type=std_logic lab=vss}
C {track_hold/th_inv_delay.sym} 1020 500 0 0 {name=xdh1}
C {lab_pin.sym} 960 500 0 0 {name=l54 sig_type=std_logic lab=h1_b}
C {lab_pin.sym} 960 520 0 0 {name=l55 sig_type=std_logic lab=hd1}
C {lab_pin.sym} 960 540 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 560 0 0 {name=l57 sig_type=std_logic lab=vss}
C {track_hold/th_inv_delay.sym} 1260 500 0 0 {name=xdh2}
C {lab_pin.sym} 1200 500 0 0 {name=l58 sig_type=std_logic lab=hd1}
C {lab_pin.sym} 1200 520 0 0 {name=l59 sig_type=std_logic lab=hd}
C {lab_pin.sym} 1200 540 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 560 0 0 {name=l61 sig_type=std_logic lab=vss}
C {track_hold/th_inv2.sym} 60 1000 0 0 {name=xt1}
C {lab_pin.sym} 0 1000 0 0 {name=l62 sig_type=std_logic lab=t1_b}
C {lab_pin.sym} 0 1020 0 0 {name=l63 sig_type=std_logic lab=t2}
C {lab_pin.sym} 0 1040 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 1060 0 0 {name=l65 sig_type=std_logic lab=vss}
C {track_hold/th_inv4.sym} 300 1000 0 0 {name=xt2}
C {lab_pin.sym} 240 1000 0 0 {name=l66 sig_type=std_logic lab=t2}
C {lab_pin.sym} 240 1020 0 0 {name=l67 sig_type=std_logic lab=trk_b}
C {lab_pin.sym} 240 1040 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 1060 0 0 {name=l69 sig_type=std_logic lab=vss}
C {track_hold/th_inv4.sym} 540 1000 0 0 {name=xt3}
C {lab_pin.sym} 480 1000 0 0 {name=l70 sig_type=std_logic lab=trk_b}
C {lab_pin.sym} 480 1020 0 0 {name=l71 sig_type=std_logic lab=trk}
C {lab_pin.sym} 480 1040 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 1060 0 0 {name=l73 sig_type=std_logic lab=vss}
C {track_hold/th_inv2.sym} 780 1000 0 0 {name=xh1}
C {lab_pin.sym} 720 1000 0 0 {name=l74 sig_type=std_logic lab=h1_b}
C {lab_pin.sym} 720 1020 0 0 {name=l75 sig_type=std_logic lab=h2}
C {lab_pin.sym} 720 1040 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 1060 0 0 {name=l77 sig_type=std_logic lab=vss}
C {track_hold/th_inv4.sym} 1020 1000 0 0 {name=xh2}
C {lab_pin.sym} 960 1000 0 0 {name=l78 sig_type=std_logic lab=h2}
C {lab_pin.sym} 960 1020 0 0 {name=l79 sig_type=std_logic lab=hld_b}
C {lab_pin.sym} 960 1040 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 1060 0 0 {name=l81 sig_type=std_logic lab=vss}
C {track_hold/th_inv4.sym} 1260 1000 0 0 {name=xh3}
C {lab_pin.sym} 1200 1000 0 0 {name=l82 sig_type=std_logic lab=hld_b}
C {lab_pin.sym} 1200 1020 0 0 {name=l83 sig_type=std_logic lab=hld}
C {lab_pin.sym} 1200 1040 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 1060 0 0 {name=l85 sig_type=std_logic lab=vss}
