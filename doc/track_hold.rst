Track-and-hold
==============

The track-and-hold is a fully differential amplifier that stores an amplified copy of its own offset, after "An Amplified Offset Compensation Scheme and its Application in a Track and Hold Circuit", sections II and III. Its topology, pins, phases and budgets are those of the ortho-track architecture, section Track-and-hold. The block is not built yet. This page holds the rules that its design and benches must keep beyond that plan, so that they are not lost before the schematic exists.

Bench rules
-----------

The rules below come from the second design review (cases S1 to S3 of the design review table). Each stands on the pending list until its bench exists.

.. list-table::
   :header-rows: 1
   :widths: 10 30 60

   * - case
     - bench
     - rule
   * - S1
     - offset, wake
     - The residual offset is measured twice in each measured cycle, averaged over the last 100 ns of the track phase and over 100 ns in the middle of the following hold phase. The one of larger magnitude is printed as ``residual_mv``. The wake bench takes its samples in the middle of each hold phase, since the held output is what the user reads.
   * - S2
     - cmloop (new), schematic
     - Equal small capacitors connect voc_p and voc_n to the R1 midpoint, so that the auxiliary common-mode loop does not sense through R2 alone. A bench breaks each common-mode loop (main and auxiliary CMFB) in turn and measures its phase margin at every corner.
   * - S3
     - wake
     - The bench fails unless the sample at 20 us lies within 2 mV of the 50 mV differential input and the output common mode lies within 50 mV of vcm. A cell that never starts then fails the row instead of reading a wake time of zero.
