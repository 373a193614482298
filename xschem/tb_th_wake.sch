v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wake-up from power-down: en and the reference current rise at ten, set to the start and the middle of a track and of a hold phase in turn, 50 mV differential input, batteries adding} -260 -340 0 0 0.3 0.3 {}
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
C {isource.sym} -700 -100 0 0 {name=Ibias value="pwl(0 0 \{ten\} 0 \{ten+2e-9\} \{ibias\})"}
C {lab_pin.sym} -700 -130 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -700 -70 0 0 {name=l24 sig_type=std_logic lab=ibias}
C {vsource.sym} -600 -100 0 0 {name=Vcm value=\{vdd/2\} savecurrent=false}
C {lab_pin.sym} -600 -130 0 0 {name=l25 sig_type=std_logic lab=vcm}
C {gnd.sym} -600 -70 0 0 {name=l26 lab=GND}
C {vsource.sym} -500 -100 0 0 {name=Ven value="pwl(0 0 \{ten\} 0 \{ten+2e-9\} \{vdd\})" savecurrent=false}
C {lab_pin.sym} -500 -130 0 0 {name=l27 sig_type=std_logic lab=en}
C {gnd.sym} -500 -70 0 0 {name=l28 lab=GND}
C {vsource.sym} -400 -100 0 0 {name=Vinp value=25m savecurrent=false}
C {lab_pin.sym} -400 -130 0 0 {name=l29 sig_type=std_logic lab=inp}
C {lab_pin.sym} -400 -70 0 0 {name=l30 sig_type=std_logic lab=vcm}
C {vsource.sym} -300 -100 0 0 {name=Vinn value=-25m savecurrent=false}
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
.param vdd=3.3 ibias=10u ten=1u
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
* gear: with the trapezoidal rule the extracted block's runs stopped in one CI run with the timestep too small
* in the first stage's load (x1.xs1_lb), as the sfdr run did at fast
.option reltol=1e-4 method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* a plain operating point with en low fails at fast (source stepping and the default transient op), so it comes from a 6 us transient as in the loop bench
* the power-down current is read in each transient, 0.2 to 0.45 us, before the first clock edge
* gmin and source stepping fail on the floating gates and are skipped, so the transient starts at once
* with the cells extracted, that transient stopped at fast (timestep too small) with steps of 10 ns and passed with 7 ns,
* so they stay at 0.5 ns or less
* the transients take steps of at most 2 ns: with 5 ns the run with en at the start of a hold phase stopped at tt
* (timestep too small at 2.025 us, at the track edge, in the first stage's x1.xs1_s1n) on the extracted netlist
* of the clean-clone CI run of commit c3d7b42, and passed with 2 ns
* reset drops the first three settings of optran, and ngspice then tried gmin and source stepping first, so optran follows each reset
alterparam ten=1u
reset
optran 0 0 0 0.5n 6u 0
tran 1n 20u 0 2n
linearize v(outp) v(outn) v(inp) v(inn) v(vcm) v(en) i(vdd)
wrdata wake_track_start.txt v(outp) v(outn) v(inp) v(inn) v(vcm) v(en) i(vdd)
alterparam ten=1.25u
reset
optran 0 0 0 0.5n 6u 0
tran 1n 20u 0 2n
linearize v(outp) v(outn) v(inp) v(inn) v(vcm) v(en) i(vdd)
wrdata wake_track_middle.txt v(outp) v(outn) v(inp) v(inn) v(vcm) v(en) i(vdd)
alterparam ten=1.5u
reset
optran 0 0 0 0.5n 6u 0
tran 1n 20u 0 2n
linearize v(outp) v(outn) v(inp) v(inn) v(vcm) v(en) i(vdd)
wrdata wake_hold_start.txt v(outp) v(outn) v(inp) v(inn) v(vcm) v(en) i(vdd)
alterparam ten=1.75u
reset
optran 0 0 0 0.5n 6u 0
tran 1n 20u 0 2n
linearize v(outp) v(outn) v(inp) v(inn) v(vcm) v(en) i(vdd)
wrdata wake_hold_middle.txt v(outp) v(outn) v(inp) v(inn) v(vcm) v(en) i(vdd)
.endc
"}
