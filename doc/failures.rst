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

Integration
-----------

Icarus co-simulation stalled
   A convert run with the assembler co-simulated through Icarus (d_cosim with ivlng) stopped
   making progress in its first transient and was ended by the 10 minute limit, with about a
   minute of processor time used. The same deck completed when run again, so the stall is
   intermittent. The assembler is now co-simulated through a library that Verilator builds
   (``ngspice vlnggen``), which runs in the simulator's own thread.
