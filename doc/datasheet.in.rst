levelstamp datasheet
====================

levelstamp is a per-pixel time-to-digital channel for a SPAD time-of-flight and
fluorescence-lifetime sensor on SKY130. A photon's avalanche is quenched passively and shifted to
VDD. The first such edge while WINDOW is high starts a 4-stage pseudo-differential gated ring
oscillator on its own rail VDDRO, and the next rising STOP edge gates it off. Four balanced
dynamic comparators read the frozen ring as a 4-bit Johnson phase, an 8-bit ripple counter clocked
through a cross-coupled level shifter counts ring periods, and a SystemVerilog assembler turns
phase and count into an 11-bit code whose LSB is one ring stage delay. In calibration mode the
assembler measures 16 periods of STOP and rescales every later code to picoseconds.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - range
   * - VDD
     - 1.62 to 1.98 V
   * - VDDRO
     - 1.5 to 1.98 V, independent of VDD
   * - temperature
     - 0 to 85 C
   * - SPAD excess bias
     - 1.8 to 3.3 V in the benches
   * - VQ (quench gate bias)
     - 1.2 V
   * - assembler clock
     - 100 MHz

The corners of the figures below are tt (1.8 V, VDDRO 1.8 V, 27 C), ss_hot (VDD 1.62 V, VDDRO
1.98 V, 85 C), ss_cold (VDD 1.98 V, VDDRO 1.5 V, 0 C) and ff_cold (VDD 1.62 V, VDDRO 1.98 V,
0 C). A row that states VDDRO 1.8 V sets it at every corner. No figure is trimmed except the
calibrated error.

Ports and timing rules
----------------------

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - ANODE
     - inout
     - SPAD anode, quenched by a g5v0d10v5 NMOS
   * - VQ
     - input
     - quench gate bias, 1.2 V
   * - STOP
     - input
     - a rising edge ends a conversion; in calibration mode STOP starts it as well
   * - WINDOW
     - input
     - a photon starts a conversion only while WINDOW is high
   * - R
     - input
     - resets the trigger, ring, comparators and counter while high
   * - CAL
     - input
     - calibration mode: STOP starts the conversion and its 16th rising edge ends it
   * - LATCH
     - output
     - rises once the ring is frozen and the comparators have decided
   * - PH[3:0]
     - output
     - frozen Johnson phase of the ring, T0 to T3
   * - CK0
     - output
     - the counter's own view of T3, from the level shifter
   * - Q[7:0]
     - output
     - ripple counter of ring periods
   * - VDD, VDDRO, VSS
     - supply
     - 1.62 to 1.98 V, 1.5 to 1.98 V, ground

The code assembler (``rtl/assembler.sv``) runs on its own 100 MHz clock and takes the channel's
outputs as they are, with LATCH, R and Q7 each through a two-flop synchroniser.

.. list-table::
   :header-rows: 1

   * - assembler port
     - direction
     - function
   * - clk
     - input
     - 100 MHz clock, free-running
   * - rst_n
     - input
     - power-on reset, active low, asynchronous
   * - r
     - input
     - the channel's R, clears the count of Q7 falls while high
   * - cal
     - input
     - calibration mode, read at capture
   * - latch, ph[3:0], ck0, q[7:0]
     - input
     - LATCH, PH, CK0 and Q of the channel
   * - code[10:0]
     - output
     - normal mode: the raw code less OFFSET, clipped to 0 to 2047. Calibration mode: the calibration code less CAL_OFFSET, clipped the same way
   * - code_valid
     - output
     - high from the capture until LATCH falls
   * - phase_error
     - output
     - the T3 comparator differs from CK0 where T0 to T2 are not all equal
   * - overflow
     - output
     - normal mode: Q7 fell during the conversion, and code reads 2047. Calibration mode: Q7 fell more than 31 times, and the channel is left uncalibrated
   * - lsb_fs[29:0]
     - output
     - 16 T_STOP / code_cal in fs, rounded down, 0 while uncalibrated
   * - time_ps[31:0]
     - output
     - ((2 code + 1) 16 T_STOP) / (2 code_cal) in ps, rounded down once, 0 while uncalibrated

In calibration mode the falls of Q7 extend the code, so code_cal is 2048 times the number of
falls plus the 11-bit code, less CAL_OFFSET (at most 65,535). A fall of Q7 that has reached
the settled counter but not yet the wrap count is added at capture. Each later normal code is
rescaled to time_ps with the code_cal in force at its capture. A calibration holds only at the
temperature and VDDRO where it was taken, because the ring's LSB moves with both, and must be
repeated when either moves. At tt and VDDRO 1.8 V the convert bench read the LSB as 116.9 ps at
27 C and 117.7 ps at 85 C (``signoff sim signoff/levelstamp.toml convert --corner tt`` on commit
1e1dcd2, whose circuit is the present one), so a calibration taken at 27 C reads a 60 ns interval
at 85 C about 3.5 LSB short and fails the calibrated row's 1.5 LSB. The model's ``time_ps`` and
``lsb_fs`` in ``levelstamp/arithmetic.py`` give the same integers. The wrapper that the channel
benches co-simulate (``tb/assembler_cosim.sv``) brings out code, code_valid, phase_error and
overflow.

.. list-table::
   :header-rows: 1

   * - parameter
     - default
     - meaning
   * - OFFSET
     - -1
     - raw code of a zero interval from SPKN falling to STOP rising, normal mode, from the model bench over the corners (-0.60 to -0.80 LSB)
   * - CAL_OFFSET
     - -1
     - the same in calibration mode, from the calmode bench over the corners
   * - STOP_PERIOD_PS
     - 50,000
     - T_STOP in ps. The widths of time_ps and lsb_fs follow from it
   * - WRAP_BITS
     - 5
     - width of the count of Q7 falls

A code counts the interval from SPKN falling to STOP rising, each at VDD/2, and OFFSET and the
code rows below are taken there. SPKN is the quench's output inside the channel, so the quench's
delay from ANODE adds to the photon's arrival as the SPAD's avalanche build-up does. From the
avalanche's start (ANODE rising through 0.1 V) to SPKN falling through VDD/2 it was 72 ps at tt,
78 ps at ss_hot, 118 ps at ss_cold and 50 ps at ff_cold, 0.55 to 0.67 LSB at each corner's VDDRO,
with the bench SPAD (40 fF, 1 kohm in series, excess bias 2.5 V at tt and ss_hot, 1.8 V at
ss_cold and 3.3 V at ff_cold). These delays come from ngspice runs, by hand, of the quench and
trigger deck that the model bench wrote at each corner in the CI run on commit ac76742, with
ANODE and SPKN probed, and the LSB from that run's convert bench. An interval timed from ANODE
is longer than the one that its code counts by that delay.

.. list-table::
   :header-rows: 1

   * - rule
     - value
   * - R high
     - at least three periods of the assembler's clock (30 ns). R high for 1 ns or 2 ns after a conversion fails: the ring, frozen mid-period, takes a few nanoseconds to reach its reset state, and a late T3 rise can clock toggle stage 0 after RB rises, so the next code reads high. Two conversions of one interval on a copy of the channel fixture, run by hand with ``signoff sim`` on commit ac76742 at eight freeze phases one stage apart, showed it at tt: with R of 1 ns or 2 ns between them the second code read 8 LSB high at the four phases in the second half of a period, and with 5 ns and 30 ns it read right. With 30 ns it also read right at ss_cold and ff_cold. The three periods also let the assembler's synchroniser clear its count after the counter's reset has brought Q7 low
   * - CAL
     - changes only while R is high
   * - shortest interval, SPKN falling to STOP rising
     - 643 ps at tt, 926 ps at ss_hot (photon bench)
   * - Q7
     - holds each level for more than three periods of the assembler's clock (128 ring periods are 36 ns at the fastest corner)
   * - code ready
     - code_valid rises on the third rising clock edge after LATCH rises, 20 to 30 ns at 100 MHz. The counter must have settled by then. At ss_cold a stop within about 5 ps of a T3 rise can leave the ring stalled near mid-rail for about 20 ns, so that the counter is still rippling at the capture (the carry_decisions row, unmet)
   * - time_ps ready
     - 47 clock periods after code_valid rises. A normal capture before then restarts the rescaling, so time_ps belongs to the newer code
   * - lsb_fs ready
     - 32 clock periods after code_valid of a calibration conversion rises

The logic bench (``python3 -m levelstamp.logic``) runs the assembler in Icarus against vectors
that ``tests/cases/make_logic_vectors.py`` writes from the model's arithmetic. The vectors cover
the decode of all sixteen phase states, the carry boundary, overflow, the rescaling, entering
and leaving calibration mode under R, and R of three clocks at every phase after a conversion
that ends with Q7 high. Q7's last edge is swept in 250 ps steps from 40 ns before LATCH to 15 ns
after it, in both modes. The bench also checks every latency in the table above, and its reset
test counts outputs that are still unknown after reset.

A photon that arrives within the stop flip-flop's arming time reads either the code of that STOP
edge or the code of the next one, unless it lands inside a window of femtoseconds to a few
picoseconds where the flip-flop resolves late. The photon bench bisects the photon time onto the
flip-flop's decision point and fits its resolving time constant. In the same run the time constant was 28.3 ps
at tt and 66.3 ps at ss_hot, and the probability that a photon arriving uniformly within a 50 ns
STOP period reads more than 1 LSB from both edges' codes was 2.5e-6 at tt and 2.8e-5 at ss_hot.

Results
-------

Every row of the channel's and the drawn core's sign-off configurations is listed with its limit,
its worst figure over the corners that the row names, the margin to the limit and where the
figure comes from. A figure from transistors with the core extracted simulates the drawn ring,
comparators, level shifter and toggle stage 0 from their extracted netlist and the rest of the
channel on the schematic with estimated wire loads. Stretch rows gate nothing.

@RESULTS@

Rows not met: @UNMET@. Their reasons and the attempts made are listed in ``signoff/pending`` and
``doc/failures.rst``.

.. figure:: datasheet_lsb.png

   LSB (ring period / 8) against VDDRO at each corner, from the model with its parameters from
   the extracted core.

.. figure:: datasheet_calibrated.png

   Worst error of 1,000 calibrated 60 ns intervals against VDDRO at each corner, from the model.
   The dashed line is the 1.5 LSB limit.

.. figure:: datasheet_dnl.png

   DNL of every code over the stop sweep in LSB/8 steps, transistors with the core extracted.
   The dashed lines are the 0.6 LSB limit.

.. figure:: core_layout.png

   Drawn core (ring, comparators, level shifter, toggle stage 0 and dummies), 126.7 um by
   48.5 um, drawn by ``make layout``.

Runs
----

@RUNS@
