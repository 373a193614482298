v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=a}
C {iopin.sym} -300 40 0 0 {name=p2 lab=y}
C {iopin.sym} -300 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Mn l=2.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 sig_type=std_logic lab=y}
C {lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 0 0 0 {name=Mp l=2.6u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 30 0 0 {name=l9 sig_type=std_logic lab=y}
C {lab_pin.sym} 220 0 0 0 {name=l10 sig_type=std_logic lab=a}
C {lab_pin.sym} 260 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
