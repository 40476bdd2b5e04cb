| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| start-to-stop conversion on transistors, assembler co-simulated | at most 1 | 0.058027 | LSB | tt | 0.058027 | 0.058027 | met on the schematic |
| start-to-stop conversion on transistors at every corner, assembler co-simulated | at most 1 | 0.058027 | LSB | tt | 0.0043225 | 0.058027 | met on the schematic |
| ring period / 8 at Vddro 1.8 V, transistors with the core extracted | at most 150 | 134.57 | ps | ss_hot vddro=1.8 | 102.5 | 134.57 | met on the schematic |
| 140 ring periods, across the carry into the top counter bit, assembler co-simulated | at most 1 | 0.055718 | LSB | ff_cold | 0.013168 | 0.055718 | met on the schematic |
| largest \|DNL\| over the stop sweep in LSB/8 steps, transistors with the core extracted | at most 0.6 | 0.125 | LSB | ss_hot | 2.8121e-10 | 0.125 | met on the schematic |
| largest code error for stop edges across the coarse-carry boundary, assembler co-simulated | at most 1 | 0.5 | LSB | tt | 0.4375 | 0.5 | met on the schematic |
| codes out of order across the coarse-carry boundary, assembler co-simulated | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| calibrated 60 ns interval, worst over Vddro 1.5 to 1.98 V, from the model | at most 1.5 | 0.8695 | LSB | ss_cold | 0.7461 | 0.8695 | met on the schematic |
| Vdd plus Vddro power over a 100 ns conversion, transistors | at most 1.3 | 1.7337 | mW | tt | 1.7337 | 1.7337 | missed on the schematic |
| Vdd plus Vddro current with the ring gated off, from a transient, transistors | at most 2 | 0.49098 | uA | ff_cold temp=85 vdd=1.98 vddro=1.98 | 0.49098 | 0.49098 | met on the schematic |
| state bits that change in 10 us of hold after a conversion, transistors | at most 0 | 0 |  | ff_cold temp=85 vdd=1.98 vddro=1.98 | 0 | 0 | met on the schematic |
| model LSB against the transistors' LSB at Vddro 1.8 V | at most 5 | 0.1913 | % | ss_hot | 0.04334 | 0.1913 | met on the schematic |
| assembler bench around the model, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs still unknown after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| routing, DRC and antenna violations of the assembler's stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack at the slow and fast corners with a 5% derate | at least 0 | 0.5316 | ns | tt | 0.5316 | 0.5316 | met |
| worst hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.1497 | ns | tt | 0.1497 | 0.1497 | met |
| largest \|DNL\| of the fine bins over 20 fixed-seed mismatch samples, transistors | at most 0.9 | 0.24788 | LSB | tt sample 4 | 0.13617 | 0.24788 | met on the schematic (stretch) |
| accumulated ring jitter at 100 ns, an estimate from .noise by the model | at most 10 | 2.662 | ps | ss_cold | 1.644 | 2.662 | met on the schematic (stretch) |
| calibration conversion of 16 STOP periods of 8 ns against 16 T_STOP over the run's LSB, assembler co-simulated | at most 1 | 0.78125 | LSB | tt | 0.068328 | 0.78125 | met on the schematic |
| largest error of a conversion's own code (its bin centre) against its interval from SPKN falling to STOP rising at VDD/2, at both ends of each bisected edge and at the bin centres of the convert stops, assembler co-simulated | at most 1 | 0.79284 | LSB | ss_cold | 0.67408 | 0.79284 | met on the schematic |
| largest error of a conversion's own code against its interval from SPKN falling to STOP rising at VDD/2, the 140-period stops and their reference, assembler co-simulated | at most 1 | 0.77946 | LSB | ss_cold | 0.67945 | 0.77946 | met on the schematic |
| largest error of a conversion's own code against its interval from SPKN falling to STOP rising at VDD/2, over the carry stops in LSB/8 steps, assembler co-simulated | at most 1 | 0.81189 | LSB | tt | 0.6297 | 0.81189 | met on the schematic |
| transistor conversions a quarter LSB either side of the model's edge of one transition, at the corner's VDDRO, whose code differs from the model's code at the measured interval | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| codes out of order over the stop sweep in LSB/8 steps, every corner | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| codes other than the two that meet, read in the last 12 of 20 bisections of the stop onto each T3 edge's decision point (bracket about 1 fs), assembler co-simulated | at most 0 | 2 |  | ss_cold | 0 | 2 | missed on the schematic |
| codes other than the two that meet at each T3 edge's decision point, VDDRO 1.5 V, assembler co-simulated | at most 0 | 0 |  | ss_hot vddro=1.5 | 0 | 0 | met on the schematic |
| largest code error for stop edges across the coarse-carry boundary at VDDRO 1.5 V, assembler co-simulated | at most 1 | 0.4375 | LSB | ss_hot vddro=1.5 | 0.4375 | 0.4375 | met on the schematic |
| largest error of a conversion's own code against its interval from SPKN falling to STOP rising over the carry stops at VDDRO 1.5 V, assembler co-simulated | at most 1 | 0.80462 | LSB | ss_hot vddro=1.5 | 0.80462 | 0.80462 | met on the schematic |
| counts lost or gained by toggle stage 0 over 40 input periods of 440 ps after reset, level shifter driven from VDDRO inverters, 20 fixed-seed mismatch samples | at most 0 | 0 |  | ff_cold sample 1 | 0 | 0 | met on the schematic |
| start-to-stop conversion, slow and cold at low VDD and high VDDRO, assembler co-simulated | at most 1 | 0.00075684 | LSB | ss_hot temp=0 | 0.00075684 | 0.00075684 | met on the schematic |
| largest error of a conversion's own code against its interval from SPKN falling to STOP rising, slow and cold at low VDD and high VDDRO, assembler co-simulated | at most 1 | 0.54625 | LSB | ss_hot temp=0 | 0.54625 | 0.54625 | met on the schematic |
| start-to-stop conversion, fast and hot at low VDD, assembler co-simulated | at most 1 | 0.033384 | LSB | ff_cold temp=85 | 0.033384 | 0.033384 | met on the schematic |
| largest error of a conversion's own code against its interval from SPKN falling to STOP rising, fast and hot at low VDD, assembler co-simulated | at most 1 | 0.81141 | LSB | ff_cold temp=85 | 0.81141 | 0.81141 | met on the schematic |
| Vdd plus Vddro current with the ring gated off after a conversion, from a transient, transistors | at most 2 | 0.3971 | uA | ff_cold temp=85 vdd=1.62 | 0.3971 | 0.3971 | met on the schematic |
| probability that a photon arriving uniformly within a 50 ns STOP period reads more than 1 LSB from both edges' codes, from the stop flip-flop's fitted resolving time | at most 0.0001 | 2.7879e-05 |  | ss_hot | 2.5455e-06 | 2.7879e-05 | met on the schematic |
