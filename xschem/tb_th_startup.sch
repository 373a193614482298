v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {start-up: the supply ramps from 0 V, en and the reference follow it or rise later, vcm follows vdd/2, batteries adding} -260 -340 0 0 0.3 0.3 {}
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
C {vsource.sym} -800 -100 0 0 {name=Vdd value="pwl(0 0 \{tramp\} \{vdd\})" savecurrent=false}
C {lab_pin.sym} -800 -130 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {gnd.sym} -800 -70 0 0 {name=l22 lab=GND}
C {isource.sym} -700 -100 0 0 {name=Ibias value="pwl(0 0 \{ton\} 0 \{ton+trise\} \{ibias\})"}
C {lab_pin.sym} -700 -130 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -700 -70 0 0 {name=l24 sig_type=std_logic lab=ibias}
C {vcvs.sym} -600 -100 0 0 {name=Ecm value=0.5}
C {lab_pin.sym} -640 -120 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {gnd.sym} -640 -80 0 0 {name=l48 lab=GND}
C {lab_pin.sym} -600 -130 0 0 {name=l25 sig_type=std_logic lab=vcm}
C {gnd.sym} -600 -70 0 0 {name=l26 lab=GND}
C {vsource.sym} -500 -100 0 0 {name=Ven value="pwl(0 0 \{ton\} 0 \{ton+trise\} \{vdd\})" savecurrent=false}
C {lab_pin.sym} -500 -130 0 0 {name=l27 sig_type=std_logic lab=en}
C {gnd.sym} -500 -70 0 0 {name=l28 lab=GND}
C {vsource.sym} -400 -100 0 0 {name=Vinp value=\{vin/2\} savecurrent=false}
C {lab_pin.sym} -400 -130 0 0 {name=l29 sig_type=std_logic lab=inp}
C {lab_pin.sym} -400 -70 0 0 {name=l30 sig_type=std_logic lab=vcm}
C {vsource.sym} -300 -100 0 0 {name=Vinn value=\{-vin/2\} savecurrent=false}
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
C {vsource.sym} -600 60 0 0 {name=Vclk value="pulse(0 \{vdd\} \{tclk\} 2n 2n 498n 1u)" savecurrent=false}
C {lab_pin.sym} -600 30 0 0 {name=l41 sig_type=std_logic lab=clk}
C {gnd.sym} -600 90 0 0 {name=l42 lab=GND}
C {vsource.sym} -500 60 0 0 {name=Vfbp value=0 savecurrent=false}
C {lab_pin.sym} -500 30 0 0 {name=l43 sig_type=std_logic lab=fbp}
C {lab_pin.sym} -500 90 0 0 {name=l44 sig_type=std_logic lab=outp}
C {vsource.sym} -400 60 0 0 {name=Vfbn value=0 savecurrent=false}
C {lab_pin.sym} -400 30 0 0 {name=l45 sig_type=std_logic lab=fbn}
C {lab_pin.sym} -400 90 0 0 {name=l46 sig_type=std_logic lab=outn}
C {code_shown.sym} -800 300 0 0 {name=control only_toplevel=true value="
.param vdd=3.3 ibias=10u tramp=10u ton=0 trise=10u tclk=15u vin=0
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
* gear and steps of at most 2 ns, as in the wake bench; the first run takes 1 ns, because with 2 ns it stopped at
* the sf crossing (timestep too small at the first clock edge, in the clock's input inverter x1.xclk.clk_b)
.option reltol=1e-4 method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* every source is at 0 V at the start, so each run starts from rest (uic): a start from an operating point
* would pick one of the cell's states instead of powering it up
* the supply rises over 10 us with en and the reference following it, and the clock holds until 15 us
alterparam tramp=10u
alterparam ton=0
alterparam trise=10u
alterparam tclk=15u
alterparam vin=0
reset
tran 1n 20.8u 0 1n uic
linearize v(outp) v(outn) v(inp) v(inn) v(vcm)
wrdata startup_ramp_held.txt v(outp) v(outn) v(inp) v(inn) v(vcm)
* a 0.1 us supply ramp with en following it and the clock running
alterparam tramp=0.1u
alterparam ton=0
alterparam trise=0.1u
alterparam tclk=0
alterparam vin=0
reset
tran 1n 5.8u 0 2n uic
linearize v(outp) v(outn) v(inp) v(inn) v(vcm)
wrdata startup_ramp_clocked.txt v(outp) v(outn) v(inp) v(inn) v(vcm)
* en and the reference rise 0.9 to 1.65 us after a 0.1 us supply ramp, at four points of the clock period
alterparam tramp=0.1u
alterparam ton=1u
alterparam trise=2n
alterparam tclk=0
alterparam vin=50m
reset
tran 1n 7.8u 0 2n uic
linearize v(outp) v(outn) v(inp) v(inn) v(vcm)
wrdata startup_wake_track_start.txt v(outp) v(outn) v(inp) v(inn) v(vcm)
alterparam tramp=0.1u
alterparam ton=1.25u
alterparam trise=2n
alterparam tclk=0
alterparam vin=50m
reset
tran 1n 7.8u 0 2n uic
linearize v(outp) v(outn) v(inp) v(inn) v(vcm)
wrdata startup_wake_track_middle.txt v(outp) v(outn) v(inp) v(inn) v(vcm)
alterparam tramp=0.1u
alterparam ton=1.5u
alterparam trise=2n
alterparam tclk=0
alterparam vin=50m
reset
tran 1n 7.8u 0 2n uic
linearize v(outp) v(outn) v(inp) v(inn) v(vcm)
wrdata startup_wake_hold_start.txt v(outp) v(outn) v(inp) v(inn) v(vcm)
alterparam tramp=0.1u
alterparam ton=1.75u
alterparam trise=2n
alterparam tclk=0
alterparam vin=50m
reset
tran 1n 7.8u 0 2n uic
linearize v(outp) v(outn) v(inp) v(inn) v(vcm)
wrdata startup_wake_hold_middle.txt v(outp) v(outn) v(inp) v(inn) v(vcm)
.endc
"}
