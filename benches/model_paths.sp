* Quench and trigger alone, for the start and stop paths in both modes
.include spad.sp

* defaults for a run by hand; each corner sets its own
.param vdd=1.8 vex=2.5
.param vbd=10 vq=1.2 cal=0
.param treset=1n tphoton=2n tstop=5n stopwidth=1n stopperiod=1

* supplies: the blocks' own pin, and the bench's drivers and loads
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* SPAD, its bias and the quench gate bias
vcathode cathode 0 {vbd + vex}
vfire fire 0 pulse(0 1 {tphoton} 20p 20p 200p 1)
xspad cathode anode fire spad vbd={vbd}
vquench vq 0 {vq}

* bench inputs through sky130_fd_sc_hd drivers on the bench supply
vstop_in stop_in 0 pulse(0 {vdd} {tstop} 30p 30p {stopwidth} {stopperiod})
vwindow_in window_in 0 pwl(0 0 {treset} 0 {treset + 30p} {vdd})
vreset_in reset_in 0 pwl(0 {vdd} {treset} {vdd} {treset + 30p} 0)
vcal_in cal_in 0 {cal * vdd}
xdrive_stop stop_in 0 0 vbench vbench stop sky130_fd_sc_hd__buf_2
xdrive_window window_in 0 0 vbench vbench window sky130_fd_sc_hd__buf_2
xdrive_reset reset_in 0 0 vbench vbench r sky130_fd_sc_hd__buf_2
xdrive_cal cal_in 0 0 vbench vbench cal sky130_fd_sc_hd__buf_2

* quench and trigger
xquench anode vq spkn vdd 0 quench
xtrigger spkn stop window r cal started stopped latch vdd 0 trigger

* STARTED, STOPPED and LATCH into inverters close to the ring's inputs. Both modes drive the same
* loads, so the model takes only the difference of their delays from this run.
xload_started started 0 0 vbench vbench load_started sky130_fd_sc_hd__inv_2
xload_stopped stopped 0 0 vbench vbench load_stopped sky130_fd_sc_hd__inv_2
xload_latch latch 0 0 vbench vbench load_latch sky130_fd_sc_hd__inv_2
