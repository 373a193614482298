v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 80 0 0 {name=p3 lab=inp}
C {iopin.sym} -300 120 0 0 {name=p4 lab=inn}
C {iopin.sym} -300 160 0 0 {name=p5 lab=fbp}
C {iopin.sym} -300 200 0 0 {name=p6 lab=fbn}
C {iopin.sym} -300 240 0 0 {name=p7 lab=outp}
C {iopin.sym} -300 280 0 0 {name=p8 lab=outn}
C {iopin.sym} -300 320 0 0 {name=p9 lab=vcm}
C {iopin.sym} -300 360 0 0 {name=p10 lab=ibias}
C {iopin.sym} -300 400 0 0 {name=p11 lab=clk}
C {iopin.sym} -300 440 0 0 {name=p12 lab=en}
C {iopin.sym} -300 480 0 0 {name=p13 lab=offset1_a}
C {iopin.sym} -300 520 0 0 {name=p14 lab=offset1_b}
C {iopin.sym} -300 560 0 0 {name=p15 lab=offset2_a}
C {iopin.sym} -300 600 0 0 {name=p16 lab=offset2_b}
C {iopin.sym} -300 640 0 0 {name=p17 lab=offset3_a}
C {iopin.sym} -300 680 0 0 {name=p18 lab=offset3_b}
C {iopin.sym} -300 720 0 0 {name=p19 lab=aux_gate_p}
C {iopin.sym} -300 760 0 0 {name=p20 lab=aux_gate_n}
C {track_hold/th_clock.sym} 60 0 0 0 {name=xclk}
C {lab_pin.sym} 0 0 0 0 {name=l21 sig_type=std_logic lab=clk}
C {lab_pin.sym} 0 20 0 0 {name=l22 sig_type=std_logic lab=en}
C {lab_pin.sym} 0 40 0 0 {name=l23 sig_type=std_logic lab=trk}
C {lab_pin.sym} 0 60 0 0 {name=l24 sig_type=std_logic lab=trk_b}
C {lab_pin.sym} 0 80 0 0 {name=l25 sig_type=std_logic lab=hld}
C {lab_pin.sym} 0 100 0 0 {name=l26 sig_type=std_logic lab=hld_b}
C {lab_pin.sym} 0 120 0 0 {name=l27 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 0 140 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 160 0 0 {name=l29 sig_type=std_logic lab=vss}
C {track_hold/th_bias.sym} 300 0 0 0 {name=xbias}
C {lab_pin.sym} 240 0 0 0 {name=l30 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 240 20 0 0 {name=l31 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 240 40 0 0 {name=l32 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 240 60 0 0 {name=l33 sig_type=std_logic lab=pb}
C {lab_pin.sym} 240 80 0 0 {name=l34 sig_type=std_logic lab=en}
C {lab_pin.sym} 240 100 0 0 {name=l35 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 240 120 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 140 0 0 {name=l37 sig_type=std_logic lab=vss}
C {primitives/tgate_n4_p8.sym} 540 0 0 0 {name=xs1p}
C {lab_pin.sym} 480 0 0 0 {name=l38 sig_type=std_logic lab=inp}
C {lab_pin.sym} 480 20 0 0 {name=l39 sig_type=std_logic lab=offset1_a}
C {lab_pin.sym} 480 40 0 0 {name=l40 sig_type=std_logic lab=trk}
C {lab_pin.sym} 480 60 0 0 {name=l41 sig_type=std_logic lab=trk_b}
C {lab_pin.sym} 480 80 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 100 0 0 {name=l43 sig_type=std_logic lab=vss}
C {primitives/tgate_n4_p8.sym} 780 0 0 0 {name=xs1n}
C {lab_pin.sym} 720 0 0 0 {name=l44 sig_type=std_logic lab=inn}
C {lab_pin.sym} 720 20 0 0 {name=l45 sig_type=std_logic lab=g1n}
C {lab_pin.sym} 720 40 0 0 {name=l46 sig_type=std_logic lab=trk}
C {lab_pin.sym} 720 60 0 0 {name=l47 sig_type=std_logic lab=trk_b}
C {lab_pin.sym} 720 80 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 100 0 0 {name=l49 sig_type=std_logic lab=vss}
C {primitives/tgate_n4_p8.sym} 1020 0 0 0 {name=xh1p}
C {lab_pin.sym} 960 0 0 0 {name=l50 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 960 20 0 0 {name=l51 sig_type=std_logic lab=offset1_a}
C {lab_pin.sym} 960 40 0 0 {name=l52 sig_type=std_logic lab=hld}
C {lab_pin.sym} 960 60 0 0 {name=l53 sig_type=std_logic lab=hld_b}
C {lab_pin.sym} 960 80 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 100 0 0 {name=l55 sig_type=std_logic lab=vss}
C {primitives/tgate_n4_p8.sym} 1260 0 0 0 {name=xh1n}
C {lab_pin.sym} 1200 0 0 0 {name=l56 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1200 20 0 0 {name=l57 sig_type=std_logic lab=g1n}
C {lab_pin.sym} 1200 40 0 0 {name=l58 sig_type=std_logic lab=hld}
C {lab_pin.sym} 1200 60 0 0 {name=l59 sig_type=std_logic lab=hld_b}
C {lab_pin.sym} 1200 80 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 100 0 0 {name=l61 sig_type=std_logic lab=vss}
C {primitives/tgate_n4_p8.sym} 60 500 0 0 {name=xs2p}
C {lab_pin.sym} 0 500 0 0 {name=l62 sig_type=std_logic lab=fbp}
C {lab_pin.sym} 0 520 0 0 {name=l63 sig_type=std_logic lab=g2p}
C {lab_pin.sym} 0 540 0 0 {name=l64 sig_type=std_logic lab=trk}
C {lab_pin.sym} 0 560 0 0 {name=l65 sig_type=std_logic lab=trk_b}
C {lab_pin.sym} 0 580 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 600 0 0 {name=l67 sig_type=std_logic lab=vss}
C {primitives/tgate_n4_p8.sym} 300 500 0 0 {name=xs2n}
C {lab_pin.sym} 240 500 0 0 {name=l68 sig_type=std_logic lab=fbn}
C {lab_pin.sym} 240 520 0 0 {name=l69 sig_type=std_logic lab=offset2_a}
C {lab_pin.sym} 240 540 0 0 {name=l70 sig_type=std_logic lab=trk}
C {lab_pin.sym} 240 560 0 0 {name=l71 sig_type=std_logic lab=trk_b}
C {lab_pin.sym} 240 580 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 600 0 0 {name=l73 sig_type=std_logic lab=vss}
C {primitives/tgate_n4_p8.sym} 540 500 0 0 {name=xh2p}
C {lab_pin.sym} 480 500 0 0 {name=l74 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 480 520 0 0 {name=l75 sig_type=std_logic lab=g2p}
C {lab_pin.sym} 480 540 0 0 {name=l76 sig_type=std_logic lab=hld}
C {lab_pin.sym} 480 560 0 0 {name=l77 sig_type=std_logic lab=hld_b}
C {lab_pin.sym} 480 580 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 600 0 0 {name=l79 sig_type=std_logic lab=vss}
C {primitives/tgate_n4_p8.sym} 780 500 0 0 {name=xh2n}
C {lab_pin.sym} 720 500 0 0 {name=l80 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 720 520 0 0 {name=l81 sig_type=std_logic lab=offset2_a}
C {lab_pin.sym} 720 540 0 0 {name=l82 sig_type=std_logic lab=hld}
C {lab_pin.sym} 720 560 0 0 {name=l83 sig_type=std_logic lab=hld_b}
C {lab_pin.sym} 720 580 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 600 0 0 {name=l85 sig_type=std_logic lab=vss}
C {primitives/res_w1_l9p5_s2.sym} 1020 500 0 0 {name=xb1}
C {lab_pin.sym} 960 500 0 0 {name=l86 sig_type=std_logic lab=offset1_a}
C {lab_pin.sym} 960 520 0 0 {name=l87 sig_type=std_logic lab=offset1_b}
C {lab_pin.sym} 960 540 0 0 {name=l88 sig_type=std_logic lab=vss}
C {primitives/res_w1_l9p5_s2.sym} 1260 500 0 0 {name=xb2}
C {lab_pin.sym} 1200 500 0 0 {name=l89 sig_type=std_logic lab=offset2_a}
C {lab_pin.sym} 1200 520 0 0 {name=l90 sig_type=std_logic lab=offset2_b}
C {lab_pin.sym} 1200 540 0 0 {name=l91 sig_type=std_logic lab=vss}
C {primitives/res_w1_l9p5_s2.sym} 60 1000 0 0 {name=xb3}
C {lab_pin.sym} 0 1000 0 0 {name=l92 sig_type=std_logic lab=offset3_a}
C {lab_pin.sym} 0 1020 0 0 {name=l93 sig_type=std_logic lab=offset3_b}
C {lab_pin.sym} 0 1040 0 0 {name=l94 sig_type=std_logic lab=vss}
C {track_hold/th_stage1.sym} 300 1000 0 0 {name=xs1}
C {lab_pin.sym} 240 1000 0 0 {name=l95 sig_type=std_logic lab=offset1_b}
C {lab_pin.sym} 240 1020 0 0 {name=l96 sig_type=std_logic lab=g1n}
C {lab_pin.sym} 240 1040 0 0 {name=l97 sig_type=std_logic lab=g2p}
C {lab_pin.sym} 240 1060 0 0 {name=l98 sig_type=std_logic lab=offset2_b}
C {lab_pin.sym} 240 1080 0 0 {name=l99 sig_type=std_logic lab=g3p}
C {lab_pin.sym} 240 1100 0 0 {name=l100 sig_type=std_logic lab=offset3_b}
C {lab_pin.sym} 240 1120 0 0 {name=l101 sig_type=std_logic lab=a}
C {lab_pin.sym} 240 1140 0 0 {name=l102 sig_type=std_logic lab=b}
C {lab_pin.sym} 240 1160 0 0 {name=l103 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 240 1180 0 0 {name=l104 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 240 1200 0 0 {name=l105 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 240 1220 0 0 {name=l106 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 240 1240 0 0 {name=l107 sig_type=std_logic lab=pb}
C {lab_pin.sym} 240 1260 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 1280 0 0 {name=l109 sig_type=std_logic lab=vss}
C {primitives/res_w1_l28p9_s20.sym} 540 1000 0 0 {name=xr2p}
C {lab_pin.sym} 480 1000 0 0 {name=l110 sig_type=std_logic lab=voc_p}
C {lab_pin.sym} 480 1020 0 0 {name=l111 sig_type=std_logic lab=g3p}
C {lab_pin.sym} 480 1040 0 0 {name=l112 sig_type=std_logic lab=vss}
C {primitives/res_w1_l10p1_s3.sym} 780 1000 0 0 {name=xr1p}
C {lab_pin.sym} 720 1000 0 0 {name=l113 sig_type=std_logic lab=g3p}
C {lab_pin.sym} 720 1020 0 0 {name=l114 sig_type=std_logic lab=mid}
C {lab_pin.sym} 720 1040 0 0 {name=l115 sig_type=std_logic lab=vss}
C {primitives/res_w1_l10p1_s3.sym} 1020 1000 0 0 {name=xr1n}
C {lab_pin.sym} 960 1000 0 0 {name=l116 sig_type=std_logic lab=offset3_a}
C {lab_pin.sym} 960 1020 0 0 {name=l117 sig_type=std_logic lab=mid}
C {lab_pin.sym} 960 1040 0 0 {name=l118 sig_type=std_logic lab=vss}
C {primitives/res_w1_l28p9_s20.sym} 1260 1000 0 0 {name=xr2n}
C {lab_pin.sym} 1200 1000 0 0 {name=l119 sig_type=std_logic lab=voc_n}
C {lab_pin.sym} 1200 1020 0 0 {name=l120 sig_type=std_logic lab=offset3_a}
C {lab_pin.sym} 1200 1040 0 0 {name=l121 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1500 0 0 {name=Ccmp model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l122 sig_type=std_logic lab=voc_p}
C {lab_pin.sym} 0 1530 0 0 {name=l123 sig_type=std_logic lab=mid}
C {sg13g2_pr/cap_cmim.sym} 240 1500 0 0 {name=Ccmn model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
C {lab_pin.sym} 240 1470 0 0 {name=l124 sig_type=std_logic lab=voc_n}
C {lab_pin.sym} 240 1530 0 0 {name=l125 sig_type=std_logic lab=mid}
C {primitives/tgate_n2_p4.sym} 540 1500 0 0 {name=xsap}
C {lab_pin.sym} 480 1500 0 0 {name=l126 sig_type=std_logic lab=a}
C {lab_pin.sym} 480 1520 0 0 {name=l127 sig_type=std_logic lab=g6p}
C {lab_pin.sym} 480 1540 0 0 {name=l128 sig_type=std_logic lab=trk}
C {lab_pin.sym} 480 1560 0 0 {name=l129 sig_type=std_logic lab=trk_b}
C {lab_pin.sym} 480 1580 0 0 {name=l130 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 1600 0 0 {name=l131 sig_type=std_logic lab=vss}
C {primitives/tgate_n2_p4.sym} 780 1500 0 0 {name=xsbn}
C {lab_pin.sym} 720 1500 0 0 {name=l132 sig_type=std_logic lab=b}
C {lab_pin.sym} 720 1520 0 0 {name=l133 sig_type=std_logic lab=g6n}
C {lab_pin.sym} 720 1540 0 0 {name=l134 sig_type=std_logic lab=trk}
C {lab_pin.sym} 720 1560 0 0 {name=l135 sig_type=std_logic lab=trk_b}
C {lab_pin.sym} 720 1580 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 1600 0 0 {name=l137 sig_type=std_logic lab=vss}
C {primitives/tgate_n2_p4.sym} 1020 1500 0 0 {name=xhap}
C {lab_pin.sym} 960 1500 0 0 {name=l138 sig_type=std_logic lab=a}
C {lab_pin.sym} 960 1520 0 0 {name=l139 sig_type=std_logic lab=aux_gate_p}
C {lab_pin.sym} 960 1540 0 0 {name=l140 sig_type=std_logic lab=hld}
C {lab_pin.sym} 960 1560 0 0 {name=l141 sig_type=std_logic lab=hld_b}
C {lab_pin.sym} 960 1580 0 0 {name=l142 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 1600 0 0 {name=l143 sig_type=std_logic lab=vss}
C {primitives/tgate_n2_p4.sym} 1260 1500 0 0 {name=xhbn}
C {lab_pin.sym} 1200 1500 0 0 {name=l144 sig_type=std_logic lab=b}
C {lab_pin.sym} 1200 1520 0 0 {name=l145 sig_type=std_logic lab=aux_gate_n}
C {lab_pin.sym} 1200 1540 0 0 {name=l146 sig_type=std_logic lab=hld}
C {lab_pin.sym} 1200 1560 0 0 {name=l147 sig_type=std_logic lab=hld_b}
C {lab_pin.sym} 1200 1580 0 0 {name=l148 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 1600 0 0 {name=l149 sig_type=std_logic lab=vss}
C {track_hold/th_outunit.sym} 60 2000 0 0 {name=xo1p}
C {lab_pin.sym} 0 2000 0 0 {name=l150 sig_type=std_logic lab=g6p}
C {lab_pin.sym} 0 2020 0 0 {name=l151 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 2040 0 0 {name=l152 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 0 2060 0 0 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 2080 0 0 {name=l154 sig_type=std_logic lab=vss}
C {track_hold/th_outunit.sym} 300 2000 0 0 {name=xo2p}
C {lab_pin.sym} 240 2000 0 0 {name=l155 sig_type=std_logic lab=g6p}
C {lab_pin.sym} 240 2020 0 0 {name=l156 sig_type=std_logic lab=outp}
C {lab_pin.sym} 240 2040 0 0 {name=l157 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 240 2060 0 0 {name=l158 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 2080 0 0 {name=l159 sig_type=std_logic lab=vss}
C {track_hold/th_outunit.sym} 540 2000 0 0 {name=xo3p}
C {lab_pin.sym} 480 2000 0 0 {name=l160 sig_type=std_logic lab=g6p}
C {lab_pin.sym} 480 2020 0 0 {name=l161 sig_type=std_logic lab=outp}
C {lab_pin.sym} 480 2040 0 0 {name=l162 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 480 2060 0 0 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 2080 0 0 {name=l164 sig_type=std_logic lab=vss}
C {track_hold/th_outunit.sym} 780 2000 0 0 {name=xo4p}
C {lab_pin.sym} 720 2000 0 0 {name=l165 sig_type=std_logic lab=g6p}
C {lab_pin.sym} 720 2020 0 0 {name=l166 sig_type=std_logic lab=outp}
C {lab_pin.sym} 720 2040 0 0 {name=l167 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 720 2060 0 0 {name=l168 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 2080 0 0 {name=l169 sig_type=std_logic lab=vss}
C {track_hold/th_outunit.sym} 1020 2000 0 0 {name=xo5p}
C {lab_pin.sym} 960 2000 0 0 {name=l170 sig_type=std_logic lab=g6p}
C {lab_pin.sym} 960 2020 0 0 {name=l171 sig_type=std_logic lab=outp}
C {lab_pin.sym} 960 2040 0 0 {name=l172 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 960 2060 0 0 {name=l173 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 2080 0 0 {name=l174 sig_type=std_logic lab=vss}
C {track_hold/th_outunit.sym} 1260 2000 0 0 {name=xo1n}
C {lab_pin.sym} 1200 2000 0 0 {name=l175 sig_type=std_logic lab=g6n}
C {lab_pin.sym} 1200 2020 0 0 {name=l176 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1200 2040 0 0 {name=l177 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1200 2060 0 0 {name=l178 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 2080 0 0 {name=l179 sig_type=std_logic lab=vss}
C {track_hold/th_outunit.sym} 60 2500 0 0 {name=xo2n}
C {lab_pin.sym} 0 2500 0 0 {name=l180 sig_type=std_logic lab=g6n}
C {lab_pin.sym} 0 2520 0 0 {name=l181 sig_type=std_logic lab=outn}
C {lab_pin.sym} 0 2540 0 0 {name=l182 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 0 2560 0 0 {name=l183 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 2580 0 0 {name=l184 sig_type=std_logic lab=vss}
C {track_hold/th_outunit.sym} 300 2500 0 0 {name=xo3n}
C {lab_pin.sym} 240 2500 0 0 {name=l185 sig_type=std_logic lab=g6n}
C {lab_pin.sym} 240 2520 0 0 {name=l186 sig_type=std_logic lab=outn}
C {lab_pin.sym} 240 2540 0 0 {name=l187 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 240 2560 0 0 {name=l188 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 2580 0 0 {name=l189 sig_type=std_logic lab=vss}
C {track_hold/th_outunit.sym} 540 2500 0 0 {name=xo4n}
C {lab_pin.sym} 480 2500 0 0 {name=l190 sig_type=std_logic lab=g6n}
C {lab_pin.sym} 480 2520 0 0 {name=l191 sig_type=std_logic lab=outn}
C {lab_pin.sym} 480 2540 0 0 {name=l192 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 480 2560 0 0 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 2580 0 0 {name=l194 sig_type=std_logic lab=vss}
C {track_hold/th_outunit.sym} 780 2500 0 0 {name=xo5n}
C {lab_pin.sym} 720 2500 0 0 {name=l195 sig_type=std_logic lab=g6n}
C {lab_pin.sym} 720 2520 0 0 {name=l196 sig_type=std_logic lab=outn}
C {lab_pin.sym} 720 2540 0 0 {name=l197 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 720 2560 0 0 {name=l198 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 2580 0 0 {name=l199 sig_type=std_logic lab=vss}
C {track_hold/th_outunit.sym} 1020 2500 0 0 {name=xoap}
C {lab_pin.sym} 960 2500 0 0 {name=l200 sig_type=std_logic lab=aux_gate_p}
C {lab_pin.sym} 960 2520 0 0 {name=l201 sig_type=std_logic lab=voc_p}
C {lab_pin.sym} 960 2540 0 0 {name=l202 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 960 2560 0 0 {name=l203 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 2580 0 0 {name=l204 sig_type=std_logic lab=vss}
C {track_hold/th_outunit.sym} 1260 2500 0 0 {name=xoan}
C {lab_pin.sym} 1200 2500 0 0 {name=l205 sig_type=std_logic lab=aux_gate_n}
C {lab_pin.sym} 1200 2520 0 0 {name=l206 sig_type=std_logic lab=voc_n}
C {lab_pin.sym} 1200 2540 0 0 {name=l207 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1200 2560 0 0 {name=l208 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 2580 0 0 {name=l209 sig_type=std_logic lab=vss}
C {primitives/res_w1_l11p9_s3.sym} 60 3000 0 0 {name=xrcp}
C {lab_pin.sym} 0 3000 0 0 {name=l210 sig_type=std_logic lab=g6p}
C {lab_pin.sym} 0 3020 0 0 {name=l211 sig_type=std_logic lab=ccp}
C {lab_pin.sym} 0 3040 0 0 {name=l212 sig_type=std_logic lab=vss}
C {primitives/res_w1_l11p9_s3.sym} 300 3000 0 0 {name=xrcn}
C {lab_pin.sym} 240 3000 0 0 {name=l213 sig_type=std_logic lab=g6n}
C {lab_pin.sym} 240 3020 0 0 {name=l214 sig_type=std_logic lab=ccn}
C {lab_pin.sym} 240 3040 0 0 {name=l215 sig_type=std_logic lab=vss}
C {primitives/cap_u9p2_abba_baab.sym} 540 3000 0 0 {name=xcc}
C {lab_pin.sym} 480 3000 0 0 {name=l216 sig_type=std_logic lab=ccp}
C {lab_pin.sym} 480 3020 0 0 {name=l217 sig_type=std_logic lab=outp}
C {lab_pin.sym} 480 3040 0 0 {name=l218 sig_type=std_logic lab=ccn}
C {lab_pin.sym} 480 3060 0 0 {name=l219 sig_type=std_logic lab=outn}
C {lab_pin.sym} 480 3080 0 0 {name=l220 sig_type=std_logic lab=vss}
C {primitives/res_w1_l12p5_s8.sym} 780 3000 0 0 {name=xrzp}
C {lab_pin.sym} 720 3000 0 0 {name=l221 sig_type=std_logic lab=aux_gate_p}
C {lab_pin.sym} 720 3020 0 0 {name=l222 sig_type=std_logic lab=czp}
C {lab_pin.sym} 720 3040 0 0 {name=l223 sig_type=std_logic lab=vss}
C {primitives/res_w1_l12p5_s8.sym} 1020 3000 0 0 {name=xrzn}
C {lab_pin.sym} 960 3000 0 0 {name=l224 sig_type=std_logic lab=aux_gate_n}
C {lab_pin.sym} 960 3020 0 0 {name=l225 sig_type=std_logic lab=czn}
C {lab_pin.sym} 960 3040 0 0 {name=l226 sig_type=std_logic lab=vss}
C {primitives/cap_u12p9_ab_ba.sym} 1260 3000 0 0 {name=xcoc}
C {lab_pin.sym} 1200 3000 0 0 {name=l227 sig_type=std_logic lab=czp}
C {lab_pin.sym} 1200 3020 0 0 {name=l228 sig_type=std_logic lab=voc_p}
C {lab_pin.sym} 1200 3040 0 0 {name=l229 sig_type=std_logic lab=czn}
C {lab_pin.sym} 1200 3060 0 0 {name=l230 sig_type=std_logic lab=voc_n}
C {lab_pin.sym} 1200 3080 0 0 {name=l231 sig_type=std_logic lab=vss}
C {track_hold/th_cmfb_main.sym} 60 3500 0 0 {name=xcm1}
C {lab_pin.sym} 0 3500 0 0 {name=l232 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 3520 0 0 {name=l233 sig_type=std_logic lab=outn}
C {lab_pin.sym} 0 3540 0 0 {name=l234 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 0 3560 0 0 {name=l235 sig_type=std_logic lab=cmm}
C {lab_pin.sym} 0 3580 0 0 {name=l236 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 0 3600 0 0 {name=l237 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 0 3620 0 0 {name=l238 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 3640 0 0 {name=l900 sig_type=std_logic lab=vss}
C {track_hold/th_cmfb_aux.sym} 300 3500 0 0 {name=xcm2}
C {lab_pin.sym} 240 3500 0 0 {name=l239 sig_type=std_logic lab=mid}
C {lab_pin.sym} 240 3520 0 0 {name=l240 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 240 3540 0 0 {name=l241 sig_type=std_logic lab=cma}
C {lab_pin.sym} 240 3560 0 0 {name=l242 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 240 3580 0 0 {name=l243 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 3600 0 0 {name=l244 sig_type=std_logic lab=vss}
C {primitives/tgate_n2_p4.sym} 540 3500 0 0 {name=xscm}
C {lab_pin.sym} 480 3500 0 0 {name=l245 sig_type=std_logic lab=cmm}
C {lab_pin.sym} 480 3520 0 0 {name=l246 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 480 3540 0 0 {name=l247 sig_type=std_logic lab=trk}
C {lab_pin.sym} 480 3560 0 0 {name=l248 sig_type=std_logic lab=trk_b}
C {lab_pin.sym} 480 3580 0 0 {name=l249 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 3600 0 0 {name=l250 sig_type=std_logic lab=vss}
C {primitives/tgate_n2_p4.sym} 780 3500 0 0 {name=xhcm}
C {lab_pin.sym} 720 3500 0 0 {name=l251 sig_type=std_logic lab=cma}
C {lab_pin.sym} 720 3520 0 0 {name=l252 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 720 3540 0 0 {name=l253 sig_type=std_logic lab=hld}
C {lab_pin.sym} 720 3560 0 0 {name=l254 sig_type=std_logic lab=hld_b}
C {lab_pin.sym} 720 3580 0 0 {name=l255 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 3600 0 0 {name=l256 sig_type=std_logic lab=vss}
