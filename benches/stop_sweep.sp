* Stop sweep in LSB/8 steps, one conversion a cycle
.include fixture.sp

* A tighter relative tolerance: with the default one the simulated stop timing wanders by a few
* ps from one conversion to the next, which flips codes at bin edges in LSB/8 steps.
.option reltol=1e-4

* first pass: one 32 ns conversion that maps the ring's transitions
.param interval=32n step=0 tcycle={sweepcycle}
.csparam nfirst={nfirst} bins={bins} sweepcycle={sweepcycle}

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
let lsb = (rise_last - rise_second) / 160

* freeze delay: S falling after STOP, plus the ring's enable delay taken from the first transition
meas tran s_rise when v(xdut.s)=$&half rise=1
meas tran s_fall when v(xdut.s)=$&half fall=1
meas tran stop_rise when v(stop)=$&half rise=1
meas tran fall_first when v(xdut.xcore.t0)=$&halfro fall=1
meas tran photon when v(xdut.spkn)=$&half fall=1
let freeze_delay = s_fall - stop_rise + (fall_first - s_rise - lsb)

* transition nfirst moves T((n-1) mod 4), falling on even passes (n-1) div 4
let n = const.nfirst
let node = n - 1 - 4 * floor((n - 1) / 4)
let pass = floor((n - 1) / 4)
let occurrence = floor((n - 1) / 8) + 1
if pass - 2 * floor(pass / 2) = 0
  meas tran found when v(xdut.xcore.t$&node)=$&halfro fall=$&occurrence
else
  meas tran found when v(xdut.xcore.t$&node)=$&halfro rise=$&occurrence
end

* sweep from half an LSB before that transition, eight steps an LSB
let start = found - lsb / 2 - freeze_delay - photon
let stop_step = lsb / 8
let points = 8 * const.bins
let tran_end = points * const.sweepcycle
set lsb_first = $&lsb
set points = $&points
echo lsb $&lsb > lsb.txt

* second pass: the sweep
alterparam interval = $&start
alterparam step = $&stop_step
reset
tran 10p $&tran_end 0 1n

let code = v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4) + 32*v(c5) + 64*v(c6) + 128*v(c7) + 256*v(c8) + 512*v(c9) + 1024*v(c10)
let k = 0
let invalid = 0
while k < $points
  let sample = (k + 1) * const.sweepcycle - 1e-9
  let nominal = const.interval + k * const.step
  meas tran value find code at=$&sample
  meas tran valid find v(code_valid) at=$&sample
  if valid < 0.5
    let value = -1
    let invalid = invalid + 1
  end
  echo point $&k $&nominal $&value >> points.txt
  let k = k + 1
end
let lsb_ps = $lsb_first * 1e12
print lsb_ps
print invalid
.endc
