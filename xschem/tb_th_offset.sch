v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {residual offset with the three batteries adding, three hold phases before the measured track phase} -260 -340 0 0 0.3 0.3 {}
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
C {vsource.sym} -600 60 0 0 {name=Vclk value="pulse(\{vdd\} 0 500n 2n 2n 498n 1u)" savecurrent=false}
C {lab_pin.sym} -600 30 0 0 {name=l41 sig_type=std_logic lab=clk}
C {gnd.sym} -600 90 0 0 {name=l42 lab=GND}
C {vsource.sym} -500 60 0 0 {name=Vfbp value=0 savecurrent=false}
C {lab_pin.sym} -500 30 0 0 {name=l43 sig_type=std_logic lab=fbp}
C {lab_pin.sym} -500 90 0 0 {name=l44 sig_type=std_logic lab=outp}
C {vsource.sym} -400 60 0 0 {name=Vfbn value=0 savecurrent=false}
C {lab_pin.sym} -400 30 0 0 {name=l45 sig_type=std_logic lab=fbn}
C {lab_pin.sym} -400 90 0 0 {name=l46 sig_type=std_logic lab=outn}
C {code_shown.sym} -800 300 0 0 {name=control only_toplevel=true value="
.param vdd=3.3 ibias=10u
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.option reltol=1e-5
.control
set num_threads=1
* a track-state operating point leaves the auxiliary gates floating, so the run starts from rest in track
tran 1n 3.8u uic
let residual = v(outp) - v(outn) - v(inp) + v(inn)
meas tran track_v avg residual from=3.4u to=3.5u
meas tran hold_v avg residual from=3.7u to=3.8u
meas tran before_v avg residual from=2.4u to=2.5u
meas tran supply_a avg i(vdd) from=2.75u to=3.75u
let track_mv = 1e3 * track_v
let hold_mv = 1e3 * hold_v
let settle_uv = 1e6 * abs(track_v - before_v)
let supply_ua = -1e6 * supply_a
if abs(track_mv) > abs(hold_mv)
  let residual_mv = track_mv
else
  let residual_mv = hold_mv
end
print track_mv hold_mv settle_uv supply_ua
* the output common mode from vcm, (outp + outn)/2 - vcm, and the auxiliary outputs' common mode
let out_cm = (v(outp) + v(outn)) / 2 - v(vcm)
let aux_cm = (v(x1.voc_p) + v(x1.voc_n)) / 2
* ripple: peak to peak 100 to 200 ns after the clock edge that starts the measured track phase, and 100 to 200 ns
* after the edge that starts the hold phase after it; a loop still ringing 100 ns after the phase change fails it
meas tran out_cm_pp pp out_cm from=3.1u to=3.2u
meas tran aux_cm_pp pp aux_cm from=3.6u to=3.7u
* error: the largest distance of the output common mode from vcm in the track window and in mid-hold
meas tran track_cm_max max out_cm from=3.4u to=3.5u
meas tran track_cm_min min out_cm from=3.4u to=3.5u
meas tran hold_cm_max max out_cm from=3.7u to=3.8u
meas tran hold_cm_min min out_cm from=3.7u to=3.8u
let out_ripple_mv = 1e3 * out_cm_pp
let aux_ripple_mv = 1e3 * aux_cm_pp
if out_ripple_mv > aux_ripple_mv
  let cm_ripple_mv = out_ripple_mv
else
  let cm_ripple_mv = aux_ripple_mv
end
let cm_error_mv = 1e3 * abs(track_cm_max)
if 1e3 * abs(track_cm_min) > cm_error_mv
  let cm_error_mv = 1e3 * abs(track_cm_min)
end
if 1e3 * abs(hold_cm_max) > cm_error_mv
  let cm_error_mv = 1e3 * abs(hold_cm_max)
end
if 1e3 * abs(hold_cm_min) > cm_error_mv
  let cm_error_mv = 1e3 * abs(hold_cm_min)
end
* a transient that stopped early leaves windows without points, so its figures are not printed
let end_time = time[length(time) - 1]
if end_time > 3.799e-6
  print out_ripple_mv aux_ripple_mv cm_ripple_mv cm_error_mv
else
  echo offset: the transient ended before 3.8 us, so no common-mode figure is printed
end
if settle_uv < 20
  print residual_mv
else
  echo offset: the residual moved by more than 20 uV between the last two track phases, so it is not printed
end
.endc
"}
