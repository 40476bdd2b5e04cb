| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| start-to-stop conversion on transistors, assembler co-simulated | at most 1 | 0.031553 | LSB | tt | 0.031553 | 0.031553 | met on the schematic |
| start-to-stop conversion on transistors at every corner, assembler co-simulated | at most 1 | 0.056989 | LSB | ss_hot | 0.010563 | 0.056989 | met on the schematic |
| ring period / 8 at Vddro 1.8 V, transistors with the core extracted | at most 150 | 131.58 | ps | ss_hot vddro=1.8 | 98.688 | 131.58 | met on the schematic |
| 140 ring periods, across the carry into the top counter bit, assembler co-simulated | at most 1 | 0.10206 | LSB | ss_hot | 0.0080421 | 0.10206 | met on the schematic |
| largest \|DNL\| over the stop sweep in LSB/8 steps, transistors with the core extracted | at most 0.6 | 0.125 | LSB | ss_hot | 3.5203e-10 | 0.125 | met on the schematic |
| largest code error for stop edges across the coarse-carry boundary, assembler co-simulated | at most 1 | 0.5 | LSB | tt | 0.4375 | 0.5 | met on the schematic |
| codes out of order across the coarse-carry boundary, assembler co-simulated | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| calibrated 60 ns interval, worst over Vddro 1.5 to 1.98 V, from the model | at most 1.5 | 2.184 | LSB | ff_cold | 0.7258 | 2.184 | missed on the schematic |
| Vdd plus Vddro power over a 100 ns conversion, transistors | at most 1.3 | 1.9786 | mW | tt | 1.9786 | 1.9786 | missed on the schematic |
| Vdd plus Vddro current with the ring gated off, from a transient, transistors | at most 2 | 0.5001 | uA | ff_cold temp=85 vdd=1.98 vddro=1.98 | 0.5001 | 0.5001 | met on the schematic |
| state bits that change in 10 us of hold after a conversion, transistors | at most 0 | 0 |  | ff_cold temp=85 vdd=1.98 vddro=1.98 | 0 | 0 | met on the schematic |
| model LSB against the transistors' LSB at Vddro 1.8 V | at most 5 | 0.1724 | % | ss_hot | 0.07007 | 0.1724 | met on the schematic |
| assembler bench around the model, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs still unknown after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| routing, DRC and antenna violations of the assembler's stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack at the slow and fast corners with a 5% derate | at least 0 | 0.3719 | ns | tt | 0.3719 | 0.3719 | met |
| worst hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.1551 | ns | tt | 0.1551 | 0.1551 | met |
| largest \|DNL\| of the fine bins over 20 fixed-seed mismatch samples, transistors | at most 0.9 | 0.21112 | LSB | tt sample 10 | 0.14316 | 0.21112 | met on the schematic (stretch) |
| accumulated ring jitter at 100 ns, an estimate from .noise by the model | at most 10 | 2.376 | ps | ss_cold | 1.421 | 2.376 | met on the schematic (stretch) |
| calibration conversion of 16 STOP periods of 8 ns against 16 T_STOP over the run's LSB, assembler co-simulated | at most 1 | 2.6352 | LSB | ff_cold | 0.62474 | 2.6352 | missed on the schematic |
| codes out of order over the stop sweep in LSB/8 steps, every corner | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| counts lost or gained by toggle stage 0 over 40 input periods of 440 ps after reset, level shifter driven from VDDRO inverters, 20 fixed-seed mismatch samples | at most 0 | 0 |  | ff_cold sample 1 | 0 | 0 | met on the schematic |
| start-to-stop conversion, slow and cold at low VDD and high VDDRO, assembler co-simulated | at most 1 | 0.037485 | LSB | ss_hot temp=0 | 0.037485 | 0.037485 | met on the schematic |
| start-to-stop conversion, fast and hot at low VDD, assembler co-simulated | at most 1 | 0.036709 | LSB | ff_cold temp=85 | 0.036709 | 0.036709 | met on the schematic |
| probability that a photon arriving uniformly within a 50 ns STOP period reads more than 1 LSB from both edges' codes, from the stop flip-flop's fitted resolving time | at most 0.0001 | 4.2348e-06 |  | ss_hot | 2.9867e-07 | 4.2348e-06 | met on the schematic |
