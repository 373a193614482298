Track-and-hold: sampled and start-up benches
============================================

Three benches judge the track-and-hold schematic as a sampled circuit and at start-up. The sfdr bench reads the distortion of the held output, the wake bench the start from power-down, and the cmloop bench the stability of the two common-mode loops. Every bench has the conditions of the ortho-track architecture, section Specification (2 pF between outp and outn, a 1 MHz clock with 50 % duty, vcm at vdd/2 and the reference current of the corner), and the three 13.5 mV batteries in the sense in which they add.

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
     - operating point with en low, then 20 us of transient
     - wake_us, powerdown_na
   * - cmloop
     - xschem/tb_th_cmloop.sch, run by benches/cmloop.py
     - operating point in hold and in track, each followed by two AC runs
     - main_pm_deg, aux_pm_deg

Held samples
------------

A held sample is the differential output in the middle of a hold phase, 750 ns into each clock period (clk falls at 500 ns). Both transient benches write their waveforms with ngspice's linearize and wrdata, which puts a row on every nanosecond, so each mid-hold instant is a row of the file. The library module ``ortho_track.sampled`` reads these files. It refuses a missing or empty file, a row with a field that is not a number or with fewer fields than the header, a time that does not rise, and a file that ends before the last instant it needs. A refused file makes the post script exit non-zero, which voids the run.

Distortion
----------

The input is 200 mVpp differential (50 mV peak on each side around vcm) at 13/128 MHz. After 5 us to settle, the post script takes one sample in the middle of each of the next 128 hold phases (5.75 to 132.75 us) and computes the FFT without a window, since 13 cycles in 128 samples are coherent. ``sfdr_db`` is the carrier against the largest other bin, DC left out. The second run reverses the M2 battery (-13.5 mV), so that M1 and M2 track at the same operating point, and gives ``sfdr_balanced_db``, the linearity of the amplifier without the penalty of the offset scheme.

The bench runs with reltol 1e-4 and a largest step of 5 ns. Against reltol 1e-5 and 1 ns, the mid-hold samples from 2 to 19 us at tt moved by at most 0.6 uV, about 105 dB below the carrier (plain ngspice runs of the deck cut to 20 us, before the change of the common-mode control below). One corner takes about 12 minutes for both runs.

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
     - 109.6
     - third harmonic
   * - slow
     - 64.3
     - second harmonic
     - 105.7
     - third harmonic
   * - fast
     - 63.3
     - second harmonic
     - 110.5
     - third harmonic

The figures come from ``signoff sim signoff/track_hold.toml sfdr loop offset wake --schematic --samples 0 -j 3`` at commit a8c8412.

Comparison with the hand calculation
------------------------------------

With each main stage modelled as i = G (v - a v3) and M1 and M2 tracking 2 o = 27 mV apart, the second harmonic relative to a tone of peak V is 3 a o V, in phase with cos 2x for a carrier V sin x (the architecture, section Budgets, distortion). The transconductor study gives a = 0.17 per V2 at tt for the pair of W 16 um with the rppd model of l 30 um, which is what the schematic uses. With o = 13.5 mV and V = 0.1 V the hand figure is +6.9e-4, or 63.2 dBc. The same study computed the static penalty from the swept curve as 63.2 dB.

The function ``second_harmonic`` of ``ortho_track.sampled`` returns the second harmonic of the held record over the carrier, signed so that the hand model reads positive at any start phase. On the held samples of the sfdr bench at tt it gives +6.51e-4 (63.7 dBc), which is 0.5 dB from the hand figure and of the same sign. The balanced run gives -8.0e-7 (122 dB below the carrier). A factor of 2 in the amplitude would move the figure by 6 dB and a reversed battery sense would flip its sign, and the balanced run shows that nearly all of the second harmonic is the penalty of the scheme.

Wake-up
-------

The bench starts with en low and the reference current off. A plain operating point in that state converges by source stepping at tt and slow but fails at fast, so the bench takes its operating point from a 6 us transient (optran), as the loop bench does. en and the reference current rise at 1 us, at the start of a track phase, with 50 mV differential input. ``wake_us`` is the time from en to the last mid-hold sample that lies more than 0.5 mV from the sample at 19.75 us, the last mid-hold instant of the 20 us run. Samples before en do not count, and with no sample outside the band the figure is 0. The measurement fails unless that last sample lies within 2 mV of the differential input and the output common mode within 50 mV of vcm (case S3), and unless en is low while the power-down current is read.

``powerdown_na`` is the mean vdd current from 0.2 to 0.45 us, while en is low and before the first clock edge. The first row of the transient is not used, because the transient operating point leaves capacitor currents of microamperes in it. With reltol 1e-4 the transient reads this current to about 1 nA (at tt the plain operating point gave 0.014 nA where the transient reads 1.2 nA), which is enough against the 50 nA limit.

.. list-table:: wake bench on the schematic
   :header-rows: 1

   * - corner
     - wake_us
     - last held sample (mV)
     - output common mode from vcm (mV)
     - powerdown_na
   * - tt
     - 0.75
     - 50.07
     - +4.2
     - 1.2
   * - slow
     - 0.75
     - 50.21
     - +7.0
     - 2.7
   * - fast
     - 0.75
     - 50.07
     - +0.1
     - 4.0

The figures come from ``signoff sim signoff/track_hold.toml wake --schematic -j 3`` at commit 80071b9.

Common-mode loops
-----------------

Each common-mode loop is broken where its CMFB output meets its switch: cmm and the track switch for the main loop, cma and the hold switch for the auxiliary loop. The break must lie inside the cell, which holds no probe of its own, so the bench is a command. ``benches/cmloop.py`` moves the switch terminal of each of the two instances to a new net (cmm_break, cma_break) in the netlist that signoff hands it, and runs the testbench with a series voltage source and a shunt current source between the CMFB output and the new net. The loop gain is taken by double injection, T = (Tv Ti - 1)/(Tv + Ti + 2), from one AC run with the voltage source driven and one with the current source driven, so that neither the low output resistance of the CMFB diode nor the gate capacitance at cmc is assumed ideal. The phase margin is 180 deg plus the phase of T at the last downward crossing of 0 dB.

The auxiliary loop is measured first, in hold, from the operating point that a 6 us transient gives (as in the loop bench). The main loop is measured in track, with the auxiliary gates held at their hold values through 10 kohm and the differential loop closed through fbp and fbn. The deck prints no phase margin when the auxiliary common mode of the hold state lies more than 0.5 V from vcm.

Both loops have a phase of -180 deg at low frequency, which rises towards -90 deg above a few hundred kHz. The output common mode reaches the input pairs through the finite output resistance of their tails, which is positive feedback with a gain above one, so the loop without its CMFB has a pole in the right half-plane and the CMFB holds it. The Nyquist plot then encircles -1 once anticlockwise, and the loop stays stable while the phase at crossover lies between -180 and 0 deg, so 180 deg plus that phase is still the margin. A DC loop gain of 34 to 47 dB leaves a wide margin against a loss of CMFB gain. As a one-off check of the reading, a 20 nA common-mode step into A and B in hold, on the schematic before the change below, rang at about 23 MHz with a decay that corresponds to a damping near 0.2, as 21 deg of margin predicts.

The first run on the schematic gave margins far below 55 deg. The loads at cmc (W 40.8 um, L 1 um a side) behind the 1/gm of the CMFB diodes put a pole near 40 MHz in both loops, and the 13.5 fF capacitors from voc_p and voc_n to the R1 midpoint were small beside the gates of M3 behind R2, so the auxiliary loop still sensed its common mode through a low-pass. The cmc loads became W 20.4 um, L 0.5 um and the CMFB diodes W 2 um, L 0.5 um, which keeps the mirror ratio and every current and cuts the gate area at cmc to a quarter, and the midpoint capacitors became 8.2 um squares of cap_cmim (about 100 fF each). A larger share of fixed load current at pb was tried as well and rejected. With the loads at pb widened from 32 to 52 um the main output stuck near vss in track, which is the state of case S3, so the fixed load current must stay below that of M1 and M3.

.. list-table:: cmloop bench on the schematic
   :header-rows: 1

   * - corner
     - aux_pm_deg
     - auxiliary crossover (MHz)
     - main_pm_deg
     - main crossover (MHz)
     - before the change, aux and main (deg)
   * - tt
     - 90.2
     - 36.8
     - 72.5
     - 55.2
     - 20.8, 50.9
   * - slow
     - 91.3
     - 22.1
     - 78.4
     - 34.2
     - 23.5, 51.1
   * - fast
     - 86.9
     - 49.1
     - 65.8
     - 75.3
     - 16.0, 48.1

Both columns come from ``signoff sim signoff/track_hold.toml cmloop --schematic``, before the change at commit 3b6cba3 and after it at commit a8c8412. The main crossover now lies above that of the differential loop, so the layout's capacitance at cmc and at the CMFB diodes must be checked after extraction.

Loop and offset after the change
--------------------------------

.. list-table:: loop and offset benches on the schematic
   :header-rows: 1

   * - corner
     - unity_gain_mhz
     - phase_margin_deg
     - dc_gain_db
     - residual_mv
     - supply_ua
   * - tt
     - 29.96
     - 77.3
     - 90.3
     - 0.12
     - 424.6
   * - slow
     - 21.85
     - 77.8
     - 84.3
     - 0.26
     - 380.9
   * - fast
     - 37.95
     - 74.3
     - 91.1
     - 0.12
     - 469.5

The figures come from the same run as the sfdr table. ``signoff run signoff/track_hold.toml -j 3`` at commit 80071b9 gave the same figures for every row on the schematic at every corner, and a residual offset of 0.30 mV (mean plus 3 sigma of 40 mismatch samples at tt). Before the change the schematic gave 29.97, 21.9 and 37.96 MHz, 77.2, 77.7 and 74.2 deg, 0.08, 0.14 and 0.09 mV and 424, 381 and 469 uA.

Design review cases
-------------------

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - case
     - coverage
   * - S2
     - The cmloop bench measures both common-mode loops at every corner, as the own rows main_cm_phase_margin and aux_cm_phase_margin of the track-and-hold configuration (at least 55 deg). The first run found 16 to 23 deg in the auxiliary loop and 48 to 51 deg in the main one. After the change of the common-mode control above, the margins are 86.9 to 91.3 and 65.8 to 78.4 deg.
   * - S3
     - The wake measurement fails unless the last held sample lies within 2 mV of the input and the output common mode within 50 mV of vcm, and its tests include a cell that never starts. On the schematic the last held sample lies within 0.21 mV of the input and the common mode within 7 mV of vcm at every corner.
