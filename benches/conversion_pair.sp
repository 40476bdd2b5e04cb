* Conversion pair: a reference and a long conversion at bin centres
.include fixture.sp

* first pass: one 32 ns conversion that maps the ring's transitions
.param tcycle={longcycle} interval=32n step=0
.csparam nreference={nreference} longtime={longtime} longperiods={longperiods} longcycle={longcycle} tphoton={tphoton}

.control
set num_threads=1
save v(stop) v(xdut.spkn) v(xdut.s) v(xdut.xcore.t0) v(xdut.xcore.t1) v(xdut.xcore.t2) v(xdut.xcore.t3)
+ v(vdd) v(vddro) v(code_valid) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10)
tran 10p 42n 0 1n

* rails, and the ring's own LSB over periods 2 to 22
meas tran rail find v(vdd) at=1n
meas tran railro find v(vddro) at=1n
let half = rail / 2
let halfro = railro / 2
meas tran rise_second when v(xdut.xcore.t0)=$&halfro rise=2
meas tran rise_last when v(xdut.xcore.t0)=$&halfro rise=22
let period = (rise_last - rise_second) / 20
let lsb = period / 8

* freeze delay: S falling after STOP, plus the ring's enable delay taken from the first transition
meas tran s_rise when v(xdut.s)=$&half rise=1
meas tran s_fall when v(xdut.s)=$&half fall=1
meas tran stop_rise when v(stop)=$&half rise=1
meas tran fall_first when v(xdut.xcore.t0)=$&halfro fall=1
meas tran photon when v(xdut.spkn)=$&half fall=1
let freeze_delay = s_fall - stop_rise + (fall_first - s_rise - lsb)

* transitions to end on: the reference, and a long one not a multiple of 8 away
let pairs = floor(const.longtime / period)
if const.longperiods > 0
  let pairs = const.longperiods
end
let wanted = vector(4)
let wanted[0] = const.nreference
let wanted[1] = const.nreference + 1
let wanted[2] = 8 * pairs + 6
let wanted[3] = 8 * pairs + 7
let times = vector(4)

* Transition n (from 1) moves T((n-1) mod 4), falling on even passes (n-1) div 4, in occurrence
* (n-1) div 8 + 1. Beyond period 21 its time is extrapolated from period 21 by whole periods.
let k = 0
while k < 4
  let n = wanted[k]
  let node = n - 1 - 4 * floor((n - 1) / 4)
  let pass = floor((n - 1) / 4)
  let occurrence = floor((n - 1) / 8) + 1
  let whole = 0
  if occurrence > 21
    let whole = occurrence - 21
    let occurrence = 21
  end
  if pass - 2 * floor(pass / 2) = 0
    meas tran found when v(xdut.xcore.t$&node)=$&halfro fall=$&occurrence
  else
    meas tran found when v(xdut.xcore.t$&node)=$&halfro rise=$&occurrence
  end
  let times[k] = found + whole * period
  let k = k + 1
end

* A stop whose freeze lands midway between transitions n and n+1 reads code n
let stop_reference = (times[0] + times[1]) / 2 - freeze_delay - photon
let stop_long = (times[2] + times[3]) / 2 - freeze_delay - photon
let stop_step = stop_long - stop_reference
let expected_difference = wanted[2] - wanted[0]
set pairs = $&pairs
set expected_difference = $&expected_difference
let tran_end = 2 * const.longcycle

* second pass: the reference conversion, then the long one in the next cycle
alterparam interval = $&stop_reference
alterparam step = $&stop_step
reset
tran 10p $&tran_end 0 1n

let code = v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4) + 32*v(c5) + 64*v(c6) + 128*v(c7) + 256*v(c8) + 512*v(c9) + 1024*v(c10)
let sample_reference = const.longcycle - 1e-9
let sample_long = 2 * const.longcycle - 1e-9
meas tran code_reference find code at=$&sample_reference
meas tran valid_reference find v(code_valid) at=$&sample_reference
meas tran code_long find code at=$&sample_long
meas tran valid_long find v(code_valid) at=$&sample_long
meas tran rail find v(vdd) at=1n
meas tran railro find v(vddro) at=1n
let half = rail / 2
let halfro = railro / 2
meas tran photon_reference when v(xdut.spkn)=$&half fall=1
meas tran stop_reference when v(stop)=$&half rise=1
meas tran photon_long when v(xdut.spkn)=$&half fall=2
meas tran stop_long when v(stop)=$&half rise=2

* the LSB of the long conversion itself, from its second T0 rise to its last
let last = $pairs + 1
meas tran long_rise_second when v(xdut.xcore.t0)=$&halfro rise=2 td=$&const.longcycle
meas tran long_rise_last when v(xdut.xcore.t0)=$&halfro rise=$&last td=$&const.longcycle
let lsb = (long_rise_last - long_rise_second) / ($pairs - 1) / 8

* code difference against the interval difference over the run's LSB
let interval_reference = stop_reference - photon_reference
let interval_long = stop_long - photon_long
let difference = code_long - code_reference
let error_lsb = abs(difference - (interval_long - interval_reference) / lsb)
if valid_reference < 0.5 or valid_long < 0.5
  echo a conversion gave no valid code
  let error_lsb = 2047
end
let lsb_ps = lsb * 1e12
let expected_difference = $expected_difference
print code_reference code_long difference expected_difference
print lsb_ps
print error_lsb
.endc
