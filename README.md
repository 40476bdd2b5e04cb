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
 bench SPAD          quench               trigger                       core                             assembler
 VHV-|<-ANODE-+-[MQ g5v0, gate VQ]     +--------------+          +-------------------------+ PH[3:0] +------------+
              +-[thick inv]-SPKN ----->| mux (CAL)    |-STARTED->| ring on VDDRO, T/TB[3:0]|-------->| decode     |
 STOP -----+-----[replica thick inv]-->| start FF     |-STOPPED->| 4x comparator into VDD  | CK0     | offsets    |-> CODE
           +-------------------------->| stop FF, /16 |          | levelshift -> toggle #0 |-------->| LATCH sync |-> CODE_VALID
 WINDOW, R, CAL ---------------------->| LATCH delay  |-LATCH--->|                         | Q0      |            |
                                       +--------------+          +-------------------------+ Q[7:1]  | (sc_hd)    |
                                                                  toggle #1..#7 (ripple) ----------->+------------+
```

## Results

Every figure in the table comes from one CI run (`.ci/run` in a fresh clone with an empty HOME,
`make test`, on commit 648a476), with the core (ring, comparators, level shifter, toggle stage 0
and dummies) simulated as drawn and extracted, and the rest of the channel (quench, trigger,
toggle stages 1 to 7) on the schematic. The assembler is co-simulated where a bench needs a code.
A figure is the worst over the corners that its row names. `doc/datasheet.rst` lists every row
with its margin, written by `make datasheet` from the same run.

| row | limit | worst | where | status |
|---|---|---|---|---|
| conversion error, tt (convert_tt) | 1 LSB | 0.058 LSB | tt | met |
| conversion error, every corner (convert) | 1 LSB | 0.058 LSB | tt (ss_hot 0.004, ss_cold 0.024, ff_cold 0.018) | met |
| LSB at VDDRO 1.8 V (lsb) | 150 ps | 134.6 ps | ss_hot (tt 116.9, ss_cold 134.3, ff_cold 102.5) | met |
| 140-period interval (interval) | 1 LSB | 0.056 LSB | ff_cold | met |
| each code against its own interval, convert stops (convert_code, project row) | 1 LSB | 0.79 LSB | ss_cold (tt 0.76, ss_hot 0.67, ff_cold 0.69) | met |
| the same, 140-period stops (interval_code, project row) | 1 LSB | 0.78 LSB | ss_cold (tt 0.76, ss_hot 0.68, ff_cold 0.69) | met |
| the same, carry stops (carry_code, project row) | 1 LSB | 0.81 LSB | tt (ss_hot 0.70, ss_cold 0.81, ff_cold 0.63) | met |
| DNL over the stop sweep (dnl) | 0.6 LSB | 0.125 LSB | ss_hot, ff_cold (the step; tt and ss_cold 0) | met |
| codes out of order over the sweep (sweep_bubbles, project row) | 0 | 0 | every corner | met |
| carry error (carry_error) | 1 LSB | 0.5 LSB at its stops | tt, ss_hot, ss_cold | met at its stops; not met at ss_cold, through the listed carry_decisions stall |
| carry bubbles (carry_bubbles) | 0 | 0 at its stops | every corner | met at its stops; not met at ss_cold, through the listed carry_decisions stall |
| codes at the bisected T3 decision points of the carry (carry_decisions, project row) | 0 | 2 (codes 17 and 1 where 32 and 33 meet) | ss_cold (0 at tt, ss_hot, ff_cold) | missed, open |
| the same at VDDRO 1.5 V (carry_decisions_low_vddro, carry_error_low_vddro, carry_code_low_vddro, project rows) | 0, 1 LSB, 1 LSB | 0, 0.44 LSB, 0.80 LSB | ss_hot at VDDRO 1.5 V | met |
| calibrated 60 ns error over VDDRO 1.5 to 1.98 V (calibrated) | 1.5 LSB | 0.87 LSB | ss_cold (tt 0.82, ss_hot 0.78, ff_cold 0.75) | met, model |
| model codes against transistor conversions a quarter LSB either side of a model edge (model_code, project row) | 0 | 0 | every corner | met, model and transistors |
| active power (power) | 1.3 mW | 1.73 mW (VDDRO 0.81, VDD 0.93) | tt | missed, open |
| idle current (idle_current) | 2 uA | 0.49 uA | ff, 85 C, 1.98 V | met |
| idle current with VDD 1.62 V (idle_current_low_vdd, project row) | 2 uA | 0.40 uA | ff, 85 C, VDD 1.62 V, VDDRO 1.98 V | met |
| held bits changed in 10 us (idle_hold) | 0 | 0 | ff, 85 C, 1.98 V | met |
| model LSB against the transistors at 1.8 V (model_lsb) | 5 % | 0.19 % | ss_hot | met, model |
| assembler bench (logic_bench) | 0 | 0 failures | Icarus, 2,075 conversions | met |
| unknown outputs after reset (logic_reset) | 0 | 0 | Icarus | met |
| flow violations (flow_violations) | 0 | 0 | routed assembler, sky130hd | met |
| setup slack, slow and fast, 5% derate (flow_setup) | 0 ns | 0.532 ns | slow corner | met |
| hold slack, slow and fast, 5% derate (flow_hold) | 0 ns | 0.150 ns | fast corner | met |
| DNL under mismatch, stretch (dnl_mismatch) | 0.9 LSB | 0.25 LSB | tt, 20 samples | met |
| accumulated jitter at 100 ns, stretch, an estimate from .noise (jitter) | 10 ps | 2.7 ps | ss_cold (tt 1.8) | met, model |
| counter miscounts at a 440 ps input period (counter_miscounts, project row) | 0 | 0, shortest CK0 phase 190.4 ps | ff_cold and ss_hot, 20 samples each | met, schematic shifter |
| photon near a STOP edge, probability of an error over 1 LSB (photon_error, project row) | 1e-4 | 2.8e-5 | ss_hot (tt 2.5e-6) | met |
| calibration conversion at the bench's one STOP placement (calmode, project row) | 1 LSB | 0.78 LSB | tt (ss_hot 0.48, ff_cold 0.54, ss_cold 0.07) | met at that placement; another placement reads over 1 LSB at ff_cold (listed) |
| conversion at ss, 0 C, VDD 1.62 V, VDDRO 1.98 V (convert_ss_cold_low_vdd and convert_code_ss_cold_low_vdd, project rows) | 1 LSB | 0.0008 LSB, own code 0.55 LSB | ss_hot at 0 C | met |
| conversion at ff, 85 C, VDD 1.62 V (convert_ff_hot and convert_code_ff_hot, project rows) | 1 LSB | 0.033 LSB, own code 0.81 LSB | ff_cold at 85 C | met |
| core alone: LSB at VDDRO 1.8 V (core lsb, goal 135 ps) | 150 ps | 134.2 ps | ss_cold (ss_hot 134.2, tt 116.8, ff_cold 102.6) | met, goal met |

In that CI run every row of the channel's configuration is met except the power row and the
carry_decisions row (ss_cold), which are missed and listed in `signoff/pending`. The carry_error
and carry_bubbles rows meet their limits at their own stops, but are not met at ss_cold: there a
stop on the decision point of the carry's T3 rise reads code 17 or 1 where 32 and 33 meet,
through the stall listed under carry_decisions. The late-wrap
slip was caught (645 logic failures). The enable slip read a calibrated error of 5.6 LSB at
ff_cold, but its model bench ran out of its 8 minutes at tt and ss_cold beside the other benches,
so the fault check and the configuration ended SIGNOFF FAIL. The model bench now has 10 minutes,
and the CI run on commit 741ff9e (27.7 minutes of wall time, 178 CPU-minutes) gave the same
figures, caught the enable slip at 5.6 LSB (ff_cold) and ended SIGNOFF OPEN on the two listed rows.
The core's configuration ended
SIGNOFF PASS with both of its faults caught (the layout slip by LVS, the comparator slip at
153.8 ps at ss_cold).

The power of 1.73 mW at tt splits into 0.81 mW on VDDRO, all of it the ring, and 0.93 mW on VDD,
of which the level shifter (with CK0's wire and load) takes 0.60 mW, toggle stage 0 0.23 mW and
the trigger, comparators and counter stages 1 to 7 the remaining 0.10 mW. The split comes from a
copy of the power deck of the signoff run on commit 6fa46fe (the same core, and the same
1.73 mW), with the shifter's and toggle stage 0's PMOS on VDD sources of their own, run by hand
outside CI. The shifter charges its drawn wiring and fights its
ratioed cross-coupled pair at the 1.1 GHz ring rate, and its redesigns so far lost a mid-rail
stall or the low-VDD crossing (`doc/failures.rst`).

The convert, interval, sweep and carry benches place every stop from a bin edge that they bisect
in the same run. The convert and interval rows compare the code difference of two conversions
with their interval difference, and the carry error is the spread of the codes about a line of
unit slope, so a constant offset cancels in all three. The code rows (convert_code, interval_code,
carry_code) hold each code by itself: the centre of its bin, (code + 1/2) LSB, against its
interval from SPKN falling to STOP rising, each at VDD/2 at the channel's pins, with the LSB from
T0 in the same run. They take the conversions at both ends of every bisected edge and at the bin
centres, or every carry stop. The sweep's DNL is resolved to its LSB/8 step, so a DNL of 0 means
that every code was eight steps wide. The stop sweeps of the same run are recorded in
`results/sweep_CORNER.csv`.

## Ports and timing rules

The channel's ports, the assembler's ports and parameters, and the timing rules (R width, CAL
changes, shortest interval, code and time latencies) are in the datasheet, `doc/datasheet.rst`.

## Core layout

![core layout](doc/core_layout.png)

`make layout` draws the core with `layout/core.py` into `build/layout/core.gds`, extracts it
with `signoff extract signoff/core.toml core` into `build/extracted/core.spice`, and redraws
`doc/core_layout.png` (the picture above). Every device takes its width and length from the
`spice/` netlists when the script runs, and devices wider than 3.5 um are drawn as equal parallel
fingers. The core is 126.7 um by 48.5 um (6150 um2).

The four ring stages are placed in folded order (0, 1, 3, 2), each stage a row of NMOS under a
row of PMOS in columns. In every stage the Q half and the QB half keep their driver, reset and
keeper columns side by side, with the two keepers in the middle. The eight node lines run in the
gap between the two rows and are all of one length, the crossed T3-to-T0 link included. The four
comparators are identical and sit in one row under the ring, the outer two mirrored so that every
input group faces the middle. Each comparator block starts with its two input transistors and the
two level-shifter input gates on the same nodes (dummies, or the shifter's real pair on T3 and
TB3), and their gates rise into the ring on metal 3. Comparator 3 takes the last place in the row
and also holds the shifter's cross-coupled pair and first inverter, so that SET and RESET stay
inside one block. The shifter's output stage, toggle stage 0 and the enable and reset drivers are
rows of NMOS and PMOS that face one metal-2 channel, with a metal-3 column for every net that
leaves the block and a bus above and below the core.

The comparator row is wider than the ring, so the ring has empty margins at both ends, over which
four of the node lines end. These margins are filled with grounded metal-1 straps under the node
lines, so that a line over a margin crosses as many straps as a line over the stages.

The extracted wiring is about 10 fF on each ring node, where the first sizing assumed 2 fF. Each
keeper shares its drain with the reset device beside it, and the enable block sits beside the
ring's columns, mirrored so that EN, ENB, RST and RSTB face their ring columns. The ring is sized
for that load with narrow input devices (1.32 um NMOS, 2.64 um PMOS) over enable devices twice
as wide, because the enable devices are off the nodes and their width speeds the stack without
loading the ring. The comparators' input pair is at minimum width, because the
keepers bring the ring nodes to the rails before LATCH rises. The level shifter is sized for its
own drawn wiring (about 10 fF on SET, 7 fF on RESET and 20 fF on CK0). Toggle stage 0 is its own
cell (`spice/toggle_fast.sp`) with its main devices twice those of the later counter stages,
because its drawn nodes carry 11 to 17 fF of wiring each.

| figure | value | run |
|---|---|---|
| DRC (KLayout and Magic), LVS, PEX | pass | `signoff run signoff/core.toml` in the CI run on commit 648a476 |
| planted faults | the layout slip caught by LVS; the comparator slip caught at 153.8 ps (ss_cold) against the 150 ps row | same run |
| LSB of the core alone (lsb, limit 150 ps, goal 135 ps) | 116.8 ps | tt, same run |
| | 134.2 ps (meets the goal) | ss_hot, same run |
| | 134.2 ps (meets the goal) | ss_cold, same run |
| | 102.6 ps | ff_cold, same run |
| load of each ring node, wiring, gate and junction | 25.3 to 25.8 fF, spread 1.95% (limit 3%) | `python3 -m levelstamp.balance build/extracted/core.spice`, also `tests/test_node_balance.py` |

## Assembler flow

![assembler layout](doc/assembler_layout.png)

The assembler is placed and routed on sky130hd by the stock OpenROAD-flow-scripts flow in
`$FLOW_HOME`, on whatever `rtl/assembler.sv` holds. You run it with `make flow`, which calls
`python3 -m levelstamp.flow`. Yosys reads the SystemVerilog through `read_slang`. The flow
repairs the design at a slow corner (ss, 100 C, 1.60 V) and a fast corner (ff, -40 C, 1.95 V)
together, with the settings in `flow/config.mk`. Once it has finished, the script loads each
corner alone in OpenSTA with the routed netlist, the parasitics that OpenRCX extracted from the
routing and a derate of 5% on cells and nets, and reports the worst setup and hold slack over
both corners.

The clock period is 10 ns. Port budgets count from the mean arrival of the clock tree at the
registers (signoff's `sdc.tcl`, which `levelstamp/flow.py` finds beside the installed `signoff`
command and passes on as `SIGNOFF_SDC_TCL`), so the flow reads the constraints again once the tree is
built and repairs timing after that. `flow/constraint.sdc` gives the input and output budgets
with their reasons.

Most of the bench's time goes to the router, so the settings keep its work small. Yosys maps
with ABC's default script, which gives fewer cells on this RTL than its area script. The core
is filled to 45%, and every cell is padded by a site on either side, which leaves the router
fewer clashes between neighbouring pin accesses and shortens its search for them. Signals are
routed on met1 to met4. The detailed router reuses the access points that global routing found
and kept up to date through its repairs (`-no_pin_access`), because the search for them takes
as long as a routing pass. The flow's metrics at every stage are not reported. The phase decode in `rtl/assembler.sv` is
written as a table, so that synthesis does not build it from adder cells on the path from the
channel's inputs.

| figure (bench `flow`, row) | limit | value |
|---|---|---|
| routing DRC, antenna and KLayout DRC violations (flow_violations) | 0 | 0 |
| worst setup slack (flow_setup) | 0 ns | 0.532 ns, slow corner (fast 4.809) |
| worst hold slack (flow_hold) | 0 ns | 0.150 ns, fast corner (slow 0.540) |

The figures are from the flow bench of the CI run on commit 648a476 (`signoff run
signoff/levelstamp.toml`), which gave 1,317 cells after synthesis on a die of 183.1 um by
183.1 um. The picture above was drawn by `flow/layout_png.py` from `6_final.gds` of that bench
run. The violations add up the detailed router's DRC count (from
its log and its final report), the nets or pins that `check_antennas` finds on `6_final.odb`,
and the markers of the flow's KLayout DRC (its `make drc`). A report that is missing or cannot
be read stops the script with an error, and no figure is printed. The flow's own `make lvs`
fails as installed and is not used.

In that CI run the bench took 8 minutes 25 seconds of wall time, beside the other benches on an
8-core machine. Its stages took the times below, from the flow's `logs/`.

| stage | wall time |
|---|---|
| synthesis to clock tree (1_* to 4_*) | 70 s |
| global routing, with the search for pin access | 87 s |
| detailed routing | 196 s |
| KLayout DRC | 64 s |
| filler cells, GDS, extraction and final reports | 23 s |

Everything that the flow writes goes to `build/flow/` (or to the bench's run folder under
`build/signoff/`). Beside the flow's own `logs/`, `reports/` and `results/` you find `flow.log`,
`drc.log`, `antenna.log`, and `timing_slow.log` and `timing_fast.log` with the worst paths.

## Set-up

On a fresh machine these two commands do all the set-up. Each installs the Python packages
that it needs and builds the co-simulated assembler from source.

| command | what it does |
|---|---|
| `make sim CORNER=ss TEMP=85` | one full start-to-stop conversion on transistors, assembler co-simulated; prints the codes and the error |
| `make test` | the layout, the Python tests, then `signoff run` on both configurations in `signoff/`, then the list of open items |

`CORNER` takes a process (`tt`, `ss` for ss_hot, `ff` for ff_cold) or a corner name (`tt`,
`ss_hot`, `ss_cold`, `ff_cold`), and `TEMP` overrides the corner's temperature.

Other targets:

| command | what it does |
|---|---|
| `make tables` | gm/ID and inverter-delay sweeps of the kit's devices at tt, ss and ff, into `tables/` |
| `make sweep CORNER=ff` | the stop sweep in LSB/8 steps at one corner, recorded in `results/sweep_CORNER.csv` |
| `make layout` | draws and extracts the core, see Core layout |
| `make corners` | the lsb, convert and counter benches at the crossed process and passive corners, into `doc/corners_table.rst` |
| `make flow` | the assembler's flow on sky130hd and its timing, see Assembler flow |
| `make calib VDDRO=1.5` | the model through one calibration and 1,000 seeded 60 ns intervals at one VDDRO and corner (`CORNER`, tt by default), recorded in `results/calib_CORNER_VDDRO.txt`; see `doc/model.rst` |
| `make inl`, `make density` | the model's full-scale INL, and a code-density test of 100,000 seeded photons against each recorded sweep, recorded in `results/` |
| `make datasheet` | `doc/datasheet.rst` and its plots from the last whole `signoff run` (copied into `results/signoff/` first) or from the copy already there |

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. `make test` draws and
extracts the core, runs the Python tests, then `signoff run signoff/levelstamp.toml` (the channel,
kind models, every bench at the corners of the locked limits in `signoff/levelstamp.limits.toml`)
and `signoff run signoff/core.toml` (the drawn core alone, kind analog: DRC in KLayout and Magic,
LVS, extraction, the lsb row at four corners and its two planted faults). The channel's
configuration also holds two planted faults, a slipped length in the ring's enable that the
model's `calibrated` row must catch and a late-wrap correction taken from the wrong Q7 sample
that `logic_bench` must catch. Every planted fault is a patch in `tests/faults/`. The
last line of each run is its verdict. Only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means
that every failing item is listed in `signoff/pending` with its reason, which is where the channel
stands now. `SIGNOFF FAIL` fails `make test` and CI.

The channel's configuration simulates every device that does not move with `bypass=1`, which
saves about a fifth of each run and moved a conversion's stop timing by 0.03 ps, and the channel
benches solve with KLU (`.option klu` in `benches/fixture.sp`), which ran the lsb bench in 49 s
against 78 s with the same LSB to 0.01 ps. The model bench's `.noise` deck asks for the sparse
solver, because KLU breaks `.noise`. The convert,
interval, sweep and carry benches (`levelstamp/conversions.py`) load the channel into the
ngspice library once, simulate it from reset up to just before a stop, and fork the simulator
there for each conversion, so every conversion shares the ring's simulated history up to its own
stop edge. The co-simulated assembler is clocked at 2 GHz through a gated digital oscillator once
two periods of its real 100 MHz clock have passed after the stop, because the RTL has no timing of
its own and its timing at 100 MHz is the flow's to check.

The latest CI run (`.ci/run` in a fresh clone with an empty HOME, 8 cores, on commit 97c6cd5)
gave every figure of the run behind the results again and took 30.2 minutes of wall time and 193
CPU-minutes (187.8 user and 5.1 system), within the 200 CPU-minute budget. The same benches took
178, 145 and 169 CPU-minutes in the CI runs on commits 741ff9e, d866cc0 and ac76742. The carry bench's bisection onto both T3 decision points
adds about 2 CPU-minutes a corner, and the rows at VDDRO 1.5 V and VDD 1.62 V add one carry run
(about 7 minutes) and one idle run. Single runs timed with `signoff sim` on this machine: the
carry bench takes about 6 minutes at ss_hot, the model bench about 2.5 CPU-minutes a corner, the
flow about 5.5 minutes of wall time on two threads, and the logic bench a few seconds. On a
machine with 2 cores the same CI run would need about 97 minutes, from its CPU time.

Process skews and passives against the transistors are run outside CI by `make corners` (see
`doc/corners.rst`); supply and temperature crossings are rows of the channel's configuration.

## Tree

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block: quench, trigger, ring, comparator, levelshift, toggle (counter stages 1 to 7), toggle_fast (counter stage 0), and the parents core and levelstamp |
| `benches/` | ngspice decks of the sign-off benches, their fixture and the bench SPAD model |
| `rtl/`, `tb/` | the code assembler, its one-vector wrapper for d_cosim, and its Icarus testbench and reset test |
| `flow/` | the assembler's flow configuration, constraints, OpenSTA and OpenROAD scripts and the layout picture's script |
| `layout/` | the gdstk script that draws the core |
| `levelstamp/` | the conversion benches, the error and noise model and its bench, the assembler's integer arithmetic, the logic and flow benches, Python measurements (DNL, carry residual, bubbles, counter miscounts, ring node loads), the crossed-corner runner, the sweep recorder, the datasheet writer and the sizing tables |
| `corners/` | the configuration of the crossed corners, run by `make corners` |
| `tests/` | Python tests, with recorded cases in `tests/cases/` |
| `doc/` | the datasheet and its template, the model, the porting notes against the 40 nm original, the design review table, the design failure notes, the crossed corners and the layout pictures |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `tables/`, `results/` | generated sizing tables, recorded sweeps, model records and the copied sign-off tables, each naming the command that made it |
