Porting from the 40 nm original
===============================

levelstamp follows the TCSPC pixel of "A 192 x 128 Time Correlated SPAD Image Sensor in 40-nm
CMOS Technology" (Henderson et al., IEEE Journal of Solid-State Circuits, 2019), section II A
(circuit architecture) and section II B (TDC calibration). The topology is kept: a passive quench
on one thick-oxide NMOS, a thick-oxide inverter into the logic supply, a start/stop trigger of two
flip-flops gated by WINDOW, a 4-stage pseudo-differential gated ring on its own supply that
regenerates its nodes when it stops, balanced dynamic comparators, a cross-coupled level shifter
into a ripple counter, and a calibration against the STOP period. This page lists what changed on
SKY130 and why. Figures of levelstamp name the run that made them. Figures of the original are
quoted from the paper's text, and device sizes of the original are not given there.

Supplies and oxides
-------------------

.. list-table::
   :header-rows: 1

   * - item
     - 40 nm original
     - levelstamp on SKY130
   * - logic supply VDD
     - 1.1 V
     - 1.62 to 1.98 V (1.8 V nominal)
   * - ring supply VDDRO
     - 0.7 to 1.2 V, 1.1 V nominal
     - 1.5 to 1.98 V
   * - quench device
     - one thick-oxide 3.3 V NMOS, gate bias VQ
     - one ``nfet_g5v0d10v5`` (5 V thick oxide), L 0.5 um, gate bias VQ 1.2 V
   * - level shift of the SPAD pulse
     - thick-oxide inverter into 1.1 V
     - ``g5v0d10v5`` inverter into VDD, with two matched replicas on STOP for calibration mode
   * - every other device
     - 40 nm digital transistors
     - ``nfet_01v8`` and ``pfet_01v8`` (L 0.15 um, 0.18 um or 0.2 um where leakage matters)
   * - logic cells
     - optimised flip-flops of the digital library
     - hand-drawn ring, comparators, level shifter and TSPC toggle stages; assembler on
       ``sky130_fd_sc_hd``

The logic supply moves to 1.8 V because the SKY130 thin-oxide devices and the
``sky130_fd_sc_hd`` cells are made for 1.8 V. The anode swing of the SPAD exceeds 1.8 V, so the
quench and its inverter stay on the kit's thick oxide, which is the 5 V ``g5v0d10v5`` family
here. The ring keeps its own supply for the same two reasons as in the original (tuning the LSB
and isolating the timing from logic noise). Its range of 1.5 to 1.98 V is set by the
specification, and every crossing from VDDRO into VDD must work with VDDRO up to 0.36 V above VDD
and 0.48 V below it. The ring is started and stopped by the two trigger flip-flop outputs STARTED and
STOPPED, each of which crosses into VDDRO on the fall of an identical NMOS-driven node, so that the
start and the stop are timed by edges of one kind at every pair of supplies.

Resolution and range
--------------------

.. list-table::
   :header-rows: 1

   * - figure
     - 40 nm original
     - levelstamp
   * - LSB (ring period / 8)
     - 33 ps at VDDRO 1.2 V, 112 ps at 0.7 V
     - 116.9 ps at VDDRO 1.8 V, tt; 134.6 ps at ss_hot (transistors with the core extracted,
       CI run on commit 21b4815)
   * - ring frequency
     - 2 to 4 GHz
     - about 1.1 GHz at tt and VDDRO 1.8 V
   * - code
     - 12 bits, 135 ns full scale
     - 11 bits (8-bit count and 3-bit phase), about 233 ns at tt; the assembler counts Q7's wraps
       beyond that
   * - DNL
     - 0.9 LSB (code-density test, 300 k photons)
     - 0.125 LSB over the stop sweep in LSB/8 steps, every corner (same CI run)
   * - calibration
     - a column of calibration pixels timing full STOP periods, corrected off chip
     - calibration mode in every channel: one conversion of 16 STOP periods, rescaled in the
       assembler with integer arithmetic

A SKY130 stage with 0.15 um devices, about 30 fF of drawn node load and a 1.8 V swing has a delay
of about 110 ps, so the LSB is about three times the original's at a supply 1.5 times higher. The
limit of 150 ps at VDDRO 1.8 V is the specification's. The counter keeps 8 bits and the phase 3
bits, as in the original, and the full scale grows with the LSB.

Device sizes
------------

The original gives no device sizes in its text, so the SKY130 sizes were chosen from the kit's
gm/ID and inverter-delay tables (``make tables``) and then from the drawn core's extracted loads.

.. list-table::
   :header-rows: 1

   * - block
     - sizes (W/L in um)
     - reason
   * - ring stage, input devices
     - NMOS 1.32/0.15, PMOS 2.64/0.15
     - narrow inputs on nodes that carry about 10 fF of drawn wiring each
   * - ring stage, enable devices
     - NMOS 2.64/0.15, PMOS 4.62/0.18
     - twice the inputs, off the nodes, so the stack is fast without loading the ring; L 0.18
       on the PMOS for idle leakage
   * - keepers
     - NMOS 0.42/0.15, PMOS 0.42/0.18
     - weak against the drivers while running, strong enough to regenerate when the ring stops
   * - comparator input pair
     - minimum width
     - the keepers bring the nodes to the rails before LATCH, so only loading matters
   * - level shifter
     - inputs 2.2/0.15, cross-coupled PMOS 2.6/0.18
     - sized for its own drawn wiring so that CK0 follows the ring at every corner
   * - quench NMOS and inverter
     - ``g5v0d10v5``, L 0.5
     - the kit's minimum thick-oxide length

The original uses three balanced comparators on T0 to T2 and takes T3 through the level shifter
alone. levelstamp adds a fourth comparator on T3, so every ring node carries the same load, and
the assembler flags a disagreement between that comparator and CK0 away from the carry.

Area and power
--------------

The original pixel is 9.2 um by 9.2 um for the electronics of one channel (18.4 um by 9.2 um with
the SPAD pair), and its ring supply draws 16.5 nW per TDC at the sensor's low duty cycle. The
drawn levelstamp core alone (ring, four comparators, level shifter, toggle stage 0, dummies) is
126.7 um by 48.5 um (``make layout``). During a 100 ns conversion levelstamp draws 1.73 mW from
VDD and VDDRO at tt (transistors with the core extracted, CI run on commit 21b4815), which misses
the specification's 1.3 mW and is listed as open. The original reports no power during a
conversion, so the two figures are not comparable.
