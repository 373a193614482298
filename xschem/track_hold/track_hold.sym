v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -40 -20 40 400 {}
T {@symname} -35 -40 0 0 0.2 0.2 {}
T {@name} -35 -55 0 0 0.2 0.2 {}
L 4 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=vdd dir=inout}
T {vdd} -35 -6 0 0 0.15 0.15 {}
L 4 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=vss dir=inout}
T {vss} -35 14 0 0 0.15 0.15 {}
L 4 -60 40 -40 40 {}
B 5 -62.5 37.5 -57.5 42.5 {name=inp dir=inout}
T {inp} -35 34 0 0 0.15 0.15 {}
L 4 -60 60 -40 60 {}
B 5 -62.5 57.5 -57.5 62.5 {name=inn dir=inout}
T {inn} -35 54 0 0 0.15 0.15 {}
L 4 -60 80 -40 80 {}
B 5 -62.5 77.5 -57.5 82.5 {name=fbp dir=inout}
T {fbp} -35 74 0 0 0.15 0.15 {}
L 4 -60 100 -40 100 {}
B 5 -62.5 97.5 -57.5 102.5 {name=fbn dir=inout}
T {fbn} -35 94 0 0 0.15 0.15 {}
L 4 -60 120 -40 120 {}
B 5 -62.5 117.5 -57.5 122.5 {name=outp dir=inout}
T {outp} -35 114 0 0 0.15 0.15 {}
L 4 -60 140 -40 140 {}
B 5 -62.5 137.5 -57.5 142.5 {name=outn dir=inout}
T {outn} -35 134 0 0 0.15 0.15 {}
L 4 -60 160 -40 160 {}
B 5 -62.5 157.5 -57.5 162.5 {name=vcm dir=inout}
T {vcm} -35 154 0 0 0.15 0.15 {}
L 4 -60 180 -40 180 {}
B 5 -62.5 177.5 -57.5 182.5 {name=ibias dir=inout}
T {ibias} -35 174 0 0 0.15 0.15 {}
L 4 -60 200 -40 200 {}
B 5 -62.5 197.5 -57.5 202.5 {name=clk dir=inout}
T {clk} -35 194 0 0 0.15 0.15 {}
L 4 -60 220 -40 220 {}
B 5 -62.5 217.5 -57.5 222.5 {name=en dir=inout}
T {en} -35 214 0 0 0.15 0.15 {}
L 4 -60 240 -40 240 {}
B 5 -62.5 237.5 -57.5 242.5 {name=offset1_a dir=inout}
T {offset1_a} -35 234 0 0 0.15 0.15 {}
L 4 -60 260 -40 260 {}
B 5 -62.5 257.5 -57.5 262.5 {name=offset1_b dir=inout}
T {offset1_b} -35 254 0 0 0.15 0.15 {}
L 4 -60 280 -40 280 {}
B 5 -62.5 277.5 -57.5 282.5 {name=offset2_a dir=inout}
T {offset2_a} -35 274 0 0 0.15 0.15 {}
L 4 -60 300 -40 300 {}
B 5 -62.5 297.5 -57.5 302.5 {name=offset2_b dir=inout}
T {offset2_b} -35 294 0 0 0.15 0.15 {}
L 4 -60 320 -40 320 {}
B 5 -62.5 317.5 -57.5 322.5 {name=offset3_a dir=inout}
T {offset3_a} -35 314 0 0 0.15 0.15 {}
L 4 -60 340 -40 340 {}
B 5 -62.5 337.5 -57.5 342.5 {name=offset3_b dir=inout}
T {offset3_b} -35 334 0 0 0.15 0.15 {}
L 4 -60 360 -40 360 {}
B 5 -62.5 357.5 -57.5 362.5 {name=aux_gate_p dir=inout}
T {aux_gate_p} -35 354 0 0 0.15 0.15 {}
L 4 -60 380 -40 380 {}
B 5 -62.5 377.5 -57.5 382.5 {name=aux_gate_n dir=inout}
T {aux_gate_n} -35 374 0 0 0.15 0.15 {}
