Design failures
===============

Each note is a failure met while the channel was designed, with its cause and the fix that
the circuit now carries. Block figures come from scratch testbenches of the block alone at
the corner named, on the schematic.

Quench and trigger
------------------

LATCH was a pulse, not a step
   A five-inverter delay chain from the stop made LATCH a short pulse at the stop, because the
   chain had an odd number of stages and the gate after it inverted once more. The chain now
   has an even number of inverters.

S pulsed when R rose
   S went high for 224 ps when R was asserted. The stop flip-flop's output cleared at once
   through the S gate, while the start flip-flop's inverted output only rose through its slow
   keeper. The flip-flop now pulls its inverted output up during reset with the keeper
   released, and R pulls S down directly.

Trigger leakage at ff, 85 C
   The trigger drew 0.68 uA at ff, 85 C and 1.98 V, almost all of it through off PMOS devices
   at L = 0.15 um, which leak about 50 nA per um of width there. Every PMOS of the trigger is
   now L = 0.2 um, where the leakage is about 0.13 nA per um, and the trigger with the quench
   draws 7 nA.

Reset in series with the S gate
   Placing R in the PMOS stack of the S gate slowed the rise of S by 12 ps and moved the channel
   offset. R now drives only an NMOS pull-down on S.

Charge sharing on the calibration arm
   In calibration mode the arm signal of the stop flip-flop dipped to 1.4 V when the stop clock
   fell, from charge sharing with the master node. The arm inverter's PMOS was doubled, and
   each divider stage is fed from an inverter instead of its own slave node.

Slow SPKN at ss_cold
   With a minimum thick-oxide NMOS in the quench inverter, SPKN took 216 ps to fall at ss_cold,
   where the anode reaches only 1.8 V, and the offset between the start and stop paths grew to
   -12.5 ps. The NMOS is now 1.5 um wide. The replica on STOP uses the same sizes.

Ring and comparators
--------------------

Stage delay measured single-ended
   The crossed stage looked 37 ps unequal (116 ps against 78 ps) when each node was timed at
   its own mid-rail. Timed at the T = TB crossings, as the comparators see them, all stages are
   equal within 0.1 ps.

Enable devices next to the output
   With the gating devices between the data devices and the node, the stage slowed from 82 to
   118 ps and the first period was irregular. The gating devices now sit at the rails.

Ring leakage at ff, 85 C
   The ring idled at 465 nA through off PMOS devices at L = 0.15 um. Every PMOS that is off when
   idle is now L = 0.18 um, and the ring draws 13 to 20 nA.

Start and stop offset over corners
   Converting S into VDDRO with plain inverters started the ring through an NMOS and stopped it
   through a PMOS, and the offset spread over corners by 0.35 to 1.5 LSB. S is now split on VDD
   into a true and a complement copy, each crossing on its own inverter, so EN and ENB start and
   stop on opposite device types. The ring's own offset is within 0.15 LSB of zero at every
   corner.

Long first stage delay
   The first transition after the enable is driven from one side against the keepers, so the
   first stage delay came out 11 to 26% long. A weaker inverter in the EN branch lets ENB lead,
   and the first stage delay is now 1 to 9% long. Delaying EN further brought it within 5%
   but spread the offset to 0.35 LSB.

Weak keeper PMOS
   With a 0.42 um keeper PMOS the keeper threshold sat low, and a pair frozen near a bin edge at
   ss_cold stayed at 0.44 V and 0.67 V for more than 1.5 ns. The keeper PMOS is now 0.84 um,
   which costs 4.5% of stage delay. Exact-edge stops at ss_cold still take over 1.6 ns to settle.

Calibration read short
   The replica inverter on STOP delayed only the calibration start, so the calibration interval
   read 1.2 to 3.1 LSB short over the corners and one constant offset left up to 1.14 LSB. A
   second replica, a copy of the start mux and a copy of the start clock gate now drive the stop
   clock in calibration mode through a NAND, and the start clock driver became a matching NAND,
   so start and stop pass the same stages.

Calibration offset rounded the wrong way
   The calibration offset was first set to 1 from the raw tt reading of +0.53 LSB, which put
   ff_cold at 1.25 LSB. The code truncates, so half an LSB is expected with no offset at all.
   CAL_OFFSET was 0 until the compact core's calibration code read 1.07 LSB short at ss_cold
   with it, and it is now -1 (see the calibration notes under Drawn core).

Calibration bench had no LSB at ss_cold
   The calmode bench timed the ring up to the 102nd rise of T0, which never comes at ss_cold in
   the 128 ns of 16 STOP periods of 8 ns. The ring is now timed over rises 2 to 82.

Late stop near a STOP edge
   The minimum-size master latch of the trigger flip-flop took up to 1.4 ns to resolve when ARM
   rose with the STOP edge (tau 59 ps at tt, 94 ps at ss_hot), because it was written through a
   0.42 um pass gate from a minimum-size ARM inverter and sat near 0.95 V at the clock edge. A
   buffer between master and slave did not help, and larger loop devices alone levelled off near
   tau 35 ps. A wide PMOS pass gate, a strong ARM chain and a sized master loop bring tau to
   30.5 ps at tt and 64.7 ps at ss_hot. The divide-by-16 keeps the minimum-size flip-flop.

Photon bench lost its search state
   The first photon deck failed because alterparam through ``$&`` keeps six significant digits,
   and because vectors made with ``let`` are lost when a new transient plot starts. The photon
   shift is split into a coarse and a fine part, and the search state lives in the const plot.

Comparator near mid-rail at ss_cold
   With 100 mV around 0.75 V the comparator takes 820 ps to decide, because the input pair is
   barely on. The comparators see regenerated inputs, where they decide in 187 ps, because LATCH
   rises about 0.8 ns after STOPPED rises.

Level shifter and toggle stage
------------------------------

PMOS leakage in dynamic nodes
   At ff, 85 C and 1.98 V the kit's pfet at L = 0.15 um leaks about 57 nA per um, against
   1.4 nA per um at L = 0.18 um, which drains the toggle's dynamic nodes. Every PMOS of both
   blocks is L = 0.18 um.

Latch after the shifter
   A NOR latch after the cross-coupled stage was too slow (series PMOS), and a hold-node latch
   put one extra inversion in one path, which skewed CK0's duty by about 50 ps so that pulses
   collapsed at a 240 ps period. The latch was dropped. The cross-coupled PMOS (1.2 um) hold
   against an input NMOS gate of up to about 1.1 V, so the stage keeps its state through a
   mid-rail stall of both inputs, and an even inverter chain sets CK0's duty.

Toggle keepers
   Long-channel keepers loaded N3 with about 4 fF and slowed the toggle about threefold, and a
   keeper gated by the wrong node fought the evaluation at the clock edge. The N1 and N2
   keepers are now driven by their own inverters and the N3 keeper is clocked. With no keepers
   Q flipped after 9.1 us with CK held high.

Extra count on reset release
   During reset the N2 keeper held N2 low against the reset PMOS, and its release gave an
   extra count. A reset device now pulls the keeper's input low.

Short CK high phase
   With a short CK high phase the precharge cut off the third stage and the N3 keeper pulled
   N3 back, so counts were missed. CK0's duty is set near half and the first stage was widened.

Two-inverter buffer, first cut
   A shifter buffer of B1 into a 1.6/0.64 um output driver, with the dummy on RESET kept, lost
   39 counts at ss_hot with a 340 ps input period, because CK0 rose 244 ps after T3 but fell
   only 165 ps after it. SET rises late, through XM4 after RESET falls, and the old four-inverter
   chain had hidden that. RESET's dummy was removed and the output driver is now 2.4/0.8 um, which
   gives CK0 phases of 220 and 217 ps at a 440 ps period.

Small or skewed output driver
   A 2.0/0.5 um driver balanced CK0's phases but its slow fall gave 28 miscounts at 340 ps with
   the old toggle stage, and a 1.6/0.64 um driver with a 1.5 um toggle first stage gave 2
   miscounts at 400 ps. The 2.4/0.8 um driver is used.

Weaker cross-coupled PMOS
   At 0.84 um the shifter's cross-coupled PMOS let the stage flip in a stall at ff_cold with the
   inputs 5% of VDDRO apart (SET and CK0 went to 0 V). The pair stays 1.2 um. Even that pair flips
   with the inputs 10% apart.

Toggle first stage too narrow
   With the toggle's first stage at 1.0 um Q0 toggled on some CK0 falling edges at 440 ps at
   ss_hot. At 1.2 um it failed at 400 ps, and at 1.5 um it lost 13 counts at 360 ps. At 2.0 um it
   passes at 360 ps and fails at 340 ps, which leaves margin at the 440 ps of the counter row.

Counter bench ended too soon
   At a 1077 ps input period the counter run ended less than two periods after the last input
   rise, and the post step refused it. The deck now runs two more periods after the last one.

Counter miscount not reproduced at the real rate
   The miscount that one of 30 mismatch samples showed at a 240 ps period was not reproduced by
   the counter bench at 440 ps (1.2 times the fastest ring's rate): the minimum-size first buffer
   inverter gave no miscount in 20 samples at ff_cold or ss_hot. Its shortest CK0 phase was
   160.8 ps at ss_hot against 194.4 ps with the wider buffer now in the shifter.

Input-gated pull-up in the shifter
   The shifter drew 0.56 mW and toggle stage 0 0.32 mW at tt in the extracted core, measured
   with each on a VDD source of its own. On the schematic with the drawn wiring as lumped
   capacitors, about a quarter of the shifter's power was the fight between each input NMOS and
   its cross-coupled PMOS, and the rest charged SET, RESET, B1 and CK0. A PMOS in series with each
   cross-coupled PMOS, gated by the same input, removes the fight. In a mid-rail stall it let SET
   and RESET both fall to 0 V at ff_cold, tt and ss_hot, so CK0 pulsed by the whole rail. At
   mid-rail the series device is only partly on, and a skew between the inputs acts on the held
   side twice, strengthening its pull-down and weakening its pull-up. With 1.5 um inputs and
   2.4 um series pairs CK0 also stopped following an 870 ps ring at ss, 0 C and VDD 1.62 V, and
   layout/core.py routes a PMOS gate on a ring node to its block's channel, which the node never
   reaches. Not fixed.

Narrower shifter pair
   Input pairs of 1.2 to 1.6 um with the cross-coupled PMOS 1.18 times as wide, and the dummies
   to match, saved 35 to 80 uW at tt, and the 1.2/1.42 um pair held a stall with the inputs up to
   8% of VDDRO apart at ff_cold, against 6% for the 2.2/2.6 um pair. On the schematic with lumped
   wiring they followed an 834 ps ring at ss, 0 C and VDD 1.62 V. With the extracted core SET rose
   so late there that CK0 reached only 1.1 to 1.35 V, against 1.5 V with the 2.2 um pair, and the
   channel converted 168 to 176 LSB off (convert bench at ss_hot and 0 C). An inverter into B1
   skewed to restore the swing left CK0's low phase too short for toggle stage 0. The 2.2/2.6 um
   pair is kept.

Drawn core
----------

Node wiring six times the estimate
   The first drawing gave every net its own track and ran buses across the whole core, which
   put 45 to 60 fF on each ring node and a 3.5 ns period at tt. A stage tile of NMOS and PMOS
   columns with the eight node lines between the rows, and the comparators beneath with their
   inputs rising straight up, brought it to 10.7 to 12.4 fF. Even so each node carries about
   12 fF of wiring where the schematic assumed 2 fF (about 0.08 fF per um for a lone metal-2 line
   and 0.2 fF per um in the bundle), so the core read 177 ps at ss_hot against 150. The ring
   drivers are now sized for that load (1.6 um NMOS and 3.2 um PMOS inputs over enable devices
   twice as wide), and the comparators' input pair is at minimum width, because the keepers
   bring the nodes to the rails before LATCH rises.

Node lines spaced or moved
   A node-line pitch of 0.8 or 1.1 um raised each node's load by 1 to 2.2 fF (more substrate and
   strap capacitance), and a pitch of 0.3 to 0.4 um saved under 0.2 fF while spreading the loads.
   Lines over the PMOS row added 2 fF a node, and lines that shared a track saved 0.25 fF but
   spread the loads to 6%. None was taken.

Skip-link nodes heavier
   The comparator row is wider than the ring, so four node lines ended over bare margins and
   crossed fewer straps, which left the nodes of the two skip links about 1 fF heavier and the
   spread at 4.5 to 7.9% over ten line orders. Grounded metal-1 straps fill the margins, and the
   eight nodes are within 2%.

Enable devices too wide
   Enable devices three times the input width slowed ENB, so at ff_cold EN rose 19 to 46 ps
   before ENB fell and the stop skew grew from 8 to 43 ps. The enable devices are twice the input
   width.

DRC and LVS slips in the drawing
   Same-net notches, overlapping vias, gate contacts too close to supply strips and a series-node
   jumper that ran into the next strap failed DRC or shorted in LVS. Columns whose NMOS and PMOS
   differ in length keep their drain on the left, so the contacts stay enclosed.

Counter lost every count in the drawn core
   With the drawn core the channel read 168 LSB off at tt. The shifter's input pair sat with
   comparator 3 and its cross-coupled pair in a block of its own at the end of the row, so SET and
   RESET ran along the bus under the comparators with 20 fF each and 7.2 fF between them, swung
   only to 1.24 and 1.36 V, and CK0 reached 0.5 V. The narrowed toggle stage then failed too
   (its N3 reached 1.05 V). The shifter's cross-coupled pair and first inverter now sit beside its
   inputs, which brings RESET to 7.4 fF and SET to 10.3 fF, the shifter is sized for the drawn
   wiring (2.2 um inputs, with the six dummies, 2.6 um cross-coupled PMOS, a 3.6/1.2 um output
   stage), and the toggle stage has its first sizes back.

Counter lost counts at ss, 0 C and VDD 1.62 V
   With VDDRO at 1.98 V and 0 C the ring runs at 1.15 GHz while toggle stage 0 runs on a 1.62 V
   VDD at the slow corner, and the channel converted 56 LSB off. The drawn stage carries 10 to
   14 fF of wiring on each of N1, N2 and N3. N2 was precharged only to 0.93 V in the short CK
   low phase, its keeper then pulled it down, and the stage missed every other count. Halving
   the stage's wiring in the extracted netlist fixed it, and so does a stage with its main
   devices twice as wide. Toggle stage 0 is now its own cell (toggle_fast) with those sizes, and
   the channel converts within 0.03 LSB at that corner. It costs 0.11 mW of VDD power at tt,
   and with the stage's drawn wiring raised by a quarter the stage fails again at that corner,
   so a compact drawing of the stage is still wanted.

Core LSB bench read the period long
   The core's LSB bench ran with a 1 ns maximum step and no digital co-simulation, so ngspice
   took long steps between the ring's edges and the interpolated crossings read the period
   about 3% long (117.2 ps against 113.6 ps at tt). The bench now takes at most 25 ps a step.
   The first try at 20 ps ended with a time step too small at the last time point of the run.
   The core's 135 ps goal is met at 131.3 ps (ss_hot), and the planted comparator slip, which the
   longer reading had pushed over the 150 ps row, now reads 145.5 ps and is no longer caught.

Calibration short with the drawn core
   With the drawn core the calibration code read 1.8 LSB short at tt, 2.9 at ss_hot and 3.5 at
   ff_cold, where the schematic read within 0.53 LSB. Both replicas recover and the trigger
   makes S exactly 16 STOP periods wide within 55 ps, so the shortfall is the ring's own start
   against its stop. The first crossing of S into VDDRO started on an NMOS pull-down fighting a
   PMOS whose gate sat at VDD, which is slow where VDD is below VDDRO, and stopped on the fast
   PMOS edge. S now crosses on a cross-coupled pair whose NMOS pull-downs time both the start
   and the stop, EN's branch is weaker so that EN rises after ENB falls, and the pass gate that
   makes SDD is twice as wide so that SDD rises as fast as SBD into the larger pair. The ring's
   start against its stop then spread over 0.5 LSB across the corners in a core-alone run, but
   in the channel ff_cold still starts about 120 ps later than tt against its stop. The
   calibration code reads within 0.92 LSB at tt and 0.62 LSB at ss_cold with CAL_OFFSET = -1,
   but 1.12 LSB at ss_hot and 2.64 LSB at ff_cold. The cause was that S is one signal whose rise
   starts the ring and whose fall stops it: every VDD-to-VDDRO crossing of one signal has a
   rising and a falling edge of different kinds, and the difference moves with VDD against VDDRO.
   The core now takes the trigger's two flip-flop outputs, STARTED and STOPPED, instead of S. Each
   rises once a conversion and crosses into VDDRO on the fall of an identical NMOS-driven node, and
   the ring's enable is formed from the two on VDDRO alone, so the start and the stop are timed by
   edges of one kind at every corner. The enable latency fell from about 750 ps to about 200 ps,
   and with the compact core and CAL_OFFSET = -1 the calibration code reads within 0.78 LSB at
   every corner (CI run on commit 21b4815).

Channel offset over VDDRO and corners
   The model's zero-interval offset is -0.6 to -1.1 LSB at tt, ss_hot and ss_cold over VDDRO 1.5
   to 1.98 V and -1.8 to -2.6 LSB at ff_cold, because the ring's start latency is 120 ps longer
   there against its stop latency and the LSB is shortest. With OFFSET = -1 the calibrated 60 ns
   error is within 0.85 LSB at three corners and reaches 2.18 LSB at ff_cold and VDDRO 1.98 V.
   OFFSET = -2 moves the worst to 1.78 LSB at ss_cold and puts tt at 1.74 LSB, so the assembler
   kept the typical value. With the ring started and stopped by STARTED and STOPPED (above) the
   offset is -0.3 to +0.4 LSB at every corner and VDDRO with the compact core, OFFSET is 0,
   CAL_OFFSET is -1, and the calibrated error is within 1.08 LSB at every corner (CI run on
   commit 21b4815). The model timed its stops at the STOP source in all of these runs (see
   Normal codes one LSB short).

Planted keeper slip stalled the ring
   A ring keeper drawn ten times too wide stops the ring, so the lsb row gives no figure and the
   slip is no catch. The circuit slip is a comparator input pair ten times too wide.

Ring power held by fixed node load
   Most of a ring node's load does not scale with the stage, because the wiring, keepers,
   comparator input and shifter input stay. With the node wiring at 11.2 to 11.7 fF, stage
   drivers at 0.75 of their width read 157 ps at ss_hot, and a PMOS of 1.5 times the NMOS read
   148 ps, both against the 135 ps goal. The keeper PMOS is now at minimum, each keeper shares
   its drain with the reset device beside it, and the node wiring is 10.0 to 10.5 fF, so the
   drivers come down to 1.32 um NMOS and 2.64 um PMOS at 134.2 ps (ss_hot and ss_cold). The
   channel's VDDRO power at tt falls from 0.995 to 0.80 mW, against 0.70 mW planned. About
   2.4 fF of each node's wiring is still the metal-3 rise from its comparator through the NMOS
   row, and the shifter's 2.2 um input pair and its dummies put about 4 fF of gate on every
   node. Not fixed.

Comparator row wider than the ring
   Each comparator was 22 um wide against an 11.4 um stage, so the outer inputs rose beyond the
   stages and every node line was padded to 26.5 um. A search over the mirroring of every
   comparator found no shorter node. The width came from the PMOS row, where a PMOS whose drain
   runs down to a low channel track met the NMOS straps running up and pushed the rest of the
   row along by up to 4 um. A device without a jumper now drops back into the first gap that is
   clear, and the comparators are 18.4 um wide. With the narrower stages that the shared keeper
   drains give, the longest node is 22.3 um.

Shifter output and toggle stage in one block
   The shifter's output stage and toggle stage 0 drawn as one block put 23 fF on B1, where it
   carried 14 fF, and 16 fF on N1, because the shared channel grew by the CK0 and B1 tracks and
   every column to the lower bus grew with it. They stay two blocks.

Assembler setup at the slow corner after CAL_OFFSET -1
   With CAL_OFFSET at -1 the flow read a setup slack of -0.075 ns at the slow corner, on the path
   from PH0 through the phase decode and a carry that rippled up the 16-bit calibration code.
   Each offset subtraction is now split at the fine code: the count less the offset's whole
   periods is formed with and without a borrow beside the decode, which only selects one. The
   same flow then read 0.456 ns (make flow).

Ring stalled at the carry at ss_cold
   The carry bench's stops, bisected onto the decision point of the T3 rise, read codes 16 and 0
   at ss_cold where 31 and 32 meet (OFFSET 0). A stop inside a window of about 5 ps freezes the ring with T3
   and TB3 both near 0.75 V on a 1.5 V VDDRO at 0 C, where the minimum keepers barely conduct, and
   the pair stays within 0.2 V for about 20 ns. T3 then resolves upwards and the counter ripples
   from 3 to 4 while the assembler captures Q. Not fixed.

Integration
-----------

Sweep started below the shortest interval
   The first stop sweep started 4 transitions after the start, and its first 20 conversions
   gave no code, because the stop flip-flop is armed only about 470 ps after SPKN falls. The
   sweep now starts at transition 12, above 0.7 ns at every corner.

Codes out of order from step control
   At ff_cold and ss_hot the carry and sweep benches read single codes out of order at bin
   edges, 29 29 30 29 30 30 at ss_hot and a 12 between two 11s at ff_cold. Those benches ran
   every conversion one after another in one long transient, so each conversion's ring phase
   carried a few picoseconds of the step control's history, and a rerun of the six ss_hot stops
   at a relative tolerance of 1e-5 with a 2 ps maximum step moved the bin edge by about 20 ps
   and read them in order. Tightening the tolerance to 1e-4 made the runs three times slower and
   left the ss_hot bubble. Every conversion now leaves one shared transient just before its own
   stop edge (the simulator is forked there), so all of them share one history up to the stop,
   and the sweep and carry read no bubble at tt, ss_hot and ff_cold at the default tolerance.

Stops placed off their bins
   The first pass estimates where a stop freezes the ring from the ring's start, which put the
   sweep's first bin edge about 0.4 LSB away from where it lies on the schematic (seven steps of
   the first code in place of four at tt) and 2.5 LSB away with the drawn core, whose ring starts
   more slowly than it stops. Every bench now bisects each edge it needs within 4 LSB of the
   estimate in seven conversions, and places its stops from the edge found.

Conversion benches too slow
   A stop sweep took 28 to 34 minutes at one corner. Restarting each conversion from reset
   with ``reset`` re-read the kit's models (about 12 s a conversion), a 100 MHz assembler clock
   from a pulse source cost about 90 time steps in each conversion, and XSPICE sets the
   truncation tolerance to 1 for the whole circuit, which a looser tolerance cannot undo without
   a 5% error in the ring period. The clock is now a digital oscillator gated on after each
   stop, each conversion is forked from the shared transient, and devices whose terminals have not
   moved are not evaluated again (about 19% fewer CPU seconds, with the stop timing moved by
   0.03 ps), so a sweep costs about 100 time steps a conversion.

Idle bench too slow
   The idle bench took 16 minutes. Its 100 MHz assembler clock switched a thousand times through
   the 10 us hold for nothing, and a 2 ns maximum step took 5,000 steps where STOP's edges already
   set the steps. The clock now stays off, the maximum step is 10 ns and devices that hold still
   are not evaluated again, which brings the run to about 6 minutes. A sine on STOP's driver, to
   spare the solver the pulse source's corners, made it slower (over 10 minutes), and so did
   200 ps input edges.

Counter bench at VDDRO 1.5 V
   At ss_cold the shifter driven at 440 ps does not switch at all, old buffer or new, because
   440 ps is 1.2 times the rate of the fastest ring on a 1.98 V VDDRO and a ring on 1.5 V runs at
   about 1292 ps. At 1.2 times its own rate (1077 ps) the shortest CK0 phase is 498 ps. The
   counter row keeps ff_cold and ss_hot.

Icarus co-simulation stalled
   A convert run with the assembler co-simulated through Icarus (d_cosim with ivlng) stopped
   making progress in its first transient and was ended by the 10 minute limit, with about a
   minute of processor time used. The same deck completed when run again, so the stall is
   intermittent. The assembler is now co-simulated through a library that Verilator builds
   (``ngspice vlnggen``), which runs in the simulator's own thread.

Model
-----

Freeze counted on the phase alone
   The model bench bisects the STOP time at which a transition is just kept, and first read the
   frozen ring's phase, modulo 8, against an estimate of the stop path that left out the ring's
   enable. At ss_hot and VDDRO 1.98 V the enable takes more than four stage delays, the phase
   named the wrong period, and the offset read -10.6 LSB. Reading Q0 and Q1 as well showed the
   counter one count ahead of the ring after a T3 rise that the freeze regenerated back (listed
   as carry-low-vddro). The bench now counts the transitions on the ring nodes over the whole
   run, a crossing undone by the next crossing of the same node counting as none.

Normal codes one LSB short
   The model bench placed each stop by the start of the STOP source's ramp, ahead of the bench's
   buf_2 driver, so its freeze delay held the driver's 95 to 134 ps and its zero-interval offset
   read -0.3 to +0.4 LSB where the channel's lay near -0.8 LSB. OFFSET was set to 0 from it, and
   every normal code read about one LSB short of its interval from SPKN falling to STOP rising
   (1.20 LSB at tt at the worst bin edge of the convert stops). The convert, interval and carry
   rows compared codes with each other or with a fitted line, so the offset cancelled in them.
   The bench now times each stop at the STOP pin, the model reads the offset at -0.60 to
   -0.80 LSB, and OFFSET is -1. Each code is now also held to its own interval (convert_code,
   interval_code, carry_code) and the model's code to two transistor conversions a quarter LSB
   either side of one of its edges (model_code).

One freeze delay for both edges
   With the stops timed at the pin, the model_code check at ss_cold (VDDRO 1.5 V) read code 5 a
   quarter LSB before the model's edge of transition 5. Bisected on the transistors, the falling
   transitions 3, 4, 9 and 10 lay within 0.03 LSB of the model and the rising transitions 5 to 8
   0.24 LSB earlier, because the enable cuts the stages' NMOS and PMOS at different moments. A
   first-period correction was tried first and dropped, since the free-running ring's
   transitions 5 to 8 lie within 1 ps of the steady ring. The bench now bisects a falling and a
   rising transition at each VDDRO, and the model keeps a rising transition for a stop 11 to
   63 ps later than a falling one.
