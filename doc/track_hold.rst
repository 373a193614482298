Track-and-hold
==============

The track-and-hold is a fully differential amplifier that stores an amplified copy of its own offset, after "An Amplified Offset Compensation Scheme and its Application in a Track and Hold Circuit", sections II and III. It tracks with unity gain while the clock is high and holds its output on the Miller capacitors while the clock is low. During each hold phase an auxiliary output stage, closed around the first stage through a divider of gain G_oc = 1 + R2/R1, stores the total offset, amplified by G_oc, on C_coc. During the next track phase the divided copy of that voltage drives the auxiliary input pair and cancels the offset in the main loop.

The block is laid out whole (section Layout, Top level) and judged after RC extraction at every corner; the two common-mode margins are missed there and stay on the pending list. The block's specification lives in its CACE datasheet, ``cace/track_hold.yaml``, which holds every row of the locked specification table with its limit and unit, the three corners and the pins (see Datasheet below).

Topology
--------

The amplifier is a differential difference amplifier with a Miller-compensated output stage. Its first stage holds three NMOS input stages whose drains join on each side below one NMOS cascode.

* M1 (inputs inp, inn) and M2 (inputs fbp, fbn) are identical source-degenerated pairs. Each device (W 16 um, L 1 um, 4 fingers) has its own 40 uA tail, and an 8 kohm resistor (cell res_w1_l10p1_s3) joins the two sources. M2 drains cross to the opposite side, so fbp acts against inp.
* M3 is a plain pair (W 24 um, L 1 um) with one 22 uA tail, driven by the divided auxiliary output. It also drains crossed, which closes the auxiliary loop with negative feedback.
* The PMOS load of each side is split. A fixed part of 40 uA is mirrored from the bias, and a part of about 51 uA is set by the common-mode control node cmc. Both parts share one PMOS cascode. The fixed part is kept below the 51 uA that M1 and M3 sink without M2, because with a larger fixed part a start with both outputs low turns M2 off and holds A and B high (case S3 of the design review). In hold with voc_p and voc_n at vss M3 is off, and the whole load, with the part that the auxiliary CMFB then leaves on, must stay below the 80 uA that M1 and M2 sink, or the auxiliary stage stays off and the block keeps its offset uncompensated (section Start-up).

A and B are the high-impedance nodes of the first stage. While tracking they drive the main output stage, and while holding the auxiliary one.

The main output stage is five repeated units per side (cell th_outunit, a PMOS of W 14 um at L 0.4 um over an NMOS load of 16 uA). The auxiliary stage is one unit per side, so it is exactly one fifth of the main stage and needs the same gate voltage. Cc (0.67 pF, cell cap_u10p5_abba_baab) in series with Rc (9.4 kohm, cell res_w1_l11p9_s3) compensates each main output. C_coc (0.50 pF, cell cap_u12p9_ab_ba) in series with R_zoc (26 kohm, cell res_w1_l12p5_s8) does the same for each auxiliary output voc_p, voc_n.

R2 (cell res_w1_l28p9_s20, drawn 149.9 kohm) runs from each auxiliary output to the M3 gate on its side, and two R1 (cell res_w1_l10p1_s3, drawn 7995 ohm) in series join the two M3 gates. The divided differential voltage is voc / G_oc with G_oc = 19.75. The R1 midpoint (net mid) is the common mode of voc_p and voc_n. Two MIM capacitors of 8.2 um squares (about 100 fF each) connect voc_p and voc_n to mid, so that the auxiliary common-mode loop does not sense through R2 alone (case S2).

Two common-mode feedback amplifiers compare a sensed common mode with vcm. The main one (th_cmfb_main) is a differential-difference pair that senses outp and outn at their gates only, with input devices of W 1 um and L 4 um that set the speed of the main common-mode loop. The auxiliary one (th_cmfb_aux) senses mid with a degenerated pair: devices of W 2 um and L 4 um, each with its own 5 uA tail, whose sources are joined by a 90 kohm resistor (cell res_w1_l21p7_s16). The resistor halves the pair's transconductance (5.2 uS against 11.3 uS with the sources joined, read at tt as the current of a copy of the diode per volt at mid, in a DC sweep of the amplifier alone), while the pair still steers its whole tail, so that with mid at vss its diode carries no current (under 0.1 pA in that sweep) and the controlled loads turn off. Each amplifier has a diode-connected PMOS load of 5 uA (W 2 um, L 0.5 um), so its gain is low and its output stays near its operating point while its loop is open. The diode of each amplifier forms a current mirror with the controlled part of the first-stage loads (W 20.4 um, L 0.5 um a side). The short L keeps the gate capacitance at cmc small, which the phase margin of both common-mode loops needs (see Common-mode loops below). A transmission gate connects the main amplifier to cmc while tracking and the auxiliary one while holding.

Every switch is a library transmission gate: tgate_n4_p8 at the inputs of M1 and M2, tgate_n2_p4 at A, B and cmc. A 5 kohm battery resistor (cell res_w1_l9p5_s2) lies in series with the gate of each stage that drains into A: the inp gate of M1, the fbn gate of M2 and the M3 gate on the voc_n side. A positive voltage at the gate side of each battery raises outp - outn, so the three injected offsets add.

Cells
-----

Every cell of the schematic is an xschem drawing in ``xschem/track_hold``. The resistors, capacitors and switches are cells of the primitive library, signed off in ``signoff/primitives.toml``.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - cell
     - contents
   * - track_hold
     - the block: switches, batteries, divider, compensation, output stages and the cells below
   * - th_stage1
     - M1, M2 and M3 with their tails and degeneration resistors, the NMOS cascodes and the split PMOS loads
   * - th_outunit
     - one output unit, five per side in the main stage and one per side in the auxiliary stage
   * - th_cmfb_main, th_cmfb_aux
     - the two common-mode amplifiers
   * - th_bias
     - the reference diode on ibias, the PMOS load bias and the two cascode biases, with power-down switches on every gate line
   * - th_clock
     - the non-overlapping clock generator from th_nand2, th_inv1, th_inv2, th_inv4 and th_inv_delay

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - pin
     - direction
     - function
   * - vdd, vss
     - supply
     - 3.3 V supply and ground, also the substrate
   * - inp, inn
     - input
     - signal input
   * - fbp, fbn
     - input
     - feedback sense, tied to outp and outn at the load
   * - outp, outn
     - output
     - held output
   * - vcm
     - input
     - common-mode reference, vdd/2
   * - ibias
     - input
     - 10 uA reference current sunk into the cell
   * - clk
     - input
     - 1 MHz clock, high for track
   * - en
     - input
     - high to run, low for power-down
   * - offset1_a to offset3_b
     - test
     - ends of the three battery resistors, _b at the gate side
   * - aux_gate_p, aux_gate_n
     - test
     - gates of the auxiliary output stage, open in use

Phases
------

.. list-table::
   :header-rows: 1

   * - phase
     - clk
     - M1 and M2 gates
     - A, B drive
     - cmc from
   * - track
     - high
     - inp, inn and fbp, fbn
     - main output stage
     - main CMFB
   * - hold
     - low
     - vcm
     - auxiliary output stage
     - auxiliary CMFB
   * - gap
     -
     - floating
     - nothing
     - held on its gate

The generator makes trk, trk_b, hld and hld_b from clk, gated by en through NAND gates, and each phase starts only after the other has ended for the delay of two slow inverters (W 0.5 um, L 2.6 um; L 5 um until the block's extraction showed their nodes' wiring, see Top level). The clock bench measures both gaps inside the running cell, with the real switch loads, and the project's own row clock_gap holds the shorter one between 3 and 10 ns at every corner. With en low, both phases are off and every switch is open.

Sizing
------

The currents below are those of the schematic at tt. Each mirrored current follows the reference, so it is 10 % lower at slow and 10 % higher at fast.

.. list-table::
   :header-rows: 1

   * - branch
     - devices
     - current at tt
   * - M1, M2 tails
     - four NMOS of W 32 um, L 2 um, 16 fingers
     - 4 x 40 uA
   * - M3 tail
     - NMOS of W 17.6 um, L 2 um, 8 fingers
     - 22 uA
   * - main output stages
     - ten units, NMOS load W 12.8 um, L 2 um
     - 10 x 16 uA
   * - auxiliary output stages
     - two units
     - 2 x 16 uA
   * - CMFB amplifiers
     - tails of 2 x 5 uA and 10 uA
     - 20 uA
   * - reference and bias
     - reference diode W 8 um, L 2 um, and three 5 uA branches
     - 25 uA
   * - clock generator
     - average at 1 MHz
     - about 3 uA

The transistor sizes of the first stage are the starting values of the architecture, confirmed by the transconductor study below. Cc and Rc were set from the probed crossover at slow, which must stay above 20 MHz after extraction and yet fall below 20 MHz when W of M1 and M2 is halved (design review case R13). Rc moves the crossover more than Gm does, because its zero lies near the crossover. With Rc of 7.9 kohm (30 um of rppd) the loop bench read 20.9 MHz at slow, too little margin for extraction, and 18.6 MHz with W halved. With 12.5 kohm (48 um) it read 28.1 MHz, far above the window in which the input-pair fault can be caught. With 9.4 kohm (36 um) it read 22.7 MHz, and 19.95 MHz with W halved. These runs used a working netlist with single rppd devices in place of the resistor cells. The drawn schematic reads 21.9 MHz at slow (figures below).

The sizing script (``make sizing``, ``sizing/track_hold.py``) recomputes the targets from operating points of the kit's models, at tt, slow and fast, with the conditions of each corner (model sections, supply, temperature and reference current) read from the block's locked specification table by ``ortho_track.corners``. It takes G_oc from the drawn R1 and R2, the degenerated Gm of M1 and M2 as 2/(1/gm_p + 1/gm_n + R) with the drawn degeneration resistor, gm of M3 and of the output stages, and A_aux from an AC run at 1 Hz in hold. The main-stage gm6 is taken in track, because its gates float in hold. For the prediction of the stored offset it takes the same Gm with the body transconductance of M1 and M2 and with the resistor of the corner (see Offset prediction). The table below was written by ``make sizing`` on the working tree of this change, with 7 ngspice runs.

.. list-table::
   :header-rows: 1

   * - item
     - tt
     - slow
     - fast
     - note
   * - G_oc = 1 + R2/R1
     - 19.750
     - 19.750
     - 19.750
     - drawn R1 7995 ohm, R2 149.90 kohm
   * - Gm of M1, degenerated (uS)
     - 143.2
     - 125.8
     - 155.5
     - hold state, drawn resistor 7995 ohm
   * - Gm of M2, degenerated (uS)
     - 143.2
     - 125.8
     - 155.5
     - hold state, drawn resistor
   * - Gm of M1 with the model resistor (uS)
     - 143.2
     - 118.8
     - 166.3
     - resistor cell at the corner
   * - degeneration resistor, model (ohm)
     - 7995
     - 8930
     - 7161
     - 
   * - gmb/gm of M1
     - 0.223
     - 0.255
     - 0.201
     - hold state
   * - Gm of M1 with gmb, drawn resistor (uS)
     - 126.9
     - 111.5
     - 138.2
     - 
   * - Gm of M1 with gmb, model resistor (uS)
     - 126.9
     - 104.6
     - 148.5
     - used by the prediction
   * - gm of M3 (uS)
     - 170.3
     - 127.5
     - 210.1
     - plain pair, hold state
   * - chord Gm of M3 (uS)
     - 172.0
     - 128.6
     - 212.3
     - current over input of the pair in hold
   * - gm6, main output stage (mS)
     - 0.824
     - 0.647
     - 0.989
     - 5 units a side, track state
   * - gm6, auxiliary output stage (uS)
     - 163.1
     - 127.8
     - 195.9
     - one unit a side, hold state
   * - Rc = (1 + C2/Cc)/gm6 (kohm)
     - 9.38
     - 11.95
     - 7.82
     - C2 4.5 pF, drawn Cc 668.2 fF, drawn Rc 9.38 kohm
   * - R_zoc = (1 + C2/5/C_coc)/gm6 aux (kohm)
     - 17.10
     - 21.81
     - 14.23
     - drawn C_coc 503.4 fF, drawn R_zoc 26.25 kohm
   * - M1, per device (uA)
     - 39.6
     - 35.5
     - 44.0
     - mean of the two sides
   * - M2, per device (uA)
     - 39.6
     - 35.5
     - 44.0
     - mean of the two sides
   * - M3 tail (uA)
     - 21.9
     - 19.7
     - 24.2
     - 
   * - first-stage cascode, per side (uA)
     - 90.2
     - 80.8
     - 100.1
     - 
   * - main output stage, per side (uA)
     - 81.8
     - 73.8
     - 89.9
     - track state
   * - auxiliary output stage, per side (uA)
     - 16.4
     - 14.7
     - 18.0
     - hold state
   * - supply in hold (uA)
     - 470.6
     - 416.0
     - 375.8
     - with the 10 uA reference
   * - supply in track (uA)
     - 421.8
     - 378.5
     - 475.2
     - with the 10 uA reference
   * - first-stage gain to A, B
     - 380
     - 182
     - 454
     - ac at 1 Hz, hold state
   * - A_aux
     - 7744
     - 3317
     - 9819
     - ac at 1 Hz, hold state
   * - T_aux = A_aux/G_oc
     - 392
     - 168
     - 497
     - 
   * - attenuation 1/(1 + T_aux) (ppm)
     - 2544
     - 5918
     - 2007
     - 
   * - injected offset at the input (mV)
     - 45.11
     - 43.44
     - 46.10
     - 13.5 mV a battery
   * - stored voc_p - voc_n, first-order formula (V)
     - 0.715
     - 0.793
     - 0.661
     - no gmb, drawn resistor
   * - same, with the chord Gm of M3 (V)
     - 0.710
     - 0.788
     - 0.657
     - 
   * - same, with gmb of M1 and M2 (V)
     - 0.664
     - 0.733
     - 0.617
     - drawn resistor
   * - stored voc_p - voc_n, predicted (V)
     - 0.664
     - 0.704
     - 0.644
     - gmb and the model resistor
   * - stored voc_p - voc_n, hold op (V)
     - 0.659
     - 0.700
     - 0.636
     - 
   * - first-order formula over hold op
     - 1.085
     - 1.133
     - 1.040
     - 
   * - predicted over hold op
     - 1.008
     - 1.007
     - 1.012
     - tangent gm of M3
   * - probed crossover (MHz)
     - 30.01
     - 21.88
     - 38.00
     - loop bench
   * - phase margin (deg)
     - 77.3
     - 77.9
     - 74.3
     - loop bench
   * - loop dc gain (dB)
     - 90.3
     - 84.3
     - 91.0
     - loop bench


The table was written for the first size of Cc, 668 fF (cap_u10p5_abba_baab). After the block's extraction Cc is drawn at 514 fF (cap_u9p2_abba_baab), because the top level's wiring on a, b, g6p and g6n lowered the slow crossover below 20 MHz (section Top level); on the schematic that moves the loop to 32.84, 24.49 and 40.93 MHz with 67.3, 67.8 and 64.5 deg at tt, slow and fast (``signoff sim signoff/track_hold.toml loop --schematic`` on commit 8484e15), so with the ratio of 0.878 below the input-pair fault would read about 21.5 MHz at slow on the schematic, above the 20 MHz row: it is no longer caught there (``make sizing`` now fails on that check) and is judged after extraction with the block's fault runs (next issue). The drawn Cc of 668 fF lies 1.7 % below the 680 fF that would put the probed crossover at 21.5 MHz at slow. With W of M1 and M2 halved, the loop bench reads 19.22 MHz at slow (0.878 of its value), so the input-pair fault is caught on the schematic (design review case R13).

The script also checks the split of the first-stage load (design review R27): with the outputs low at power-up M2 is cut off, and only M1 and M3 pull on A and B, so the fixed load at pb must stay below that pull-down. From each corner's hold-state operating point it takes the current of Mla and Mlb over the tail current of M1 on the same side plus half that of M3, the larger of the two sides, and fails above 0.9. A second deck (``sizing/th_start.spice``) takes the same hold state and then holds voc_p and voc_n at vss through 1 ohm, and A and B at their hold values. M3 is then off, and the check takes the whole load of each side (Mla with Mlca, Mlb with Mlcb) over what M1, M2 and M3 sink from it, the larger side, and fails above 0.9, since a load that outweighs M1 and M2 there keeps A and B high and voc at vss (section Start-up). ``make sizing`` on the schematic of this design read 0.801, 0.789 and 0.815 for the fixed share and 0.525, 0.516 and 0.534 for the share with voc at vss, at tt, slow and fast. By hand the first is 40 uA of fixed load (eight times the 5 uA of the pb diode) over 40 uA plus 11 uA, 0.784 at tt, and the second 40 uA over the 80 uA of M1 and M2, 0.5, since the auxiliary CMFB leaves no controlled load on. That run fails as before on the input-pair fault at slow on the schematic (21.90 MHz with W halved, from 24.47 MHz), which is judged after extraction.

The two supply lines are the vdd current of each operating point, which ngspice reaches only by its transient fallback. They are not the supply row's figure, which is the average over a clock period of a running transient (offset.supply_ua under Figures). When the main CMFB's input devices were narrowed, the track line at fast rose from 473.8 to 560.8 uA while the currents of M1, M2, M3 and the output units moved by less than 0.1 % and the supply row did not move. Splitting the vdd current by cell put most of the difference in th_clock (-8 and +54 uA), a static CMOS cell with its inputs held, so the line carries what remains of the fallback transient rather than a bias current. With a second resistor probe added to the operating-point deck for the offset prediction, the track line reads 475.2 uA at fast and 421.8 instead of 449.4 uA at tt, and the hold line 470.6 instead of 466.0 uA at tt, while every branch current of the table stayed the same.

Three figures differ from the targets of the architecture. The gm of M3 is 1.19 times the Gm of M1 at tt by the first-order formula, and 1.34 times the Gm that the body effect leaves, instead of equal to it, and the prediction of the stored offset takes the measured weights. T_aux is 392 at tt and 168 at slow, not 500 or more, because the first-stage loads at cmc were shortened to L 0.5 um for the common-mode loops. The loop-gain residual 40.5 mV / (1 + T_aux) is then about 0.10 mV at tt and 0.24 mV at slow, the largest term of the residual offset. The drawn R_zoc of 26 kohm lies above the 17 kohm that the formula gives when the auxiliary output is taken to carry one fifth of C2. The auxiliary output carries far less than that, so the formula is not a good guide there, and the offset bench shows the auxiliary loop settled within 4.4 uV at slow.

The stored voc_p - voc_n is positive with the batteries placed as here. The first-order prediction G_oc (V3 + (gm1 V1 + gm2 V2)/gm3) with the drawn resistor lay 4 to 13 % above the hold-state operating point, because it left out the body effect of M1 and M2 and took the drawn resistor at every corner. The prediction now takes both and lies within 1.3 % of the operating point and of the prediction bench at every corner (see Offset prediction).

Transconductor study
--------------------

The main input stage M1 and the main feedback stage M2 are identical source-degenerated NMOS pairs. While tracking, the stored offset holds M1 at vin + 13.5 mV and M2 at vin - 13.5 mV in their own input coordinates, which turns the third-order term of the pairs into a second harmonic. The study sweeps candidate pairs at each corner and computes their transconductance and the static distortion penalty of that scheme. Its testbench, method and full table are in ``doc/transconductor_study.rst`` and were made by ``make study`` (``sizing/transconductor.py``) of commit fe2ea31.

With the resistor at the extracted value of the library cell res_w1_l10p1_s3 (7999.1, 8936.0 and 7165.0 ohm at tt, slow and fast), the pairs give the figures below.

.. list-table::
   :header-rows: 1

   * - pair
     - Gm tt, slow, fast (uS)
     - static SFDR tt, slow, fast (dB)
     - Gm at slow with W halved
   * - degenerated, W 16 um, 40 uA a device, l 23 um
     - 148, 121, 174
     - 59.6, 60.4, 59.1
     - 0.859
   * - degenerated, W 16 um, 40 uA a device, l 30 um
     - 127, 105, 148
     - 63.7, 64.2, 63.3
     - 0.876
   * - degenerated, W 16 um, 40 uA a device, l 38 um
     - 109, 91, 127
     - 67.6, 68.0, 67.3
     - 0.891
   * - degenerated, W 32 um, 40 uA a device, l 30 um
     - 140, 116, 163
     - 63.1, 63.2, 63.0
     - 0.904

The pair of W 16 um, 40 uA a device and 30 um of resistor is used. It gives at least 62.8 dB at every corner with either the extracted resistor or the rppd model at its corner. The extracted cell moves by +11.7 % and -10.4 % from tt, about as much as the model's corner, so the larger spread of +23 % and -17.5 % that design review case R14 assumed did not appear and the static penalty at fast stays at 63.3 dB.

Benches
-------

Both benches are xschem testbenches (``xschem/tb_th_loop.sch`` and ``xschem/tb_th_offset.sch``) that netlist to plain ngspice decks. Each feeds the cell from vdd, sinks the reference current into ibias from vdd, holds vcm at vdd/2, loads outp and outn with 2 pF and puts a 13.5 mV source across each battery resistor, positive at the gate side.

The loop bench first finds an operating point with the clock low. The main output-stage gates float in that state, so plain Newton iteration often fails, and the bench takes it from ngspice's transient operating point (section Operating points under Top level). The auxiliary gate voltages of that point are then held while the clock is high. They are held through 10 kohm rather than 1 Gohm, because the open hold switch leaks about 1 nA/V at tt, which moved an auxiliary gate held through 1 Gohm by 13 mV and the auxiliary common mode by 1 V. The gate is outside the main loop, so the holding resistance does not enter the loop gain. The bench prints the auxiliary output common mode and differential voltage of the track state, and prints no loop figure when the common mode lies more than 0.5 V from vcm or the differential voltage more than 10 % from its hold value. The main loop is probed by two AC sources in series between outp and fbp and between outn and fbn, driven in antiphase, and the loop gain is -(outp - outn)/(fbp - fbn). Behind fbp and fbn there are only a switch and the gate of an M2 device (tens of femtofarads), against an output that drives 4 pF per side, so the voltage probe sees a high impedance ratio.

The offset bench runs a transient of 3.8 us with reltol = 1e-5 and inp = inn = vcm. A track-state operating point leaves the auxiliary gates floating, so the run starts from rest (``uic``) with the clock high. Three hold phases then precede the measured track phase (3.0 to 3.5 us). The residual is averaged over 3.4 to 3.5 us and over 3.7 to 3.8 us in mid-hold, and the one of larger magnitude is printed as residual_mv (case S1). The bench also prints settle_uv, the change of the end-of-track residual from the track phase before, and prints no residual when it exceeds 20 uV. The supply current is averaged over 2.75 to 3.75 us.

The loop bench is compared once with a second simulation, an open-loop AC of the same cell at tt (``xschem/tb_th_openloop.sch``, run with the probe bench by ``make loopcheck``). There fbp and fbn connect to outp and outn through 10 mH, and the AC drive reaches them through 1 nF with 6.3 kohm of damping. The operating point of every state of this cell comes from ngspice's transient fallback, which must settle the break elements, so the break is sized to settle within the 60 us of that transient and to open the loop from about 1 MHz upwards. The crossover search starts at 1 MHz, and the open-loop deck gives no DC gain. The comparison passes when the crossovers agree within 5 % and the phase margins within 3 deg.

.. list-table::
   :header-rows: 1

   * - at tt
     - probe
     - open loop
     - difference
   * - crossover (MHz)
     - 29.96
     - 30.33
     - +1.24 %
   * - phase margin (deg)
     - 77.28
     - 76.68
     - -0.60 deg

These figures are from ``make loopcheck`` on commit a608320 (LOOPCHECK PASS). The run on commit 39e82bb, before the change of the common-mode control, gave +1.23 % and -0.60 deg. The open-loop run takes about 7 minutes, so it is not part of ``make test``.

Sampled and start-up benches
----------------------------

Four benches judge the track-and-hold as a sampled circuit and at start-up. The sfdr bench reads the distortion of the held output, the wake bench the start from power-down, the start-up bench the start from a supply that has just risen, and the cmloop bench the stability of the two common-mode loops. Every bench has the conditions of the ortho-track architecture, section Specification (2 pF between outp and outn, a 1 MHz clock with 50 % duty, vcm at vdd/2 and the reference current of the corner), and the three 13.5 mV batteries in the sense in which they add.

.. list-table::
   :header-rows: 1
   :widths: 12 28 35 25

   * - bench
     - testbench
     - analysis
     - figures
   * - sfdr
     - xschem/tb_th_sfdr.sch, post script benches/sfdr.py
     - two transients from rest of 133 us, the second with the M2 battery reversed
     - sfdr_db, sfdr_balanced_db
   * - wake
     - xschem/tb_th_wake.sch, post script benches/wake.py
     - operating point with en low, then four transients of 20 us with en rising at four points of the clock period
     - wake_us, powerdown_na
   * - cmloop
     - xschem/tb_th_cmloop.sch, run by benches/cmloop.py
     - operating point in hold and in track, each followed by two AC runs
     - main_pm_deg, aux_pm_deg
   * - startup
     - xschem/tb_th_startup.sch, post script benches/startup.py
     - six transients from rest, with the supply rising from 0 V
     - residual_mv, cm_error_mv

Held samples
~~~~~~~~~~~~

A held sample is the differential output in the middle of a hold phase, 750 ns into each clock period (clk falls at 500 ns). Both transient benches write their waveforms with ngspice's linearize and wrdata, which puts a row on every nanosecond, so each mid-hold instant is a row of the file. The library module ``ortho_track.sampled`` reads these files. It refuses a missing or empty file, a row with a field that is not a number or with fewer fields than the header, a time that does not rise, and a file that ends before the last instant it needs. A refused file makes the post script exit non-zero, which voids the run.

Distortion
~~~~~~~~~~

The input is 200 mVpp differential (50 mV peak on each side around vcm) at 13/128 MHz. After 5 us to settle, the post script takes one sample in the middle of each of the next 128 hold phases (5.75 to 132.75 us) and computes the FFT without a window, since 13 cycles in 128 samples are coherent. ``sfdr_db`` is the carrier against the largest other bin, DC left out. The second run reverses the M2 battery (-13.5 mV), so that M1 and M2 track at the same operating point, and gives ``sfdr_balanced_db``, the linearity of the amplifier without the penalty of the offset scheme.

The bench runs with reltol 1e-4 and a largest step of 2 ns. The step was 5 ns until the input devices of the main CMFB were narrowed (see Common-mode loops). With that change the first transient at fast stopped at 41.5 us, on a falling clock edge, with "Timestep too small" at node clk_b of th_clock, in the ``signoff run signoff/track_hold.toml`` made for the change. The same deck ran through with a largest step of 2 ns (sfdr_db 63.28 dB) and with gear integration and 5 ns (63.27 dB), and with the former CMFB and 5 ns (63.27 dB). The 2 ns step lies between the two settings of the tolerance check below, which was made with the 5 ns step against reltol 1e-5 and a largest step of 1 ns at every corner. For the check, each of the two transients of the deck was run as a deck of its own, once with the bench's tolerances and once with the tight ones, by ``signoff sim`` on the schematic of commit 5c7a79a, whose cell and sfdr deck are those described here.

.. list-table:: sfdr with the bench's tolerances and with reltol 1e-5 and 1 ns
   :header-rows: 1

   * - corner
     - sfdr_db
     - tight
     - largest change of a held sample (uV)
     - sfdr_balanced_db
     - tight
     - largest change of a held sample (uV)
   * - tt
     - 63.73
     - 63.72
     - 0.75
     - 109.6
     - 107.5
     - 0.70
   * - slow
     - 64.31
     - 64.32
     - 0.77
     - 105.7
     - 105.7
     - 0.52
   * - fast
     - 63.27
     - 63.27
     - 1.32
     - 110.5
     - 109.4
     - 1.36

``sfdr_db`` moves by at most 0.01 dB, and no held sample by more than 1.4 uV, 97 dB below the 0.1 V peak of the carrier. The balanced figure moves by up to 2.1 dB, because its largest spur (0.3 to 0.5 uV) is of the order of the change of a sample. It gates nothing, so the bench keeps the looser tolerances. With the machine shared by other runs, a transient took about 4 minutes with the bench's tolerances and about 10 minutes with the tight ones.

.. list-table:: sfdr bench on the schematic
   :header-rows: 1

   * - corner
     - sfdr_db
     - largest spur
     - sfdr_balanced_db
     - largest spur, balanced
   * - tt
     - 63.7
     - second harmonic
     - 107.3
     - third harmonic
   * - slow
     - 64.3
     - second harmonic
     - 105.6
     - third harmonic
   * - fast
     - 63.3
     - second harmonic
     - 109.3
     - third harmonic

The figures come from the ``.ci/run`` of commit ce1d98f. With the former main CMFB and the 5 ns step, the ``.ci/run`` of commit a608320 gave the same sfdr_db and a balanced figure of 109.6, 105.7 and 110.5 dB.

On the extracted block the two transients are decks of their own, ``tb_th_sfdr.sch`` for the row and ``tb_th_sfdr_balanced.sch`` for ``make sfdr-balanced``, and both run with gear integration and a largest step of 10 ns. With the trapezoidal rule the extracted block's run at fast stopped at 0.66 us with the timestep too small, because its output common mode rings there through every track phase (section Top level). On the schematic at tt, in runs made for commit 8484e15, gear gave 63.585 dB against 63.581 dB with the trapezoidal rule and a 2 ns step, and the trapezoidal rule gave 63.579 dB with 10 ns and stopped with 40 ns. The held samples lie in mid-hold, where gear's damping of the ringing does not reach them. The run at fast advanced about 1 us every 21 s on the extracted block beside other runs (the first 8 us, on the machine of this change's CI runs), so the bench's time limit in ``signoff/track_hold.toml`` is 90 minutes.

Comparison with the hand calculation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With each main stage modelled as i = G (v - a v3) and M1 and M2 tracking 2 o = 27 mV apart, the second harmonic relative to a tone of peak V is 3 a o V, in phase with cos 2x for a carrier V sin x (the architecture, section Budgets, distortion). The transconductor study gives a = 0.17 per V2 at tt for the pair of W 16 um with the rppd model of l 30 um, which is what the schematic uses. With o = 13.5 mV and V = 0.1 V the hand figure is +6.9e-4, or 63.2 dBc. The same study computed the static penalty from the swept curve as 63.2 dB.

The function ``second_harmonic`` of ``ortho_track.sampled`` returns the second harmonic of the held record over the carrier, signed so that the hand model reads positive at any start phase. On the held samples of the sfdr bench at tt it gives +6.51e-4 (63.7 dBc), which is 0.5 dB from the hand figure and of the same sign. The balanced run gives -8.0e-7 (122 dB below the carrier). A factor of 2 in the amplitude would move the figure by 6 dB and a reversed battery sense would flip its sign, and the balanced run shows that nearly all of the second harmonic is the penalty of the scheme.

Wake-up
~~~~~~~

The bench starts with en low and the reference current off, and raises both with 50 mV of differential input. A plain operating point in that state converges by source stepping at tt and slow but fails at fast, so the bench takes its operating point from a 6 us transient (optran), as the loop bench does. The deck then runs four transients of 20 us, one for each instant at which en can rise, set by the parameter ``ten`` through ``alterparam`` and ``reset``.

.. list-table::
   :header-rows: 1

   * - run
     - en rises at
     - clock phase
   * - track_start
     - 1.00 us
     - start of a track phase (clk rises)
   * - track_middle
     - 1.25 us
     - middle of a track phase
   * - hold_start
     - 1.50 us
     - start of a hold phase (clk falls)
   * - hold_middle
     - 1.75 us
     - middle of a hold phase

The wake time of a run is the time from en to the first mid-hold sample from which every later sample lies within 0.5 mV of the last one, at 19.75 us. It is an upper bound on the settling, read on the held output. Samples taken at or before en do not count. ``wake_us`` is the largest of the four, and each run's own figure is printed beside it as ``wake_us_RUN``.

A run is refused, and the bench fails, when the last held sample lies more than 2 mV from the differential input or the output common mode more than 50 mV from vcm (case S3), when fewer than five held samples at the end of the record lie in the band (a record that is still moving has no wake time), when en is not low before its instant or not high from 10 ns after it, or when a run's file is missing or cut short. The measurement is ``wake`` and ``worst_wake`` of ``ortho_track.sampled``. Its tests include a record whose last sample outside the band is the one at 3.75 us, for which the answer is the next one at 4.75 us, samples 0.49 and 0.51 mV from the last, records with five and with four settled samples at the end, and four runs whose slowest comes first in one set and last in the other, with the largest power-down current in the opposite run.

``powerdown_na`` is the largest of the four mean vdd currents from 0.2 to 0.45 us, while en is low and before the first clock edge. The first row of the transient is not used, because the transient operating point leaves capacitor currents of microamperes in it. With reltol 1e-4 the transient reads this current to about 1 nA (at tt the plain operating point gave 0.014 nA where the transient reads 1.2 nA), which is enough against the 50 nA limit. The four runs have the same state before en rises, so they read the same current.

.. list-table:: wake bench on the schematic, wake time of each run (us)
   :header-rows: 1

   * - corner
     - track_start
     - track_middle
     - hold_start
     - hold_middle
     - wake_us
   * - tt
     - 1.75
     - 1.50
     - 1.25
     - 2.00
     - 2.00
   * - slow
     - 1.75
     - 2.50
     - 2.25
     - 2.00
     - 2.50
   * - fast
     - 1.75
     - 1.50
     - 1.25
     - 2.00
     - 2.00

.. list-table:: wake bench on the schematic, final state
   :header-rows: 1

   * - corner
     - last held sample (mV)
     - output common mode from vcm (mV)
     - powerdown_na
   * - tt
     - 50.07
     - +4.2
     - 1.23
   * - slow
     - 50.21
     - +7.0
     - 2.72
   * - fast
     - 50.07
     - +0.1
     - 3.96

The last held sample and the common mode are the same in the four runs to 0.01 mV. At tt and fast every run but hold_middle is settled at the held sample of 2.75 us, the second after en, so the figure shrinks as en rises later in the period, until en rises in mid-hold and the sample at 2.75 us comes only one period after it (17 mV out at tt). At slow, the sample at 2.75 us lies 0.495 mV from the last one with en at the start of a track phase and 0.502 mV with en in mid-track, and 2.03 mV with en at the start of hold, so the last two runs settle only at 3.75 us. The figure moves in steps of the 1 us between held samples, and a few microvolts at the edge of the band can move one run's figure by a whole period, as at slow. Between two of the four instants the wake time of a later en is shorter by the step between them until the first settled sample moves one period later, so the worst over every instant of the period can lie about 0.25 us above ``wake_us``. The eight-point run of the design review (R16) found 2.125 us at tt, where the four runs give 2.00 us. The figure that the bench printed before the change, the last sample outside the band with en at the start of a track phase, was 0.75 us at every corner.

The figures come from the ``.ci/run`` of commit e2b862c on a clean clone with an empty HOME, whose ``signoff run signoff/track_hold.toml`` printed them from the post script of each corner. An earlier ``signoff sim signoff/track_hold.toml wake --schematic -j 3`` of the same deck and measurement gave the same figures.

On the extracted block the bench runs with gear integration. With the trapezoidal rule two of its runs stopped with the timestep too small in the first stage's load (x1.xs1_lb) at 1.25 and 1.45 us, in the ``.ci/run`` of commit bb73949, while the same design and deck had run through in the ``.ci/run`` of commit e7cda7d; with gear the three decks of the failed run ran through in plain ngspice with wake times of 2.50, 2.75 and 2.25 us. With gear the four transients take more than 30 minutes on the extracted block (each corner had ended three of them when the ``.ci/run`` of commit 9a237f1 stopped it at that limit), so the bench's time limit is 60 minutes. After the common-mode change the run with en at the start of a hold phase stopped at tt with the timestep too small at 2.025 us, on the clock edge that starts the next track phase, in the first stage's x1.xs1_s1n, in the ``.ci/run`` of commit c3d7b42, while the same design had run through in that of commit b6b560a (Magic's netlists differ in the names and order of net pieces). That deck ran through in plain ngspice with the largest step at 2 ns, and failed again with 5 ns under gear with maxord=2 or with gmin at 1e-15, so the transients now take steps of at most 2 ns.

Start-up
~~~~~~~~

The block has a second state in which it never stores its offset. With voc_p and voc_n at vss the divided auxiliary outputs hold the M3 gates at vss, so M3 is off. If the first-stage loads then source more than M1 and M2 sink while holding, A and B stay near vdd, the auxiliary output PMOS stays off and voc stays at vss. The main loop still tracks, and the output carries the uncompensated offset of M1 and M2 (27 mV on the schematic with the batteries adding). An ordinary power-up with en high and the clock low can leave the block there. The auxiliary CMFB's pair steers its whole tail, so with mid at vss its diode carries no current, cmc rises towards vdd and only the fixed loads stay on: 40 uA a side against the 80 uA of M1 and M2, which pulls A and B down, turns the auxiliary stage on and lifts voc (the sizing check's share with voc at vss, section Sizing).

The start-up bench (``xschem/tb_th_startup.sch``) powers the block up from rest. Every source is at 0 V at the start, and each transient starts from that state (``uic``). The supply rises linearly, vcm follows it at vdd/2 through a controlled source, and en and the reference current either follow the supply or rise later within 2 ns. The clock is an ideal pulse of the corner's vdd, high for track from 0 to 0.5 us of each period unless it is held low. The deck runs six transients through ``alterparam`` and ``reset``, with gear and steps of at most 2 ns as in the wake bench, and 1 ns in ramp_held, which stopped with 2 ns at the first clock edge at the sf crossing on the schematic (timestep too small in the clock's input inverter) and ran through with 1 ns.

.. list-table::
   :header-rows: 1

   * - run
     - supply ramp
     - en and reference current
     - clock
     - differential input
     - end
   * - ramp_held
     - 10 us
     - with the supply
     - low until 15 us
     - 0
     - 20.8 us
   * - ramp_clocked
     - 0.1 us
     - with the supply
     - running
     - 0
     - 5.8 us
   * - wake_track_start, wake_track_middle, wake_hold_start, wake_hold_middle
     - 0.1 us
     - at 1.00, 1.25, 1.50 and 1.75 us
     - running
     - 50 mV
     - 7.8 us

Each run ends 0.3 us into a hold phase, at least 5 us after the supply, en and the clock are all up. Its residual is outp - outn minus inp - inn, averaged over the last 100 ns of the last track phase and over 100 ns from 0.2 us into the hold phase after it, the one of larger magnitude, and its common-mode error is the largest distance of (outp + outn)/2 from vcm in the same two windows. ``benches/startup.py`` prints both for each run, and as ``residual_mv`` and ``cm_error_mv`` the run of largest residual magnitude and the largest error. The project's rows startup_residual (within +-2 mV) and startup_cm_error (at most 50 mV) judge them at every corner after extraction. The measurement is ``startup`` and ``worst_startup`` of ``ortho_track.sampled``. Its tests (``tests/test_startup.py``) draw records on a 1 ns grid whose figures are known by hand: a larger residual in either window and of either sign, a step over half a window (the average of 51 of 101 rows), steps just outside both windows, common-mode excursions of 49 and 51 mV in either window, two runs with the larger residual and error first in one order and last in the other, and a record that ends 50 ns early, a missing record, a garbled row and a missing column, each of which must fail.

.. list-table:: start-up bench after extraction, worst run
   :header-rows: 1

   * - corner
     - residual_mv
     - cm_error_mv
   * - tt
     - -0.373
     - 22.99
   * - slow
     - 0.183
     - 41.44
   * - fast
     - -0.489
     - 11.79

The six runs of a corner end within 0.09 mV of each other, the ramp runs at the offset bench's residual and the wake runs with the 50 mV input. These figures are from ``signoff sim signoff/track_hold.toml startup --corner tt,slow,fast`` on the extracted netlist of this design, with ramp_held still at 2 ns, which took 11.4 to 12.6 minutes a corner with eight runs on the machine.

The crossings of the specification's range were run outside CI with a configuration that adds them as corners, as the ortho-track architecture, section Corner closure, describes (not yet in the repository). On the schematic every run comes up with its offset stored. The sizing check's share with voc at vss lies between 0.509 (ff, 125 C, 3.0 V) and 0.540 (ss, -40 C, 3.0 V) at the eight crossings.

.. list-table:: start-up bench at the crossings, worst run
   :header-rows: 1

   * - crossing
     - residual_mv
     - cm_error_mv
   * - sf
     - 0.152
     - 21.94
   * - fs
     - 0.111
     - 14.29
   * - ss, -40 C, 3.0 V, wcs
     - 0.062
     - 9.30
   * - ss, -40 C, 3.0 V, wcs, extracted
     - -0.335
     - 1.98
   * - ff, 125 C, 3.0 V, bcs
     - 1.292
     - 56.70
   * - ff, 125 C, 3.0 V, bcs, extracted
     - 1.093
     - 62.64
   * - ss, 125 C, 3.0 V, bcs
     - 0.306
     - 36.64
   * - ff, -40 C, 3.6 V, wcs
     - 0.105
     - 8.30
   * - tt, 3.0 V, 9 uA
     - 0.117
     - 18.88
   * - tt, 3.6 V, 11 uA
     - 0.140
     - 16.98

At ff, 125 C, 3.0 V all six runs end in the same state as the offset bench, whose output common mode there lies 62.6 mV from vcm after extraction (62.2 mV on the design before the degenerated auxiliary CMFB), with a residual of 1.09 mV: the low loop gain of that crossing (design review R30 and R31), not a start-up state, and a miss of the crossing study, which is still open. The sf row comes from the deck with 1 ns in ramp_held, the others from the same deck with 2 ns there, which ran through.

Under mismatch, 20 samples at fast on the extracted netlist (the signoff's fixed seeds 1 to 20, a deck of the bench with ramp_held, still at 2 ns, and wake_hold_middle only) all store their offset: ramp_held ends at -0.40 to -0.66 mV and wake_hold_middle, 6.05 us after en, at -0.99 to +0.28 mV. Their output common mode lies 5 to 81 mV from vcm, as in the 40 samples of the offset bench at fast (5.2 to 81.1 mV): the mismatch of the main CMFB moves it, and no row judges cm_error over mismatch.

Common-mode loops
~~~~~~~~~~~~~~~~~

Each common-mode loop is broken where its CMFB output meets its switch: cmm and the track switch for the main loop, cma and the hold switch for the auxiliary loop. The break must lie inside the cell, which holds no probe of its own, so the bench is a command. ``benches/cmloop.py`` moves the switch terminal of each of the two instances to a new net (cmm_break, cma_break) in the netlist that signoff hands it, and runs the testbench with a series voltage source and a shunt current source between the CMFB output and the new net. The loop gain is taken by double injection, T = (Tv Ti - 1)/(Tv + Ti + 2), from one AC run with the voltage source driven and one with the current source driven, so that neither the low output resistance of the CMFB diode nor the gate capacitance at cmc is assumed ideal. The phase margin is 180 deg plus the phase of T at the last downward crossing of 0 dB.

The auxiliary loop is measured first, in hold, from the operating point that a 6 us transient gives (as in the loop bench). The main loop is measured in track, with the auxiliary gates held at their hold values through 10 kohm and the differential loop closed through fbp and fbn. The deck prints no phase margin when the auxiliary common mode of the hold state lies more than 0.5 V from vcm.

Both loops have a phase of -180 deg at low frequency, which rises towards -90 deg above a few hundred kHz. The output common mode reaches the input pairs through the finite output resistance of their tails, which is positive feedback with a gain above one, so the loop without its CMFB has a pole in the right half-plane and the CMFB holds it. The Nyquist plot then encircles -1 once anticlockwise, and the loop stays stable while the phase at crossover lies between -180 and 0 deg, so 180 deg plus that phase is still the margin. A DC loop gain of 32 to 47 dB leaves a wide margin against a loss of CMFB gain. As a one-off check of the reading, a 20 nA common-mode step into A and B in hold, on the schematic before the change below, rang at about 23 MHz with a decay that corresponds to a damping near 0.2, as 21 deg of margin predicts.

The first run on the schematic gave margins far below 55 deg. The loads at cmc (W 40.8 um, L 1 um a side) behind the 1/gm of the CMFB diodes put a pole near 40 MHz in both loops, and the 13.5 fF capacitors from voc_p and voc_n to the R1 midpoint were small beside the gates of M3 behind R2, so the auxiliary loop still sensed its common mode through a low-pass. The cmc loads became W 20.4 um, L 0.5 um and the CMFB diodes W 2 um, L 0.5 um, which keeps the mirror ratio and every current and cuts the gate area at cmc to a quarter, and the midpoint capacitors became 8.2 um squares of cap_cmim (about 100 fF each). A larger share of fixed load current at pb was tried as well and rejected. With the loads at pb widened from 32 to 52 um the main output stuck near vss in track, which is the state of case S3, so the fixed load current must stay below that of M1 and M3.

.. list-table:: cmloop bench on the schematic
   :header-rows: 1

   * - corner
     - aux_pm_deg
     - auxiliary crossover (MHz)
     - main_pm_deg
     - main crossover (MHz)
     - main DC loop gain (dB)
     - main, CMFB input W 2 um (deg, MHz, dB)
     - before the change of the loads, aux and main (deg)
   * - tt
     - 90.2
     - 36.8
     - 85.2
     - 37.5
     - 33.5
     - 72.5, 55.2, 36.1
     - 20.8, 50.9
   * - slow
     - 91.3
     - 22.1
     - 86.7
     - 23.6
     - 31.9
     - 78.4, 34.2, 34.4
     - 23.5, 51.1
   * - fast
     - 86.9
     - 49.1
     - 80.7
     - 52.4
     - 34.6
     - 65.8, 75.3, 37.0
     - 16.0, 48.1

The first five columns come from ``make extracted-cells`` on a clean clone of commit ce1d98f, which runs ``signoff sim signoff/track_hold.toml loop cmloop --schematic`` on the drawn schematic. The column with the CMFB input devices at W 2 um comes from the same command at commit a8c8412, and the last column from commit 3b6cba3, before the change of the loads.

Extracted cells
~~~~~~~~~~~~~~~

The output common mode carries only the gates of the main CMFB, the drains of the output stages and the parasitics of the capacitor arrays, 0.1 to 0.35 pF in all by the estimate of design review case R20, because the 2 pF load lies between outp and outn and carries no common-mode current. Above 1/(Rc Cc), about 25 MHz, the compensation branch acts as Rc between the output and g6, and a capacitance at ccp (between Rc and Cc) forms a pole with Rc. This node is where the main common-mode loop is most sensitive to layout.

Before the block's own cells were drawn, ``make extracted-cells`` extracted every primitive cell of the block (the two capacitor arrays, the five resistor cells and the two switch sizes) with ``signoff extract signoff/primitives.toml``, built a copy of the block's netlist with those extracted netlists in place of their schematics (``python -m ortho_track.substitute build``, which ties the untied substrate of each extracted cell to its vss port), and ran the loop and cmloop benches at tt, slow and fast on the schematic and on that copy through ``signoff sim`` with ``-D netlist=...``. The section Layout gives its figures with the block's cells extracted too. It also ran the loop bench at slow on the copy with W of M1 and M2 halved, and took 17 to 22 minutes on 8 cores, most of it the operating point of the cmloop bench at tt on the extracted resistors, which ngspice reached only by its transient fallback after gmin and source stepping had failed.

With the former array primitive, whose plate tracks ran through every channel and across the whole array beside their vss shields, each top plate of the Cc array carried 47.2 fF to vss and 8.9 fF to the substrate, and the main margin at fast fell to 54.3 deg. Two changes mend it. The array primitive now draws a plate track only in the channels of rows that hold its units, and ends it at its last tap (see the primitives' reference manual), which takes the top plate down to 15.8 and 5.7 fF. The input devices of the main CMFB are W 1 um instead of 2 um at L 4 um, which lowers their gm by about 1/sqrt(2) and moves the main crossover at fast from 75 to 52 MHz on the schematic. The main loop stays faster than the differential loop at every corner (23.6 against 21.9 MHz at slow). Its DC loop gain falls by 2.4 to 2.5 dB, and the output common mode in track lies 21.5 to 27.5 mV above vcm instead of 13.4 to 13.8 mV. No row depends on either. The auxiliary loop gains from the array change alone.

.. list-table:: tried at fast, every primitive cell of the block extracted
   :header-rows: 1

   * - design
     - main_pm_deg
     - main crossover (MHz)
     - aux_pm_deg
     - output common mode in track (mV above vcm)
   * - former arrays, CMFB input W 2 um
     - 54.3
     - 88.1
     - 67.2
     - 13.8
   * - arrays with tracks cut back, CMFB input W 2 um
     - 61.9
     - 79.7
     - 80.3
     - 13.8
   * - as above, Cc turned so that its bottom plate faces ccp
     - 61.2
     - 81.3
     - 80.3
     - 13.8
   * - arrays with tracks cut back, CMFB input W 0.5 um
     - 87.6
     - 39.2
     - 80.3
     - 33.3
   * - arrays with tracks cut back, CMFB input W 1 um (drawn)
     - 79.4
     - 54.7
     - 80.3
     - 21.6

The first row is the first run of ``make extracted-cells``, made on the working tree before the array change, whose design is that of commit 94ba1b6. The other rows are ``signoff sim signoff/track_hold.toml cmloop --corner fast --schematic -D netlist=...`` on copies of the block's netlist that ``ortho_track.substitute`` built from the working tree during the change, with the edit named in each row, and the last row matches the ``make extracted-cells`` run of commit ce1d98f. Turning Cc costs 0.7 deg, because after the array change the bottom plate carries more capacitance to ground (19.7 fF to vss and 8.4 fF to the substrate) than the top plate, so the top plate stays at ccp. A 1.5 um channel pitch, extracted once, would take the top plate to 10.1 and 6.4 fF for about 16 um more array height, and was not simulated. W 0.5 um gave the most margin but put the main crossover at slow (19.1 MHz, in a run of the same kind at tt and slow) below that of the differential loop, and left the output common mode 33 to 82 mV above vcm, so W 1 um was kept.

.. list-table:: schematic and extracted cells side by side
   :header-rows: 1

   * - figure
     - tt, schematic
     - tt, cells
     - slow, schematic
     - slow, cells
     - fast, schematic
     - fast, cells
   * - loop.unity_gain_mhz
     - 30.01
     - 29.84
     - 21.88
     - 21.74
     - 38.00
     - 37.76
   * - loop.phase_margin_deg
     - 77.3
     - 77.2
     - 77.9
     - 77.8
     - 74.3
     - 74.3
   * - cmloop.main_pm_deg
     - 85.2
     - 84.5
     - 86.7
     - 86.6
     - 80.7
     - 79.4
   * - main crossover (MHz)
     - 37.5
     - 38.8
     - 23.6
     - 24.1
     - 52.4
     - 54.7
   * - cmloop.aux_pm_deg
     - 90.2
     - 84.9
     - 91.3
     - 88.5
     - 86.9
     - 80.3
   * - auxiliary crossover (MHz)
     - 36.8
     - 39.1
     - 22.1
     - 23.1
     - 49.1
     - 52.6

Both columns of each corner come from ``make extracted-cells`` on a clean clone of commit ce1d98f. With W of M1 and M2 halved the copy with extracted cells reads 19.10 MHz at slow in the same run, so the slow crossover of 21.74 MHz lies inside the window from 20 MHz to the bound at which the input-pair fault is caught. The block's own wiring (outp, outn, g6p, g6n, ccp, ccn and cmc) is not in these figures. It comes with the layout of the cells and of the block, and the 24 deg or more that each loop keeps above 55 deg at fast are meant for it.

Offset prediction
-----------------

The sizing script predicts from the hold-state operating point the offset that holding stores, voc_p - voc_n = G_oc (V3 + (Gm1 V1 + Gm2 V2)/gm3), the injected offset referred to the input, (Gm1 V1 + Gm2 V2 + gm3 V3)/Gm2, and the attenuation 1/(1 + A_aux/G_oc) that the auxiliary loop leaves of it. The prediction bench (``xschem/tb_th_prediction.sch``) measures the same three in a running transient. The command bench ``prediction`` (``benches/prediction.py``) runs the sizing script's operating-point deck and the prediction bench at the same corner through ``signoff``, sizes the corner with the sizing script's own functions and prints predicted over simulated for the stored voc (``voc_ratio``) and for the attenuation (``attenuation_ratio``), with their signs, so that a stored offset of the wrong sign reads negative. The project's own rows prediction_voc and prediction_attenuation hold both ratios within 1/1.5 and 1.5 at tt, where the prediction test is defined, and two stretch rows print them at slow and fast. No fault uses the bench.

The bench is the offset bench with reltol 1e-6 and vntol 1e-9, because the attenuation is a difference of about 100 uV on nodes near 1.65 V. It runs three transients of 3.8 us from rest: all batteries at 0, all at 13.5 mV, and a third in which the batteries step from 0 to 13.5 mV at 3.05 us, after the hold switches of the measured track phase have opened, so that the stored offset does not know of them. Each residual is averaged over 3.4 to 3.5 us, the end of the measured track phase, and ``stored_voc_mv`` is voc_p - voc_n over the same window, which is what the last hold phase left on C_coc. The third run less the first is the injected total referred to the input (``injected_mv``), and the attenuation is the change of the residual between the first two runs over that total. Terms that do not depend on the injected offset, such as the charge of the hold switch, drop out of the difference. The bench prints the attenuation only when the difference has moved by less than 5 % of itself between the last two track phases.

.. list-table:: difference of the residuals at the end of each track phase, runs of 5.8 us (uV)
   :header-rows: 1

   * - corner
     - 1.5 us
     - 2.5 us
     - 3.5 us
     - 4.5 us
     - 5.5 us
   * - tt
     - 186.0
     - 111.738
     - 111.685
     - 111.6848
     - 111.6842
   * - slow
     - 775.8
     - 265.06
     - 261.464
     - 261.4388
     - 261.4383

Each clock period leaves at most 0.7 % of the change before it, so the difference at 3.5 us lies within 0.01 % of the one at 5.5 us, and 3.8 us is long enough. At tt the difference read 111.667, 111.685 and 111.689 uV with reltol 1e-5, 1e-6 and 1e-7. These runs were made in plain ngspice 45 on the schematic of this change.

The first-order prediction lay 4 to 13 % above the hold-state operating point (1.085, 1.133 and 1.040 at tt, slow and fast). Two causes were found. The bulk of M1 and M2 sits at vss while each source moves with the signal, so the body transconductance adds to the conductance at the source. With gms = gm + gmb the current of the pair follows from i_p (R + 1/gms_p + 1/gms_n) = (gm_p/gms_p) vg_p - (gm_n/gms_n) vg_n, and with gmb/gm of 0.223 at tt the degenerated Gm falls from 143.2 to 126.9 uS, which the noise bench and an AC run of the pair alone (126.95 uS) confirm. M3 is a plain pair whose common source does not move with a differential signal, so its gm stands. The second cause is the resistor: the script took the drawn 7995 ohm at every corner, while the model gives 7995, 8930 and 7161 ohm at tt, slow and fast. The operating-point deck had read the model resistor from the current of its probe source, which after the transient fallback still carries what is left of that transient (+0.7 % on the degeneration cell and +20 % on the R2 cell at tt), and now reads the current of the resistor model, which agrees with the extracted 7999, 8936 and 7165 ohm of the transconductor study. The prediction now takes gmb and the resistor at the corner, and the sizing table keeps the first-order figures beside it.

.. list-table:: predicted stored voc over the hold-state operating point, one term added at a time
   :header-rows: 1

   * - prediction
     - tt
     - slow
     - fast
   * - first-order formula, drawn resistor
     - 1.085
     - 1.133
     - 1.040
   * - resistor at the corner alone
     - 1.085
     - 1.091
     - 1.083
   * - chord gm of M3 alone
     - 1.078
     - 1.126
     - 1.033
   * - R1/R2 of the model alone
     - 1.086
     - 1.138
     - 1.035
   * - gmb alone, drawn resistor
     - 1.008
     - 1.048
     - 0.971
   * - gmb and the resistor at the corner (used)
     - 1.008
     - 1.007
     - 1.012
   * - and the finite T_aux
     - 1.005
     - 1.001
     - 1.010
   * - and the chord gm of M3
     - 0.999
     - 0.995
     - 1.004
   * - and gds of M1, M2 and the tails, and the divider in the circuit
     - 0.999
     - 0.999
     - 1.000

Each term after the second cause moves the ratio by less than 0.6 %, so the prediction leaves them out. The model G_oc is 19.765, 19.827 and 19.667 at tt, slow and fast, and the divider in the circuit reads 19.751, 19.813 and 19.686, against 19.750 from the drawn values.

.. list-table:: prediction bench against the sizing script
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - stored voc_p - voc_n, predicted (mV)
     - 664.17
     - 704.39
     - 643.56
   * - stored voc_p - voc_n, bench, less the zero run (mV)
     - 659.01
     - 699.50
     - 636.00
   * - prediction.voc_ratio
     - 1.008
     - 1.007
     - 1.012
   * - attenuation, predicted (ppm)
     - 2544.0
     - 5918.5
     - 2007.4
   * - attenuation, bench (ppm)
     - 2465.0
     - 6000.2
     - 2105.2
   * - prediction.attenuation_ratio
     - 1.032
     - 0.986
     - 0.954
   * - injected offset, predicted and bench (mV)
     - 45.11, 45.31
     - 43.44, 43.58
     - 46.10, 46.36
   * - difference of the residuals (uV)
     - 111.7
     - 261.5
     - 97.6
   * - its change over the last period (uV)
     - -0.05
     - -3.60
     - 0.00
   * - run time, operating point and bench (s)
     - 65 + 85
     - 41 + 76
     - 55 + 91

The figures come from ``signoff sim signoff/track_hold.toml prediction --corner tt,slow,fast --schematic -j 3`` on the working tree of this change, with other ngspice runs on the machine, and the ``.ci/run`` of commit 78fba77 on a clean clone printed the same ratios. With the first-order Gm the injected offset was predicted at 43.05 mV at tt, 5 % below the bench. The stored voc of the zero run is below 0.1 mV at every corner, since the schematic has no mismatch.

Noise
-----

The noise bench (``xschem/tb_th_noise.sch``) is set up as the loop bench: the hold-state operating point from the transient fallback, the auxiliary gates held at their hold values and the clock high. The probe sources carry no signal, so the loop is closed in follower connection, and a ``.noise`` analysis runs from v(outp, outn) to the input source at inp, on a linear grid of 1 kHz from 1 kHz to 500 kHz. The bench prints ``input_uvrms``, the input-referred noise integrated over that band, and ``spot_nv``, the spot density at 100 kHz. It prints neither when the auxiliary stage lies outside the hold range that the loop bench checks. The grid is linear because ngspice's decade grid ends short of 500 kHz, and ngspice integrates between the points with a power law, so the flicker region stays accurate.

In use the auxiliary gates float while tracking and C_coc holds them. A resistor that holds them at AC would add its own noise and turn the auxiliary output stage into a common-source amplifier of its device noise. Each holding resistor is therefore 10 kohm at DC and open and noiseless at AC (``ac=1e15 noisy=0``), so it sets the same operating point as in the loop bench and leaves the gate floating in the noise analysis. With a plain 10 kohm the bench read 88.7 uV at tt, 15 % more, because the holding resistors added 16.9 uV and the auxiliary output stage 40.3 uV instead of 2.4 uV. A holding path of 10 kohm in series with 1 MH, bypassed by 1 ohm that is open at AC, gave the same figure at tt and slow (77.153 and 90.396 uV), and 66.466 against 66.477 uV at fast, where its operating point had the auxiliary common mode 17 mV off that of the loop bench, so the plain form was kept. The battery sources of the bench short their 5 kohm resistors, so the batteries add no noise here. In use, with the pins open, each would add about 9.1 nV/sqrt(Hz) at its gate.

.. list-table:: noise bench on the schematic
   :header-rows: 1

   * - corner
     - input_uvrms (uV)
     - spot_nv (nV/sqrt(Hz))
   * - tt
     - 77.15
     - 95.40
   * - slow
     - 90.40
     - 112.2
   * - fast
     - 66.48
     - 81.94

The figures come from ``signoff sim signoff/track_hold.toml noise --corner tt,slow,fast --schematic -j 3`` on the working tree of this change, where the three corners took 76 s side by side while a CI run shared the machine. The ``.ci/run`` of commit 78fba77 on a clean clone printed the same figures (see Figures).

Flicker noise dominates the band. At tt the density is 984.5 nV/sqrt(Hz) at 1 kHz, 280.3 at 10 kHz, 95.4 at 100 kHz and 64.0 at 500 kHz, over a white floor of 55.1 nV/sqrt(Hz), so the input-referred flicker corner lies near 200 kHz and flicker noise is 66.6 uV of the 77.15 uV (74.5 % of the power). The table splits the figure at tt by group. Each device's output noise spectrum was divided by the gain (0.9996) and integrated over the band. ngspice's own integrated values per device were not used, because for the kit's compiled models the drain term of a device exceeded its own total there.

.. list-table:: input-referred noise at tt by group, 1 kHz to 500 kHz (uV rms)
   :header-rows: 1

   * - group
     - total
     - flicker
     - white
   * - PMOS loads Mla, Mlb, Mlca, Mlcb
     - 59.21
     - 53.58
     - 25.21
   * - tails Mt1p, Mt1n, Mt2p, Mt2n
     - 25.85
     - 21.17
     - 14.83
   * - M3 pair and its tail
     - 22.83
     - 19.76
     - 11.44
   * - M1 pair
     - 20.00
     - 18.98
     - 6.33
   * - M2 pair
     - 20.02
     - 18.99
     - 6.33
   * - R1 and R2 of the divider
     - 15.03
     - 0.20
     - 15.03
   * - degeneration resistors
     - 14.07
     - 0.08
     - 14.07
   * - switches
     - 4.67
     - 0
     - 4.67
   * - output stages
     - 2.45
     - 1.83
     - 1.62
   * - CMFB amplifiers and bias
     - 1.70
     - 1.41
     - 0.95
   * - cascodes Mca, Mcb, Mpa, Mpb
     - 1.31
     - 1.27
     - 0.33
   * - all
     - 77.16
     - 66.61
     - 38.94

The largest sources are the controlled parts of the loads, Mlca and Mlcb (W 20.4 um, L 0.5 um), with 37.1 uV each, of which 34.7 uV is flicker noise. Their short L was chosen for the common-mode loops (see Common-mode loops), and a longer one would trade their flicker noise against the margin of both loops. The noise row is a stretch row with no limit, so the design is not changed for it.

The hand estimate takes the thermal noise of the first stage at the track-state operating point at tt, each term referred to the input by the degenerated Gm of M2. Gamma is (2/3) n with n = 1 + gmb/gm, the long-channel value with the body factor, which a noise run of each device alone at the same bias confirmed within 10 % (0.813 against 0.815 for M1, 0.889 against 0.872 for a tail). The sources of M1 and M2 sit at 0.66 V above their bulk, so n is 1.22 and the degenerated Gm is 127 uS (an AC run of the pair alone gave 126.95 uS), and not the 143.2 uS that the formula without body effect gives (see Offset prediction below). The degeneration resistor then appears at the input with the factor n, and each tail's noise current reaches the output through the fraction R/(R + 1/gm_p + 1/gm_n) = 0.572, because the tails are separate.

.. list-table:: hand estimate of the white input noise at tt
   :header-rows: 1

   * - term
     - formula and values
     - nV/sqrt(Hz)
   * - M1p, M1n
     - sqrt(4kT gamma/gm), gamma 0.815, gm 339.1 and 330.5 uS
     - 6.31, 6.40
   * - M2p, M2n
     - the same, gm 330.8 and 339.3 uS
     - 6.39, 6.31
   * - degeneration resistor of M1, of M2
     - n sqrt(4kT R), R 7995 ohm
     - 14.07 each
   * - tails, each of four
     - sqrt(4kT gamma gm_t) 0.572/Gm2, gamma 0.872, gm_t 313 uS
     - 10.39 each
   * - M3p, M3n
     - sqrt(4kT gamma gm)/Gm2, gamma 0.812, gm 190.2 and 154.2 uS
     - 12.59, 11.34
   * - R1 and R2 at the M3 gates
     - sqrt(4kT 2 (R1 || R2)) gm3/Gm2, R1 || R2 7590 ohm, gm3 170.3 uS
     - 21.26
   * - Mla, Mlb
     - sqrt(4kT gamma gm)/Gm2, gamma 0.994, gm 268.3 uS
     - 16.55 each
   * - Mlca, Mlcb
     - the same, gamma 0.974, gm 323.2 uS
     - 17.98 each
   * - all
     - root sum of squares
     - 54.06

Over the 499 kHz of the band the estimate is 38.2 uV. Against the bench's integrated figure of 77.15 uV this is a factor of 2.02, outside the factor of 1.5 that the comparison asks for, and the comparison is listed as a miss: a thermal estimate cannot account for the flicker noise that makes three quarters of the power. Against the white part of the bench, 38.94 uV, it agrees within 2 %, and at 500 kHz, where flicker noise is smallest, the bench's 64.0 nV/sqrt(Hz) lies 18 % above the white estimate of 54.1. With the Gm of 143.2 uS the same terms gave 33.4 uV, 14 % below the white part. The estimate leaves out the switches (4.7 uV). The terms and the device figures come from a track-state operating point at tt in plain ngspice 45, and the split by group from the spectra of the bench at tt with the holding path of inductor and bypass, which gave the same figure there.

Layout
------

The block is built from cells that follow the schematic's hierarchy. Each cell is a klayout.db script in ``layout/track_hold`` that draws its children from a table of its own (``layout/track_hold/NAME.toml``) with the library's primitives and joins them with the library's assembly (see the primitives' reference manual, section Assembly of cells). Every pair and mirror is a common-centroid or interleaved row with end dummies in its own guard ring, NMOS in a p+ ring and PMOS in an n-well with an n+ ring, and every port is labelled on Metal3. The rows of the logic gates have no dummies. The dummies are drawn in each cell's schematic too, one device for each kind and gate length with all four terminals on the rail, because the kit's KLayout LVS does not drop shorted devices. They carry no current, and with them alone the loop bench at tt gave the same figures as before (30.007 MHz and 77.33 deg).

Each cell passes drc (the kit's full deck), lvs against its xschem schematic and extraction with wire resistance in ``signoff run signoff/track_hold.toml``, and the kit's KLayout LVS, the geometry check and the rule measurements run on each in ``make test``. The sizes below are the bounding boxes from that run.

.. list-table::
   :header-rows: 1
   :widths: 16 54 14 16

   * - cell
     - contents, from the bottom
     - size (um)
     - area (um2)
   * - th_stage1
     - the five tails in one ring (Mt1p, Mt1n, Mt2p and Mt2n interleaved ABCDDCBA in units of two 8 um fingers, Mt3 in a second row); the degeneration resistors and M1 and M2 as split-source pairs (pair_n_w4_l1_f4_abba_split), mirrored about the middle; M3 and the NMOS cascodes; the PMOS loads (Mla and Mlb, Mlca and Mlcb, each pair ABBA in its own row) and the PMOS cascodes
     - 73.69 x 61.32
     - 4518.7
   * - th_outunit
     - the NMOS current source, and above it the output PMOS
     - 32.90 x 24.35
     - 801.1
   * - th_cmfb_main
     - the four input devices in one row (Ma, Mc, Md, Mb), the tails (Mt1 and Mt2 as ABBA), the diode loads and their cascodes
     - 39.10 x 23.35
     - 913.0
   * - th_cmfb_aux
     - the degeneration resistor on the left; the input pair (ABBA, split sources), and above it the tails (Mta and Mtc interleaved in units of one 1 um finger) and the diode loads
     - 83.34 x 27.48
     - 2290.2
   * - th_bias
     - the ibias mirror (Mref, Mnpb, Mnp interleaved); Mnc2 with the NMOS power-down switches, and Mnc1; Mpp with the PMOS switches, and the pair Mpb and Mpc (ABBA)
     - 35.14 x 30.04
     - 1055.6
   * - th_clock
     - the 18 gates in two tiers of nine, the input gates and the track path's delay below, the track drivers and the hold path above
     - 88.70 x 44.80
     - 3973.8
   * - th_inv1, th_inv2, th_inv4, th_inv_delay, th_nand2
     - an NMOS row in a p+ ring below a PMOS row in an n-well, without dummies
     - 5.8 to 10.4 x 14.0 to 19.0
     - 92 to 145

The layout changed the finger counts of eleven devices of th_stage1, each at the same W and L, so that the devices divide into matched units: the four large tails from 16 to 4 fingers, Mt3 from 8 to 2, M3, the NMOS cascodes and the PMOS cascodes from 4 to 8, the PMOS loads Mla and Mlb from 16 to 4 and Mlca and Mlcb from 5 to 4. On the schematic this moved the crossover from 30.01 to 29.94 MHz at tt and from 21.88 to 21.94 MHz at slow. With those finger counts the hold-state operating point of the loop bench at tt, which ngspice took from its transient after gmin and source stepping had failed, failed as well ("Transient op failed, timestep too small"), while the same netlist without the dummies, or with the former finger counts, converged. The benches with a hold-state operating point (loop, cmloop, noise, wake and the sizing script's deck) now go to the transient at once (``optran 0 0 0 1n 6u 0``), as the kit notes record for the crossings of design review case R21, and converged at every corner with the same figures as ``.option klu`` gives at tt.

.. image:: layout/th_stage1.png
   :width: 640

.. image:: layout/th_clock.png
   :width: 640

The gates were first drawn with a dummy at each end of each row, like the other cells. With those dummies in the gates' schematics the ``.ci/run`` of commit b7f0693 voided the sfdr bench at fast: its second transient (the balanced run) stopped 1 ns after a falling clock edge at 46.5 us with the timestep too small at the output of the clock's input inverter (x1.xclk.clk_b). The same deck run alone in ngspice stopped at the same point. It ran through with the dummies of the gates taken out of the netlist, with all dummies taken out, and with ``method=gear``, while ``.option klu`` moved the stop to 104.5 us. The rows of a logic gate need no matching, so the gates are drawn without dummies.

The pictures of every cell are in ``doc/layout``, written by ``make pictures`` (``layout/pictures.py``) from the built GDS.

Extracted cells in place
~~~~~~~~~~~~~~~~~~~~~~~~

``make extracted-cells`` extracts the block's cells (with wire resistance) and its primitive cells, puts every extracted netlist in place of its schematic, and adds a capacitance to vss on the nets that the top level will route: 40 fF on outp and outn, about 300 um of 0.3 um Metal3 at 0.066 fF/um to the substrate by the kit's Magic extraction rules, doubled for crossings and neighbours, and 20 fF on g6p and g6n for 150 um. It runs the loop and cmloop benches at tt, slow and fast on the schematic and on that netlist, both with ``.option klu``, and the loop bench at slow with W of M1 and M2 halved in the extracted first stage (every finger whose gate is g1p, g1n, g2p or g2n, at the drawn parasitics). Its last line is PASS when both common-mode margins are at least 60 deg at every corner (the 55 deg rows with 5 deg kept for the top-level wiring that the allowance does not cover), the slow crossover is at least 20 MHz and the crossover with W halved lies below 20 MHz.

.. list-table:: schematic and extracted cells side by side
   :header-rows: 1

   * - figure
     - tt, schematic
     - tt, cells
     - slow, schematic
     - slow, cells
     - fast, schematic
     - fast, cells
   * - loop.unity_gain_mhz
     - 29.94
     - 28.15
     - 21.94
     - 20.75
     - 37.76
     - 35.29
   * - loop.phase_margin_deg
     - 77.47
     - 75.14
     - 77.94
     - 75.24
     - 74.59
     - 72.74
   * - cmloop.main_pm_deg
     - 85.98
     - 82.97
     - 87.59
     - 84.66
     - 81.33
     - 78.19
   * - cmloop.aux_pm_deg
     - 91.21
     - 90.03
     - 92.31
     - 88.48
     - 87.79
     - 87.61

Both columns of each corner come from one run of ``make extracted-cells`` on commit a7577c7 (13.3 minutes on 8 cores, PASS). An earlier run, with the clock gates still drawn with dummies, gave the same figures within 0.05. With W of M1 and M2 halved the extracted netlist reads 18.31 MHz at slow in the same run, so the slow crossover of 20.75 MHz lies inside the window from 20 MHz to the fault bound, and both common-mode loops keep at least 78.2 deg at every corner, 23 deg above their rows. No change of the design was needed.

The slow crossover falls by 5.4 %. Loop runs at slow of the same kind, each with one part of the extraction in place and made before the gates lost their dummies, split it: the primitive cells alone give 21.80 MHz, with the extracted first stage added 21.28 MHz, with the output units instead 21.47 MHz, with every cell but no wiring allowance 20.97 MHz, and the allowance takes it to 20.76 MHz. The first stage and the output units take most of it. The first stage extracted without wire resistance gives 21.62 MHz, so its wiring capacitance costs 0.18 MHz and its wire resistance 0.35 MHz. Nodal analysis of the extracted first stage gives 73 to 77 ohm from each end of each degeneration resistor to the sources of its pair, mostly the single contacts and vias of the drops, and 47 to 62 ohm to the tails, with the four ends alike within 5 ohm. About 150 ohm in series with 8.9 kohm of degeneration at slow lowers Gm by about 1.6 %, which is the loss measured. Double cuts on those drops are the first lever should the block's own wiring take the crossover towards 20 MHz.

Top level
~~~~~~~~~

``layout/track_hold/track_hold.py`` draws the whole block from its cells, each drawn again by its own script, and from the library's primitives of ``layout/primitives.toml``, and joins them with the library's assembly. The block measures 334.6 x 357.2 um, 119,517 um2, against the stretch row of 50,000 um2 (missed; the plan's estimate of 25,000 to 35,000 um2 did not count the 27 columns and the channel of the top level, nor the six output units a side in their own rings). The floorplan before the common-mode loops were laid out again, with both CMFBs at the bottom of the sides and their switches at the right of the clock strip, measured 274.8 x 345.8 um, 95,035 um2.

.. image:: layout/track_hold.png
   :width: 640

The floorplan, from the bottom:

* The centre holds C_coc, Cc and the first stage on the axis, stacked so that the first stage's top lies level with the sides' top row, right below the channel: its columns to the channel stay short, and Cc lies level with the output units. Cc sits 5 um left of the first stage's left side, so that its terminal columns rise beside the first stage, and C_coc's columns rise through a gap between the first stage's port columns. Each of Cc's two output stubs reaches the column of its side's output units over a Metal4 strap at the stub's height, in place of a column to the channel and a trunk back (``strap`` in the script, which fails where the strap would come closer than the space rule to any Metal4 but the net's own).
* The two sides are mirror images about the axis: R2, R_zoc with R1, the batteries and the small capacitor from voc to mid, the auxiliary output unit, the five main output units in one column whose port columns on one x are joined, and the input, track and hold switches right below the channel, with Rc beside the track switch that drives g6, next to the output units' gate columns. The bias cell sits alone at the bottom of the left side, where its DC nets (ibias, ncas, pcas, pb, en, en_b) rise to the trunks. Each child is planned in the left side's frame at the least distance from the outer edge where a column of each of its pieces keeps clear of the columns of everything below it on either side and of the bands kept for the children above, and the right side is that plan mirrored, with the columns at the mirrored x. The n side's batteries xb2 and xb3 take the places of xb1 and of an empty slot on the p side, and the schematic's R1 and R2 of the n side have their ends drawn as the mirror image of the p side's.
* A channel of Metal4 trunks runs across the block above the core. From the bottom: the signal nets, packed so that trunks whose spans keep their space share a track; the vss trunk, three tracks wide; g6p and g6n, ccp, ccn, a and b, each between empty tracks; the vdd trunk, three tracks wide; and the phases trk, trk_b, hld, hld_b with clk, en and en_b at the top, right below the children above the channel, whose columns down to the signal trunks cross them.
* Above the channel, turned upside down so that their ports face the channel: from the left, the auxiliary CMFB, its hold switch, the main CMFB's track switch and the main CMFB, placed right above the first stage's cmc column so that cmm, cma and cmc stay short and the main CMFB's sense columns drop straight onto the output trunks; then the clock strip in its own substrate ring (a p+ ring inside an n-well ring). Each child above the channel is moved along from its start until every one of its pieces has a column down to the channel clear of the columns rising from the core, and those columns are kept for the router. The clock strip finds such a place only right of the CMFB group, which widens the block (section Common-mode loops after extraction). This top row is not symmetric, and the first stage's a and b ports lie side by side at its right, so the a and b trunks are not mirror images.

Every port is labelled on Metal3 in the top cell, and so are voc_p, voc_n, a, b, cmm, cma, cmc, trk, trk_b, hld, hld_b, g1n, g2p, g3p, mid, g6p, g6n and ncas, as text without a pin. The block passes drc (the kit's full deck), lvs and pex in ``signoff run signoff/track_hold.toml``, and the geometry check, the rule measurements and the kit's KLayout LVS run on it in ``make test``. The kit's deck pairs symmetric pins of a cell wrongly when the cell carries no labels, which the assembly strips so that only the top names nets for Magic; ``ortho_track.kitlvs --labels-from build/gds`` therefore puts back, in a copy of the block's GDS, the labels of each cell from the GDS in which it was signed off alone, and fails where a cell's shapes differ from that file.

What the first layouts showed
'''''''''''''''''''''''''''''

The first top level, with every net packed into one band of trunks, held its output 38 mV off while holding (offset bench at tt after extraction; the track-phase residual was 0.1 mV). The phases ran beside the nets that float while holding: g6n saw 14.6 fF of trk against 9.3 fF on g6p, outn 30 fF of hld_b, and the trunks of g6n and aux_gate_n ran side by side over 38 um on the right side only. Moving the phases into their own band above a supply trunk took the hold error to 8.3 mV, and drawing the right side as the mirror of the left one, with the twin nets of the two sides routed one after the other so that each pair shares a track, to 0.23 mV.

The loop's crossover and margin then fell with the capacitance of the top-level wiring on a, b, g6p and g6n. A series of loop runs on the first layout's extracted netlist at tt, each with the capacitors of one group of nets removed, split it (23.68 MHz and 61.6 deg as drawn, 29.44 MHz and 81.0 deg with every wire capacitor removed):

.. list-table:: loop bench at tt on the first layout's extracted netlist, one group of parasitics removed at a time
   :header-rows: 1

   * - removed
     - unity gain (MHz)
     - phase margin (deg)
   * - nothing
     - 23.68
     - 61.6
   * - capacitance of a and b (282 fF in all)
     - 25.53
     - 70.5
   * - capacitance of g6p and g6n (304 fF)
     - 25.86
     - 69.2
   * - capacitance of a, b, g6p and g6n
     - 27.75
     - 80.9
   * - capacitance of outp and outn (479 fF)
     - 25.34
     - 62.7
   * - capacitance of ccp and ccn (221 fF)
     - 23.84
     - 61.1
   * - resistance of every signal net
     - within 0.2 MHz and 0.3 deg
     -
   * - resistance of vdd and vss (7,759 resistors)
     - 25.15
     - 62.6

With Rc in series, the capacitance C1 at a and g6 forms a pole at 1/(2 pi Rc C1), which the two-stage model of the design puts at 159 MHz on the schematic (C1 about 107 fF) and at 45 MHz with the 270 fF of wiring, about 28 deg of lag at a 24 MHz crossover; the model gives 61.8 deg where the bench gives 61.6. The supplies' resistance lowers the currents of the feedback pair and of the output stage by a few percent through the drop between the bias cell and the mirrors. Shielding and spacing the trunks of a, b, g6p and g6n moved the slow crossover by less than 0.5 %, because most of their capacitance lies in the columns of the output units and in the cells, and three-track supply trunks moved it by 0.3 %. The design was changed instead: Cc is drawn with 9.2 um units (0.51 pF, 0.77 of the 0.67 pF first sized; size cap_u9p2_abba_baab, signed off with the primitives). On the netlist before that change, studies with the Cc units scaled in the netlist gave, at slow and fast, 19.89 and 32.49 MHz with 64.0 and 61.6 deg as drawn, 20.63 and 33.29 MHz with 59.3 and 57.1 deg at 9.2 um, and 21.13 and 33.86 MHz with 56.1 and 54.1 deg at 8.8 um; a smaller Rc lowered both figures, and a larger one raised the slow crossover but broke the loop at fast (13.4 MHz, 32.7 deg at 1.4 times Rc).

The clock's non-overlap gap after extraction read 12.4, 20.4 and 8.1 ns at tt, slow and fast. Three times wider final drivers moved it by 0.1 ns: the delay inverters (W 0.5 um, L 5 um) drive 21 to 32 fF of wiring on their nodes, several times their gate load. Their L is now 2.6 um. On the schematic, which has no wiring, the gap now reads below 3 ns at tt and fast; the row is judged after extraction, where the margin at fast is 0.4 ns.

Simulated netlist
'''''''''''''''''

Magic's RC netlist of the block holds 9,300 resistors, 7,500 of them in the networks of vdd and vss, 5,300 capacitors and 526 transistors, 220 of them the cells' dummies. On it ngspice factorises a much larger matrix at every iteration: a 1.2 us transient of the sfdr bench took 23.4 s against 4.0 s on the schematic, half of it in the factorisation, and without ``.option klu`` the loop bench at tt had not ended after 30 minutes. signoff therefore simulates, through ``extracted`` in ``signoff/track_hold.toml``, Magic's netlist with the pieces of vdd and of vss joined into one node each (``python -m ortho_track.supplies``, run by make after ``signoff extract``): every signal net keeps its resistance and every capacitance stays, the supplies' resistors go, and so do the dummies, whose four terminals then lie on one node. The same transient took 9.3 s. signoff's pex check holds this netlist to the schematic and to Magic's capacitance.

Joining the supplies leaves out the drop in their networks, which on the loop moved the crossover by 3 to 5 % (Magic's netlist against the joined one, on the layout of commit f170438: 25.55 against 26.70 MHz at tt, 19.10 against 19.75 at slow, 31.59 against 33.29 at fast) and the offset residual by up to 0.24 mV. ``make full-rc`` runs the loop and cmloop benches on Magic's whole netlist at every corner and reports the rows as judged there; it is kept out of ``make test`` because of its time.

Common mode in the time domain
''''''''''''''''''''''''''''''

The rows average and sample, so the extracted block was also looked at in the time domain: the offset bench's deck on the extracted netlist of commit e7f7729, run in plain ngspice with the output common mode (outp + outn)/2 and voc written out. At fast the output common mode rings through the whole measured track phase (3.0 to 3.5 us): 247 mV peak to peak in its first 50 ns and still 93 mV in its last 150 ns, with 3.0 mV peak to peak of it on outp - outn there, where the hold switches open. At tt the ringing decays after the phase change, from 228 mV peak to peak in the first 50 ns to 15.9 mV from 100 to 200 ns and 0.8 mV from 200 to 350 ns. In the hold phase after it, (voc_p + voc_n)/2 moves by 1.5 mV peak to peak from 100 to 200 ns at both corners. The residual row passes at every corner because it averages over 100 ns, and the sampled residual then depends on the phase of the ringing when the switches open: two ``.ci/run`` of the same design and layout, whose Magic netlists differ in the names and order of the net pieces, gave 0.479 and 0.497 mV at tt and 0.603 and 0.718 mV at fast (commits 9a237f1 and e7f7729). A block that rings like this is not usable whatever its rows read. The offset bench now prints this ringing as cm_ripple_mv, and the next section lays the loops out again.

Common-mode loops after extraction
''''''''''''''''''''''''''''''''''

The offset bench prints two common-mode figures, each held by an own row of ``signoff/track_hold.toml`` at tt, slow and fast (design review R26, R28, R29). ``cm_ripple_mv`` is the larger of the peak-to-peak of (outp + outn)/2 from 100 to 200 ns after the clock edge that starts the measured track phase (3.1 to 3.2 us) and the peak-to-peak of (voc_p + voc_n)/2 from 100 to 200 ns after the edge that starts the hold phase after it (3.6 to 3.7 us), at most 1 mV. ``cm_error_mv`` is the largest distance of (outp + outn)/2 from vcm in the last 100 ns of the track phase and from 200 to 300 ns into the hold phase, the two windows of the residual, at most 50 mV. The deck prints neither when its transient ended before 3.8 us. ``tests/test_offset_cm.py`` runs the bench's own lines in ngspice on piecewise-linear waveforms whose figures are known by hand: bumps just above and below each limit, the larger of the two ripples in both orders, a differential bump that is no common mode, ripple and error outside the windows, a transient that ends early and a cell without voc_p and voc_n, which print no figure. On the layout before this change (the extracted netlist of commit 41485c7, ``signoff sim signoff/track_hold.toml offset --samples 0``) the figures were 16.1, 2.2 and 196.9 mV of ripple and 39.4, 59.3 and 70.5 mV of error at tt, slow and fast.

Where the wiring lies
"""""""""""""""""""""

A series of cmloop runs at fast on that extracted netlist, each with the capacitors that touch one group of nets removed (``signoff sim signoff/track_hold.toml cmloop --corner fast -D extracted=...``, the capacitors dropped by net name from a copy of the joined netlist), gave the table below. The capacitance is Magic's wiring capacitance of the net, to every other node; the devices' own capacitances stay in every run.

.. list-table:: cmloop bench at fast on the extracted block of commit 41485c7, one group of wiring capacitors removed at a time
   :header-rows: 1

   * - removed
     - wiring capacitance (fF)
     - main crossover (MHz)
     - main margin (deg)
     - auxiliary crossover (MHz)
     - auxiliary margin (deg)
   * - nothing
     -
     - 56.9
     - 0.2
     - 20.4
     - 47.5
   * - outp, outn
     - 235, 286
     - 55.3
     - 46.9
     - 21.0
     - 46.8
   * - cmm, cmc
     - 128, 101
     - 91.0
     - 30.2
     - 22.4
     - 54.5
   * - a, b
     - 66, 61
     - 59.4
     - 2.6
     - 20.6
     - 51.4
   * - g6p, g6n
     - 123, 123
     - 73.5
     - 8.2
     - 20.5
     - 47.5
   * - ccp, ccn
     - 68, 79
     - 52.2
     - 6.3
     - 20.4
     - 47.7
   * - mid
     - 199
     - 57.0
     - 0.4
     - 25.4
     - 49.8
   * - voc_p, voc_n
     - 235, 219
     - 57.1
     - 1.4
     - 18.7
     - 58.3
   * - outp, outn, cmm, cmc, a, b, g6p, g6n, ccp, ccn
     -
     - 85.4
     - 86.2
     - 23.7
     - 57.4

The outputs' wiring sets the main loop's margin more than any other group, and no single group is enough. The crossover rises when the capacitance of cmm and cmc goes (57 to 91 MHz): the pole of the CMFB diode's 1/gm on cmm and cmc lies below the crossover and cuts the loop gain, so the loop without it crosses far higher. Three runs with the capacitances scaled instead of removed show how far a floorplan would have to cut them: cmm to 0.2, cmc to 0.3 and the outputs to 0.5 of their values gave 28.6 deg at 89.9 MHz; a, b, g6p, g6n, ccp and ccn at 0.5 as well gave 40.6 deg; the outputs and g6 at 0.3 gave 51.1 deg, still below 55 deg. The auxiliary loop read 51.6 to 53.4 deg in all three.

The floorplan as laid out again
"""""""""""""""""""""""""""""""

The top level changed as the section Top level describes: both CMFBs and their switches above the channel, right above the first stage's cmc column; the centre stack level with the sides' top row; Cc's output stubs strapped to the output units' columns; Rc beside the track switch and the output units' gate columns; the bias cell at the bottom of the left side. The wiring capacitance after extraction, by the same count:

.. list-table:: wiring capacitance (fF) before and after the change of the floorplan
   :header-rows: 1

   * - net
     - commit 41485c7
     - this change
   * - cmm, cmc, cma
     - 128, 101, 84
     - 48, 51, 58
   * - outp, outn
     - 235, 286
     - 209, 186
   * - g6p, a, b
     - 123, 66, 61
     - 77, 60, 56
   * - ccp, ccn
     - 68, 79
     - 39, 48
   * - mid
     - 199
     - 127

The outputs keep most of theirs: each runs the height of its output units' column (126 um, with the units' gate wiring beside it) and a trunk across half the channel to the main CMFB's sense columns, and a third of their capacitance is to the trunks and columns of other nets. The area grew from 95,035 to 119,517 um2, because the clock strip finds a place whose columns miss those rising from the core only right of the CMFB group.

The circuit changes
"""""""""""""""""""

* The main CMFB's diodes Ml1 and Ml2 (W 2 um, L 0.5 um) each work through a cascode Mr1, Mr2 (W 2.2 um, L 0.4 um, the current density of the first stage's Mpa) biased from pcas, so that Ml1 sits at the drain voltage of the loads Mlca and Mlcb that it drives, 0.43 V against 0.42 V at slow, instead of its own gate voltage near 0.9 V (R33). On the schematic the output common mode at the end of track moved from 36.2 mV above vcm at tt (``signoff sim ... offset --schematic`` on commit 41485c7) to 18.0, 36.6 and 11.0 mV at tt, slow and fast, and the main margin on the schematic fell by 3 deg (74.8, 76.7 and 70.2 deg to 71.8, 74.0 and 67.2 deg).
* The auxiliary CMFB's pair is degenerated (section Topology): each input device has its own 5 uA tail and a 90 kohm resistor joins their sources, which halves the pair's transconductance while the pair still steers its whole tail. Its diodes carry 5 uA each at balance, so the mirror to the loads and the supply are those of the undegenerated amplifier, and with mid at vss the controlled loads turn off (section Start-up).

The figures of this design:

.. list-table:: common-mode loops of this design on the schematic and after extraction
   :header-rows: 1

   * - figure
     - tt, schematic
     - tt, extracted
     - slow, schematic
     - slow, extracted
     - fast, schematic
     - fast, extracted
   * - main margin (deg), crossover (MHz)
     - 71.8, 45.1
     - 36.3, 47.7
     - 74.0, 29.7
     - 44.1, 30.5
     - 67.2, 60.5
     - 27.6, 65.0
   * - auxiliary margin (deg), crossover (MHz)
     - 98.6, 13.4
     - 84.1, 11.4
     - 95.2, 10.0
     - 77.0, 7.9
     - 97.6, 16.9
     - 84.6, 16.0
   * - output common-mode ripple (mV)
     - 0.005
     - 0.045
     - 0.011
     - 0.120
     - 0.005
     - 0.038
   * - auxiliary common-mode ripple (mV)
     - 0.24
     - 3.93
     - 1.13
     - 5.74
     - 0.35
     - 0.75
   * - cm_error_mv
     - 17.9
     - 23.0
     - 36.6
     - 41.4
     - 11.4
     - 11.8
   * - (voc_p + voc_n)/2 in hold, from vcm (mV)
     - +4
     - +17
     - +74
     - +86
     - -68
     - -54

The schematic columns come from ``signoff sim signoff/track_hold.toml offset cmloop --schematic --samples 0`` and the extracted ones from ``signoff sim signoff/track_hold.toml startup cmloop offset --samples 0`` on the extracted netlist, both on the design of this change before it was committed; the last row is the cmloop bench's hold state. The output common mode does not ring: 0.04 to 0.12 mV from 100 to 200 ns into track, and cm_error is met at every corner. The auxiliary loop keeps 77.0 deg or more after extraction. Its common mode still moves by 3.9 and 5.7 mV from 100 to 200 ns into hold at tt and slow, where the loop crosses at 11.4 and 7.9 MHz, so cm_ripple is missed there and met at fast (0.75 mV). The residual row holds (-0.37, 0.18 and -0.49 mV). The main loop's margin is still below 55 deg.
In the time domain, the offset bench's deck of each corner from that run on the extracted netlist, run again in plain ngspice with the waveforms written: the output common mode moves by 620, 411 and 745 mV peak to peak in the first 20 ns of the track phase at tt, slow and fast, 2.2, 0.6 and 8.1 mV from 50 to 100 ns and 0.04 to 0.13 mV from 100 to 200 ns, and outp - outn moves by less than 0.001 mV in the last 150 ns of track. In the hold phase after it (voc_p + voc_n)/2 moves by 325, 270 and 385 mV in its first 50 ns. At fast it swings from 309 mV above its final value at 10 ns to 62 mV below it at 30 ns, lies within 11 mV of it from 50 ns on and within 1 mV from 100 ns on (0.28 mV peak to peak from 150 to 200 ns). At tt it swings for about 60 ns (from 171 mV above to 46 mV below its final value) and then creeps towards that value, 3.7 mV from 100 to 150 ns and 0.36 mV from 150 to 200 ns, and at slow by 4.0 and 1.9 mV in the same windows, which is what cm_ripple reads there.

What was tried
""""""""""""""

Each on an extracted netlist through ``signoff sim`` with ``-D extracted=`` and, where the devices changed, ``-D netlist=`` with the matching schematic netlist:

* Capacitors from voc to mid of 0.5 pF (18.2 um squares) in place of 0.1 pF, on the new floorplan: the auxiliary loop then sensed its common mode at full gain, crossed at 37.5, 27.2 and 51.0 MHz and kept 0.7, 12.9 and -15.6 deg at tt, slow and fast (main loop 38.7, 46.2 and 30.9 deg). The capacitors stay at 0.1 pF.
* The main CMFB's input devices at L 10 um in place of 4 um (a lower gain at the same current): at slow the main margin fell from 46.2 to 31.5 deg at 26.5 MHz, because the pair's own source pole moves down with its gate capacitance.
* The new floorplan with the main CMFB's replica and without the auxiliary change: main 38.4, 46.0 and 29.8 deg at 48.0, 30.7 and 65.4 MHz; auxiliary as above; ripple 0.01 to 0.07 mV on the outputs and 27.1, 10.5 and 38.6 mV on voc; error 23.1, 41.3 and 12.1 mV.
* The main CMFB scaled to 2.5 times its current and widths (its diodes' pole on cmm and cmc 2.2 times higher, its DC gain and static error kept; 444.5 to 487.6 uA of supply): the main loop then crossed at 84.0, 49.1 and 113.1 MHz with 28.3, 51.9 and 13.1 deg, and the outputs rang again (14.2 mV of ripple at fast). The loop's own Gm_cm/(2 pi Cc), the CMFB pair's gm times the mirror ratio of 10.2 over Cc, lies near these 85 to 113 MHz, far above the differential loop's, and the pole on cmm and cmc had been holding the crossover down.
* The auxiliary pair at 0.7 of its current in place of a quarter (tail 5 uA, bleeds 2.5 uA): 58.2, 68.3 and 43.2 deg at 19.5, 10.1 and 27.5 MHz, voc ripple 10.8, 8.9 and 13.4 mV.
* On the schematic only: Mlca and Mlcb drawn as fingers of 2.04 um like the CMFB diode (their 5.1 um fingers carry 3.5 % more current per um at slow) took cm_error at slow from 36.6 to 17.4 mV but moved it at fast from 11.0 to 36.7 mV; a bleed in the main CMFB as well (tails 2.5 uA, bleeds 2.5 uA) lowered the main crossover to 31.1 and 20.7 MHz at tt and slow but took cm_error to 52.7 and 80.8 mV at tt and fast; a cascode under the pb diode took cm_error at slow from 36.6 to 31.3 mV; a cascode under the auxiliary CMFB's diodes changed nothing. None of these was kept.

The main loop's return ratio on the new floorplan at fast, before the auxiliary change (the cmloop deck of that run with its gain and phase written out), climbs from -180 deg at 1 Hz to no more than -126.5 deg, between 15 and 25 MHz, and falls to -148.4 deg at 63 MHz, near its crossover of 65.4 MHz: a lower gain alone would give at most 53.5 deg. What lowers the phase there is the pole of the CMFB diode on cmm and cmc, which a hand estimate (about 250 fF with the loads' gates, behind a diode gm of about 30 uS) puts near 20 MHz. Raising that pole by more CMFB current raises the crossover with it, as the run above shows, and lowering the loop's gain raises the static error in proportion: with the CMFB pair's gm set, the error is the share of the diode current that the loads do not take at vcm, referred to that gm. An operating point of the offset deck at slow (3.45 us, schematic with the replica) gives that share as 6.6 %: the CMFB tails carry 3.6 % less than their mirror ratio gives, because their drains sit at 0.34 V, and the loads' 5.1 um fingers carry 3.5 % less current per um than the diode's 2 um finger at the same gate and drain voltages. Both terms have to go before the loop's gain can fall; the work continues under the same issue.

Operating points
''''''''''''''''

The loop, cmloop, noise and wake benches and the sizing script's operating-point deck take every operating point from ngspice's transient fallback alone (``optran 0 0 0 0.5n 6u 0``): a transient of 6 us from rest in steps of at most 0.5 ns, whose last point is the operating point. Newton iteration, gmin stepping and source stepping are skipped, because in hold the main output-stage gates float, and a failed stepping left a state from which the transient failed too (section Layout). ngspice finds the operating point again before each analysis, so the loop and noise benches run the fallback three times, the cmloop bench six times, the wake bench four times and the operating-point deck of the prediction bench three times. When the fallback fails, ngspice ends the deck with an error, signoff voids the run, and the row fails.

The step setting was 1 ns until a run of the cmloop bench at fast, on a netlist with four capacitors of the extracted Cc array removed, stopped with "Transient op failed, timestep too small". At fast the extracted block's main common-mode loop keeps 0.2 deg of margin, so its output common mode rings, and a transient that follows the ringing needs short steps. The cmloop bench at fast on the extracted netlist of commit 9a237f1 with the four 8.95 fF capacitors from the pieces of ccp to vss removed, run in plain ngspice, reached all six of its operating points with the 0.5 ns step (main margin 2.8 deg and auxiliary margin 47.6 deg, against 0.2 and 47.5 deg with the capacitors in place).

The fallback must run long enough for the nodes that a bench reads to settle. A transient from rest of the loop bench's hold state on the extracted netlist of commit 9a237f1, in steps of 0.5 ns, gave the distances below from the value at 6 us.

.. list-table:: hold state of the loop bench on the extracted block, distance from the value at 6 us (uV)
   :header-rows: 1

   * - node
     - tt, 1 us
     - tt, 2 us
     - slow, 1 us
     - slow, 2 us
     - fast, 1 us
     - fast, 2 us
   * - aux_gate_p, aux_gate_n
     - 0
     - 0
     - 3 and 4
     - 0
     - 0
     - 0
   * - voc_p, voc_n
     - 4
     - 0
     - 155
     - 0
     - 0
     - 0
   * - a, b
     - 0
     - 0
     - 6
     - 0
     - 3 and 2
     - 1
   * - cmm
     - 11
     - 4
     - 20
     - 7
     - 7
     - 3
   * - outp, outn
     - 0
     - 0
     - 63 and 62
     - 51 and 50
     - 0
     - 0

The auxiliary gates, which the loop, cmloop and noise benches hold for the track state, and voc_p and voc_n have settled to 1 uV by 1.5 us at every corner, a quarter of the 6 us that the fallback runs. In hold the main outputs sit on Cc with floating gates and still moved by 13 uV per microsecond at 5 us at slow; no bench reads them in hold. The track state and the wake bench's power-down state were not run this way. Initial conditions from the schematic's operating point, the other way to a robust operating point, were not tried: the fallback converged at every corner in every ``.ci/run`` since the 0.5 ns step, and ``.ic`` reaches only one piece of each extracted net.

CI time
~~~~~~~

The common-mode change (commit b6b560a) took the clean-clone ``.ci/run`` on the same 8-core machine, with one niced single-threaded ngspice run beside it for its first minutes, to 32.3 minutes, of which the block's spec check took 1660 s (3529 s for commit 1319f72 alone on the machine). Each run's wall time, from the moment its folder's netlist was written to its last file, was 49 to 70 s for the offset runs, 237 to 240 s for the loop, 459 to 482 s for the cmloop, 843 to 919 s for the wake, 786 to 991 s for the sfdr, 381 to 410 s for the noise and 542 s for the prediction, about 200 core-minutes in all against some 415: with the output common mode no longer ringing at 57 MHz, the transients and the transient fallback of the operating points take far fewer steps. The 2-core machine is not run; by the same count the spec check alone needs about 100 minutes there, still over the limit (the issue on CI time). The start-up bench adds one run of six transients at each corner: in the ``signoff run`` of the degenerated auxiliary CMFB on its working tree, with ten to twelve runs on the 8-core machine, with ramp_held still at 2 ns, they took 13.2, 12.7 and 14.5 minutes at tt, slow and fast, about 40 core-minutes, so the 2-core estimate grows to about 120 minutes. The figures below are of the earlier design.

``.ci/run`` must end within 60 minutes on 8 cores and on a 2-core machine, with 15 minutes kept in hand (design review case R19). It does not on the block's extracted netlist. The ``.ci/run`` of commit e7f7729 on a clean clone with an empty HOME took 81.1 minutes on an 8-core machine, of which the block's spec check took 4241 s. The times below are those of its single runs, each from its folder's first file to its last, with eight runs at a time and, for most of the check, one to four simulations of other work beside them. The ``.ci/run`` of commit 1319f72, the same design and benches with the machine to itself, took 67.1 minutes, of which the spec check took 3529 s: about 415 core-minutes, with the sfdr run at fast at 2138 s and the wake runs at 1722 to 1778 s.

.. list-table:: one run on the extracted block (joined supplies, klu), seconds, in the ``.ci/run`` of commit e7f7729
   :header-rows: 1

   * - bench
     - runs in CI
     - seconds a run
     - core-minutes
   * - offset (three corners and 40 samples at tt)
     - 43
     - 158 to 232 (189 on average)
     - 135
   * - loop
     - 3
     - 629 to 776
     - 35
   * - cmloop
     - 3
     - 914 to 974
     - 48
   * - wake (gear)
     - 3
     - 2010 to 2251
     - 107
   * - sfdr (gear, 10 ns)
     - 3
     - 2012 to 2460
     - 111
   * - prediction, at tt only
     - 1
     - 1044
     - 17
   * - noise
     - 3
     - 799 to 854
     - 41
   * - clock
     - 3
     - 76 to 99
     - 4

That is about 500 core-minutes, so eight cores need at least 62 minutes for the spec check alone, and no check can be shorter than the sfdr run at fast, which took 41 minutes there. This machine is slower than the one of the earlier runs: in the ``.ci/run`` of commit 9a237f1, with no other work beside it for most of the check, the loop runs took 470 to 538 s and the offset runs 107 to 216 s, 1.7 to 2.2 times as long as in the ``signoff run`` on the working tree of commit dce9ffd (275 to 283 s and 62 to 98 s), and the ``.ci/run`` of commit e7cda7d ended there in 42.9 minutes, with the wake bench still on the trapezoidal rule (560 to 1681 s a run). The ``.ci/run`` of commit 9a237f1 on this machine stopped the wake runs at every corner and the sfdr runs at tt and fast at signoff's default limit of 30 minutes, so the sfdr and wake benches now have limits of 90 and 60 minutes.

Most of the time goes into two things. The transient fallback of the operating points (section Operating points) takes about 2.5 minutes a point on this machine with few runs beside it and about 4 minutes with eight. The loop, cmloop, noise and wake benches reach 16 points at each corner and the prediction's operating-point deck 3 more at tt, 51 in all, roughly 180 core-minutes. The long transients (sfdr, wake and the 43 offset runs) follow the extracted block's output common mode, which rings through every track phase at fast and for about 200 ns after each phase change at tt (section Top level), so that the sfdr run at fast took 2460 s for its 133 us. On a 2-core machine the spec check would take about 250 minutes, more than four hours. The settling measured for the hold state would let the fallback stop at 2 us instead of 6 us, about two thirds of its time, if the track and power-down states, which were not measured, settle as fast; a common-mode loop that no longer rings after extraction would shorten every long transient; neither is done, and no setting of the benches alone brings the check within 60 minutes on two cores.

Datasheet
---------

The block's specification lives in its CACE datasheet, ``cace/track_hold.yaml``. It holds a parameter for each row of the locked table, under the row's name and with its limits and unit, the three corners of that table, the pins of the cell and the conditions of the benches. A stretch row's limits carry ``fail: false``, so that CACE prints them without judging them, and the noise row has no limit. A unit test holds every limit, unit, sample count and corner of the datasheet, and its pins against the cell's symbol, to the locked table, and fails on a copy with any one of them changed.

CACE runs the same xschem testbenches as ``signoff``. ``cace/make_templates.py`` writes each template in ``cace/templates`` from its testbench, with the corner's model lines, temperature, supply and reference current included from ``cace/corners`` (written from the locked table), and with a line that writes the bench's figures in base units where the bench prints them, because CACE scales a limit by the prefix of its unit. The condition ``corner`` runs tt, slow and fast as whole corners. The offset row runs 40 samples at tt with the kit's mismatch sections and ``.option seed`` set to the sample number, collated into one set whose mean - 3 sigma and mean + 3 sigma ``cace/scripts/three_sigma.py`` gives to the row's limits. The datasheet runs no mismatch samples at slow or fast: the 40 samples at fast are run on the extracted netlist with ``signoff sim`` and pass (section Figures), and those at slow have not been run, so the Monte Carlo at the two extreme corners stays on the pending list. The sfdr and wake rows take their figures from ``cace/scripts/sfdr.py`` and ``cace/scripts/wake.py``, which read the waveform files of each run with the library's held-sample measurements.

CACE cannot run three items, which ``signoff`` judges with the same benches in plain ngspice 45. ``make datasheet`` leaves out the area row and runs on the schematic only, because the datasheet's paths name no layout and pointing CACE at the built GDS has not been tried; ``signoff`` judges both on the layout. The project's own rows (clock_gap, both common-mode margins and the two prediction ratios) are not rows of the locked table, and their cmloop and prediction benches are commands that split nets of the cell's netlist or run two decks, while CACE's ngspice tool runs one templated deck a run.

``make datasheet`` runs every row but the area on the schematic and writes ``doc/datasheet``: the summary with its plots (loop gain and phase, the spectrum of the held samples and the histogram of the 40 offset samples) in ``track_hold_schematic.md``, and the pins, conditions, symbol and schematic in ``track_hold.md``. The datasheet in ``doc/datasheet`` was written on the schematic of commit a5a4830 (the design of this change), with the cells' finger counts and dummies, in 17.2 minutes on 8 cores, and every figure equals the one that the ``.ci/run`` of commit a5a4830 printed for the same row to the digits shown (for example 21.942 MHz and 74.59 deg at slow and fast, 62.75 dB at fast, 463.2 uA at fast and, over the 40 samples, a mean of 0.174 mV and a standard deviation of 0.064 mV, so mean - 3 sigma and mean + 3 sigma are -0.019 and 0.366 mV). The samples are ``signoff``'s, whose seeds also run from 1 to 40: samples 1, 2 and 3, the ones compared in this run, gave the same residual in both runs to the four digits that CACE's summary shows (0.1782, 0.1575 and 0.1541 mV). ``make test`` runs the loop bench's three rows at tt through CACE in about a minute and fails unless all three are reported as met.

Figures
-------

This design, with the degenerated auxiliary CMFB (sections Topology and Start-up), gives after extraction, in ``signoff run signoff/track_hold.toml`` on its working tree before it was committed (SIGNOFF OPEN, 15 of 17 spec items, the two open ones on the pending list): unity gain 29.53, 22.15 and 36.59 MHz with 63.3, 63.1 and 61.3 deg at tt, slow and fast; residual -0.373, 0.177 and -0.488 mV; supply 430.4, 388.4 and 472.7 uA; sfdr 63.86, 64.74 and 63.07 dB; wake 2.25, 2.75 and 2.25 us; start-up residual -0.373, 0.183 and -0.489 mV with the output common mode at most 23.0, 41.4 and 11.8 mV from vcm; clock gap 5.12, 8.43 and 3.39 ns; noise 78.1, 92.1 and 66.8 uV; over the 40 samples at tt mean - 3 sigma -0.528 mV and mean + 3 sigma -0.241 mV, and over the same 40 samples at fast, in one ``signoff sim signoff/track_hold.toml offset --corner fast --samples 40`` on the extracted netlist of this design, a mean of -0.508 mV and a standard deviation of 0.063 mV, so -0.698 and -0.318 mV (the 40 samples at slow have not been run); area 119,502 um2; prediction ratios 1.039 and 1.006. The table below is of an earlier design.

The extracted figures below come from the ``.ci/run`` of commit e7f7729 on a clean clone with an empty HOME, whose ``signoff run signoff/track_hold.toml`` judged every row on the block's extracted netlist (Magic's RC netlist with the supply pieces joined, section Top level) and ended SIGNOFF OPEN: drc, lvs and pex passed, and every spec item passed but the two common-mode margins, which are on the pending list. The schematic figures come from ``signoff sim signoff/track_hold.toml loop offset clock cmloop sfdr wake noise prediction --schematic -j 3`` on the working tree of commit 9a237f1, whose design and benches are those of commit e7f7729.

.. list-table:: every row on the schematic and after extraction, side by side
   :header-rows: 1

   * - figure
     - tt, schematic
     - tt, extracted
     - slow, schematic
     - slow, extracted
     - fast, schematic
     - fast, extracted
     - limit
   * - loop.unity_gain_mhz
     - 32.84
     - 28.12
     - 24.49
     - 21.19
     - 40.93
     - 34.69
     - at least 20
   * - loop.phase_margin_deg
     - 67.3
     - 59.9
     - 67.8
     - 59.9
     - 64.5
     - 57.9
     - at least 55
   * - loop.dc_gain_db
     - 90.2
     - 89.8
     - 84.0
     - 83.6
     - 91.3
     - 90.9
     - at least 70 (stretch)
   * - offset.residual_mv, no mismatch
     - 0.133
     - 0.497
     - 0.274
     - 0.625
     - 0.123
     - 0.718
     - within 2
   * - offset.supply_ua
     - 422.6
     - 427.5
     - 382.5
     - 386.6
     - 462.7
     - 468.5
     - at most 500
   * - clock.gap_ns
     - 2.07
     - 5.17
     - 3.33
     - 8.50
     - 1.40
     - 3.42
     - 3 to 10 (own row)
   * - cmloop.main_pm_deg
     - 74.8
     - 9.8
     - 76.7
     - 19.8
     - 70.2
     - 0.2
     - at least 55 (own row)
   * - cmloop.aux_pm_deg
     - 91.2
     - 50.5
     - 92.3
     - 50.1
     - 87.8
     - 47.5
     - at least 55 (own row)
   * - sfdr.sfdr_db
     - 63.59
     - 63.98
     - 64.53
     - 64.86
     - 62.74
     - 63.18
     - at least 60
   * - wake.wake_us, worst of four runs
     - 2.00
     - 2.50
     - 2.25
     - 2.75
     - 2.00
     - 2.25
     - at most 5
   * - wake.powerdown_na
     - 2.86
     - 1.04
     - 5.59
     - 3.46
     - 2.22
     - 0.80
     - at most 50 (stretch)
   * - noise.input_uvrms
     - 77.23
     - 77.97
     - 91.25
     - 91.94
     - 65.91
     - 66.66
     - reported (stretch)
   * - prediction.voc_ratio
     - 1.008
     - 1.038
     - 
     - 
     - 
     - 
     - 1/1.5 to 1.5 at tt (own row)
   * - prediction.attenuation_ratio
     - 1.003
     - 1.043
     - 
     - 
     - 
     - 
     - 1/1.5 to 1.5 at tt (own row)
   * - auxiliary common mode in the loop bench (V)
     - 1.688
     - 1.701
     - 1.560
     - 1.578
     - 1.824
     - 1.833
     - vcm within 0.5 V
   * - auxiliary voc_p - voc_n in the loop bench (V)
     - 0.651
     - 0.631
     - 0.693
     - 0.673
     - 0.626
     - 0.604
     -

Over the 40 mismatch samples at tt the extracted residual has a mean of 0.490 mV and a standard deviation of 0.130 mV, so mean - 3 sigma and mean + 3 sigma are 0.100 and 0.879 mV against the limit of 2 mV. On the schematic the same samples give a mean of 0.188 mV and a standard deviation of 0.079 mV, and -0.048 and 0.425 mV. The 40 samples at slow and fast were not run on that design.

The causes of the large differences: the crossover and the phase margin fall with the capacitance of the top-level wiring on a, b, g6p and g6n, which forms a pole with Rc, and with the drop in the supply networks (section Top level; the joined supplies leave that drop out, and Magic's whole netlist read the crossover 3 to 5 % lower on an earlier layout). The residual offset grows to 0.50 to 0.72 mV in the held phase, where the charge of the switches that open onto g6p and g6n sees the smaller Cc and the remaining asymmetries of the centre and the top row (it was 0.14 mV at tt with Cc at 0.58 pF, before the trunks of a, b, g6p, g6n, ccp and ccn were spaced apart). The clock gap grows with the wiring on the delay inverters' nodes; on the schematic, which has none, it lies below the 3 ns of the row at tt and fast, and the row is judged after extraction only. The main common-mode loop gains only 0.2 to 19.8 deg of phase from 1 Hz to its crossover at 28 to 57 MHz and the auxiliary one 47.5 to 50.5 deg: the outputs' common mode carries only parasitic capacitance (the 2 pF load is differential), so the wiring on a, b, g6 and the outputs, and on mid (about 290 fF of it against the two 0.1 pF capacitors from voc) for the auxiliary loop, moves poles of these loops near their crossovers. At fast the output common mode therefore rings through every track phase, which the offset and sfdr rows do not see, because the residual is averaged over 100 ns and the held samples are taken in mid-hold; neither loop has been mended yet. The wake time grows by 0.25 to 0.5 us at every corner with the slower settling after extraction.

The stored voc_p - voc_n of 0.65 V at tt is 81 % of the 0.80 V that G_oc times the injected 40.5 mV would give with equal gm of the three stages. Its sign is positive with the batteries as placed here.

Bench rules
-----------

The rules below come from the second design review (cases S1 to S3 of the design review table).

.. list-table::
   :header-rows: 1
   :widths: 10 30 60

   * - case
     - bench
     - rule
   * - S1
     - offset, wake
     - The residual offset is measured twice in each measured cycle, averaged over the last 100 ns of the track phase and over 100 ns in the middle of the following hold phase. The one of larger magnitude is printed as ``residual_mv``. The wake bench takes its samples in the middle of each hold phase, since the held output is what the user reads. The offset bench keeps this rule.
   * - S2
     - cmloop, schematic
     - Equal small capacitors connect voc_p and voc_n to the R1 midpoint, so that the auxiliary common-mode loop does not sense through R2 alone. A bench breaks each common-mode loop (main and auxiliary CMFB) in turn and measures its phase margin at every corner. The cmloop bench holds this rule (see Common-mode loops).
   * - S3
     - wake
     - The bench fails unless the last held sample of each run (19.75 us) lies within 2 mV of the 50 mV differential input and the output common mode lies within 50 mV of vcm. A cell that never starts then fails the row instead of reading a wake time of zero. The wake bench holds this rule (see Wake-up).
