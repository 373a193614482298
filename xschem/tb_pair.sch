v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gate-voltage difference of the common-centroid pair, both halves diode-connected at the reference current} -260 -300 0 0 0.3 0.3 {}
C {primitives/pair_n_w2_l1_f4_abba.sym} 200 -100 0 0 {name=x1}
C {lab_pin.sym} 140 -100 0 0 {name=l1 sig_type=std_logic lab=ga}
C {lab_pin.sym} 140 -80 0 0 {name=l2 sig_type=std_logic lab=gb}
C {lab_pin.sym} 140 -60 0 0 {name=l3 sig_type=std_logic lab=ga}
C {lab_pin.sym} 140 -40 0 0 {name=l4 sig_type=std_logic lab=gb}
C {lab_pin.sym} 140 -20 0 0 {name=l5 sig_type=std_logic lab=GND}
C {lab_pin.sym} 140 0 0 0 {name=l6 sig_type=std_logic lab=GND}
C {vsource.sym} -200 -100 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -200 -130 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {gnd.sym} -200 -70 0 0 {name=l8 lab=GND}
C {isource.sym} -100 -100 0 0 {name=Ia value=\{ibias\}}
C {lab_pin.sym} -100 -130 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 -70 0 0 {name=l10 sig_type=std_logic lab=ga}
C {isource.sym} 0 -100 0 0 {name=Ib value=\{ibias\}}
C {lab_pin.sym} 0 -130 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -70 0 0 {name=l12 sig_type=std_logic lab=gb}
C {code_shown.sym} -260 60 0 0 {name=control only_toplevel=true value="
.param vdd=3.3 ibias=10u
.lib cornerMOShv.lib mos_tt
.control
op
let offset = 1000 * (v(ga) - v(gb))
echo offset_mv = $&offset
.endc
"}
