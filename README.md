# levelstamp

levelstamp is a per-pixel time-to-digital channel for a SPAD time-of-flight and
fluorescence-lifetime sensor on SKY130. A photon's avalanche on the SPAD is quenched passively
and shifted to Vdd by a thick-oxide inverter. The first such edge while WINDOW is high starts a
4-stage pseudo-differential gated ring oscillator on its own rail VDDRO, and the next rising STOP
edge gates it off. The frozen ring state is read by four balanced dynamic comparators as a 4-bit
Johnson phase, and an 8-bit ripple counter of TSPC toggle stages, clocked from the last ring stage
through a cross-coupled level shifter, counts ring periods. A SystemVerilog assembler turns phase
and count into an 11-bit code whose LSB is one ring stage delay (the ring period over 8).

```
 bench SPAD          quench               trigger                   core                             assembler
 VHV-|<-ANODE-+-[MQ g5v0, gate VQ]     +--------------+  S   +-------------------------+ PH[3:0] +------------+
              +-[thick inv]-SPKN ----->| mux (CAL)    |----->| ring on VDDRO, T/TB[3:0]|-------->| decode     |
 STOP -----+-----[replica thick inv]-->| start FF     |      | 4x comparator into VDD  | CK0     | offsets    |-> CODE
           +-------------------------->| stop FF, /16 |      | levelshift -> toggle #0 |-------->| LATCH sync |-> CODE_VALID
 WINDOW, R, CAL ---------------------->| LATCH delay  |LATCH>|                         | Q0      |            |
                                       +--------------+      +-------------------------+ Q[7:1]  | (sc_hd)    |
                                                              toggle #1..#7 (ripple) ----------->+------------+
```

## Results

Every figure below is from the schematic netlists with estimated wire loads, taken before the
core was drawn, simulated in ngspice by `signoff run signoff/levelstamp.toml`, with the
assembler co-simulated where the bench needs a code. A figure is the worst over the corners that
its row names. The calmode figures were taken with `signoff sim signoff/levelstamp.toml calmode`
after the calibration offset was set to its typical value. The level shifter and toggle stage were
resized after the whole run, and the power and counter rows were then taken again with
`signoff sim signoff/levelstamp.toml power --corner tt` and
`signoff sim signoff/levelstamp.toml counter --corner ff_cold` (and `--corner ss_hot`). After the
change `signoff sim` also gave an LSB of 89.3 ps and a conversion error of 0.003 LSB at tt, an
interval error of 0.83 LSB at ss_hot (0.67 before), a carry error of 0.56 LSB with the same single
bubble at ss_hot, and an idle current of 0.31 uA with no held bit changed at ff_cold. The other
corners of those rows were not run again.

| row | limit | worst | where | status |
|---|---|---|---|---|
| conversion error, tt (convert_tt) | 1 LSB | 0.02 LSB | tt | met |
| conversion error, every corner (convert) | 1 LSB | 0.12 LSB | ss_cold | met |
| LSB at VDDRO 1.8 V (lsb) | 150 ps | 104.5 ps | ss_hot (tt 89.2, ss_cold 101.8, ff_cold 77.0) | met, schematic |
| 140-period interval (interval) | 1 LSB | 0.83 LSB | ss_hot | met |
| DNL over the stop sweep (dnl) | 0.6 LSB | 0.125 LSB | tt, ss_hot, ff_cold | met, schematic |
| carry error (carry_error) | 1 LSB | 0.56 LSB | ss_hot | met |
| carry bubbles (carry_bubbles) | 0 | 1 | ss_hot | missed, open |
| active power (power) | 1.3 mW | 1.18 mW | tt | met |
| idle current (idle_current) | 2 uA | 0.30 uA | ff, 85 C, 1.98 V | met |
| held bits changed in 10 us (idle_hold) | 0 | 0 | ff, 85 C, 1.98 V | met |
| DNL under mismatch, stretch (dnl_mismatch) | 0.9 LSB | 0.22 LSB | tt, 20 samples | met |
| counts lost or gained by toggle stage 0 at a 440 ps input period (counter_miscounts, project row) | 0 | 0 | ff_cold and ss_hot, 20 samples each | met |
| calibration conversion (calmode, project row) | 1 LSB | 1.14 LSB | ff_cold (tt 0.32, ss_cold 0.76, ss_hot 1.08) | missed, open |
| calibrated 60 ns error, model LSB, jitter | | | | model not built |
| assembler bench, reset test, flow | | | | not built |

At ff_cold with VDDRO at 1.98 V the LSB is 66 ps, so 2047 LSB span 135 ns. The shortest interval
that the trigger converts is about 0.5 ns, because the stop flip-flop is armed about 470 ps after
SPKN falls. A recorded stop sweep at ff_cold is in `results/sweep_ff_cold.csv`.

Since the core is drawn, `signoff/levelstamp.toml` simulates it as extracted. The channel's LSB
is then 107.5 ps at tt, 124.8 ps at ss_hot, 123.4 ps at ss_cold and 93.3 ps at ff_cold
(`signoff sim signoff/levelstamp.toml lsb --corner CORNER`). Its active power at tt is 1.38 mW,
of which VDDRO carries 0.99 mW and VDD 0.39 mW (`signoff sim signoff/levelstamp.toml power
--corner tt`), and its idle current at ff, 85 C and 1.98 V is 0.31 uA with no held bit changed
(`signoff sim signoff/levelstamp.toml idle --corner ff_cold`). The conversion fails with the
resized ring: `signoff sim signoff/levelstamp.toml convert --corner tt` reads an error of 168 LSB,
because the level shifter cannot follow a ring period of 0.89 ns and toggle stage 0 misses most
periods (see `signoff/pending`). The other rows and corners have not been rerun with the drawn
core.

## Core layout

`make layout` draws the core with `layout/core.py` into `build/layout/core.gds`, extracts it
with `signoff extract signoff/core.toml core` into `build/extracted/core.spice`, and redraws
`doc/core_layout.png`. Every device takes its width and length from the `spice/` netlists when
the script runs, and devices wider than 3.5 um are drawn as equal parallel fingers.

The four ring stages are placed in folded order (0, 1, 3, 2), each stage a row of NMOS under a
row of PMOS in columns. In every stage the Q half and the QB half keep their driver, reset and
keeper columns side by side, with the two keepers in the middle, so that each output spans four
columns. The eight node lines run in the gap between the two rows and are all of one length. The
four comparators are identical and sit in one row under the ring, the outer two mirrored so that
every input group faces the middle. Each comparator block starts with its two input transistors
and the two level-shifter input gates on the same nodes (dummies, or the real pair on T3 and
TB3), and their gates rise into the ring on metal 3. The other blocks (the enable and reset
drivers, the level shifter and toggle stage 0) are rows of NMOS and PMOS that face one metal-2
channel, with a metal-3 column for every net that leaves the block and a bus above and below the
core.

The comparator row is wider than the ring, so the ring has empty margins at both ends, over which
four of the node lines end. These margins are filled with grounded metal-1 straps under the node
lines. A line over a margin then crosses as many straps as a line over the stages, and the eight
node loads stay within 2% of each other. Without the straps the nodes of the two skip links
(T0, TB0, T2, TB2) carried about 1 fF more than the rest.

The extracted wiring is about 12 fF on each ring node, where the first sizing assumed 2 fF. The
ring is sized for that load with narrow input devices (1.6 um NMOS, 3.2 um PMOS) over enable
devices twice as wide, because the enable devices are off the nodes and their width speeds the
stack without loading the ring. The comparators' input pair is at minimum width, because the
keepers bring the ring nodes to the rails before LATCH rises. With regenerated inputs a
comparator then decides in about 0.5 ns at ss_cold with VDDRO at 1.5 V (ngspice on the core lsb
deck with LATCH-to-decision measures added), well inside the 10 ns before the assembler's
synchroniser samples LATCH.

| figure | value | command, corner |
|---|---|---|
| DRC (KLayout and Magic), LVS, PEX | pass | `signoff run -j 2 signoff/core.toml` |
| core area | 9013 um2 | `signoff run -j 2 signoff/core.toml` |
| LSB of the core alone (lsb, limit 150 ps, goal 135 ps) | 111.2 ps | tt, same run |
| | 129.5 ps | ss_hot, same run |
| | 126.5 ps | ss_cold, same run |
| | 96.2 ps | ff_cold, same run |
| VDDRO power of the core alone while the ring runs | 0.99 mW | tt, printed by the same run |
| load of each ring node | 28.6 to 29.1 fF, spread 1.8% (limit 3%) | `python3 -m levelstamp.balance build/extracted/core.spice` |
| wiring on each ring node | 12.2 to 12.7 fF | extracted capacitors in `build/extracted/core.spice` |

`signoff/core.toml` holds the design target of 135 ps for the LSB as a goal. The planted
comparator fault (an input pair ten times too wide) gives 144.5 ps at ss_hot, so it fails the
goal but not the 150 ps row, and stays open.

## Set-up

On a fresh machine these two commands do all the set-up. Each installs the Python packages
that it needs and builds the co-simulated assembler from source.

| command | what it does |
|---|---|
| `make sim CORNER=ss TEMP=85` | one full start-to-stop conversion on transistors, assembler co-simulated; prints the codes and the error |
| `make test` | the Python tests, then `signoff run signoff/levelstamp.toml` whole, then the list of open items |

`CORNER` takes a process (`tt`, `ss` for ss_hot, `ff` for ff_cold) or a corner name (`tt`,
`ss_hot`, `ss_cold`, `ff_cold`), and `TEMP` overrides the corner's temperature.

Other targets:

| command | what it does |
|---|---|
| `make tables` | gm/ID and inverter-delay sweeps of the kit's devices at tt, ss and ff, into `tables/` |
| `make sweep CORNER=ff` | the stop sweep in LSB/8 steps at one corner, recorded in `results/sweep_CORNER.csv` |
| `make layout` | draws and extracts the core (needs gdstk), see Core layout |

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. `make test` runs
`signoff run signoff/levelstamp.toml`, which simulates every bench at the corners of the locked
limits (`signoff/levelstamp.limits.toml`, a copy of the locked file) and holds each figure to
its row. Its last line is the verdict. Only `SIGNOFF PASS` means that the channel is signed off.
`SIGNOFF OPEN` means that every failing item is listed in `signoff/pending` with its reason,
which is where the channel stands now. `SIGNOFF FAIL` fails `make test` and CI.

`make test` first draws and extracts the core, and after the channel it runs
`signoff run signoff/core.toml` on the drawn core alone (kind analog, limits in
`signoff/core.limits.toml`): DRC in KLayout and Magic, LVS, extraction, the lsb row at the four
corners and the two planted faults of `tests/faults/`. That run takes about 4 minutes on 2 cores.

The whole `signoff run` took 36 minutes on 8 cores (181 CPU-minutes), measured while one more
sweep ran beside it. That is well over the plan's budget of about 100 CPU-minutes. The sweep and
carry benches run with a relative tolerance of 1e-4, because the default one lets the simulated
stop timing wander by a few ps between conversions and flips codes at bin edges. A sweep then takes
about 25 minutes at one corner against the planned 6, and a carry run about 12 against 4. The
other benches take 1.5 to 8 minutes each (idle about 8 against 2).

## Tree

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block: quench, trigger, ring, comparator, levelshift, toggle, and the parents core and levelstamp |
| `benches/` | ngspice decks of the sign-off benches, their fixture and the bench SPAD model |
| `rtl/`, `tb/` | the code assembler and its one-vector wrapper for d_cosim |
| `layout/` | the gdstk script that draws the core |
| `levelstamp/` | Python measurements (DNL, carry residual, bubbles, ring node loads), the sweep recorder and the sizing tables |
| `tests/` | Python tests, with recorded cases in `tests/cases/` |
| `doc/` | the design review table, the design failure notes and the picture of the core layout |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `tables/`, `results/` | generated sizing tables and recorded sweeps, each naming the command that made it |
