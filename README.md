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

RESULTS_TABLE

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

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. `make test` runs
`signoff run signoff/levelstamp.toml`, which simulates every bench at the corners of the locked
limits (`signoff/levelstamp.limits.toml`, a copy of the locked file) and holds each figure to
its row. Its last line is the verdict. Only `SIGNOFF PASS` means that the channel is signed off.
`SIGNOFF OPEN` means that every failing item is listed in `signoff/pending` with its reason,
which is where the channel stands now. `SIGNOFF FAIL` fails `make test` and CI.

CI_TIME

## Tree

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block: quench, trigger, ring, comparator, levelshift, toggle, and the parents core and levelstamp |
| `benches/` | ngspice decks of the sign-off benches, their fixture and the bench SPAD model |
| `rtl/`, `tb/` | the code assembler and its one-vector wrapper for d_cosim |
| `levelstamp/` | Python measurements (DNL, carry residual, bubbles), the sweep recorder and the sizing tables |
| `tests/` | Python tests, with recorded cases in `tests/cases/` |
| `doc/` | the design review table and the design failure notes |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `tables/`, `results/` | generated sizing tables and recorded sweeps, each naming the command that made it |
