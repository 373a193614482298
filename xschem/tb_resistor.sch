v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {resistance of the segmented resistors with 0.1 V across each, against the drawn values of the library} -260 -300 0 0 0.3 0.3 {}
C {primitives/res_w1_l9p5_s2.sym} 300 -100 0 0 {name=x1}
C {lab_pin.sym} 240 -100 0 0 {name=l1 sig_type=std_logic lab=a1}
C {lab_pin.sym} 240 -80 0 0 {name=l2 sig_type=std_logic lab=GND}
C {lab_pin.sym} 240 -60 0 0 {name=l3 sig_type=std_logic lab=GND}
C {primitives/res_w1_l10p1_s3.sym} 300 0 0 0 {name=x2}
C {lab_pin.sym} 240 0 0 0 {name=l4 sig_type=std_logic lab=a2}
C {lab_pin.sym} 240 20 0 0 {name=l5 sig_type=std_logic lab=GND}
C {lab_pin.sym} 240 40 0 0 {name=l6 sig_type=std_logic lab=GND}
C {primitives/res_w1_l28p9_s20.sym} 300 100 0 0 {name=x3}
C {lab_pin.sym} 240 100 0 0 {name=l7 sig_type=std_logic lab=a3}
C {lab_pin.sym} 240 120 0 0 {name=l8 sig_type=std_logic lab=GND}
C {lab_pin.sym} 240 140 0 0 {name=l9 sig_type=std_logic lab=GND}
C {vsource.sym} -200 -100 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -200 -130 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {gnd.sym} -200 -70 0 0 {name=l11 lab=GND}
C {vsource.sym} -100 -100 0 0 {name=V1 value=0.1 savecurrent=false}
C {lab_pin.sym} -100 -130 0 0 {name=l12 sig_type=std_logic lab=a1}
C {gnd.sym} -100 -70 0 0 {name=l13 lab=GND}
C {vsource.sym} 0 -100 0 0 {name=V2 value=0.1 savecurrent=false}
C {lab_pin.sym} 0 -130 0 0 {name=l14 sig_type=std_logic lab=a2}
C {gnd.sym} 0 -70 0 0 {name=l15 lab=GND}
C {vsource.sym} 100 -100 0 0 {name=V3 value=0.1 savecurrent=false}
C {lab_pin.sym} 100 -130 0 0 {name=l16 sig_type=std_logic lab=a3}
C {gnd.sym} 100 -70 0 0 {name=l17 lab=GND}
C {code_shown.sym} -260 200 0 0 {name=control only_toplevel=true value="
.param vdd=3.3
.lib cornerRES.lib res_typ
.control
op
* drawn values from ortho_track.primitives.resistors.drawn_resistance
let r1 = -0.1 / i(v1)
let r2 = -0.1 / i(v2)
let r3 = -0.1 / i(v3)
let error1 = 100 * (r1 / 5021.42 - 1)
let error2 = 100 * (r2 / 7994.58 - 1)
let error3 = 100 * (r3 / 149898.0 - 1)
echo resistance_ohm = $&r1
echo resistance_ohm = $&r2
echo resistance_ohm = $&r3
echo error_pct = $&error1
echo error_pct = $&error2
echo error_pct = $&error3
.endc
"}
