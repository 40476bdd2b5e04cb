* Idle current and hold after a conversion
.include fixture.sp

* one conversion ending at 25 ns, then STOP runs on at 20 MHz through 10 us of hold
.param interval=20n tcycle=20u stopperiod=50n stopwidth=25n

* The assembler plays no part in the hold, so its clock stays off
.param clockdelay=20u

.control
set num_threads=1
save v(vdd) i(vdd) i(vddro) v(ph0) v(ph1) v(ph2) v(ph3) v(ck0) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(latch)
tran 100p 10.1u 0 10n

* current of the channel's own pins over the hold, from the transient
meas tran rail find v(vdd) at=1n
let half = rail / 2
let pin_current = -(i(vdd) + i(vddro))
meas tran mean_current avg pin_current from=100n to=10.1u
let current_ua = mean_current * 1e6

* state bits at the start of the hold against its end
let changed = 0
foreach bit ph0 ph1 ph2 ph3 ck0 q0 q1 q2 q3 q4 q5 q6 q7 latch
  meas tran early find v($bit) at=100n
  meas tran late find v($bit) at=10.1u
  if abs((early > half) - (late > half)) > 0.5
    let changed = changed + 1
  end
end
let bits_changed = changed
print current_ua
print bits_changed
.endc
.end
