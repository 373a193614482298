v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phase margin of the auxiliary common-mode loop in hold and of the main one in track, each broken at its CMFB output by a probe that the bench command inserts} -260 -340 0 0 0.3 0.3 {}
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
C {vsource.sym} -500 60 0 0 {name=Vfbp value=0 savecurrent=false}
C {lab_pin.sym} -500 30 0 0 {name=l43 sig_type=std_logic lab=fbp}
C {lab_pin.sym} -500 90 0 0 {name=l44 sig_type=std_logic lab=outp}
C {vsource.sym} -400 60 0 0 {name=Vfbn value=0 savecurrent=false}
C {lab_pin.sym} -400 30 0 0 {name=l45 sig_type=std_logic lab=fbn}
C {lab_pin.sym} -400 90 0 0 {name=l46 sig_type=std_logic lab=outn}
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
.param vdd=3.3 ibias=10u
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
* loop-gain probes on the nets that benches/cmloop.py splits, cmm_break and cma_break on the switch side
Vmain x1.cmm_break x1.cmm dc 0 ac 0
Imain 0 x1.cmm_break dc 0 ac 0
Vaux x1.cma_break x1.cma dc 0 ac 0
Iaux 0 x1.cma_break dc 0 ac 0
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
let aux_cm_v = (v(x1.voc_p) + v(x1.voc_n)) / 2
let hold_cm_error = abs(aux_cm_v - v(vcm))
let vdd_now = v(vdd)
* vectors stay with their plot, so what the track state needs is kept in variables
set hold_p_v = \"$&hold_p\"
set hold_n_v = \"$&hold_n\"
set vdd_v = \"$&vdd_now\"
set hold_cm_error_v = \"$&hold_cm_error\"
print aux_cm_v hold_cm_error

* auxiliary loop in hold, voltage and then current injection
alter @vaux[acmag] = 1
ac dec 40 1 10g
alter @vaux[acmag] = 0
alter @iaux[acmag] = 1
ac dec 40 1 10g
alter @iaux[acmag] = 0
let tv = -ac1.v(x1.cma) / ac1.v(x1.cma_break)
let ti = i(vaux) / (1 - i(vaux))
let loop = (tv * ti - 1) / (tv + ti + 2)
let gain_db = db(loop)
let phase_deg = 180 / pi * cph(loop)
meas ac aux_crossover when gain_db=0 fall=last
meas ac aux_phase find phase_deg at=aux_crossover
meas ac aux_dc_db find gain_db at=1
meas ac aux_dc_phase find phase_deg at=1
let aux_crossover_mhz = aux_crossover / 1e6
* the return ratio is -180 deg at 1 Hz, which cph may start as +180 (it did after extraction), so the margin
* is the phase gained from 1 Hz to the crossover
let aux_pm_deg = aux_phase - aux_dc_phase
let aux_dc_off = abs(abs(aux_dc_phase) - 180)
set aux_dc_off_v = \"$&aux_dc_off\"
set aux_pm_v = \"$&aux_pm_deg\"
set aux_crossover_v = \"$&aux_crossover_mhz\"
set aux_dc_db_v = \"$&aux_dc_db\"
set aux_dc_phase_v = \"$&aux_dc_phase\"

* main loop in track, auxiliary gates held through 10 kohm as in the loop bench
alter vholdp dc = $hold_p_v
alter vholdn dc = $hold_n_v
alter rholdp = 10k
alter rholdn = 10k
alter vclk dc = $vdd_v
op
let main_out_cm = (v(outp) + v(outn)) / 2 - v(vcm)
print main_out_cm
alter @vmain[acmag] = 1
ac dec 40 1 10g
alter @vmain[acmag] = 0
alter @imain[acmag] = 1
ac dec 40 1 10g
alter @imain[acmag] = 0
let tv = -ac3.v(x1.cmm) / ac3.v(x1.cmm_break)
let ti = i(vmain) / (1 - i(vmain))
let loop = (tv * ti - 1) / (tv + ti + 2)
let gain_db = db(loop)
let phase_deg = 180 / pi * cph(loop)
meas ac main_crossover when gain_db=0 fall=last
meas ac main_phase find phase_deg at=main_crossover
meas ac main_dc_db find gain_db at=1
meas ac main_dc_phase find phase_deg at=1
let main_crossover_mhz = main_crossover / 1e6
let main_pm_deg = main_phase - main_dc_phase
let main_dc_off = abs(abs(main_dc_phase) - 180)
set main_dc_off_v = \"$&main_dc_off\"
echo aux_crossover_mhz = $aux_crossover_v
echo aux_dc_db = $aux_dc_db_v
echo aux_dc_phase_deg = $aux_dc_phase_v
print main_crossover_mhz main_dc_db main_dc_phase
if $hold_cm_error_v < 0.5
  if $aux_dc_off_v < 10
    echo aux_pm_deg = $aux_pm_v
  else
    echo cmloop: the auxiliary loop's phase at 1 Hz is not 180 deg, so no margin is printed
  end
  if $main_dc_off_v < 10
    print main_pm_deg
  else
    echo cmloop: the main loop's phase at 1 Hz is not 180 deg, so no margin is printed
  end
else
  echo cmloop: the auxiliary stage is outside its hold range, so no phase margin is printed
end
.endc
"}
