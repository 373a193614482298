v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {capacitance of each capacitor of the arrays at 1 MHz, every other plate grounded, against the drawn values of the library} -260 -300 0 0 0.3 0.3 {}
C {primitives/cap_u10p5_abba_baab.sym} 300 -100 0 0 {name=x1}
C {lab_pin.sym} 240 -100 0 0 {name=l1 sig_type=std_logic lab=top1}
C {lab_pin.sym} 240 -80 0 0 {name=l2 sig_type=std_logic lab=GND}
C {lab_pin.sym} 240 -60 0 0 {name=l3 sig_type=std_logic lab=top2}
C {lab_pin.sym} 240 -40 0 0 {name=l4 sig_type=std_logic lab=GND}
C {lab_pin.sym} 240 -20 0 0 {name=l5 sig_type=std_logic lab=GND}
C {primitives/cap_u12p9_ab_ba.sym} 300 100 0 0 {name=x2}
C {lab_pin.sym} 240 100 0 0 {name=l6 sig_type=std_logic lab=top3}
C {lab_pin.sym} 240 120 0 0 {name=l7 sig_type=std_logic lab=GND}
C {lab_pin.sym} 240 140 0 0 {name=l8 sig_type=std_logic lab=top4}
C {lab_pin.sym} 240 160 0 0 {name=l9 sig_type=std_logic lab=GND}
C {lab_pin.sym} 240 180 0 0 {name=l10 sig_type=std_logic lab=GND}
C {vsource.sym} -200 -100 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -200 -130 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {gnd.sym} -200 -70 0 0 {name=l12 lab=GND}
C {vsource.sym} -100 -100 0 0 {name=V1 value="dc 0 ac 1" savecurrent=false}
C {lab_pin.sym} -100 -130 0 0 {name=l13 sig_type=std_logic lab=top1}
C {gnd.sym} -100 -70 0 0 {name=l14 lab=GND}
C {vsource.sym} 0 -100 0 0 {name=V2 value="dc 0 ac 1" savecurrent=false}
C {lab_pin.sym} 0 -130 0 0 {name=l15 sig_type=std_logic lab=top2}
C {gnd.sym} 0 -70 0 0 {name=l16 lab=GND}
C {vsource.sym} 100 -100 0 0 {name=V3 value="dc 0 ac 1" savecurrent=false}
C {lab_pin.sym} 100 -130 0 0 {name=l17 sig_type=std_logic lab=top3}
C {gnd.sym} 100 -70 0 0 {name=l18 lab=GND}
C {vsource.sym} 200 -100 0 0 {name=V4 value="dc 0 ac 1" savecurrent=false}
C {lab_pin.sym} 200 -130 0 0 {name=l19 sig_type=std_logic lab=top4}
C {gnd.sym} 200 -70 0 0 {name=l20 lab=GND}
C {code_shown.sym} -260 260 0 0 {name=control only_toplevel=true value="
.param vdd=3.3
.lib cornerCAP.lib cap_typ
.control
* one source at a time, so that each reading holds one capacitor and its wiring to the grounded rest
* drawn values from ortho_track.primitives.capacitors.drawn_capacitance
alter v2 ac = 0
alter v3 ac = 0
alter v4 ac = 0
alter v1 ac = 1
ac lin 1 1meg 1meg
let c = mag(i(v1)) / (2 * pi * 1e6)
let f = c * 1e15
let error = 100 * (c / 668.22e-15 - 1)
echo capacitance_ff = $&f
echo error_pct = $&error
alter v1 ac = 0
alter v3 ac = 0
alter v4 ac = 0
alter v2 ac = 1
ac lin 1 1meg 1meg
let c = mag(i(v2)) / (2 * pi * 1e6)
let f = c * 1e15
let error = 100 * (c / 668.22e-15 - 1)
echo capacitance_ff = $&f
echo error_pct = $&error
alter v1 ac = 0
alter v2 ac = 0
alter v4 ac = 0
alter v3 ac = 1
ac lin 1 1meg 1meg
let c = mag(i(v3)) / (2 * pi * 1e6)
let f = c * 1e15
let error = 100 * (c / 503.358e-15 - 1)
echo capacitance_ff = $&f
echo error_pct = $&error
alter v1 ac = 0
alter v2 ac = 0
alter v3 ac = 0
alter v4 ac = 1
ac lin 1 1meg 1meg
let c = mag(i(v4)) / (2 * pi * 1e6)
let f = c * 1e15
let error = 100 * (c / 503.358e-15 - 1)
echo capacitance_ff = $&f
echo error_pct = $&error
.endc
"}
