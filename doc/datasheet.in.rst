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

Ports
-----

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
     - quench gate bias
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
     - logic and ring supplies, ground

@ASSEMBLER@

Timing rules
------------

.. list-table::
   :header-rows: 1

   * - rule
     - value
   * - R high
     - at least 1 ns, and at least 150 ps after the last rising edge of CK0
   * - CAL
     - changes only while R is high
   * - shortest interval, SPKN falling to STOP rising
     - 537 ps at tt, 771 ps at ss_hot (photon bench)
   * - code ready
     - at the assembler's capture, at least two periods of its 100 MHz clock after LATCH rises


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

.. figure:: datasheet_dnl.png

   DNL of every code over the stop sweep in LSB/8 steps, transistors with the core extracted.
   The dashed lines are the 0.6 LSB limit.

.. figure:: core_layout.png

   Drawn core (ring, comparators, level shifter, toggle stage 0 and dummies), 175.5 um by
   49.2 um, drawn by ``make layout``.

Runs
----

@RUNS@
