Track-and-hold
==============

The track-and-hold is a fully differential amplifier that stores an amplified copy of its own offset, after "An Amplified Offset Compensation Scheme and its Application in a Track and Hold Circuit", sections II and III. It tracks with unity gain while the clock is high and holds its output on the Miller capacitors while the clock is low. During each hold phase an auxiliary output stage, closed around the first stage through a divider of gain G_oc = 1 + R2/R1, stores -G_oc times the total offset on C_coc. During the next track phase the divided copy of that voltage drives the auxiliary input pair and cancels the offset in the main loop.

The schematic is drawn and judged on its own at every corner. The layout is not drawn yet.

Topology
--------

The amplifier is a differential difference amplifier with a Miller-compensated output stage. Its first stage holds three NMOS input stages whose drains join on each side below one NMOS cascode.

* M1 (inputs inp, inn) and M2 (inputs fbp, fbn) are identical source-degenerated pairs. Each device (W 16 um, L 1 um, 4 fingers) has its own 40 uA tail, and an 8 kohm resistor (cell res_w1_l10p1_s3) joins the two sources. M2 drains cross to the opposite side, so fbp acts against inp.
* M3 is a plain pair (W 24 um, L 1 um) with one 22 uA tail, driven by the divided auxiliary output. It also drains crossed, which closes the auxiliary loop with negative feedback.
* The PMOS load of each side is split. A fixed part of 40 uA is mirrored from the bias, and a part of about 51 uA is set by the common-mode control node cmc. Both parts share one PMOS cascode. The fixed part is kept below the 51 uA that M1 and M3 sink without M2, because with a larger fixed part a start with both outputs low turns M2 off and holds A and B high (case S3 of the design review).

A and B are the high-impedance nodes of the first stage. While tracking they drive the main output stage, and while holding the auxiliary one.

The main output stage is five repeated units per side (cell th_outunit, a PMOS of W 14 um at L 0.4 um over an NMOS load of 16 uA). The auxiliary stage is one unit per side, so it is exactly one fifth of the main stage and needs the same gate voltage. Cc (0.67 pF, cell cap_u10p5_abba_baab) in series with Rc (9.4 kohm, cell res_w1_l11p9_s3) compensates each main output. C_coc (0.50 pF, cell cap_u12p9_ab_ba) in series with R_zoc (26 kohm, cell res_w1_l12p5_s8) does the same for each auxiliary output voc_p, voc_n.

R2 (cell res_w1_l28p9_s20, drawn 149.9 kohm) runs from each auxiliary output to the M3 gate on its side, and two R1 (cell res_w1_l10p1_s3, drawn 7995 ohm) in series join the two M3 gates. The divided differential voltage is voc / G_oc with G_oc = 19.75. The R1 midpoint (net mid) is the common mode of voc_p and voc_n. Two 14 fF MIM capacitors connect voc_p and voc_n to mid (case S2).

Two common-mode feedback amplifiers compare a sensed common mode with vcm. The main one (th_cmfb_main) is a differential-difference pair that senses outp and outn at their gates only. The auxiliary one (th_cmfb_aux) senses mid. Each has a diode-connected PMOS load of 5 uA, so its gain is low and its output stays near its operating point while its loop is open. The diode of each amplifier forms a current mirror with the controlled part of the first-stage loads. A transmission gate connects the main amplifier to cmc while tracking and the auxiliary one while holding.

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

The generator makes trk, trk_b, hld and hld_b from clk, gated by en through NAND gates, and each phase starts only after the other has ended for the delay of two slow inverters (W 0.5 um, L 5 um). The clock bench measures both gaps inside the running cell, with the real switch loads, and the project's own row clock_gap holds the shorter one between 3 and 10 ns at every corner. With en low, both phases are off and every switch is open.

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

The sizing script (``make sizing``, ``sizing/track_hold.py``) recomputes the targets from operating points of the kit's models, at tt, slow and fast. It takes G_oc from the drawn R1 and R2, the degenerated Gm of M1 and M2 as 2/(1/gm_p + 1/gm_n + R) with the drawn degeneration resistor, gm of M3 and of the output stages, and A_aux from an AC run at 1 Hz in hold. The main-stage gm6 is taken in track, because its gates float in hold. The table below was written by ``make sizing`` on commit d63be44, with 7 ngspice runs.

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
     - 143.8
     - 118.3
     - 164.7
     - resistor cell at the corner
   * - degeneration resistor, model (ohm)
     - 7937
     - 8995
     - 7272
     - 
   * - gm of M3 (uS)
     - 170.1
     - 127.3
     - 210.0
     - plain pair, hold state
   * - chord Gm of M3 (uS)
     - 171.9
     - 128.5
     - 212.2
     - current over input of the pair in hold
   * - gm6, main output stage (mS)
     - 0.824
     - 0.647
     - 0.989
     - 5 units a side, track state
   * - gm6, auxiliary output stage (uS)
     - 163.0
     - 127.8
     - 195.8
     - one unit a side, hold state
   * - Rc = (1 + C2/Cc)/gm6 (kohm)
     - 9.39
     - 11.95
     - 7.82
     - C2 4.5 pF, drawn Cc 668.2 fF, drawn Rc 9.38 kohm
   * - R_zoc = (1 + C2/5/C_coc)/gm6 aux (kohm)
     - 17.11
     - 21.82
     - 14.24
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
     - 81.7
     - 73.7
     - 89.8
     - track state
   * - auxiliary output stage, per side (uA)
     - 16.3
     - 14.7
     - 18.0
     - hold state
   * - supply in hold (uA)
     - 467.8
     - 338.0
     - 375.6
     - with the 10 uA reference
   * - supply in track (uA)
     - 421.5
     - 378.3
     - 471.6
     - with the 10 uA reference
   * - first-stage gain to A, B
     - 524
     - 278
     - 610
     - ac at 1 Hz, hold state
   * - A_aux
     - 10673
     - 5065
     - 13183
     - ac at 1 Hz, hold state
   * - T_aux = A_aux/G_oc
     - 540
     - 256
     - 667
     - 
   * - attenuation 1/(1 + T_aux) (ppm)
     - 1847
     - 3884
     - 1496
     - 
   * - injected offset at the input (mV)
     - 43.04
     - 40.66
     - 45.23
     - 13.5 mV a battery
   * - stored voc_p - voc_n, predicted (V)
     - 0.715
     - 0.794
     - 0.662
     - 
   * - same, with the chord Gm of M3 (V)
     - 0.711
     - 0.789
     - 0.657
     - 
   * - stored voc_p - voc_n, hold op (V)
     - 0.660
     - 0.702
     - 0.637
     - 
   * - predicted over hold op
     - 1.084
     - 1.131
     - 1.039
     - tangent gm of M3
   * - probed crossover (MHz)
     - 29.97
     - 21.89
     - 37.96
     - loop bench
   * - phase margin (deg)
     - 77.2
     - 77.7
     - 74.2
     - loop bench
   * - loop dc gain (dB)
     - 93.7
     - 88.5
     - 94.1
     - loop bench

The loop bench reads 21.89 MHz at slow. With the crossover taken as 1/Cc, 21.5 MHz needs Cc = 680.3 fF, and the drawn 668.2 fF is -1.8 % from it, within 10 %.

With W of M1 and M2 halved the loop bench reads 19.23 MHz at slow, below 20 MHz, so the input-pair fault is caught on the schematic.

The drawn Cc of 668 fF lies 1.8 % below the 680 fF that would put the probed crossover at 21.5 MHz at slow. With W of M1 and M2 halved, the loop bench reads 19.23 MHz at slow (0.878 of its value), so the input-pair fault is caught on the schematic (design review case R13).

Three figures differ from the targets of the architecture. The gm of M3 is 1.19 times the Gm of M1 at tt instead of equal to it, and the prediction of the stored offset takes the measured weights. T_aux at slow is 256, not 500 or more, which doubles the loop-gain residual there to about 0.15 mV. The drawn R_zoc of 26 kohm lies above the 17 kohm that the formula gives when the auxiliary output is taken to carry one fifth of C2. The auxiliary output carries far less than that, so the formula is not a good guide there, and the offset bench shows the auxiliary loop settled within 4.4 uV at slow.

The stored voc_p - voc_n is positive with the batteries placed as here, and the prediction G_oc (V3 + (gm1 V1 + gm2 V2)/gm3) lies 4 to 13 % above the hold-state operating point. The cause of the difference has not been found. The plan's prediction test against a prediction bench waits for that bench.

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

The loop bench first finds an operating point with the clock low. The main output-stage gates float in that state, so plain Newton iteration often fails, and the bench lets ngspice fall back to its transient operating point (``optran 1 1 1 1n 6u 0``). The auxiliary gate voltages of that point are then held while the clock is high. They are held through 10 kohm rather than 1 Gohm, because the open hold switch leaks about 1 nA/V at tt, which moved an auxiliary gate held through 1 Gohm by 13 mV and the auxiliary common mode by 1 V. The gate is outside the main loop, so the holding resistance does not enter the loop gain. The bench prints the auxiliary output common mode and differential voltage of the track state, and prints no loop figure when the common mode lies more than 0.5 V from vcm or the differential voltage more than 10 % from its hold value. The main loop is probed by two AC sources in series between outp and fbp and between outn and fbn, driven in antiphase, and the loop gain is -(outp - outn)/(fbp - fbn). Behind fbp and fbn there are only a switch and the gate of an M2 device (tens of femtofarads), against an output that drives 4 pF per side, so the voltage probe sees a high impedance ratio.

The offset bench runs a transient of 3.8 us with reltol = 1e-5 and inp = inn = vcm. A track-state operating point leaves the auxiliary gates floating, so the run starts from rest (``uic``) with the clock high. Three hold phases then precede the measured track phase (3.0 to 3.5 us). The residual is averaged over 3.4 to 3.5 us and over 3.7 to 3.8 us in mid-hold, and the one of larger magnitude is printed as residual_mv (case S1). The bench also prints settle_uv, the change of the end-of-track residual from the track phase before, and prints no residual when it exceeds 20 uV. The supply current is averaged over 2.75 to 3.75 us.

The loop bench is compared once with a second simulation, an open-loop AC of the same cell at tt (``xschem/tb_th_openloop.sch``, run with the probe bench by ``make loopcheck``). There fbp and fbn connect to outp and outn through 10 mH, and the AC drive reaches them through 1 nF with 6.3 kohm of damping. The operating point of every state of this cell comes from ngspice's transient fallback, which must settle the break elements, so the break is sized to settle within the 60 us of that transient and to open the loop from about 1 MHz upwards. The crossover search starts at 1 MHz, and the open-loop deck gives no DC gain. The comparison passes when the crossovers agree within 5 % and the phase margins within 3 deg.

.. list-table::
   :header-rows: 1

   * - at tt
     - probe
     - open loop
     - difference
   * - crossover (MHz)
     - 29.97
     - 30.34
     - +1.23 %
   * - phase margin (deg)
     - 77.23
     - 76.63
     - -0.60 deg

These figures are from ``make loopcheck`` on commit 39e82bb (LOOPCHECK PASS). The open-loop run takes about 7 minutes, so it is not part of ``make test``.

Figures
-------

The figures below come from ``signoff run signoff/track_hold.toml`` on commit 466b241, run on the schematic netlist. The offset figure at tt is the 40-sample mismatch run.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
     - limit
   * - loop.unity_gain_mhz
     - 29.97
     - 21.89
     - 37.96
     - at least 20
   * - loop.phase_margin_deg
     - 77.2
     - 77.7
     - 74.2
     - at least 55
   * - loop.dc_gain_db
     - 93.7
     - 88.5
     - 94.1
     - at least 70 (stretch)
   * - offset.residual_mv, no mismatch
     - 0.081
     - 0.145
     - 0.087
     - within 2
   * - offset.supply_ua
     - 424.3
     - 380.7
     - 469.2
     - at most 500
   * - offset.settle_uv
     - 0.06
     - 4.35
     - 0.002
     - below 20
   * - auxiliary common mode in the loop bench (V)
     - 1.642
     - 1.493
     - 1.781
     - vcm within 0.5 V
   * - auxiliary voc_p - voc_n in the loop bench (V)
     - 0.660
     - 0.702
     - 0.636
     -

The 40 mismatch samples at tt gave a residual of 0.107 mV mean and 0.051 mV standard deviation, so mean + 3 sigma is 0.26 mV against the limit of 2 mV. The largest sample was 0.24 mV and the largest settle figure 0.11 uV. In every sample the mid-hold residual was the larger one, by 9 to 77 uV.

The stored voc_p - voc_n of 0.66 V at tt is 82 % of the 0.80 V that G_oc times the injected 40.5 mV would give with equal gm of the three stages. Its sign is positive with the batteries as placed here.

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
     - Equal small capacitors connect voc_p and voc_n to the R1 midpoint, so that the auxiliary common-mode loop does not sense through R2 alone. A bench breaks each common-mode loop (main and auxiliary CMFB) in turn and measures its phase margin at every corner. The capacitors are drawn, and the bench is not written yet.
   * - S3
     - wake
     - The bench fails unless the sample at 20 us lies within 2 mV of the 50 mV differential input and the output common mode lies within 50 mV of vcm. A cell that never starts then fails the row instead of reading a wake time of zero. The wake bench is not written yet.
