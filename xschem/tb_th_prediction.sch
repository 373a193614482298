v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stored offset and loop-gain attenuation, batteries at 0, at 13.5 mV, and stepped in the measured track phase} -260 -340 0 0 0.3 0.3 {}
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
C {vsource.sym} -200 -100 0 0 {name=Vb1 value="pwl(0 \{vbase\} 3.05u \{vbase\} 3.06u \{vstep\})" savecurrent=false}
C {lab_pin.sym} -200 -130 0 0 {name=l33 sig_type=std_logic lab=offset1_b}
C {lab_pin.sym} -200 -70 0 0 {name=l34 sig_type=std_logic lab=offset1_a}
C {vsource.sym} -100 -100 0 0 {name=Vb2 value="pwl(0 \{vbase\} 3.05u \{vbase\} 3.06u \{vstep\})" savecurrent=false}
C {lab_pin.sym} -100 -130 0 0 {name=l35 sig_type=std_logic lab=offset2_b}
C {lab_pin.sym} -100 -70 0 0 {name=l36 sig_type=std_logic lab=offset2_a}
C {vsource.sym} -800 60 0 0 {name=Vb3 value="pwl(0 \{vbase\} 3.05u \{vbase\} 3.06u \{vstep\})" savecurrent=false}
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
.param vbase=0 vstep=0
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
* the attenuation is a difference of about 100 uV on nodes near 1.65 V
.option reltol=1e-6 vntol=1e-9
.control
set num_threads=1
set numdgt=10
save v(outp) v(outn) v(inp) v(inn) v(x1.voc_p) v(x1.voc_n)

* batteries at 0
tran 1n 3.8u uic
let residual = v(outp) - v(outn) - v(inp) + v(inn)
let voc = v(x1.voc_p) - v(x1.voc_n)
meas tran zero_v avg residual from=3.4u to=3.5u
meas tran zero_before_v avg residual from=2.4u to=2.5u
meas tran zero_voc_v avg voc from=3.4u to=3.5u

* batteries at 13.5 mV
alterparam vbase=13.5m
alterparam vstep=13.5m
reset
tran 1n 3.8u uic
let residual = v(outp) - v(outn) - v(inp) + v(inn)
let voc = v(x1.voc_p) - v(x1.voc_n)
meas tran full_v avg residual from=3.4u to=3.5u
meas tran full_before_v avg residual from=2.4u to=2.5u
meas tran full_voc_v avg voc from=3.4u to=3.5u

* batteries stepped to 13.5 mV after the hold switches opened, so the stored offset does not know of them
alterparam vbase=0
reset
tran 1n 3.8u uic
let residual = v(outp) - v(outn) - v(inp) + v(inn)
meas tran step_v avg residual from=3.4u to=3.5u
meas tran step_early_v avg residual from=3.3u to=3.4u

* figures
let residual_zero_mv = 1e3 * tran1.zero_v
let residual_full_mv = 1e3 * tran2.full_v
let residual_step_mv = 1e3 * step_v
let stored_voc_mv = 1e3 * tran2.full_voc_v
let stored_voc_zero_mv = 1e3 * tran1.zero_voc_v
let injected_mv = 1e3 * (step_v - tran1.zero_v)
let difference_uv = 1e6 * (tran2.full_v - tran1.zero_v)
let settle_zero_uv = 1e6 * (tran1.zero_v - tran1.zero_before_v)
let settle_full_uv = 1e6 * (tran2.full_v - tran2.full_before_v)
let settle_step_uv = 1e6 * (step_v - step_early_v)
let settle_difference_uv = settle_full_uv - settle_zero_uv
print residual_zero_mv residual_full_mv residual_step_mv stored_voc_mv stored_voc_zero_mv injected_mv
print difference_uv settle_zero_uv settle_full_uv settle_step_uv settle_difference_uv
* each clock period leaves less than 1 % of the last change (0.7 % at slow), so a settle figure within 5 %
* of the difference puts the attenuation well within a few percent
if abs(settle_difference_uv) < 0.05 * abs(difference_uv) and abs(settle_step_uv) < 50 * abs(injected_mv)
  let attenuation_ppm = 1e3 * difference_uv / injected_mv
  print attenuation_ppm
else
  echo prediction: the residuals moved by more than 5 % between the last two track phases, so no attenuation is printed
end
.endc
"}
