* a flat netlist of track_hold as extraction writes it: devices renumbered, labelled nets kept, pieces NET__N
.subckt track_hold vdd vss inp inn fbp fbn outp outn vcm ibias clk en offset1_a offset1_b offset2_a offset2_b
+ offset3_a offset3_b aux_gate_p aux_gate_n
* M1 on offset1_b: two fingers, one on a piece of the gate net
X0 a_12_40# offset1_b a_12_80# vss sg13_hv_nmos w=8u l=1u
X1 a_12_80# offset1_b__2 a_12_40#__1 vss__4 sg13_hv_nmos w=8u l=1u
* M1 on g1n: four fingers with drain and source swapped in turn
X2 a_30_40# g1n a_30_80# vss sg13_hv_nmos w=4u l=1u
X3 a_30_80# g1n__1 a_30_40# vss sg13_hv_nmos w=4u l=1u
X4 a_30_40# g1n a_30_80# vss sg13_hv_nmos w=4u l=1u
X5 a_30_80# g1n__3 a_30_40# vss sg13_hv_nmos
+ w=4u l=1u
* a PMOS on the gate of M1
X6 vdd g1n vdd vdd sg13_hv_pmos w=2u l=1u
* M2 on g2p: one device of four fingers
X7 a_30_40# g2p a_50_80# vss sg13_hv_nmos w=16u l=1u ng=4
* M2 on offset2_b: two devices of m=2
X8 a_12_40# offset2_b a_60_80# vss sg13_hv_nmos w=4u l=1u m=2
X9 a_60_80# offset2_b a_12_40# vss sg13_hv_nmos w=4e-06 l=1e-06 m=2
* M3 on g3p and on offset3_b
X10 a_30_40# g3p a_70_80# vss sg13_hv_nmos w=12u l=1u
X11 a_70_80# g3p__5 a_30_40# vss sg13_hv_nmos w=12u l=1u
X12 a_12_40# offset3_b a_70_80# vss sg13_hv_nmos w=8u l=1u
X13 a_70_80# offset3_b a_12_40# vss sg13_hv_nmos w=8u l=1u
X14 a_12_40# offset3_b__1 a_70_80# vss sg13_hv_nmos w=8u l=1u
* cascodes on a and on b, and a switch on a
X15 a ncas a_12_40# vss sg13_hv_nmos w=10u l=0.45u
X16 a_12_40#__2 ncas__1 a__7 vss sg13_hv_nmos w=10u l=0.45u
X17 b ncas a_30_40# vss sg13_hv_nmos w=20u l=0.45u
X18 g6p trk a vss sg13_hv_nmos w=2u l=0.45u
* auxiliary output stage
X19 voc_p aux_gate_p vdd vdd sg13_hv_pmos w=7u l=0.4u
X20 vdd aux_gate_p__1 voc_p__2 vdd sg13_hv_pmos w=7u l=0.4u
X21 voc_n aux_gate_n vdd vdd sg13_hv_pmos w=14u l=0.4u
* main output stage: ten fingers on outp, five devices on outn
X22 outp g6p vdd vdd sg13_hv_pmos w=7u l=0.4u
X23 outp g6p vdd vdd sg13_hv_pmos w=7u l=0.4u
X24 outp__1 g6p vdd vdd sg13_hv_pmos w=7u l=0.4u
X25 outp__1 g6p vdd vdd sg13_hv_pmos w=7u l=0.4u
X26 outp__2 g6p__1 vdd vdd sg13_hv_pmos w=7u l=0.4u
X27 outp__2 g6p__1 vdd vdd sg13_hv_pmos w=7u l=0.4u
X28 outp__3 g6p__1 vdd vdd sg13_hv_pmos w=7u l=0.4u
X29 outp__3 g6p__1 vdd vdd sg13_hv_pmos w=7u l=0.4u
X30 outp__4 g6p__2 vdd vdd sg13_hv_pmos w=7u l=0.4u
X31 outp__4 g6p__2 vdd vdd sg13_hv_pmos w=7u l=0.4u
X32 outn g6n vdd vdd sg13_hv_pmos w=14u l=0.4u
X33 outn g6n vdd vdd sg13_hv_pmos w=14u l=0.4u
X34 outn g6n vdd vdd sg13_hv_pmos w=14u l=0.4u
X35 outn g6n vdd vdd sg13_hv_pmos w=14u l=0.4u
X36 outn g6n vdd vdd sg13_hv_pmos w=14u l=0.4u
* a dummy, a resistor and wire pieces
X37 vss vss vss vss sg13_hv_nmos w=4u l=1u
X38 g3p mid vss rppd w=1u l=10.1u b=0
R0 g3p g3p__5 2.5
R1 a a__7 1.2
C0 a vss 1.5f
C1 voc_p vss 2f
C2 voc_n b 1f
.ends
