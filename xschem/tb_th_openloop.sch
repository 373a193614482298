v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {open main loop in track, fbp and fbn tied to outp and outn through large inductors and driven through large capacitors, auxiliary gates held at their hold values} -260 -340 0 0 0.3 0.3 {}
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
C {vsource.sym} -400 -100 0 0 {name=Vinp value=0 savecurrent=false}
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
C {ind.sym} -500 60 0 0 {name=Lbreakp value=\{lbreak\}}
C {lab_pin.sym} -500 30 0 0 {name=l43 sig_type=std_logic lab=fbp}
C {lab_pin.sym} -500 90 0 0 {name=l44 sig_type=std_logic lab=outp}
C {ind.sym} -400 60 0 0 {name=Lbreakn value=\{lbreak\}}
C {lab_pin.sym} -400 30 0 0 {name=l45 sig_type=std_logic lab=fbn}
C {lab_pin.sym} -400 90 0 0 {name=l46 sig_type=std_logic lab=outn}
C {capa.sym} -700 220 0 0 {name=Cdrivep value=\{cdrive\} m=1}
C {lab_pin.sym} -700 190 0 0 {name=l55 sig_type=std_logic lab=fbp}
C {lab_pin.sym} -700 250 0 0 {name=l56 sig_type=std_logic lab=drivep}
C {capa.sym} -600 220 0 0 {name=Cdriven value=\{cdrive\} m=1}
C {lab_pin.sym} -600 190 0 0 {name=l57 sig_type=std_logic lab=fbn}
C {lab_pin.sym} -600 250 0 0 {name=l58 sig_type=std_logic lab=driven}
C {res.sym} -300 220 0 0 {name=Rshortp value=1m m=1}
C {lab_pin.sym} -300 190 0 0 {name=l63 sig_type=std_logic lab=fbp}
C {lab_pin.sym} -300 250 0 0 {name=l64 sig_type=std_logic lab=outp}
C {res.sym} -200 220 0 0 {name=Rshortn value=1m m=1}
C {lab_pin.sym} -200 190 0 0 {name=l65 sig_type=std_logic lab=fbn}
C {lab_pin.sym} -200 250 0 0 {name=l66 sig_type=std_logic lab=outn}
C {vsource.sym} -500 220 0 0 {name=Vdrivep value="0 ac 0.5" savecurrent=false}
C {lab_pin.sym} -500 190 0 0 {name=l59 sig_type=std_logic lab=drivep}
C {gnd.sym} -500 250 0 0 {name=l60 lab=GND}
C {vsource.sym} -400 220 0 0 {name=Vdriven value="0 ac -0.5" savecurrent=false}
C {lab_pin.sym} -400 190 0 0 {name=l61 sig_type=std_logic lab=driven}
C {gnd.sym} -400 250 0 0 {name=l62 lab=GND}
C {vsource.sym} -300 60 0 0 {name=Vholdp value=0 savecurrent=false}
C {lab_pin.sym} -300 30 0 0 {name=l47 sig_type=std_logic lab=holdp}
C {gnd.sym} -300 90 0 0 {name=l48 lab=GND}
C {vsource.sym} -200 60 0 0 {name=Vholdn value=0 savecurrent=false}
C {lab_pin.sym} -200 30 0 0 {name=l49 sig_type=std_logic lab=holdn}
C {gnd.sym} -200 90 0 0 {name=l50 lab=GND}
C {res.sym} -100 60 0 0 {name=Rholdp value=1T m=1}
C {lab_pin.sym} -100 30 0 0 {name=l51 sig_type=std_logic lab=holdp}
C {lab_pin.sym} -100 90 0 0 {name=l52 sig_type=std_logic lab=aux_gate_p}
C {res.sym} -800 220 0 0 {name=Rholdn value=1T m=1}
C {lab_pin.sym} -800 190 0 0 {name=l53 sig_type=std_logic lab=holdn}
C {lab_pin.sym} -800 250 0 0 {name=l54 sig_type=std_logic lab=aux_gate_n}
C {code_shown.sym} -800 300 0 0 {name=control only_toplevel=true value="
.param vdd=3.3 ibias=10u lbreak=1G cdrive=1
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.control
set num_threads=1
let lbreak_h = @lbreakp[inductance]
let cdrive_f = @cdrivep[capacitance]
* every operating point here comes from a transient that starts at zero, where 1 F and 1 GH would hold fb near ground,
* so fb is shorted to the output and the drive capacitors start small
alter cdrivep = 1f
alter cdriven = 1f
* the hold state has floating output-stage gates, so its operating point comes from a short transient
optran 1 1 1 1n 6u 0
op
let hold_p = v(aux_gate_p)
let hold_n = v(aux_gate_n)
let hold_diff = v(x1.voc_p) - v(x1.voc_n)
set hold_diff_v = \"$&hold_diff\"
let vdd_now = v(vdd)
set vdd_v = \"$&vdd_now\"
* the off hold switch leaks about 1 nA/V, so 1 Tohm cannot hold the gate; 10 kohm can and stays outside the main loop
alter vholdp dc = hold_p
alter vholdn dc = hold_n
alter rholdp = 10k
alter rholdn = 10k
alter vclk dc = $vdd_v
op
let closed_p = v(outp)
let closed_n = v(outn)
* open the loop and hold fb at the closed-loop output voltages through the drive capacitors
alter vdrivep dc = closed_p
alter vdriven dc = closed_n
alter rshortp = 1e18
alter rshortn = 1e18
alter cdrivep = cdrive_f
alter cdriven = cdrive_f
op
let aux_cm_v = (v(x1.voc_p) + v(x1.voc_n)) / 2
let aux_diff_v = v(x1.voc_p) - v(x1.voc_n)
let cm_error = abs(aux_cm_v - v(vcm))
let diff_error = abs(aux_diff_v - $hold_diff_v)
let diff_bound = 0.1 * abs($hold_diff_v)
let fb_error = max(abs(v(fbp) - v(outp)), abs(v(fbn) - v(outn)))
let out_shift = max(abs(v(outp) - closed_p), abs(v(outn) - closed_n))
set aux_ok_v = 0
let aux_ok = cm_error <= 0.5 & diff_error <= diff_bound
set aux_ok_v = \"$&aux_ok\"
set fb_ok_v = 0
let fb_ok = fb_error <= 1m
set fb_ok_v = \"$&fb_ok\"
print aux_cm_v aux_diff_v fb_error out_shift
echo hold_diff_v = $hold_diff_v
ac dec 40 1 1g
let gain = -(v(outp) - v(outn)) / (v(fbp) - v(fbn))
let gain_db = db(gain)
let phase_deg = 180 / pi * cph(gain)
* the loop stays closed where the gain exceeds w^2 L C, so the lowest frequency must lie far above that
let reclose = mag(gain[0]) / ((2 * pi * frequency[0]) ^ 2 * lbreak_h * cdrive_f)
set open_ok_v = 0
let open_ok = reclose <= 0.01
set open_ok_v = \"$&open_ok\"
print reclose
* the crossover of interest lies at tens of MHz
meas ac crossover when gain_db=0 fall=1 from=1e6
meas ac crossover_phase find phase_deg at=crossover
meas ac gain_1hz find gain_db at=1
let unity_gain_mhz = crossover / 1e6
let phase_margin_deg = 180 + crossover_phase
let dc_gain_db = gain_1hz
if $aux_ok_v > 0.5
  if $fb_ok_v > 0.5
    if $open_ok_v > 0.5
      print unity_gain_mhz phase_margin_deg dc_gain_db
    else
      echo openloop: the break elements close the loop at the lowest frequency, so no loop figure is printed
    end
  else
    echo openloop: fb does not sit at the output operating point, so no loop figure is printed
  end
else
  echo openloop: the auxiliary stage is outside its hold range, so no loop figure is printed
end
.endc
"}
