Design review
=============

The design review examined the plan of the track-and-hold, the primitives and the
comparator in the ortho-track architecture, before any design work started.
Each finding below changed the plan, and no requirement was eased. The fixes
are part of the ortho-track architecture, sections Track-and-hold, Benches,
Primitives and Faults.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 32 17

   * - id
     - failing case
     - severity
     - fix in the design
     - test or run that covers it
   * - R1
     - While tracking, the auxiliary gates have no DC path in the loop and
       noise benches. With rshunt they settle at 0.13 V, voc rails at 3.29 V
       and M3 enters triode at about 0.8 kohm between the cascode sources, so
       only about a quarter of the M2 current reaches A and B. The crossover
       then reads about 7 MHz on a working circuit, and the half-width fault
       cannot fail.
     - serious
     - The auxiliary gates are test pins (aux_gate_p, aux_gate_n). The loop
       and noise benches hold them through 1 Gohm at the values of a
       hold-state operating point, print the auxiliary common mode and
       differential voltage, and fail outside the hold range. The auxiliary
       stage is exactly one fifth of the main one, and no deck uses rshunt.
     - Loop and noise benches with their range check, and the comparison of
       the loop bench with a second simulation (not built yet).
   * - R2
     - At slow, gm at a fixed current falls to 0.72 to 0.76 of tt and Cc grows
       by 10 %, so the planned 28.6 MHz at tt becomes 18.7 to 19.6 MHz, below
       the 20 MHz limit. Fast reaches about 1.5 times tt, not 1.35.
     - serious
     - The target is 36 MHz at tt (gm about 200 uS, Cc about 0.9 pF), which
       gives 22 to 25 MHz at slow after extraction and about 48 MHz at fast.
       The half-width fault still brings slow down to about 18.4 MHz.
     - unity_gain row at slow, and the input-pair fault (not built yet).
   * - R3
     - The estimate of the second pole left out C1, the gate and node
       capacitance of the output PMOS (0.13 pF at L = 0.4 um, 0.8 pF at 1 um,
       plus 0.15 pF at A). The pole lies at 18 to 28.5 MHz instead of 39 MHz,
       and with Rc near 1/gm6 the phase margin is 50 deg at tt and 47 deg at
       fast. The track switch does not move the zero but adds a pole at A.
     - serious
     - The output PMOS is at L = 0.4 um, and Rc near (1 + C2/Cc)/gm6 (about
       6 kohm) cancels the second pole. C1 is taken from extraction. The
       target is 65 deg at tt and 60 deg at fast.
     - phase_margin row at fast, and the Miller-quarter fault (not built yet).
   * - R4
     - Because the three batteries add and M3 adds the stored offset as a
       current, M1 and M2 track 27 mV apart. With i = G (v - a v3) the second
       harmonic is 3 a o V, which is 0.004 a at 200 mVpp. A plain pair at
       gm/Id near 10 (a of 3 to 10 per V2) gives 28 to 38 dB against the
       60 dB limit.
     - serious
     - M1 and M2 are linearized transconductors with a third-order
       coefficient of at most 0.17 per V2, within the supply budget. The sfdr
       bench keeps the adding condition of the paper and also prints
       sfdr_balanced_db with the M2 battery reversed. The sfdr row is the
       highest risk of the plan. If it is out of reach after analysis and
       three recorded attempts, it stays printed as unmet with the best
       figure.
     - sfdr row, sfdr_balanced_db, and a calculated second harmonic compared
       with one simulation (not built yet).
   * - R5
     - Every row of the primitives table was a stretch row. The spec check of
       signoff then fails with "no binding row is measured by a bench", so
       ``signoff run signoff/primitives.toml`` could never pass.
     - serious
     - The locked table has two binding rows at every corner. The
       transmission-gate on-resistance must be at most 2 kohm at mid-supply,
       and the ratio error of the cascoded mirror must lie within 1 %.
     - The binding row switch_resistance is measured by the switch bench in
       ``signoff run signoff/primitives.toml``, which exists today. The
       mirror_error row is still pending because the cascoded mirror is not
       built yet.
   * - R6
     - Under the layout fault of the hold switch, signoff maps only nets that
       are labelled in the top cell. The offset bench probed voc, which was
       not labelled, so every run of the fault was voided and counted as no
       catch, although the residual would have failed at 27 to 40 mV.
     - serious
     - The offset bench measures at pins only. The stored offset and voc move
       to a separate prediction bench that no fault uses. The nets voc_p,
       voc_n, A, B and both auxiliary gates are labelled in the top cell.
     - Hold-switch fault in the faults check of track_hold (not built yet).
   * - R7
     - The prediction of the stored voc ignored the gm weights of the three
       stages. With gm1 = gm2 = 180 uS and gm3 = 100 uS, voc is -1.23 V
       instead of -0.8 V, a ratio of 1.53 that fails the factor-of-1.5 test of
       the plan. The injected total referred to the input is then 34.5 mV,
       not 40.5 mV.
     - moderate
     - The sizing script takes the gm of each stage from a hold-state
       operating point, and the three stages have equal gm as in the paper.
     - Prediction test against the prediction bench (not built yet).
   * - R8
     - The offset bench started from a hold-state operating point, where the
       main output gates float, so both outputs started near vdd and had to
       recover within the one measured track phase. At slow the auxiliary
       loop needs two hold phases (time constant about 143 ns).
     - moderate
     - The offset bench starts in track and runs two hold phases before the
       measured track phase (2.5 us in all). It prints the change of the
       residual between the last two track phases, which must be below
       20 uV.
     - Settle figure of the offset bench (not built yet).
   * - R9
     - Every mirrored current grows by 10 % at fast with the 11 uA reference,
       so a budget of 500 uA at tt fails the supply row at fast.
     - moderate
     - The budget at tt is 454 uA, and the plan comes to 432 uA (475 uA at
       fast).
     - supply row at fast (not built yet).

One of the three reports of the review ended after its fourth finding, which
is R4, R1, R2 and R6 in this table.

Second review
-------------

A second review of the plan and the specification gave three cases, all
against the track-and-hold. They were found by reading and were not
simulated, because the block does not exist yet. The design adopts the rule
given for each, and the page on the track-and-hold carries the rules until its benches exist.

.. list-table::
   :header-rows: 1
   :widths: 5 50 30 15

   * - id
     - case against the plan
     - rule adopted
     - coverage
   * - S1
     - The residual is averaged over the last 100 ns of a track phase, but the
       output is used in hold. If the hold-clock wire couples
       1 fF more to one main output-stage gate than to the other, its 3.3 V
       edge after the track switch opens puts 3.3 fC on the floating gate.
       With Cc = 0.9 pF the output in hold moves by 3.7 mV, beyond the 2 mV
       limit, and the next track phase removes the shift before the bench
       measures. A constant shift leaves SFDR unchanged, and the wake bench
       also uses end-of-track samples although the locked row speaks of held
       samples. Every row would pass.
     - The offset bench measures the residual at the end of a track phase and
       in the middle of a hold phase, and reports the one of larger magnitude
       as residual_mv. The wake bench takes its samples in mid-hold.
     - not built yet, open as plan:track_hold:schematic:held_offset
   * - S2
     - The divider cuts the differential auxiliary loop gain by 19.75 but
       not the common-mode gain, because the R1 pair has no path to ground.
       For common mode, R2 (150 kohm) drives about 0.1 pF per side, a pole
       near 11 MHz. With PMOS loads of 95 uA each (gm about 0.5 mS), a CMFB
       gain of 0.5 and C_coc = 0.5 pF, the loop crosses near 80 MHz with
       about 8 deg of phase margin before the pole of the CMFB amplifier is
       counted. The loop would ring or oscillate in every hold phase. The loop
       bench probes only the main differential loop, and the transient
       figures are differential or averaged, so a symmetric cell can hide
       this.
     - Equal small capacitors connect voc_p and voc_n to the R1 midpoint. A
       bench measures the phase margin of both common-mode loops (main and
       auxiliary CMFB) at every corner.
     - not built yet, open as plan:track_hold:schematic:cm_loops
   * - S3
     - The wake figure is the time to the last sample more than 0.5 mV from
       the sample at 20 us, and nothing checks that this last sample is
       right. If both outputs sit near vss after en rises, the NMOS gates of
       M2 are off while tracking, which removes about 75 of the 190 uA that
       pull A and B down. If the low-gain CMFB cannot lower the PMOS load
       current by as much, A and B stay high, the output PMOS devices stay
       off and the state persists. Every differential sample is then 0 mV
       instead of 50 mV, the wake time is zero and the row passes. The other
       benches start with en already high and do not exercise start-up.
     - The wake bench fails unless the sample at 20 us lies within 2 mV of
       the 50 mV differential input and the output common mode lies near
       vcm.
     - not built yet, open as plan:track_hold:schematic:wake_start
