* Level shifter and toggle stage 0 at 1.2 times the fastest ring rate
.param vdd=1.8 vddro=1.8
.param period=440p periods=40 treset=2n tstart=3n
.param tend={tstart + (periods + 2) * period}
.csparam period={period} periods={periods} tstart={tstart} tend={tend}

* One gated inverter of a ring stage with its enable held on, so T3 and TB3 have the ring's edges
.subckt ring_inverter A Q VDDRO VSS
xn1 Q A NQ VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ ring stage XN1
xn2 NQ VDDRO VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ ring stage XN2, enabled
xp1 Q A PQ VDDRO sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ ring stage XP1
xp2 PQ VSS VDDRO VDDRO sky130_fd_pr__pfet_01v8 w=3.5 l=0.18 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ ring stage XP2, enabled
.ends

* supplies: the shifter and toggle stage 0 on their own pins, the rest on VDD and the bench's
vdd vdd 0 {vdd}
vddro vddro 0 {vddro}
vshift vdd_shift 0 {vdd}
vtoggle vdd_toggle 0 {vdd}
vbench vbench 0 {vdd}

* The ring resets to T3 high. T3 falls at tstart, rises once per period, and stays high after
* the last of the periods, so every input period is followed by a settled count.
vdrive drive 0 pulse({vddro} 0 {tstart} 30p 30p {period / 2 - 30p} {period} {periods})
vdriveb driveb 0 pulse(0 {vddro} {tstart} 30p 30p {period / 2 - 30p} {period} {periods})

* ring inverters into T3 and TB3, each behind one more to shape its input edge
xfirst drive before vddro 0 ring_inverter
xfirstb driveb beforeb vddro 0 ring_inverter
xlast before t3 vddro 0 ring_inverter
xlastb beforeb tb3 vddro 0 ring_inverter

* T3 and TB3 loaded as in the ring: keeper, next stage, comparator and wire
xk1 t3 tb3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ring keeper XK1
xk2 t3 tb3 vddro vddro sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ring keeper XK2
xk3 tb3 t3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ring keeper XK3
xk4 tb3 t3 vddro vddro sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ring keeper XK4
xnext t3 next vddro 0 ring_inverter
xnextb tb3 nextb vddro 0 ring_inverter
xcompare3 t3 tb3 latch ph3 vdd 0 comparator
cwire_t3 t3 0 2f
cwire_tb3 tb3 0 2f

* comparator clock held low as while the ring runs, and reset through bench drivers
vlatch_in latch_in 0 0
vreset_in reset_in 0 pwl(0 {vdd} {treset} {vdd} {treset + 30p} 0)
xdrive_latch latch_in 0 0 vbench vbench latch sky130_fd_sc_hd__buf_2
xdrive_resetb reset_in 0 0 vbench vbench rb sky130_fd_sc_hd__inv_2
cwire_rb rb 0 8f

* level shifter and toggle stage 0, loaded by toggle stage 1 and the assembler's inputs
xshift t3 tb3 ck0 vdd_shift 0 levelshift
xtoggle0 ck0 rb q0 qb0 vdd_toggle 0 toggle_fast
xtoggle1 qb0 rb q1 qb1 vdd 0 toggle
cwire_ck0 ck0 0 1f
cwire_q0 qb0 0 1f
xload_ph3 ph3 0 0 vbench vbench load_ph3 sky130_fd_sc_hd__inv_1
xload_ck0 ck0 0 0 vbench vbench load_ck0 sky130_fd_sc_hd__inv_1
xload_q0 q0 0 0 vbench vbench load_q0 sky130_fd_sc_hd__inv_1
xload_q1 q1 0 0 vbench vbench load_q1 sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(vdd) v(vddro) v(t3) v(ck0) v(q0) i(vshift) i(vtoggle)
tran 2p $&tend 0 5p

* power of the shifter and toggle stage 0 while the inputs run
let from = tstart
let to = tstart + periods * period
meas tran shift_current avg i(vshift) from=$&from to=$&to
meas tran toggle_current avg i(vtoggle) from=$&from to=$&to
meas tran rail find v(vdd) at=1n
let shift_uw = -shift_current * rail * 1e6
let toggle_uw = -toggle_current * rail * 1e6
print shift_uw toggle_uw

* waveforms for the count and CK0 phases
set wr_singlescale
set wr_vecnames
wrdata counter.dat v(vdd) v(vddro) v(t3) v(ck0) v(q0)
.endc
.end
