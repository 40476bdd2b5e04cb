* Active power over a 100 ns conversion
.include fixture.sp
.param interval=100n tcycle=200n

.control
set num_threads=1
save v(vdd) v(vddro) i(vdd) i(vddro) v(xdut.spkn) v(stop)
tran 10p 110n 0 1n

* mean power of the channel's own VDD and VDDRO pins between the photon and STOP
meas tran rail find v(vdd) at=1n
let half = rail / 2
meas tran photon when v(xdut.spkn)=$&half fall=1
meas tran stop_rise when v(stop)=$&half rise=1
let supply_power = -(v(vdd) * i(vdd) + v(vddro) * i(vddro))
meas tran mean_power avg supply_power from=$&photon to=$&stop_rise
let active_mw = mean_power * 1e3
print active_mw

* share of the ring rail
let ring_power = -(v(vddro) * i(vddro))
meas tran mean_ring_power avg ring_power from=$&photon to=$&stop_rise
let vddro_mw = mean_ring_power * 1e3
let vdd_mw = active_mw - vddro_mw
print vddro_mw vdd_mw
.endc
.end
