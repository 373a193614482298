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
       bench holds them at the values of a hold-state operating point,
       through 10 kohm because the open hold switch leaks about 1 nA/V, prints
       the auxiliary common mode and differential voltage, and prints no loop
       figure outside the hold range. The auxiliary stage is exactly one fifth
       of the main one, and no deck uses rshunt.
     - The loop bench with its range check, and its comparison with the
       open-loop bench (``make loopcheck``). The noise bench holds the gates
       at DC in the same way and leaves them open at AC, with the same range
       check.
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
     - sfdr/schematic: 63.73, 64.31 and 63.27 dB at tt, slow and fast, and
       sfdr_balanced_db above 105 dB. The second harmonic of the held record
       at tt (+6.51e-4) lies 0.5 dB from the hand figure 3 a o V (+6.9e-4),
       with the same sign.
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
       operating point and weights the prediction by them, with the body
       effect of M1 and M2 and the resistor of the corner. The gm of M3 is
       1.34 times the Gm of M1 at tt, not equal to it.
     - The rows prediction_voc and prediction_attenuation of the prediction
       bench in ``signoff run signoff/track_hold.toml``: at tt the predicted
       stored voc is 1.008 times the bench's and the predicted attenuation
       1.032 times (``signoff sim`` of the prediction bench, design document,
       section Offset prediction).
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
     - Superseded by R12. The settle figure of the offset bench.
   * - R9
     - Every mirrored current grows by 10 % at fast with the 11 uA reference,
       so a budget of 500 uA at tt fails the supply row at fast.
     - moderate
     - The budget at tt is 454 uA, and the plan comes to 432 uA (475 uA at
       fast).
     - supply/schematic at fast: 469.5 uA in ``signoff run
       signoff/track_hold.toml``.

One of the three reports of the review ended after its fourth finding, which
is R4, R1, R2 and R6 in this table.

Review of the changed plan
--------------------------

A DC sweep of candidate input stages (R10) changed the main input stages from linearized doublets to source-degenerated pairs, and with them the sizing targets, the supply budget and the window of the input-pair fault. The changed plan was reviewed once more. The rows below give the finding, the fix and what covers it in this design.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 32 17

   * - id
     - failing case
     - severity
     - fix in the design
     - test or run that covers it
   * - R10
     - The asymmetric doublet does not linearize hv NMOS pairs in strong
       inversion. Its static penalty with M1 and M2 27 mV apart at 200 mVpp
       was 29 to 55 dB, and a plain pair needs about 140 uA a pair for 60 dB.
     - serious
     - M1 and M2 are source-degenerated pairs of W 16 um, 40 uA a device and
       8 kohm between the sources.
     - The transconductor study (``make study``) gives 63.3 to 64.2 dB of
       static penalty at tt, slow and fast with the extracted resistor, and
       sfdr/schematic gives 63.27 to 64.31 dB.
   * - R11
     - The second pole lies near the crossover, so the probed crossover is 8
       to 11 % below Gm/(2 pi Cc), and with Cc of 0.7 pF slow fails the
       unity_gain row.
     - serious
     - Cc (0.67 pF) and Rc (9.4 kohm) are set from the probed crossover at
       slow.
     - unity_gain/schematic at slow (21.85 MHz) and phase_margin/schematic
       at fast (74.3 deg) in ``signoff run signoff/track_hold.toml``; the Cc
       check of ``make sizing``. C1 from extraction waits for the layout.
   * - R12
     - With two hold phases before the measured track phase, the auxiliary
       loop leaves a change of 74 uV at tt and 0.5 mV at slow between the
       last two track phases, so the 20 uV settle gate never passes.
     - serious
     - The offset bench runs three hold phases before the measured track
       phase.
     - The settle figure of the offset bench: 0.05, 3.62 and 0.01 uV at tt,
       slow and fast, at most 0.10 uV over the 40 mismatch samples.
   * - R13
     - With W halved the probed crossover falls to 0.886 to 0.891 of its
       value, not 0.875, so the input-pair fault is missed at a slow crossover
       of 22.8 MHz.
     - moderate
     - The sizing script runs the loop bench with W of M1 and M2 halved at
       slow and fails unless it reads below 20 MHz.
     - ``make sizing``: 19.19 MHz with W halved against 21.85 MHz, a ratio of
       0.878. The fault itself comes with the layout.
   * - R14
     - The distortion sweep used the rppd model's corner, but the extracted
       resistor was expected to move +23 % at slow and -17.5 % at fast, which
       would lower the static penalty at fast to about 61.6 dB.
     - moderate
     - The resistor length is chosen with the extracted value of the drawn
       cell at each corner.
     - The transconductor study, with the extracted res_w1_l10p1_s3 at
       +11.8 % and -10.4 %. The larger spread did not appear, and fast keeps
       63.3 dB.
   * - R15
     - A run that ends at 2.5 us has no data in the mid-hold window, so the
       held-offset measurement fails.
     - moderate
     - The offset bench runs to 3.8 us and measures at 3.4 to 3.5 us and
       3.7 to 3.8 us.
     - The offset bench at every corner in ``signoff run
       signoff/track_hold.toml``.

Second review
-------------

A second review of the plan and the specification gave three cases, all
against the track-and-hold. They were found by reading, before the block
existed. The design adopts the rule given for each, and the coverage column
names the bench that now holds it.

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
     - The offset bench, which reports the mid-hold residual in every run
       at tt, slow and fast and in every mismatch sample.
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
     - The cmloop bench and the own rows main_cm_phase_margin and
       aux_cm_phase_margin (at least 55 deg) in ``signoff run
       signoff/track_hold.toml``. Its first run found 16 to 23.5 deg in the
       auxiliary loop and 48 to 51 deg in the main one with 14 fF
       capacitors. With capacitors of about 100 fF and a quarter of the gate
       area at cmc, the margins are 86.9 to 91.3 and 65.8 to 78.4 deg.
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
     - The wake bench and its measurement, whose tests include a cell that
       never starts, a final sample 2.1 mV off and a common mode 51 mV off.
       On the schematic the last held sample lies within 0.21 mV of the input
       and the common mode within 7 mV of vcm at every corner. The fixed part
       of the first-stage load is kept below the current of M1 and M3, which
       is what prevents this state.

Review of the layout plan and of the wake figure
------------------------------------------------

Before the layout, the wake figure was checked by running the wake bench with en raised at eight points of the clock period, and the layout plan, the extraction and the CI budget were worked through with a half-circuit of the common-mode loop fitted to the schematic. The rows below are the findings that this design has taken up so far. R20 was taken up on the schematic with the extracted primitive cells and judged again with the block's cells extracted, R17 came with the cells of the block, and R18 and R19 came with the layout of the whole block.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 32 17

   * - id
     - failing case
     - severity
     - fix in the design
     - test or run that covers it
   * - R16
     - The wake figure was the time of the last held sample outside the
       0.5 mV band, a time at which the output has not yet settled, and en
       rose only at the start of a track phase, the kindest instant. With en
       raised at eight points of the period the bench printed 0.25 to 1.5 us,
       while the first held sample from which every later one lies in the
       band came 1.25 to 2.125 us after en at tt and up to 2.5 us at slow.
     - moderate
     - ``wake_us`` is the time from en to the first held sample from which
       every later one lies within 0.5 mV of the last, and the worst of four
       runs with en rising at the start and in the middle of a track and of
       a hold phase. A record with fewer than five settled samples at its
       end fails. The locked row's text says so, and its limit of 5 us is
       unchanged.
     - The wake row at every corner in ``signoff run
       signoff/track_hold.toml`` (2.0, 2.5 and 2.0 us at tt, slow and fast in
       the ``.ci/run`` of commit e2b862c), and the tests of the wake
       measurement in ``tests/test_sampled.py`` and
       ``tests/test_post_scripts.py``.
   * - R20
     - After extraction the main common-mode loop at fast loses its margin.
       The output common mode carries only 0.1 to 0.35 pF, because the 2 pF
       load lies between outp and outn, and the Cc array put about 56 fF on
       each top plate at ccp, between Rc and Cc, most of it the coupling of
       its plate tracks to the vss shields beside them. With every primitive
       cell of the block extracted, the main margin at fast read 54.3 deg
       (crossover 88 MHz) against 65.8 deg on the schematic, below the 55 deg
       row, and the auxiliary margin 67.2 deg against 86.9 deg.
     - serious
     - The array primitive draws a plate track only in the channels of rows
       that hold its units and ends it at its last tap, which takes each top
       plate of the Cc array to 15.8 fF to vss and 5.7 fF to the substrate.
       The input devices of the main CMFB are W 1 um instead of 2 um, which
       moves the main crossover at fast from 75 to 52 MHz on the schematic
       and keeps it above the differential crossover at every corner. Cc
       turned with its bottom plate at ccp was tried and gave 0.7 deg less,
       and W 0.5 um put the main crossover at slow below the differential
       one. The capacitor cells are signed off again, and no limit changed.
     - ``make extracted-cells`` on a clean clone of commit ce1d98f: with
       every primitive cell of the block extracted, main margins of 84.5,
       86.6 and 79.4 deg and auxiliary margins of 84.9, 88.5 and 80.3 deg at
       tt, slow and fast, a slow crossover of 21.74 MHz and 19.10 MHz with W
       of M1 and M2 halved. ``make extracted-cells`` on commit a7577c7, with
       every cell and primitive cell extracted and an allowance for the
       top-level wiring of outp, outn, g6p and g6n: main margins of 83.0,
       84.7 and 78.2 deg and auxiliary margins of 90.0, 88.5 and 87.6 deg,
       a slow crossover of 20.75 MHz and 18.31 MHz with W halved. After
       extraction of the whole block both rows are missed (section Top
       level of the reference manual and ``signoff/pending``): main margins of 9.8, 19.8 and 0.2 deg
       and auxiliary margins of 50.5, 50.1 and 47.5 deg at tt, slow and fast in the ``.ci/run`` of commit e7cda7d.
   * - R17
     - M1 and M2 are degenerated pairs with separate sources joined by a
       resistor, but the library's common-centroid pair joined both sources
       on one track. Drawn with it, s1p and s1n would become one net, LVS of
       the block would fail, and the degeneration that the sfdr and
       crossover budgets need would be lost.
     - serious
     - The pair primitive takes ``sources="split"``: each device keeps its
       own source track, with the tracks in the order bulk, da, sa, sb, db,
       bulk so that both sources have matched neighbours. The size of M1
       and M2 (pair_n_w4_l1_f4_abba_split) is signed off in
       ``signoff/primitives.toml`` and checked by the geometry check, and
       th_stage1 draws M1 and M2 with it.
     - drc, lvs and pex of pair_n_w4_l1_f4_abba_split in ``signoff run
       signoff/primitives.toml`` and of th_stage1 in ``signoff run
       signoff/track_hold.toml``, with the kit's KLayout LVS on both, and
       the tests of the split pair in ``tests/test_assembly.py``, and drc,
       lvs and pex of the whole block in the ``.ci/run`` of commit e7cda7d.
   * - R18
     - The cmloop command breaks the loops at the switch instances xscm and
       xhcm by name, which a flat extracted netlist does not hold.
     - serious
     - cmm, cma, cmc and the four phases are labelled in the top cell, and
       ``ortho_track.probe.break_switch`` breaks a flat netlist at the
       devices gated by the phase or its complement (or a piece of either)
       with a channel terminal on a piece of cmm (or cma); a netlist that
       holds the instance is broken by name as before. The margins are the
       phase gained from 1 Hz to the crossover, because after extraction
       ngspice started the main loop's phase at +180 deg and the old
       formula printed 360 to 380 deg.
     - The flat-netlist cases of ``tests/test_probe.py`` (pieces, fingers,
       the other phase, resistors and capacitors on cmm, no device found,
       garbled lines), and the cmloop bench after extraction in the
       ``.ci/run`` of commit e7cda7d, which found its breaks at every corner.
   * - R19
     - Both sfdr transients ran in one deck, and after extraction every
       run slows down, so the serial path of the spec check could pass the
       30-minute bench limit and the 60-minute CI limit.
     - serious
     - The sfdr bench runs one transient; the balanced run is ``make
       sfdr-balanced``. ``.option klu`` is set for the block (without it the
       loop bench had not ended after 30 minutes). Magic's netlist, whose
       supply networks hold 7,500 of its 9,300 resistors, is simulated with
       the supply pieces joined, which made a transient 2.5 times faster,
       and ``make full-rc`` runs the loop and cmloop benches on the whole
       netlist. The sfdr and wake benches, which gear slows on the
       extracted block, have time limits of 90 and 60 minutes. The estimate
       is in the reference manual, section CI time.
     - The ``.ci/run`` of commit e7cda7d: 42.9 minutes on 8 cores, of which
       the spec check of the block took 2252 s, on a machine shared with
       other simulations. On a slower 8-core machine the ``.ci/run`` of
       commit 9a237f1 stopped the sfdr and wake runs at 30 minutes, and the
       ``.ci/run`` of commit e7f7729, with the longer limits, took 81.1
       minutes beside other simulations and that of commit 1319f72 67.1
       minutes alone, over the 60-minute limit; the 2-core estimate of the spec
       check is about 250 minutes (reference manual, section CI time).

The first layout of the whole block was then run in the time domain, and a second review of the plan's common-mode section followed (R26 to R29, R33). The rows below give what this design has taken up so far; the main common-mode loop's margin and the common-mode ripple are still missed after extraction and stay on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 32 17

   * - id
     - failing case
     - severity
     - fix in the design
     - test or run that covers it
   * - R26
     - After extraction the output common mode rang at 57 MHz through every track phase at fast (196.9 mV peak to peak from 100 to 200 ns into track, offset bench on the extracted block of commit 41485c7), and the main common-mode loop kept 0.2 deg; no binding row saw it.
     - serious
     - Both CMFBs and their switches lie above the channel right over the first stage's cmc column, Cc's output stubs are strapped to the output units' columns, Rc lies beside the track switch, and the centre stack lies level with the sides' top row (reference manual, section Common-mode loops after extraction, with the pole study that led there). The auxiliary CMFB's pair is degenerated to half its transconductance. The output common mode no longer rings (0.02 to 0.1 mV of ripple), the auxiliary loop keeps 77.0 deg or more, and the main loop 36.3, 44.1 and 27.6 deg at tt, slow and fast, still below 55 deg.
     - The cm_ripple row and both margin rows after extraction in ``signoff run signoff/track_hold.toml``; main_cm_phase_margin and cm_ripple are on the pending list with their figures.
   * - R27
     - A smaller controlled share of the first-stage load latches the block at power-up.
     - serious
     - The split is unchanged (Mla and Mlb W 32 um at pb, Mlca and Mlcb W 20.4 um at cmc). ``make sizing`` checks that the fixed load carries at most 0.9 of the pull-down of M1 and M3 on its side at every corner, 0.801, 0.789 and 0.815 at tt, slow and fast on the schematic, and that with voc at vss in hold the whole load carries at most 0.9 of what M1 and M2 sink, 0.525, 0.516 and 0.534 (R34).
     - ``load_share``, ``startup_share`` and ``share_fits`` in ``tests/test_sizing.py`` (a case by hand, cases just inside and past 0.9, either side and either pull-down the larger, a missing or dead one, a garbled share), and the wake and start-up rows at every corner after extraction.
   * - R28
     - A lower CMFB gain moves the output common mode 117 to 282 mV above vcm.
     - serious
     - The main CMFB's gain is unchanged; the runs that lowered it (longer input devices, a bleed in the main CMFB) raised cm_error above 50 mV or cost margin, and were not kept (reference manual).
     - The cm_error row: 22.6, 41.0 and 11.4 mV at tt, slow and fast after extraction.
   * - R29
     - The last 100 ns of track and mid-hold pass a ringing loop.
     - moderate
     - cm_ripple_mv takes 100 to 200 ns after the edge that starts the track phase for (outp + outn)/2 and 100 to 200 ns after the edge that starts the hold phase for (voc_p + voc_n)/2.
     - ``tests/test_offset_cm.py``, which runs the bench's own lines in ngspice on drawn waveforms, and the cm_ripple row.
   * - R33
     - The main CMFB's diode at a drain voltage near 0.9 V against loads at 0.4 V left the output common mode 36 to 72 mV above vcm.
     - serious
     - Each diode of the main CMFB works through a cascode biased from pcas at the current density of Mpa, so it sits at the loads' drain voltage (0.43 against 0.42 V at slow).
     - The cm_error row; on the schematic 17.5, 36.2 and 11.8 mV at tt, slow and fast.
   * - R34
     - The auxiliary CMFB's bleeds kept three quarters of the controlled load on with voc at vss, so a power-up with the clock low latched M3 off.
     - serious
     - A degenerated auxiliary pair that steers its whole tail.
     - Start-up rows; ``make sizing``.
