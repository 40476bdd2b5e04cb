* Ring LSB
.include fixture.sp
.param interval=30n

.control
set num_threads=1
save v(vddro) v(xdut.xcore.t0)
tran 10p 40n 0 1n

* ring period over 20 periods, from the second rise of T0
meas tran railro find v(vddro) at=1n
let halfro = railro / 2
meas tran rise_second when v(xdut.xcore.t0)=$&halfro rise=2
meas tran rise_last when v(xdut.xcore.t0)=$&halfro rise=22
let lsb_ps = (rise_last - rise_second) / 160 * 1e12
print lsb_ps
.endc
.end
