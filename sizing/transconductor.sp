nmos pair with a tail source per device, dc sweep of the differential input
* corner, candidate and the element between the sources come from run.inc,
* which sizing/transconductor.py writes next to a copy of this deck
.include run.inc

.param vdrain=1.5

vsupply vdd 0 {vdd}
vcommon cm 0 {vdd/2}
vdiff d 0 0
ep gp cm d 0 0.5
en gn cm d 0 -0.5

* cascode sources held ideal
vdp dp 0 {vdrain}
vdn dn 0 {vdrain}

xm1 dp gp s1 0 sg13_hv_nmos w={width} l=1u ng={fingers}
xm2 dn gn s2 0 sg13_hv_nmos w={width} l=1u ng={fingers}

* tails mirrored from the reference
iref vdd bias {iref}
xref bias bias 0 0 sg13_hv_nmos w=8u l=2u ng=4
xt1 s1 bias 0 0 sg13_hv_nmos w={8e-6*ratio} l=2u ng={4*ratio}
xt2 s2 bias 0 0 sg13_hv_nmos w={8e-6*ratio} l=2u ng={4*ratio}

* model value of an rppd of the same size, for the report
vprobe rp 0 0.1
xprobe rp 0 0 rppd w=1u l={lprobe}

.control
set num_threads=1
option reltol=1e-6 abstol=1e-15 vntol=1e-9
dc vdiff -0.3 0.3 0.5m
let idiff = i(vdn) - i(vdp)
let isum = -(i(vdp) + i(vdn))
let rprobe = -0.1 / i(vprobe)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata sweep.txt idiff isum rprobe
quit
.endc
.end
