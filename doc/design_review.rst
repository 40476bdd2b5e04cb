Design review
=============

The plan of the channel was worked through case by case before any circuit existed, and again
later by a second reading of the plan and the specification. Each row below is a case that
fails the plan as first written, with its severity, the fix that the design now carries (or the
reason there is none yet), and the run or test that covers it. A row marked *pending* names a
covering part that is not built yet. That part stands in ``signoff/pending`` until it exists.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Sixteen one-period calibration conversions are all equal, because the keepers round the
       phase to a whole state and STOP is synchronous. At tt a 60 ns interval then reads 1.5 LSB
       long before any other error.
     - serious
     - One calibration conversion spans 16 STOP periods, ended by a divide-by-16 of STOP in the
       trigger. The ring is reset before every conversion.
     - ``calmode`` bench (transistors, every corner). The ``calibrated`` model row and the
       assembler's wrap vectors are pending.
   * - 2
     - STOP fed straight into the start input starts on its falling edge, so calibration times
       the low phase and the LSB reads twice too large.
     - serious
     - STOP reaches the start mux through a replica of the quench's thick-oxide inverter, with
       SPKN's polarity.
     - ``calmode`` bench, every corner, assembler co-simulated.
   * - 3
     - A CAL edge while WINDOW is high, or a ring reset gated by CAL, corrupts the first
       calibration conversion.
     - moderate
     - The ring is reset before every conversion in both modes, and CAL may change only while R
       is high.
     - ``calmode`` bench, which sets CAL before R falls. The assembler vector that enters and
       leaves calibration mode is pending (logic bench).
   * - 4
     - An LSB held in whole picoseconds multiplies its rounding by the code, up to 24 LSB at the
       fastest corner for a 60 ns interval.
     - moderate
     - Rescale with one integer rounding, time = ((2 code + 1 - 2 offset) 16 T_STOP) /
       (2 code_cal), in the assembler and in the model alike.
     - pending: assembler calibration arithmetic, its logic bench and the ``calibrated`` row.
   * - 5
     - A model fitted on one ring stage driven by a bench edge misses the ring's own input slope,
       an estimated 30% error against the 5% row.
     - moderate
     - The model's block simulation is the four-stage ring with its comparator and level-shifter
       loads.
     - pending: ``model`` bench and its ``model_lsb`` row.
   * - 6
     - The start and stop path offset and the jitter's worst case were left out of the calibrated
       error budget.
     - moderate
     - The interval is defined at the trigger's inputs, S comes from two identical flip-flops
       through one gate, the typical offset is a constant subtracted by the assembler, and its
       spread and the jitter are budgeted.
     - pending: ``model`` bench (offset per corner from a transistor conversion) and the
       ``jitter`` row.
   * - 7
     - With both conversions of the convert bench ending at the same ring phase the fine code
       cancels, so two swapped PH bits still read an error of 0.
     - minor
     - Both stop edges are placed at bin centres, with end phases 3 bins apart (the reference
       ends after 19 transitions, the long one after 8 k + 6).
     - ``convert`` and ``interval`` benches, every corner.
   * - 8
     - Across the crossed T3 to T0 link, 0110 and 1001 decode far from the truth.
     - minor
     - The decoder always takes T3 from CK0 and only flags the T3 comparator's disagreement.
     - ``carry`` bench across both T3 edges, assembler co-simulated. Vectors over all sixteen
       states are pending (logic bench).
   * - 9
     - The idle figure could include the stop flip-flop clocked by STOP and the bench's own
       drivers.
     - minor
     - STOP is gated off in the trigger after the stop, and drivers and loads sit on their own
       supply.
     - ``idle`` bench with STOP at 20 MHz, ff_cold at 85 C.
   * - 10
     - 2047 x 35 ps falls short of the planned full scale, and a conversion past full scale wraps
       to a valid-looking code.
     - minor
     - The fastest LSB is held at 36 ps or more, and the count of Q7 falls flags overflow.
     - ``lsb`` bench read at ff_cold. Overflow flagging is pending (wrap counting).
   * - 11
     - The CPU table left out faults, flow, build and the core's analog configuration.
     - minor
     - Circuit faults aim at the ``lsb`` and ``convert`` rows, and the CPU table counts every
       part.
     - CI run time, stated in the README.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - R clears the counter and LATCH together. If the assembler sees LATCH fall a clock before
       Q7 falls, Q7's fall is counted as a wrap of the next conversion, which then reads as an
       overflow (or a calibration code gains 2048). Aborting a conversion with R while Q7 = 1
       does the same every time.
     - serious
     - The assembler will take R through its own synchroniser and clear the wrap count and the
       Q7 edge detector while R is high. R must stay high for at least three assembler clocks.
     - pending: wrap counting and its logic bench, with a conversion that ends with Q7 high
       followed by a short one.
   * - S2
     - A stop while T3 and TB3 both sit near mid-rail can pull both shifter outputs low, so a
       single-ended output buffer pulses CK0 and adds a whole ring period.
     - serious
     - The shifter's cross-coupled stage is sized so that it holds its state while IN and INB
       stall together near mid-rail. The held-high node then only sags (to 1.0 V at ff_cold,
       with the inputs 5% of VDDRO apart against the held state) and the single output buffer
       does not pulse, so no extra latch is fitted.
     - The ``stall`` bench (no row, run with ``signoff sim``) holds both states at every corner,
       and the ``carry`` bench runs across both T3 edges at every corner. A bisection of the stop time onto
       both T3 decision points in the ``carry`` bench is pending.
   * - S3
     - A Q7 wrap just before the stop reaches the assembler after LATCH, so the last wrap is lost
       and a calibration code loses 2048 counts.
     - serious
     - On capture, the settled Q7 is compared with the last Q7 that the wrap counter saw, and a
       fall between them adds one wrap.
     - pending: wrap counting and its logic bench over every clock phase.
   * - S4
     - In calibration mode the start passes through the replica inverter and the stop does not,
       so the ring runs 16 T_STOP less the replica delay. At ff_cold a 150 ps replica adds
       0.31 LSB to a calibrated 60 ns interval.
     - moderate
     - The assembler subtracts a separate calibration offset (CAL_OFFSET = -2, its typical
       value) from a calibration code. The offset measured on transistors runs from 1.2 LSB at
       ss_cold to 3.1 LSB at ss_hot and ff_cold, so the constant alone leaves up to 1.14 LSB. A
       matching replica on the stop path in calibration mode is the planned fix, and the model
       is to apply the calibration-mode offset measured at each corner.
     - ``calmode`` bench, every corner, which misses at ss_hot and ff_cold and is open. The
       model's share is pending.
