* Calibration conversion of 16 STOP periods
.include fixture.sp

* STOP runs from 4 ns with an 8 ns period, long enough for both replica inverters to
* recover between edges; CAL is set before R falls
.param cal=1 tcycle=200n stopdelay=4n stopperiod=8n stopwidth=4n
.csparam stopperiod={stopperiod} stopdelay={stopdelay}

.control
set num_threads=1
save v(vdd) v(vddro) v(xdut.xcore.t0) v(xdut.xtrigger.stopn) v(xdut.xtrigger.replican) v(code_valid)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10)
tran 10p 180n 0 1n

* replica outputs just before the starting and the stopping STOP edge
meas tran rail find v(vdd) at=1n
let before_start = const.stopdelay - 20p
let before_stop = const.stopdelay + 16 * const.stopperiod - 20p
meas tran start_replica_first find v(xdut.xtrigger.stopn) at=$&before_start
meas tran stop_replica_first find v(xdut.xtrigger.replican) at=$&before_start
meas tran start_replica_last find v(xdut.xtrigger.stopn) at=$&before_stop
meas tran stop_replica_last find v(xdut.xtrigger.replican) at=$&before_stop
let start_replica_first_mv = (rail - start_replica_first) * 1000
let stop_replica_first_mv = (rail - stop_replica_first) * 1000
let start_replica_last_mv = (rail - start_replica_last) * 1000
let stop_replica_last_mv = (rail - stop_replica_last) * 1000
print start_replica_first_mv stop_replica_first_mv start_replica_last_mv stop_replica_last_mv

* the ring's own LSB over periods 2 to 62, which the drawn ring at ss_cold (about 1.65 ns a
* period) still reaches before the stop
meas tran railro find v(vddro) at=1n
let halfro = railro / 2
meas tran rise_second when v(xdut.xcore.t0)=$&halfro rise=2
meas tran rise_last when v(xdut.xcore.t0)=$&halfro rise=62
let lsb = (rise_last - rise_second) / 480

* code of the 16 periods against 16 T_STOP over the LSB
let code = v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4) + 32*v(c5) + 64*v(c6) + 128*v(c7) + 256*v(c8) + 512*v(c9) + 1024*v(c10)
meas tran code_cal find code at=179n
meas tran valid find v(code_valid) at=179n
let expected = 16 * const.stopperiod / lsb
let offset_lsb = code_cal - expected
let error_lsb = abs(offset_lsb)
if valid < 0.5
  echo the calibration conversion gave no valid code
  let error_lsb = 2047
end
let lsb_ps = lsb * 1e12
print code_cal expected offset_lsb lsb_ps
print error_lsb
.endc
.end
