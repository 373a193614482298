* a flat extracted netlist in the form that Magic writes, written for the tests
.subckt cell vdd vss in out
X0 out in vss__label1xt2 vss__label1xt3 sg13_hv_nmos w=2u l=1u
X1 out in vdd__label2xt1 vdd sg13_hv_pmos w=4u l=1u
X2 vss__label1xt4 vss vss__label1xt5 vss__label1xt5 sg13_hv_nmos w=1u l=1u
X3 in out__1 vss rppd w=1u l=10u
+ b=0
Rw0 vss vss__label1xt2 3.5
Rw1 vss__label1xt2 vss__label1xt3 1.2
Rw2 vdd vdd__label2xt1 2.0
Rw3 out out__1 12.5
C0 out vss__label1xt4 1.5f
C1 vdd vss 20f
C2 vss__label1xt2 vss 0.3f
.ends
