* Channel fixture
.include spad.sp
.include ../spice/core.sp
.include ../spice/levelstamp.sp

* Solve with KLU; at tt it ran the lsb bench in 49 s against 78 s with the LSB within 0.01 ps
.option klu

* defaults for a run by hand; each corner sets its own
.param vdd=1.8 vddro=1.8 vex=2.5
.param vbd=10 vq=1.2 cal=0

* conversion timing: conversion k has its photon at k*tcycle + tphoton
* and its STOP edge at tphoton + interval + k*(tcycle + step)
.param tcycle=40n tphoton=5n interval=2n step=0
.param treset=2n twindow=3n stopwidth=1n
.param stopdelay={tphoton + interval} stopperiod={tcycle + step}
.csparam tcycle={tcycle} tphoton={tphoton} interval={interval} step={step}

* supplies: the channel's own pins, and the bench's drivers and loads
vdd vdd 0 {vdd}
vddro vddro 0 {vddro}
vbench vbench 0 {vdd}

* SPAD, its bias and the quench gate bias
vcathode cathode 0 {vbd + vex}
vfire fire 0 pulse(0 1 {tphoton} 20p 20p 200p {tcycle})
xspad cathode anode fire spad vbd={vbd}
vquench vq 0 {vq}

* bench inputs through sky130_fd_sc_hd drivers on the bench supply
vstop_in stop_in 0 pulse(0 {vdd} {stopdelay} 30p 30p {stopwidth} {stopperiod})
vwindow_in window_in 0 pulse(0 {vdd} {twindow} 30p 30p {tcycle - twindow - 1n} {tcycle})
vreset_in reset_in 0 pulse({vdd} 0 {treset} 30p 30p {tcycle - treset - 60p} {tcycle})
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

* assembler, co-simulated
* Its clock is a digital oscillator gated on at clockdelay (100 MHz unless a bench sets it), so
* the analog solver takes no small steps at clock edges. The first rising edge comes one period
* after the gate opens. Every bench converts once after power-up, and the assembler's own reset
* clears its wrap count until treset, so R need not reach its synchroniser while the clock is
* still gated off.
.param clockdelay=2.5n clockperiod=10n
vclock_enable clock_enable 0 pulse(0 {vdd} {clockdelay} 50p 50p 1 2)
vassembler_reset assembler_reset 0 pwl(0 0 {treset} 0 {treset + 50p} {vdd})
.model clock_gate d_nand(rise_delay={clockperiod / 2} fall_delay={clockperiod / 2})
aclock [d_enable d_clock] d_clock clock_gate
.model to_logic adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)
.model to_volts dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)
.model assembler d_cosim simulation="$ROOT/build/cosim/assembler_cosim.so" delay=10p
abridge_in [r q7 q6 q5 q4 q3 q2 q1 q0 ck0 ph3 ph2 ph1 ph0 latch cal assembler_reset clock_enable]
+ [d_r d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0 d_ck0 d_ph3 d_ph2 d_ph1 d_ph0 d_latch d_cal d_reset d_enable] to_logic
aassembler [d_r d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0 d_ck0 d_ph3 d_ph2 d_ph1 d_ph0 d_latch d_cal d_reset d_clock]
+ [d_overflow d_error d_valid d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] assembler
abridge_out [d_overflow d_error d_valid d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+ [overflow phase_error code_valid c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] to_volts
