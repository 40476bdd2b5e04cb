* Calibration conversion of 16 STOP periods
.include fixture.sp

* STOP runs from 4 ns with a 2.5 ns period; CAL is set before R falls
.param cal=1 tcycle=200n stopdelay=4n stopperiod=2.5n stopwidth=1.25n
.csparam stopperiod={stopperiod}

.control
set num_threads=1
save v(vdd) v(vddro) v(xdut.xcore.t0) v(code_valid) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10)
tran 10p 90n 0 1n

* the ring's own LSB over periods 2 to 22
meas tran railro find v(vddro) at=1n
let halfro = railro / 2
meas tran rise_second when v(xdut.xcore.t0)=$&halfro rise=2
meas tran rise_last when v(xdut.xcore.t0)=$&halfro rise=22
let lsb = (rise_last - rise_second) / 160

* code of the 16 periods against 16 T_STOP over the LSB
let code = v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4) + 32*v(c5) + 64*v(c6) + 128*v(c7) + 256*v(c8) + 512*v(c9) + 1024*v(c10)
meas tran code_cal find code at=89n
meas tran valid find v(code_valid) at=89n
let expected = 16 * const.stopperiod / lsb
let error_lsb = abs(code_cal - expected)
if valid < 0.5
  echo the calibration conversion gave no valid code
  let error_lsb = 2047
end
let lsb_ps = lsb * 1e12
print code_cal expected lsb_ps
print error_lsb
.endc
.end
