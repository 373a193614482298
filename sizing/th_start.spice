track-and-hold in hold with voc_p and voc_n held at vss, the load-share check of start-up
* corner, temperature and the netlist come from run.inc, which sizing/track_hold.py writes next to a copy of this deck
.include run.inc

x1 vdd 0 inp inn outp outn outp outn vcm ibias clk en offset1_a offset1_b offset2_a offset2_b offset3_a offset3_b
+ aux_gate_p aux_gate_n track_hold
vdd vdd 0 {vdd}
ibias vdd ibias {ibias}
vcm vcm 0 {vdd/2}
ven en 0 {vdd}
vinp inp vcm 0
vinn inn vcm 0
vb1 offset1_b offset1_a 13.5m
vb2 offset2_b offset2_a 13.5m
vb3 offset3_b offset3_a 13.5m
cload outp outn 2p
vclk clk 0 0
* the auxiliary outputs and A and B, each held through a resistor that stays open for the first operating point
vlowp lowp 0 0
vlown lown 0 0
rlowp lowp x1.voc_p 1T
rlown lown x1.voc_n 1T
vfixa fixa 0 0
vfixb fixb 0 0
rfixa fixa x1.a 1T
rfixb fixb x1.b 1T

.control
set num_threads=1
set numdgt=10

* the hold state as in th_op.spice, from a 6 us transient
optran 0 0 0 0.5n 6u 0
op
let hold_a = v(x1.a)
let hold_b = v(x1.b)

* voc_p and voc_n at vss, so M3 is off, and A and B kept at their hold values: the loads of each side must then
* source less than M1 and M2 sink, or the block can stay in that state
alter vfixa dc = hold_a
alter vfixb dc = hold_b
alter rfixa = 1
alter rfixb = 1
alter rlowp = 1
alter rlown = 1
op
let start_ids_xmla = @n.x1.xs1.xmla.nsg13_hv_pmos[ids]
let start_ids_xmlca = @n.x1.xs1.xmlca.nsg13_hv_pmos[ids]
let start_ids_xmlb = @n.x1.xs1.xmlb.nsg13_hv_pmos[ids]
let start_ids_xmlcb = @n.x1.xs1.xmlcb.nsg13_hv_pmos[ids]
let start_ids_xm1p = @n.x1.xs1.xm1p.nsg13_hv_nmos[ids]
let start_ids_xm1n = @n.x1.xs1.xm1n.nsg13_hv_nmos[ids]
let start_ids_xm2p = @n.x1.xs1.xm2p.nsg13_hv_nmos[ids]
let start_ids_xm2n = @n.x1.xs1.xm2n.nsg13_hv_nmos[ids]
let start_ids_xm3p = @n.x1.xs1.xm3p.nsg13_hv_nmos[ids]
let start_ids_xm3n = @n.x1.xs1.xm3n.nsg13_hv_nmos[ids]
let start_voc_cm = (v(x1.voc_p) + v(x1.voc_n)) / 2
let start_cmc = v(x1.cmc)
print start_ids_xmla start_ids_xmlca start_ids_xmlb start_ids_xmlcb start_ids_xm1p start_ids_xm1n
print start_ids_xm2p start_ids_xm2n start_ids_xm3p start_ids_xm3n start_voc_cm start_cmc
echo op_done = 1
quit
.endc
.end
