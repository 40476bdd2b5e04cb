* Core LSB, the core alone
.include ../spice/core.sp
.include ../spice/ring.sp
.include ../spice/comparator.sp
.include ../spice/levelshift.sp
.include ../spice/toggle.sp
.option klu

* defaults for a run by hand; each corner sets its own
.param vdd=1.8 vddro=1.8

* supplies: the core's own pins, and the bench's drivers and loads
vdd vdd 0 {vdd}
vddro vddro 0 {vddro}
vbench vbench 0 {vdd}

* reset for 2 ns, the ring runs from 3 ns to 83 ns, long enough for 22 periods of a slow ring,
* and the comparators latch at 85 ns
vstarted_in started_in 0 pwl(0 0 3n 0 3.03n {vdd})
vstopped_in stopped_in 0 pwl(0 0 83n 0 83.03n {vdd})
vr_in r_in 0 pwl(0 {vdd} 2n {vdd} 2.03n 0)
vlatch_in latch_in 0 pwl(0 0 85n 0 85.03n {vdd})
xdrive_started started_in 0 0 vbench vbench started sky130_fd_sc_hd__buf_2
xdrive_stopped stopped_in 0 0 vbench vbench stopped sky130_fd_sc_hd__buf_2
xdrive_r r_in 0 0 vbench vbench r sky130_fd_sc_hd__buf_2
xdrive_rb r_in 0 0 vbench vbench rb sky130_fd_sc_hd__inv_2
xdrive_latch latch_in 0 0 vbench vbench latch sky130_fd_sc_hd__buf_2

* core
xdut started stopped r rb latch ph0 ph1 ph2 ph3 ck0 q0 qb0 vddro vdd 0 core

* phases and CK0 into sky130_fd_sc_hd inputs, Q0 and QB0 into the next counter stage
xload_ph0 ph0 0 0 vbench vbench load_ph0 sky130_fd_sc_hd__inv_1
xload_ph1 ph1 0 0 vbench vbench load_ph1 sky130_fd_sc_hd__inv_1
xload_ph2 ph2 0 0 vbench vbench load_ph2 sky130_fd_sc_hd__inv_1
xload_ph3 ph3 0 0 vbench vbench load_ph3 sky130_fd_sc_hd__inv_1
xload_ck0 ck0 0 0 vbench vbench load_ck0 sky130_fd_sc_hd__inv_1
xtoggle1 qb0 rb q1 qb1 vdd 0 toggle
xload_q0 q0 0 0 vbench vbench load_q0 sky130_fd_sc_hd__inv_1
xload_q1 q1 0 0 vbench vbench load_q1 sky130_fd_sc_hd__inv_1
xload_qb1 qb1 0 0 vbench vbench load_qb1 sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(vddro) i(vddro) v(xdut.t0) v(ck0) v(q1)
tran 10p 88n 0 25p

* ring period over 20 periods, from the second rise of T0
meas tran railro find v(vddro) at=1n
let halfro = railro / 2
meas tran rise_second when v(xdut.t0)=$&halfro rise=2
meas tran rise_last when v(xdut.t0)=$&halfro rise=22
let lsb_ps = (rise_last - rise_second) / 160 * 1e12
print lsb_ps

* ring rail power over the same 20 periods
let ring_power = -v(vddro) * i(vddro)
meas tran ring_power_mean avg ring_power from=$&rise_second to=$&rise_last
let vddro_mw = ring_power_mean * 1e3
print vddro_mw
.endc
.end
