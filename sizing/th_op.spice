track-and-hold operating points in hold and track, and the auxiliary loop gain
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
vb3 offset3_b offset3_a 13.5m ac 1
cload outp outn 2p
vclk clk 0 0
vholdp holdp 0 0
vholdn holdn 0 0
rholdp holdp aux_gate_p 1T
rholdn holdn aux_gate_n 1T

* model values of the R1 and degeneration cell and of the R2 cell at this corner
vprobe rp 0 0.1
xprobe rp 0 0 res_w1_l10p1_s3
vprobe2 rq 0 0.1
xprobe2 rq 0 0 res_w1_l28p9_s20

.control
set num_threads=1
set numdgt=10

* hold: the output-stage gates float, so plain newton fails and a 6 us transient from rest starts the op
* gmin and source stepping fail on the floating gates and are skipped, so the transient starts at once
* steps of at most 0.5 ns, as in the loop bench, where 10 to 20 ns stopped the transient at fast
optran 0 0 0 0.5n 6u 0
op
let hold_voc_diff = v(x1.voc_p) - v(x1.voc_n)
let hold_voc_cm = (v(x1.voc_p) + v(x1.voc_n)) / 2
let hold_a_cm = (v(x1.a) + v(x1.b)) / 2
let hold_gate_p = v(aux_gate_p)
let hold_gate_n = v(aux_gate_n)
let hold_m3_vin = v(x1.g3p) - v(offset3_b)
let hold_supply = -i(vdd)
* the probe currents are read in the resistor models, because a source current after the transient fallback
* carries what is left of that transient (about +0.7 % on the R1 cell and +20 % on the R2 cell at tt)
let rdeg_model = -0.1 / @n.xprobe.xr2.nr1[ibody]
let r2_model = -0.1 / @n.xprobe2.xr2.nr1[ibody]
let rdeg_circuit = @n.x1.xs1.xr1.xr2.nr1[r_dc] + @n.x1.xs1.xr1.xr3.nr1[r_dc] + @n.x1.xs1.xr1.xr4.nr1[r_dc]
let hold_divider = (v(x1.voc_p) - v(x1.voc_n)) / (v(x1.g3p) - v(offset3_a))
let hold_gm_xm1p = @n.x1.xs1.xm1p.nsg13_hv_nmos[gm]
print hold_gm_xm1p
let hold_ids_xm1p = @n.x1.xs1.xm1p.nsg13_hv_nmos[ids]
print hold_ids_xm1p
let hold_gds_xm1p = @n.x1.xs1.xm1p.nsg13_hv_nmos[gds]
print hold_gds_xm1p
let hold_gm_xm1n = @n.x1.xs1.xm1n.nsg13_hv_nmos[gm]
print hold_gm_xm1n
let hold_ids_xm1n = @n.x1.xs1.xm1n.nsg13_hv_nmos[ids]
print hold_ids_xm1n
let hold_gds_xm1n = @n.x1.xs1.xm1n.nsg13_hv_nmos[gds]
print hold_gds_xm1n
let hold_gm_xm2p = @n.x1.xs1.xm2p.nsg13_hv_nmos[gm]
print hold_gm_xm2p
let hold_ids_xm2p = @n.x1.xs1.xm2p.nsg13_hv_nmos[ids]
print hold_ids_xm2p
let hold_gds_xm2p = @n.x1.xs1.xm2p.nsg13_hv_nmos[gds]
print hold_gds_xm2p
let hold_gm_xm2n = @n.x1.xs1.xm2n.nsg13_hv_nmos[gm]
print hold_gm_xm2n
let hold_ids_xm2n = @n.x1.xs1.xm2n.nsg13_hv_nmos[ids]
print hold_ids_xm2n
let hold_gds_xm2n = @n.x1.xs1.xm2n.nsg13_hv_nmos[gds]
print hold_gds_xm2n
let hold_gm_xm3p = @n.x1.xs1.xm3p.nsg13_hv_nmos[gm]
print hold_gm_xm3p
let hold_ids_xm3p = @n.x1.xs1.xm3p.nsg13_hv_nmos[ids]
print hold_ids_xm3p
let hold_gds_xm3p = @n.x1.xs1.xm3p.nsg13_hv_nmos[gds]
print hold_gds_xm3p
let hold_gm_xm3n = @n.x1.xs1.xm3n.nsg13_hv_nmos[gm]
print hold_gm_xm3n
let hold_ids_xm3n = @n.x1.xs1.xm3n.nsg13_hv_nmos[ids]
print hold_ids_xm3n
let hold_gds_xm3n = @n.x1.xs1.xm3n.nsg13_hv_nmos[gds]
print hold_gds_xm3n
* body transconductance of the input pairs and output conductance of their tails
let hold_gmb_xm1p = @n.x1.xs1.xm1p.nsg13_hv_nmos[gmb]
print hold_gmb_xm1p
let hold_gmb_xm1n = @n.x1.xs1.xm1n.nsg13_hv_nmos[gmb]
print hold_gmb_xm1n
let hold_gmb_xm2p = @n.x1.xs1.xm2p.nsg13_hv_nmos[gmb]
print hold_gmb_xm2p
let hold_gmb_xm2n = @n.x1.xs1.xm2n.nsg13_hv_nmos[gmb]
print hold_gmb_xm2n
let hold_gmb_xm3p = @n.x1.xs1.xm3p.nsg13_hv_nmos[gmb]
print hold_gmb_xm3p
let hold_gmb_xm3n = @n.x1.xs1.xm3n.nsg13_hv_nmos[gmb]
print hold_gmb_xm3n
let hold_gds_xmt1p = @n.x1.xs1.xmt1p.nsg13_hv_nmos[gds]
print hold_gds_xmt1p
let hold_gds_xmt1n = @n.x1.xs1.xmt1n.nsg13_hv_nmos[gds]
print hold_gds_xmt1n
let hold_gds_xmt2p = @n.x1.xs1.xmt2p.nsg13_hv_nmos[gds]
print hold_gds_xmt2p
let hold_gds_xmt2n = @n.x1.xs1.xmt2n.nsg13_hv_nmos[gds]
print hold_gds_xmt2n
let hold_gds_xmt3 = @n.x1.xs1.xmt3.nsg13_hv_nmos[gds]
print hold_gds_xmt3
let hold_gm_xmca = @n.x1.xs1.xmca.nsg13_hv_nmos[gm]
print hold_gm_xmca
let hold_ids_xmca = @n.x1.xs1.xmca.nsg13_hv_nmos[ids]
print hold_ids_xmca
let hold_gds_xmca = @n.x1.xs1.xmca.nsg13_hv_nmos[gds]
print hold_gds_xmca
* the first stage's fixed PMOS loads (gate pb) and the tails of M1 and M3, for the load-share check
let hold_ids_xmla = @n.x1.xs1.xmla.nsg13_hv_pmos[ids]
print hold_ids_xmla
let hold_ids_xmlb = @n.x1.xs1.xmlb.nsg13_hv_pmos[ids]
print hold_ids_xmlb
let hold_ids_xmt1p = @n.x1.xs1.xmt1p.nsg13_hv_nmos[ids]
print hold_ids_xmt1p
let hold_ids_xmt1n = @n.x1.xs1.xmt1n.nsg13_hv_nmos[ids]
print hold_ids_xmt1n
let hold_ids_xmt3 = @n.x1.xs1.xmt3.nsg13_hv_nmos[ids]
print hold_ids_xmt3
let hold_gm_xmcb = @n.x1.xs1.xmcb.nsg13_hv_nmos[gm]
print hold_gm_xmcb
let hold_ids_xmcb = @n.x1.xs1.xmcb.nsg13_hv_nmos[ids]
print hold_ids_xmcb
let hold_gds_xmcb = @n.x1.xs1.xmcb.nsg13_hv_nmos[gds]
print hold_gds_xmcb
let hold_gm_xoap_xmn = @n.x1.xoap.xmn.nsg13_hv_nmos[gm]
print hold_gm_xoap_xmn
let hold_ids_xoap_xmn = @n.x1.xoap.xmn.nsg13_hv_nmos[ids]
print hold_ids_xoap_xmn
let hold_gds_xoap_xmn = @n.x1.xoap.xmn.nsg13_hv_nmos[gds]
print hold_gds_xoap_xmn
let hold_gm_xoan_xmn = @n.x1.xoan.xmn.nsg13_hv_nmos[gm]
print hold_gm_xoan_xmn
let hold_ids_xoan_xmn = @n.x1.xoan.xmn.nsg13_hv_nmos[ids]
print hold_ids_xoan_xmn
let hold_gds_xoan_xmn = @n.x1.xoan.xmn.nsg13_hv_nmos[gds]
print hold_gds_xoan_xmn
let hold_gm_xo1p_xmn = @n.x1.xo1p.xmn.nsg13_hv_nmos[gm]
print hold_gm_xo1p_xmn
let hold_ids_xo1p_xmn = @n.x1.xo1p.xmn.nsg13_hv_nmos[ids]
print hold_ids_xo1p_xmn
let hold_gds_xo1p_xmn = @n.x1.xo1p.xmn.nsg13_hv_nmos[gds]
print hold_gds_xo1p_xmn
let hold_gm_xmpa = @n.x1.xs1.xmpa.nsg13_hv_pmos[gm]
print hold_gm_xmpa
let hold_ids_xmpa = @n.x1.xs1.xmpa.nsg13_hv_pmos[ids]
print hold_ids_xmpa
let hold_gds_xmpa = @n.x1.xs1.xmpa.nsg13_hv_pmos[gds]
print hold_gds_xmpa
let hold_gm_xmpb = @n.x1.xs1.xmpb.nsg13_hv_pmos[gm]
print hold_gm_xmpb
let hold_ids_xmpb = @n.x1.xs1.xmpb.nsg13_hv_pmos[ids]
print hold_ids_xmpb
let hold_gds_xmpb = @n.x1.xs1.xmpb.nsg13_hv_pmos[gds]
print hold_gds_xmpb
let hold_gm_xoap_xmp = @n.x1.xoap.xmp.nsg13_hv_pmos[gm]
print hold_gm_xoap_xmp
let hold_ids_xoap_xmp = @n.x1.xoap.xmp.nsg13_hv_pmos[ids]
print hold_ids_xoap_xmp
let hold_gds_xoap_xmp = @n.x1.xoap.xmp.nsg13_hv_pmos[gds]
print hold_gds_xoap_xmp
let hold_gm_xoan_xmp = @n.x1.xoan.xmp.nsg13_hv_pmos[gm]
print hold_gm_xoan_xmp
let hold_ids_xoan_xmp = @n.x1.xoan.xmp.nsg13_hv_pmos[ids]
print hold_ids_xoan_xmp
let hold_gds_xoan_xmp = @n.x1.xoan.xmp.nsg13_hv_pmos[gds]
print hold_gds_xoan_xmp
let hold_gm_xo1p_xmp = @n.x1.xo1p.xmp.nsg13_hv_pmos[gm]
print hold_gm_xo1p_xmp
let hold_ids_xo1p_xmp = @n.x1.xo1p.xmp.nsg13_hv_pmos[ids]
print hold_ids_xo1p_xmp
let hold_gds_xo1p_xmp = @n.x1.xo1p.xmp.nsg13_hv_pmos[gds]
print hold_gds_xo1p_xmp
print hold_voc_diff hold_voc_cm hold_a_cm hold_gate_p hold_gate_n hold_supply rdeg_model r2_model rdeg_circuit hold_divider hold_m3_vin

* auxiliary loop closed, battery 3 drives the auxiliary pair input; gains read across the pair's own gates
ac lin 1 1 1
let gate_diff = v(x1.g3p) - v(offset3_b)
let aux_gain = mag((v(x1.voc_p) - v(x1.voc_n)) / gate_diff)
let first_gain = mag((v(x1.a) - v(x1.b)) / gate_diff)
let closed_gain = mag(v(x1.voc_p) - v(x1.voc_n))
print aux_gain first_gain closed_gain
setplot op1

* track: auxiliary gates held at their hold values, as in the loop bench
let vdd_now = v(vdd)
set vdd_v = $&vdd_now
alter vholdp dc = hold_gate_p
alter vholdn dc = hold_gate_n
alter rholdp = 10k
alter rholdn = 10k
alter vclk dc = $vdd_v
op
let track_voc_diff = v(x1.voc_p) - v(x1.voc_n)
let track_out_cm = (v(outp) + v(outn)) / 2
let track_supply = -i(vdd)
let track_gm_xm1p = @n.x1.xs1.xm1p.nsg13_hv_nmos[gm]
print track_gm_xm1p
let track_ids_xm1p = @n.x1.xs1.xm1p.nsg13_hv_nmos[ids]
print track_ids_xm1p
let track_gm_xm1n = @n.x1.xs1.xm1n.nsg13_hv_nmos[gm]
print track_gm_xm1n
let track_ids_xm1n = @n.x1.xs1.xm1n.nsg13_hv_nmos[ids]
print track_ids_xm1n
let track_gm_xm2p = @n.x1.xs1.xm2p.nsg13_hv_nmos[gm]
print track_gm_xm2p
let track_ids_xm2p = @n.x1.xs1.xm2p.nsg13_hv_nmos[ids]
print track_ids_xm2p
let track_gm_xm2n = @n.x1.xs1.xm2n.nsg13_hv_nmos[gm]
print track_gm_xm2n
let track_ids_xm2n = @n.x1.xs1.xm2n.nsg13_hv_nmos[ids]
print track_ids_xm2n
let track_gm_xm3p = @n.x1.xs1.xm3p.nsg13_hv_nmos[gm]
print track_gm_xm3p
let track_ids_xm3p = @n.x1.xs1.xm3p.nsg13_hv_nmos[ids]
print track_ids_xm3p
let track_gm_xm3n = @n.x1.xs1.xm3n.nsg13_hv_nmos[gm]
print track_gm_xm3n
let track_ids_xm3n = @n.x1.xs1.xm3n.nsg13_hv_nmos[ids]
print track_ids_xm3n
let track_gm_xo1p_xmn = @n.x1.xo1p.xmn.nsg13_hv_nmos[gm]
print track_gm_xo1p_xmn
let track_ids_xo1p_xmn = @n.x1.xo1p.xmn.nsg13_hv_nmos[ids]
print track_ids_xo1p_xmn
let track_gm_xo1n_xmn = @n.x1.xo1n.xmn.nsg13_hv_nmos[gm]
print track_gm_xo1n_xmn
let track_ids_xo1n_xmn = @n.x1.xo1n.xmn.nsg13_hv_nmos[ids]
print track_ids_xo1n_xmn
let track_gm_xo1p_xmp = @n.x1.xo1p.xmp.nsg13_hv_pmos[gm]
print track_gm_xo1p_xmp
let track_ids_xo1p_xmp = @n.x1.xo1p.xmp.nsg13_hv_pmos[ids]
print track_ids_xo1p_xmp
let track_gm_xo1n_xmp = @n.x1.xo1n.xmp.nsg13_hv_pmos[gm]
print track_gm_xo1n_xmp
let track_ids_xo1n_xmp = @n.x1.xo1n.xmp.nsg13_hv_pmos[ids]
print track_ids_xo1n_xmp
let track_gm_xoap_xmp = @n.x1.xoap.xmp.nsg13_hv_pmos[gm]
print track_gm_xoap_xmp
let track_ids_xoap_xmp = @n.x1.xoap.xmp.nsg13_hv_pmos[ids]
print track_ids_xoap_xmp
print track_voc_diff track_out_cm track_supply
echo op_done = 1
quit
.endc
.end
