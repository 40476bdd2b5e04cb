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

Comparator near mid-rail at ss_cold
   With 100 mV around 0.75 V the comparator takes 820 ps to decide, because the input pair is
   barely on. The comparators see regenerated inputs, where they decide in 187 ps, because LATCH
   rises about 0.8 ns after S falls.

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

Integration
-----------

Sweep started below the shortest interval
   The first stop sweep started 4 transitions after the start, and its first 20 conversions
   gave no code, because the stop flip-flop is armed only about 470 ps after SPKN falls. The
   sweep now starts at transition 12, above 0.7 ns at every corner.

Codes out of order from step control
   At ff_cold and ss_hot the carry bench read single codes out of order at bin edges. With the
   relative tolerance at 1e-4 in place of 1e-3 the ff_cold carry run reads every code in order,
   so the sweep and carry benches now run at 1e-4. One bubble remains at ss_hot and is listed as
   open.

Icarus co-simulation stalled
   A convert run with the assembler co-simulated through Icarus (d_cosim with ivlng) stopped
   making progress in its first transient and was ended by the 10 minute limit, with about a
   minute of processor time used. The same deck completed when run again, so the stall is
   intermittent. The assembler is now co-simulated through a library that Verilator builds
   (``ngspice vlnggen``), which runs in the simulator's own thread.
