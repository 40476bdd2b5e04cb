* Fine-bin widths of the ring under mismatch
.include ../spice/core.sp
.option klu
.param vdd=1.8 vddro=1.8

* supplies: the core's own pins, and the bench's drivers
vdd vdd 0 {vdd}
vddro vddro 0 {vddro}
vbench vbench 0 {vdd}

* reset, then run; LATCH stays low as it does while the ring runs
vreset_in reset_in 0 pwl(0 {vdd} 2n {vdd} 2.03n 0)
vstart_in start_in 0 pwl(0 0 3n 0 3.03n {vdd})
vlatch_in latch_in 0 0
xdrive_reset reset_in 0 0 vbench vbench r sky130_fd_sc_hd__buf_2
xdrive_resetb reset_in 0 0 vbench vbench rb sky130_fd_sc_hd__inv_2
xdrive_start start_in 0 0 vbench vbench started sky130_fd_sc_hd__buf_2
xdrive_stop 0 0 0 vbench vbench stopped sky130_fd_sc_hd__buf_2
xdrive_latch latch_in 0 0 vbench vbench latch sky130_fd_sc_hd__buf_2

* core with its comparator, shifter and counter loads
xcore started stopped r rb latch ph0 ph1 ph2 ph3 ck0 q0 qb0 vddro vdd 0 core
xload_q0 q0 0 0 vbench vbench load_q0 sky130_fd_sc_hd__inv_1
xload_qb0 qb0 0 0 vbench vbench load_qb0 sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(vddro) v(xcore.t0) v(xcore.t1) v(xcore.t2) v(xcore.t3)
tran 5p 20n 0 50p

* transition times of periods 3 to 12: bin j ends where bin j+1 starts
meas tran railro find v(vddro) at=1n
let halfro = railro / 2
let widths = vector(8) * 0
let periods = 10
let r = 3
while r < 3 + periods
  let next = r + 1
  meas tran t0 when v(xcore.t0)=$&halfro fall=$&r
  meas tran t1 when v(xcore.t1)=$&halfro fall=$&r
  meas tran t2 when v(xcore.t2)=$&halfro fall=$&r
  meas tran t3 when v(xcore.t3)=$&halfro fall=$&r
  meas tran t4 when v(xcore.t0)=$&halfro rise=$&r
  meas tran t5 when v(xcore.t1)=$&halfro rise=$&r
  meas tran t6 when v(xcore.t2)=$&halfro rise=$&r
  meas tran t7 when v(xcore.t3)=$&halfro rise=$&r
  meas tran t8 when v(xcore.t0)=$&halfro fall=$&next
  let widths[0] = widths[0] + t1 - t0
  let widths[1] = widths[1] + t2 - t1
  let widths[2] = widths[2] + t3 - t2
  let widths[3] = widths[3] + t4 - t3
  let widths[4] = widths[4] + t5 - t4
  let widths[5] = widths[5] + t6 - t5
  let widths[6] = widths[6] + t7 - t6
  let widths[7] = widths[7] + t8 - t7
  let r = r + 1
end

* DNL of the eight fine bins against their mean width
let lsb = mean(widths) / periods
let dnl = widths / periods / lsb - 1
let dnl_lsb = vecmax(abs(dnl))
let lsb_ps = lsb * 1e12
print lsb_ps
print dnl_lsb
.endc
.end
