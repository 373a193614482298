Transconductor study
====================

The main input stage M1 and the main feedback stage M2 of the track-and-hold are identical source-degenerated NMOS pairs. Each sg13_hv_nmos device has its own NMOS tail source, and an rppd resistor joins the two sources, so the resistor carries only signal current. While tracking, the stored offset holds M1 at vin + 13.5 mV and M2 at vin - 13.5 mV in their own input coordinates, which turns the third-order term of the pairs into a second harmonic (the ortho-track architecture, section Track-and-hold, Budgets, Distortion). This study sweeps the candidate pairs at each corner and gives their transconductance and the static distortion penalty of that scheme.

Testbench
---------

The deck ``sizing/transconductor.sp`` holds two devices at L 1 um with their drains on ideal 1.5 V sources, which stand in for the cascode. The gates sit at vdd/2 plus and minus half the differential input. Each tail is one device at L 2 um mirrored from a diode of W 8 um, L 2 um and 4 fingers that carries the corner's reference current, so a tail of 40 uA is W 32 um with 16 fingers. The differential input is swept from -300 mV to +300 mV in steps of 0.5 mV with reltol = 1e-6, and the deck writes the differential drain current. ``sizing/transconductor.py`` takes the corners from the track-and-hold's locked specification table (``ortho_track.corners``), writes a ``run.inc`` for each run beside a copy of the deck, runs ngspice with one thread and at most three runs at once, and reads the sweeps back.

A plain pair is the same circuit with the two sources shorted, which is one tail of twice the size. Its devices are W 2 um and L 1 um with one finger. The architecture gives only the width of the plain pairs, so L 1 um is an assumption of this study. The W 32 um pair has 8 fingers. W halved keeps the finger count and halves the finger width.

.. list-table::
   :header-rows: 1

   * - corner
     - MOS model
     - rppd model
     - vdd (V)
     - temperature (C)
     - reference (uA)
     - tail (uA)
   * - tt
     - mos_tt
     - res_typ
     - 3.3
     - 27
     - 10
     - 40
   * - slow
     - mos_ss
     - res_wcs
     - 3.0
     - 125
     - 9
     - 36
   * - fast
     - mos_ff
     - res_bcs
     - 3.6
     - -40
     - 11
     - 44

Every degenerated pair is swept twice. In the first run the resistor is the rppd model (w 1 um) at its corner. In the second it is an ideal resistor of the extracted value of the library cell res_w1_l10p1_s3, which has the same length as the 30 um resistor. The resistor bench of ``signoff run signoff/primitives.toml`` measured that cell on its extracted netlist at 7999.1, 8936.0 and 7165.0 ohm (tt, slow, fast), which is +0.056, +11.78 and -10.38 % against its drawn 7995 ohm. The ideal resistor takes these values at l 30 um and scales them with length at l 23 and 38 um. It has no voltage coefficient.

Figures
-------

Gm is the slope at zero of a natural cubic spline through the swept curve i(v). The loop forces i(vin + o) - i(vout - o) = i(o) - i(-o) with o = 13.5 mV. The script solves this for vout at 128 coherent samples of a 100 mV peak (200 mVpp) differential sine of 13 cycles. The static SFDR is the carrier against the largest other bin of the FFT of vout, without a window and without the DC bin. The balanced figure reverses the M2 battery (M2 at vout + o), so both stages sit at the same point. The third-order coefficient a is that of a fifth-order polynomial fitted over +-120 mV, as a in i = G (v - a v^3).

A sweep file that is missing, empty, short of the +-127 mV the solution needs, coarser than 1 mV, garbled or not rising over that window is an error, and the run exits 1 with the entry printed as failed. The unit tests check the solution against the hand calculation of the architecture's distortion budget. For i = G (v - a v^3) with a = 0.25 per V2 the second harmonic comes back 0.07 dB from 3 a o V (59.9 dB), with its sign, and a doubled offset, a reversed offset of both stages, a reversed M2 battery or a coefficient 7 % off each fail that check. Resampling three of the swept curves to 1 mV changed their SFDR by less than 1e-6 dB.

Results
-------

The table below was written by ``make study`` (``sizing/transconductor.py``) of commit fe2ea31 on 2026-12-25 with ngspice-45 and the IHP SG13G2 models under $PDK_ROOT. Gm is the differential output current over the differential input. "extracted, ideal" is the ideal resistor of the extracted value, "rppd model" is the model at its corner. The last column is the Gm at slow with W halved divided by the Gm at slow.

.. table written by sizing/transconductor.py, make study of commit fe2ea31 on 2026-12-25, 38 ngspice runs

.. list-table::
   :header-rows: 1

   * - pair
     - resistor
     - Gm tt, slow, fast (uS)
     - static SFDR tt, slow, fast (dB)
     - a tt, slow, fast (1/V2)
     - balanced SFDR (dB)
     - Gm ratio, W halved, slow
   * - plain, W 2 um, 80 uA a pair
     - -
     - 132, 92, 172
     - 55.8, 61.2, 52.7
     - 0.39, 0.21, 0.56
     - > 150, > 150, > 150
     - -
   * - plain, W 2 um, 160 uA a pair
     - -
     - 178, 108, 241
     - 63.9, 69.5, 59.4
     - 0.16, 0.08, 0.26
     - > 150, > 150, > 150
     - -
   * - degenerated, W 16 um, 40 uA a device, l 23 um
     - extracted, ideal
     - 148, 121, 174
     - 59.6, 60.4, 59.1
     - 0.25, 0.23, 0.27
     - > 150, > 150, > 150
     - 0.859
   * - degenerated, W 16 um, 40 uA a device, l 23 um
     - rppd model
     - 150, 123, 177
     - 59.3, 60.1, 58.6
     - 0.26, 0.24, 0.28
     - > 150, > 150, > 150
     - 0.858
   * - degenerated, W 16 um, 40 uA a device, l 30 um
     - extracted, ideal
     - 127, 105, 148
     - 63.7, 64.2, 63.3
     - 0.16, 0.15, 0.17
     - > 150, > 150, > 150
     - 0.876
   * - degenerated, W 16 um, 40 uA a device, l 30 um
     - rppd model
     - 129, 106, 151
     - 63.2, 63.9, 62.8
     - 0.17, 0.16, 0.18
     - > 150, > 150, > 150
     - 0.875
   * - degenerated, W 16 um, 40 uA a device, l 38 um
     - extracted, ideal
     - 109, 91, 127
     - 67.6, 68.0, 67.3
     - 0.10, 0.10, 0.10
     - > 150, > 150, > 150
     - 0.891
   * - degenerated, W 16 um, 40 uA a device, l 38 um
     - rppd model
     - 111, 92, 130
     - 67.1, 67.5, 66.7
     - 0.11, 0.10, 0.11
     - > 150, > 150, > 150
     - 0.890
   * - degenerated, W 32 um, 40 uA a device, l 30 um
     - extracted, ideal
     - 140, 116, 163
     - 63.1, 63.2, 63.0
     - 0.17, 0.17, 0.17
     - > 150, > 150, > 150
     - 0.904
   * - degenerated, W 32 um, 40 uA a device, l 30 um
     - rppd model
     - 143, 118, 166
     - 62.6, 62.8, 62.4
     - 0.18, 0.18, 0.18
     - > 150, > 150, > 150
     - 0.902

The same run gave the resistances and currents below. The model value is that of a single rppd strip of w 1 um and l 30 um. The pair current is the sum of both drain currents at zero input.

.. list-table::
   :header-rows: 1

   * - corner
     - rppd model, l 30 um (ohm)
     - extracted res_w1_l10p1_s3 (ohm)
     - extracted over model
     - W 16 um pair current (uA)
   * - tt
     - 7777.5
     - 7999.1
     - 1.029
     - 79.2
   * - slow
     - 8715.6
     - 8936.0
     - 1.025
     - 70.9
   * - fast
     - 6944.7
     - 7165.0
     - 1.032
     - 88.0

Over the corners the extracted cell moves by +11.7 % at slow and -10.4 % at fast against its own value at tt, and the model strip by +12.1 % and -10.7 %. The extracted resistor therefore does not move further than the model corner. It lies 2.5 to 3.2 % above the model strip at every corner, which is the difference between the cell's drawn 7995 ohm (three segments of 10.1 um) and the strip's 7777.5 ohm at tt. The +23 % and -17.5 % of the distortion budget and of case R14 of the design review table are not what the resistor bench measured. With the measured values the extracted treatment gives 0.3 to 0.6 dB more static SFDR than the model corner, and Gm 1.2 to 2.3 % lower, not the 61.6 dB and 157 uS at fast that R14 expects. Both treatments are tabled above so that the sign-off value can be taken once the block's own resistor is extracted.

In a separate run outside ``make study``, the drain sources were moved to 1.3, 1.8 and 2.1 V on copies of three runs of that study (W 16 um with l 30 um and the model at fast and slow, and the plain 160 uA pair at fast). Against the 1.5 V runs, Gm moved by at most 1.3 % and the static SFDR by at most 0.2 dB, so the ideal 1.5 V drains do not set the figures. This check is not part of ``make study``.

Choice of M1 and M2
-------------------

M1 and M2 are each a degenerated pair of W 16 um (4 fingers) and L 1 um, with 40 uA a device from a tail of W 32 um, L 2 um and 16 fingers, and an rppd resistor of w 1 um and l 30 um between the sources, which can be the cell res_w1_l10p1_s3. Its static SFDR is 63.7, 64.2 and 63.3 dB (tt, slow, fast) with the extracted values and 63.2, 63.9 and 62.8 dB with the model corner, so it meets the 60 dB limit at every corner with about 3 dB to spare. It meets the 63 dB target except at fast with the model corner, where it is 0.2 dB short. Its Gm is 127, 105 and 148 uS with the extracted values (0.83 and 1.17 of tt). The two pairs draw 158.4 uA at tt and 176.0 uA at fast in the sweep, which is the 160 and 176 uA of the supply budget.

The other candidates do not fit as well:

* l 23 um misses 60 dB at tt and fast (59.6 and 59.1 dB extracted, 59.3 and 58.6 dB with the model). Interpolated in the logarithm of the length between the 23 and 30 um sweeps, 60 dB at every corner needs about 24.4 um with the extracted values and 25.1 um with the model, both set at fast. No length between 23 and 30 um was swept.
* l 38 um gives 67 dB or more at every corner but lowers Gm to 91 uS at slow, which the crossover at slow must then take back as a smaller Cc.
* W 32 um with l 30 um gains about 10 % of Gm for 0.3 to 1.0 dB less SFDR and twice the gate capacitance. Its W-halved ratio of 0.90 is also nearer 1.
* The plain pair of 80 uA misses 60 dB at tt and fast (55.8 and 52.7 dB), and the plain pair of 160 uA misses it at fast (59.4 dB) and would need 320 uA for M1 and M2 at tt, against the 500 uA limit of the whole block.

With W halved at slow, the recommended pair keeps 0.876 of its Gm with the extracted values and 0.875 with the model. This is a ratio of Gm only. The input-pair fault is judged by the loop bench with W halved at slow, because the probed crossover moves less than Gm near the second pole (case R13).

Limits of the study
-------------------

The figures are static. They come from DC curves and leave out the cascode's finite impedance, the capacitance at the sources, mismatch and every dynamic effect, which the transient sfdr bench of the block measures. The balanced figure lies at the numerical floor (above 150 dB), because the static relation gives vout = vin exactly when both stages sit at the same point. It shows only that the whole static penalty comes from the 27 mV between the stages. The plain 80 uA pair reads 55.8 dB at tt here against 57.0 dB in the architecture's table, which may come from the assumed L of 1 um. No mismatch or Monte Carlo run was made.
