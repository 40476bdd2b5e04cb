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
     - ``calmode`` bench (transistors, every corner) and the ``logic_bench`` row's
       calibration vectors, which extend the code by up to 31 wraps, and the ``calibrated`` model
       row.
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
     - ``calmode`` bench, which sets CAL before R falls, and the ``logic_bench`` row, which enters
       and leaves calibration mode under R and rescales the normal codes that follow.
   * - 4
     - An LSB held in whole picoseconds multiplies its rounding by the code, up to 24 LSB at the
       fastest corner for a 60 ns interval.
     - moderate
     - Rescale with one integer rounding, time = ((2 code + 1 - 2 offset) 16 T_STOP) /
       (2 code_cal), in the assembler and in the model alike.
     - ``logic_bench`` row: the assembler's time and LSB against the model's integers for
       calibration codes from 1 to 65,535, and the ``calibrated`` row, which rescales with the
       same ``time_ps``.
   * - 5
     - A model fitted on one ring stage driven by a bench edge misses the ring's own input slope,
       an estimated 30% error against the 5% row.
     - moderate
     - The model's block simulation is the four-stage ring with its comparator and level-shifter
       loads.
     - ``model`` bench and its ``model_lsb`` row at every corner.
   * - 6
     - The start and stop path offset and the jitter's worst case were left out of the calibrated
       error budget.
     - moderate
     - The interval is defined at the trigger's inputs, STARTED and STOPPED come from two
       identical flip-flops and cross into VDDRO on identical gates, the typical offset is a constant subtracted by the assembler, and its
       spread and the jitter are budgeted.
     - ``model`` bench (offset per corner and VDDRO from the channel's ring runs) and the
       ``jitter`` stretch row.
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
     - ``carry`` bench across both T3 edges, assembler co-simulated, and the ``logic_bench`` row
       over all sixteen states of T0 to T2 and CK0 with T3 both ways.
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
     - ``lsb`` bench read at ff_cold, and the ``logic_bench`` row's overflow vectors (1, 2
       and 31 wraps in normal mode, 32 and 65 in calibration mode).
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
     - The assembler takes R through its own synchroniser and clears the wrap count and the
       Q7 edge detector while R is high. R must stay high for at least three assembler clocks.
     - ``logic_bench`` row: R of exactly three clocks at 20 phases, with LATCH and Q7 falling
       in either order, after a conversion that ends with Q7 high and after one aborted by R,
       each followed by a short conversion. ``logic_reset`` row for the reset itself.
   * - S2
     - A stop while T3 and TB3 both sit near mid-rail can pull both shifter outputs low, so a
       single-ended output buffer pulses CK0 and adds a whole ring period.
     - serious
     - The shifter's cross-coupled stage is sized so that it holds its state while IN and INB
       stall together near mid-rail. The held-high node then only sags (to 0.83 V at ff_cold,
       with the inputs 5% of VDDRO apart against the held state) and the single output buffer
       does not pulse, so no extra latch is fitted.
     - The ``stall`` bench (no row, run with ``signoff sim ... stall --corner C --at held=0`` and
       ``held=1``) holds both states at every corner with the 2.2/2.6 um devices: the held-high
       node sags to 0.83 V at ff_cold and CK0 moves by under 2 mV. The ``carry`` bench runs across
       both T3 edges at every corner and bisects the stop onto both T3 decision points to a
       bracket of about 1 fs (``carry_decisions`` row).
   * - S3
     - A Q7 wrap just before the stop reaches the assembler after LATCH, so the last wrap is lost
       and a calibration code loses 2048 counts.
     - serious
     - On capture, the settled Q7 is compared with the last Q7 that the wrap counter saw, and a
       fall between them adds one wrap.
     - ``logic_bench`` row: Q7's last edge swept in 250 ps steps from 40 ns before LATCH to
       15 ns after it, at two LATCH phases, in both modes, and onto clock edges.
   * - S4
     - In calibration mode the start passes through the replica inverter and the stop does not,
       so the ring runs 16 T_STOP less the replica delay. The first circuit read 1.2 LSB short at
       ss_cold and 3.1 LSB at ss_hot and ff_cold, so one constant offset left up to 1.14 LSB.
     - moderate
     - A second replica, matched to the first and to the quench inverter, drives a copy of the
       start mux and clock gate onto the stop clock in calibration mode, so start and stop pass
       the same stages. The ring's own start against its stop remains (case 19), and CAL_OFFSET
       is -1.
     - ``calmode`` row at every corner, with both replica outputs probed before the first and
       the 16th STOP edge, and the model's calibration shift from the trigger paths in both
       modes.

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The first circuit's CI took 287 CPU-minutes, so splitting benches alone cannot bring it to
       30 minutes on 8 cores, and a machine with 2 cores would need over two hours.
     - serious
     - Every conversion of the convert, interval, sweep and carry benches is forked from one
       shared transient just before its own stop, the assembler's clock is a digital oscillator
       gated on after each stop at 2 GHz (its 100 MHz timing is the flow's), and the idle bench
       runs without the assembler clock and skips devices that hold still.
     - CI's run time, bench by bench in the README.
   * - 13
     - The calmode bench's 2.5 ns STOP leaves the replica inverters unrecovered at the 16th edge,
       so a matched stop replica is not matched there.
     - serious
     - The calmode bench runs STOP at 8 ns, and the quench inverter and both replicas keep one
       size.
     - ``calmode`` row at every corner, which prints how far each replica is from its rail
       before the first and the 16th edge.
   * - 14
     - A crossed case kept as a corner would run every locked row there, at about 52 CPU-minutes
       a corner.
     - moderate
     - Supply and temperature crossings are project rows on the existing corners with ``at``,
       and the process skews and passive crossings are ``make corners``, run outside CI.
     - Rows ``convert_ss_cold_low_vdd`` and ``convert_ff_hot``, and doc/corners.rst.
   * - 15
     - A counter row at the real ring rate cannot see the miscount that mismatch caused at a
       240 ps period.
     - moderate
     - The counter row drives the shifter and toggle stage 0 at 1.2 times the fastest ring's rate.
       On the schematic the minimum-size first buffer inverter did not miscount there in 20
       samples at ff_cold or ss_hot (shortest CK0 phase 160.8 ps at ss_hot), so the bench does not
       show the old miscount. The first inverter is now 1.2/1.2 um in a two-stage buffer, sized
       with the rest of the shifter for its drawn wiring.
     - ``counter_miscounts`` row, 20 samples at ff_cold and ss_hot, with the shortest CK0 phase
       printed as the margin.
   * - 16
     - A photon inside the stop flip-flop's arming time can give any code between two edges'
       codes, in a window far narrower than a 10 ps walk.
     - moderate
     - The trigger flip-flop's master writes through a wide PMOS pass gate from a strong ARM
       chain and has a sized loop, which brings its resolving time constant from 59 to 30.5 ps at
       tt and from 94 to 64.7 ps at ss_hot.
     - ``photon_error`` row at tt and ss_hot, which bisects the photon onto the decision point
       and fits the time constant.
   * - 17
     - LVS drops the shorted dummy loads, so a drawing without a dummy passes.
     - minor
     - The sum of wiring, gate and junction capacitance on each ring node of the extracted core
       is held equal within 3%.
     - ``tests/test_node_balance.py`` on the extracted core, in CI.
   * - B1
     - The stop sweep at ff_cold read a 12 between two 11s, a code out of order that no row
       judged, and the carry bench read one at ss_hot.
     - moderate
     - Each conversion now shares the ring's simulated history up to its own stop, which removed
       the flickers at the default tolerance, and the sweep's bubbles are a row of their own.
     - ``sweep_bubbles`` row at every corner, beside ``carry_bubbles``.

Fourth review
-------------

The model, the full assembler and the flow were added after the core was drawn, and the cases
below came up while they were checked against the transistors.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - At ss, 0 C, VDD 1.62 V and VDDRO 1.98 V the drawn toggle stage 0 missed every other count
       behind a 1.15 GHz ring, and the channel read 56 LSB off.
     - serious
     - Toggle stage 0 is its own cell with its main devices twice as wide. Its margin is thin:
       with a quarter more wiring on its nodes it fails again (listed as toggle-fast-margin).
     - ``convert_ss_cold_low_vdd`` row (ss_hot at 0 C), ``counter_miscounts`` row, and the sf
       crossing of ``make corners``.
   * - 19
     - The ring starts later after S rises than it stops after S falls, by 200 to 550 ps over
       corners and VDDRO, so one fixed offset leaves up to 2.6 LSB at ff_cold and 1.98 V.
     - serious
     - The core takes STARTED and STOPPED from the trigger instead of S. Each rises once a
       conversion and crosses into VDDRO on the fall of an identical NMOS-driven node, and EN and
       ENB are formed on VDDRO, so the start and the stop are edges of one kind. The offset is
       now -0.2 to +0.5 LSB over corners and VDDRO, and the assembler subtracts OFFSET = 0 and
       CAL_OFFSET = -1.
     - ``calibrated`` row (model, every corner), ``calmode`` row (every corner), planted
       ``enable_length`` fault.
   * - 20
     - With VDDRO below the corner's value (ss_hot at 1.5 V) a T3 rise that the freeze
       regenerates back still reaches the counter through the slow level shifter, and the code
       reads 8 LSB high.
     - serious
     - Seen in a model bench probe with the first enable, not in a conversion. With the ring
       started and stopped by STARTED and STOPPED (case 19), the carry bench at ss_hot and VDDRO
       1.5 V, its stops bisected onto both T3 decision points, read only the two codes that meet
       there and a carry error of 0.5 LSB.
     - ``carry_decisions_low_vddro`` and ``carry_error_low_vddro`` (project rows, ss_hot at
       VDDRO 1.5 V).
   * - 21
     - The model bench named the kept transition from the frozen phase modulo 8, which names the
       wrong period when the enable takes more than four stage delays (ss_hot, 1.98 V).
     - moderate
     - The bench counts the transitions on the ring nodes over the whole run, and a crossing that
       the next crossing of the same node undoes counts as none.
     - ``tests/test_model.py`` (a reverted transition, whole periods, garbled and out-of-order
       nodes).
   * - 22
     - The core LSB bench read the ring period 3% long at a 1 ns maximum step, which hid 4 ps of
       margin and made the planted comparator slip look caught.
     - moderate
     - The bench takes at most 25 ps a step. The slip now reads 145.5 ps, under the row, and
       stays planted as a listed miss.
     - ``lsb`` row of ``signoff/core.toml``, and its fault entry.
   * - 23
     - With the ring started and stopped by STARTED and STOPPED, a reset clears both flip-flops
       at once, and SA and SB would rise only through their weak 0.42/0.5 um hold devices, so the
       ring could run during R or start late after it. In the held state at VDD 1.62 V and
       VDDRO 1.98 V the hold devices sit 0.36 V below their sources at 85 C.
     - moderate
     - RSTB raises SA and SB through their own PMOS while R is high, so the ring is held off
       through a reset and both are ready before the next start. The hold devices are 0.5 um
       long, which leaves them at 0.3 nA in that state.
     - Every channel bench resets before it converts (``convert``, ``calmode`` at every corner),
       and ``idle_current_low_vdd`` (project row, ff_cold at 85 C and VDD 1.62 V).
   * - 24
     - At ss_cold (VDDRO 1.5 V, 0 C) a stop within about 5 ps of the T3 rise's decision point
       freezes the ring with T3 and TB3 both near 0.75 V, where the minimum keepers barely
       conduct. The pair stays there for about 20 ns, T3 then resolves upwards, and the counter
       ripples from 3 to 4 while the assembler captures, so the code reads 1 where 32 or 33 is
       right (OFFSET -1).
     - serious
     - None yet. Stronger keepers shorten the stall but slow the ring, whose LSB at ss_hot is
       134.6 ps against the 135 ps goal, and a later capture narrows the window without closing
       it. The shifter holds CK0 through the stall, so a hold on CK0 opened by LATCH would keep
       the counter and the assembler on the T3 that the comparators latched with.
     - ``carry_decisions`` row (project row, every corner), missed at ss_cold and listed.
   * - 25
     - The model timed stops at the STOP source, before the bench driver, so OFFSET 0 left every
       code one LSB short.
     - serious
     - Stops are timed at the pin, and OFFSET is -1.
     - ``convert_code``, ``interval_code``, ``carry_code``, ``model_code`` rows.
   * - 26
     - R high for 1 or 2 ns after a conversion frozen mid-period left the next code 8 LSB high.
     - serious
     - The datasheet asks R high for 30 ns.
     - Runs by hand at tt, ss_cold and ff_cold; no bench.
