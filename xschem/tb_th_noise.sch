v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input-referred noise in track with the loop closed as a follower, auxiliary gates held at their hold values and open at ac} -260 -340 0 0 0.3 0.3 {}
T {each holding resistor is open and noiseless at ac, because the auxiliary gates float in use} -400 160 0 0 0.2 0.2 {}
C {track_hold/track_hold.sym} 300 -100 0 0 {name=x1}
C {lab_pin.sym} 240 -100 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {gnd.sym} 240 -80 0 0 {name=l2 lab=GND}
C {lab_pin.sym} 240 -60 0 0 {name=l3 sig_type=std_logic lab=inp}
C {lab_pin.sym} 240 -40 0 0 {name=l4 sig_type=std_logic lab=inn}
C {lab_pin.sym} 240 -20 0 0 {name=l5 sig_type=std_logic lab=fbp}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=fbn}
C {lab_pin.sym} 240 20 0 0 {name=l7 sig_type=std_logic lab=outp}
C {lab_pin.sym} 240 40 0 0 {name=l8 sig_type=std_logic lab=outn}
C {lab_pin.sym} 240 60 0 0 {name=l9 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 240 80 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 240 100 0 0 {name=l11 sig_type=std_logic lab=clk}
C {lab_pin.sym} 240 120 0 0 {name=l12 sig_type=std_logic lab=en}
C {lab_pin.sym} 240 140 0 0 {name=l13 sig_type=std_logic lab=offset1_a}
C {lab_pin.sym} 240 160 0 0 {name=l14 sig_type=std_logic lab=offset1_b}
C {lab_pin.sym} 240 180 0 0 {name=l15 sig_type=std_logic lab=offset2_a}
C {lab_pin.sym} 240 200 0 0 {name=l16 sig_type=std_logic lab=offset2_b}
C {lab_pin.sym} 240 220 0 0 {name=l17 sig_type=std_logic lab=offset3_a}
C {lab_pin.sym} 240 240 0 0 {name=l18 sig_type=std_logic lab=offset3_b}
C {lab_pin.sym} 240 260 0 0 {name=l19 sig_type=std_logic lab=aux_gate_p}
C {lab_pin.sym} 240 280 0 0 {name=l20 sig_type=std_logic lab=aux_gate_n}
C {vsource.sym} -800 -100 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -800 -130 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {gnd.sym} -800 -70 0 0 {name=l22 lab=GND}
C {isource.sym} -700 -100 0 0 {name=Ibias value=\{ibias\}}
C {lab_pin.sym} -700 -130 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -700 -70 0 0 {name=l24 sig_type=std_logic lab=ibias}
C {vsource.sym} -600 -100 0 0 {name=Vcm value=\{vdd/2\} savecurrent=false}
C {lab_pin.sym} -600 -130 0 0 {name=l25 sig_type=std_logic lab=vcm}
C {gnd.sym} -600 -70 0 0 {name=l26 lab=GND}
C {vsource.sym} -500 -100 0 0 {name=Ven value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -500 -130 0 0 {name=l27 sig_type=std_logic lab=en}
C {gnd.sym} -500 -70 0 0 {name=l28 lab=GND}
C {vsource.sym} -400 -100 0 0 {name=Vinp value="0 ac 1" savecurrent=false}
C {lab_pin.sym} -400 -130 0 0 {name=l29 sig_type=std_logic lab=inp}
C {lab_pin.sym} -400 -70 0 0 {name=l30 sig_type=std_logic lab=vcm}
C {vsource.sym} -300 -100 0 0 {name=Vinn value=0 savecurrent=false}
C {lab_pin.sym} -300 -130 0 0 {name=l31 sig_type=std_logic lab=inn}
C {lab_pin.sym} -300 -70 0 0 {name=l32 sig_type=std_logic lab=vcm}
C {vsource.sym} -200 -100 0 0 {name=Vb1 value=13.5m savecurrent=false}
C {lab_pin.sym} -200 -130 0 0 {name=l33 sig_type=std_logic lab=offset1_b}
C {lab_pin.sym} -200 -70 0 0 {name=l34 sig_type=std_logic lab=offset1_a}
C {vsource.sym} -100 -100 0 0 {name=Vb2 value=13.5m savecurrent=false}
C {lab_pin.sym} -100 -130 0 0 {name=l35 sig_type=std_logic lab=offset2_b}
C {lab_pin.sym} -100 -70 0 0 {name=l36 sig_type=std_logic lab=offset2_a}
C {vsource.sym} -800 60 0 0 {name=Vb3 value=13.5m savecurrent=false}
C {lab_pin.sym} -800 30 0 0 {name=l37 sig_type=std_logic lab=offset3_b}
C {lab_pin.sym} -800 90 0 0 {name=l38 sig_type=std_logic lab=offset3_a}
C {capa.sym} -700 60 0 0 {name=Cload value=2p m=1}
C {lab_pin.sym} -700 30 0 0 {name=l39 sig_type=std_logic lab=outp}
C {lab_pin.sym} -700 90 0 0 {name=l40 sig_type=std_logic lab=outn}
C {vsource.sym} -600 60 0 0 {name=Vclk value=0 savecurrent=false}
C {lab_pin.sym} -600 30 0 0 {name=l41 sig_type=std_logic lab=clk}
C {gnd.sym} -600 90 0 0 {name=l42 lab=GND}
C {vsource.sym} -500 60 0 0 {name=Vprobep value=0 savecurrent=false}
C {lab_pin.sym} -500 30 0 0 {name=l43 sig_type=std_logic lab=fbp}
C {lab_pin.sym} -500 90 0 0 {name=l44 sig_type=std_logic lab=outp}
C {vsource.sym} -400 60 0 0 {name=Vproben value=0 savecurrent=false}
C {lab_pin.sym} -400 30 0 0 {name=l45 sig_type=std_logic lab=fbn}
C {lab_pin.sym} -400 90 0 0 {name=l46 sig_type=std_logic lab=outn}
C {vsource.sym} -300 60 0 0 {name=Vholdp value=0 savecurrent=false}
C {lab_pin.sym} -300 30 0 0 {name=l47 sig_type=std_logic lab=holdp}
C {gnd.sym} -300 90 0 0 {name=l48 lab=GND}
C {vsource.sym} -200 60 0 0 {name=Vholdn value=0 savecurrent=false}
C {lab_pin.sym} -200 30 0 0 {name=l49 sig_type=std_logic lab=holdn}
C {gnd.sym} -200 90 0 0 {name=l50 lab=GND}
C {res.sym} -100 60 0 0 {name=Rholdp value="1T ac=1e15 noisy=0" m=1}
C {lab_pin.sym} -100 30 0 0 {name=l51 sig_type=std_logic lab=holdp}
C {lab_pin.sym} -100 90 0 0 {name=l52 sig_type=std_logic lab=aux_gate_p}
C {res.sym} -800 220 0 0 {name=Rholdn value="1T ac=1e15 noisy=0" m=1}
C {lab_pin.sym} -800 190 0 0 {name=l53 sig_type=std_logic lab=holdn}
C {lab_pin.sym} -800 250 0 0 {name=l54 sig_type=std_logic lab=aux_gate_n}
C {code_shown.sym} -800 300 0 0 {name=control only_toplevel=true value="
.param vdd=3.3 ibias=10u
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.control
set num_threads=1
* the hold state has floating output-stage gates, so its operating point comes from a 6 us transient from rest
* gmin and source stepping fail on the floating gates and are skipped, so the transient starts at once
* with the cells extracted, that transient stopped at fast (timestep too small) once its steps reached 10 to 20 ns,
* so they stay at 0.5 ns or less
optran 0 0 0 0.5n 6u 0
op
let hold_p = v(aux_gate_p)
let hold_n = v(aux_gate_n)
let hold_diff = v(x1.voc_p) - v(x1.voc_n)
set hold_diff_v = \"$&hold_diff\"
let vdd_now = v(vdd)
set vdd_v = \"$&vdd_now\"
* the off hold switch leaks about 1 nA/V, so 10 kohm holds the gate at dc, and the resistor's ac value leaves it floating as in use
alter vholdp dc = hold_p
alter vholdn dc = hold_n
alter rholdp = 10k
alter rholdn = 10k
alter vclk dc = $vdd_v
op
let aux_cm_v = (v(x1.voc_p) + v(x1.voc_n)) / 2
let aux_diff_v = v(x1.voc_p) - v(x1.voc_n)
let cm_error = abs(aux_cm_v - v(vcm))
let diff_error = abs(aux_diff_v - $hold_diff_v)
let diff_bound = 0.1 * abs($hold_diff_v)
set aux_ok_v = 0
let aux_ok = cm_error <= 0.5 & diff_error <= diff_bound
set aux_ok_v = \"$&aux_ok\"
print aux_cm_v aux_diff_v
echo hold_diff_v = $hold_diff_v
* ngspice 45 has no noise analysis with klu, which the operating points above use, so it runs on sparse 1.3
option sparse
noise v(outp,outn) vinp lin 500 1k 500k
let total_uvrms = inoise_total * 1e6
set total_v = \"$&total_uvrms\"
* the spectrum is the plot before the integrated one, and its 1 kHz grid puts 100 kHz at index 99
setplot previous
let spot = inoise_spectrum[99] * 1e9
set spot_v = \"$&spot\"
if $aux_ok_v > 0.5
  echo input_uvrms = $total_v
  echo spot_nv = $spot_v
else
  echo noise: the auxiliary stage is outside its hold range, so no noise figure is printed
end
.endc
"}
