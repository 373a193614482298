v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ratio error of the cascoded mirrors, each output held at mid-supply} -260 -420 0 0 0.3 0.3 {}
T {cascode bias: the reference current in a diode of a quarter of the mirror's W/L} -260 -390 0 0 0.2 0.2 {}
C {primitives/mirror_n_r4.sym} 300 -100 0 0 {name=x1}
C {lab_pin.sym} 240 -100 0 0 {name=l1 sig_type=std_logic lab=nin}
C {lab_pin.sym} 240 -80 0 0 {name=l2 sig_type=std_logic lab=nout}
C {lab_pin.sym} 240 -60 0 0 {name=l3 sig_type=std_logic lab=ncasc}
C {lab_pin.sym} 240 -40 0 0 {name=l4 sig_type=std_logic lab=GND}
C {primitives/mirror_p_r2_r2.sym} 300 100 0 0 {name=x2}
C {lab_pin.sym} 240 100 0 0 {name=l5 sig_type=std_logic lab=pin}
C {lab_pin.sym} 240 120 0 0 {name=l6 sig_type=std_logic lab=pout1}
C {lab_pin.sym} 240 140 0 0 {name=l7 sig_type=std_logic lab=pout2}
C {lab_pin.sym} 240 160 0 0 {name=l8 sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 240 180 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {vsource.sym} -200 -100 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -200 -130 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {gnd.sym} -200 -70 0 0 {name=l11 lab=GND}
C {isource.sym} -100 -200 0 0 {name=In value=\{ibias\}}
C {lab_pin.sym} -100 -230 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 -170 0 0 {name=l13 sig_type=std_logic lab=nsrc}
C {vsource.sym} -100 -100 0 0 {name=Vin_n value=0 savecurrent=false}
C {lab_pin.sym} -100 -130 0 0 {name=l14 sig_type=std_logic lab=nsrc}
C {lab_pin.sym} -100 -70 0 0 {name=l15 sig_type=std_logic lab=nin}
C {vsource.sym} 0 -100 0 0 {name=Vout_n value=\{vdd/2\} savecurrent=false}
C {lab_pin.sym} 0 -130 0 0 {name=l16 sig_type=std_logic lab=nout}
C {gnd.sym} 0 -70 0 0 {name=l17 lab=GND}
C {isource.sym} 100 -200 0 0 {name=Inb value=\{ibias\}}
C {lab_pin.sym} 100 -230 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 -170 0 0 {name=l19 sig_type=std_logic lab=ncasc}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 -100 0 0 {name=Mnb l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -130 0 0 {name=l20 sig_type=std_logic lab=ncasc}
C {lab_pin.sym} 60 -100 0 0 {name=l21 sig_type=std_logic lab=ncasc}
C {lab_pin.sym} 100 -70 0 0 {name=l22 sig_type=std_logic lab=GND}
C {lab_pin.sym} 100 -100 0 0 {name=l23 sig_type=std_logic lab=GND}
C {vsource.sym} -100 100 0 0 {name=Vin_p value=0 savecurrent=false}
C {lab_pin.sym} -100 70 0 0 {name=l24 sig_type=std_logic lab=pin}
C {lab_pin.sym} -100 130 0 0 {name=l25 sig_type=std_logic lab=psrc}
C {isource.sym} -100 200 0 0 {name=Ip value=\{ibias\}}
C {lab_pin.sym} -100 170 0 0 {name=l26 sig_type=std_logic lab=psrc}
C {gnd.sym} -100 230 0 0 {name=l27 lab=GND}
C {vsource.sym} 0 100 0 0 {name=Vout_p1 value=\{vdd/2\} savecurrent=false}
C {lab_pin.sym} 0 70 0 0 {name=l28 sig_type=std_logic lab=pout1}
C {gnd.sym} 0 130 0 0 {name=l29 lab=GND}
C {vsource.sym} 0 200 0 0 {name=Vout_p2 value=\{vdd/2\} savecurrent=false}
C {lab_pin.sym} 0 170 0 0 {name=l30 sig_type=std_logic lab=pout2}
C {gnd.sym} 0 230 0 0 {name=l31 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 100 0 0 {name=Mpb l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 100 70 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 100 0 0 {name=l33 sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 100 130 0 0 {name=l34 sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 100 100 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {isource.sym} 100 200 0 0 {name=Ipb value=\{ibias\}}
C {lab_pin.sym} 100 170 0 0 {name=l36 sig_type=std_logic lab=pcasc}
C {gnd.sym} 100 230 0 0 {name=l37 lab=GND}
C {code_shown.sym} -260 300 0 0 {name=control only_toplevel=true value="
.param vdd=3.3 ibias=10u
.lib cornerMOShv.lib mos_tt
.control
op
let error_n = 100 * (-i(vout_n) / (4 * i(vin_n)) - 1)
let error_p1 = 100 * (i(vout_p1) / (2 * i(vin_p)) - 1)
let error_p2 = 100 * (i(vout_p2) / (2 * i(vin_p)) - 1)
echo ratio_error_pct = $&error_n
echo ratio_error_pct = $&error_p1
echo ratio_error_pct = $&error_p2
.endc
"}
