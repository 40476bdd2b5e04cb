* Channel without its assembler, for the model's ring runs
.include spad.sp
.include ../spice/core.sp
.include ../spice/levelstamp.sp

* defaults for a run by hand; each corner sets its own
.param vdd=1.8 vddro=1.8 vex=2.5
.param vbd=10 vq=1.2 cal=0
.param treset=1n tphoton=2n

* supplies: the channel's own pins, and the bench's drivers and loads
vdd vdd 0 {vdd}
vddro vddro 0 {vddro}
vbench vbench 0 {vdd}

* SPAD, its bias and the quench gate bias
vcathode cathode 0 {vbd + vex}
vfire fire 0 pulse(0 1 {tphoton} 20p 20p 200p 1)
xspad cathode anode fire spad vbd={vbd}
vquench vq 0 {vq}

* bench inputs through sky130_fd_sc_hd drivers on the bench supply; the model bench places STOP
vstop_in stop_in 0 pulse(0 {vdd} 1 30p 30p 1n 2)
vwindow_in window_in 0 pwl(0 0 {treset} 0 {treset + 30p} {vdd})
vreset_in reset_in 0 pwl(0 {vdd} {treset} {vdd} {treset + 30p} 0)
vcal_in cal_in 0 {cal * vdd}
xdrive_stop stop_in 0 0 vbench vbench stop sky130_fd_sc_hd__buf_2
xdrive_window window_in 0 0 vbench vbench window sky130_fd_sc_hd__buf_2
xdrive_reset reset_in 0 0 vbench vbench r sky130_fd_sc_hd__buf_2
xdrive_cal cal_in 0 0 vbench vbench cal sky130_fd_sc_hd__buf_2

* channel
xdut anode vq stop window r cal latch ph0 ph1 ph2 ph3 ck0 q0 q1 q2 q3 q4 q5 q6 q7 vdd vddro 0 levelstamp

* outputs loaded by sky130_fd_sc_hd inputs on the bench supply
xload_latch latch 0 0 vbench vbench load_latch sky130_fd_sc_hd__inv_1
xload_ph0 ph0 0 0 vbench vbench load_ph0 sky130_fd_sc_hd__inv_1
xload_ph1 ph1 0 0 vbench vbench load_ph1 sky130_fd_sc_hd__inv_1
xload_ph2 ph2 0 0 vbench vbench load_ph2 sky130_fd_sc_hd__inv_1
xload_ph3 ph3 0 0 vbench vbench load_ph3 sky130_fd_sc_hd__inv_1
xload_ck0 ck0 0 0 vbench vbench load_ck0 sky130_fd_sc_hd__inv_1
xload_q0 q0 0 0 vbench vbench load_q0 sky130_fd_sc_hd__inv_1
xload_q1 q1 0 0 vbench vbench load_q1 sky130_fd_sc_hd__inv_1
xload_q2 q2 0 0 vbench vbench load_q2 sky130_fd_sc_hd__inv_1
xload_q3 q3 0 0 vbench vbench load_q3 sky130_fd_sc_hd__inv_1
xload_q4 q4 0 0 vbench vbench load_q4 sky130_fd_sc_hd__inv_1
xload_q5 q5 0 0 vbench vbench load_q5 sky130_fd_sc_hd__inv_1
xload_q6 q6 0 0 vbench vbench load_q6 sky130_fd_sc_hd__inv_1
xload_q7 q7 0 0 vbench vbench load_q7 sky130_fd_sc_hd__inv_1
