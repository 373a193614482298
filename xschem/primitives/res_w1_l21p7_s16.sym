v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
B 4 -40 -20 40 60 {}
T {@symname} -35 -40 0 0 0.2 0.2 {}
T {@name} -35 -55 0 0 0.2 0.2 {}
L 4 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=a dir=inout}
T {a} -35 -6 0 0 0.15 0.15 {}
L 4 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=b dir=inout}
T {b} -35 14 0 0 0.15 0.15 {}
L 4 -60 40 -40 40 {}
B 5 -62.5 37.5 -57.5 42.5 {name=vss dir=inout}
T {vss} -35 34 0 0 0.15 0.15 {}
