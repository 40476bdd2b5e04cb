* Photon near a STOP edge
.include spad.sp
.include ../spice/core.sp
.option klu
.option reltol=1e-4

* defaults for a run by hand; each corner sets its own
.param vdd=1.8 vddro=1.8 vex=2.5
.param vbd=10 vq=1.2

* The photon fires at tstop + coarse + fine. The shift is split in two because alterparam
* takes six significant digits, and the bisection needs the photon time to a femtosecond.
.param tstop=18n coarse=-15n fine=0
.param tphoton={tstop + coarse + fine}
.param treset=1n twindow=1.5n

* supplies: the trigger's and core's own pins, and the bench's drivers and loads
vdd vdd 0 {vdd}
vddro vddro 0 {vddro}
vbench vbench 0 {vdd}

* SPAD, its bias and the quench gate bias
vcathode cathode 0 {vbd + vex}
vfire fire 0 pulse(0 1 {tphoton} 20p 20p 200p 1u)
xspad cathode anode fire spad vbd={vbd}
vquench vq 0 {vq}

* bench inputs through sky130_fd_sc_hd drivers on the bench supply
vstop_in stop_in 0 pulse(0 {vdd} {tstop} 30p 30p 20n 1u)
vwindow_in window_in 0 pulse(0 {vdd} {twindow} 30p 30p 1u 2u)
vreset_in reset_in 0 pulse({vdd} 0 {treset} 30p 30p 1u 2u)
xdrive_stop stop_in 0 0 vbench vbench stop sky130_fd_sc_hd__buf_2
xdrive_window window_in 0 0 vbench vbench window sky130_fd_sc_hd__buf_2
xdrive_reset reset_in 0 0 vbench vbench r sky130_fd_sc_hd__buf_2
xdrive_cal 0 0 0 vbench vbench cal sky130_fd_sc_hd__buf_2

* front end, trigger and the core that STARTED, STOPPED and LATCH drive, wired as in the channel
xquench anode vq spkn vdd 0 quench
xtrigger spkn stop window r cal started stopped latch vdd 0 trigger
xresetp rb r vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as in the channel
xresetn rb r 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in the channel
xcore started stopped r rb latch ph0 ph1 ph2 ph3 ck0 q0 qb0 vddro vdd 0 core
xtoggle1 qb0 rb q1 qb1 vdd 0 toggle
cwire_spkn spkn 0 2f
cwire_started started 0 3f
cwire_stopped stopped 0 3f
cwire_rb rb 0 8f
cwire_q0 qb0 0 1f

* outputs loaded by sky130_fd_sc_hd inputs on the bench supply
xload_ph0 ph0 0 0 vbench vbench load_ph0 sky130_fd_sc_hd__inv_1
xload_ph1 ph1 0 0 vbench vbench load_ph1 sky130_fd_sc_hd__inv_1
xload_ph2 ph2 0 0 vbench vbench load_ph2 sky130_fd_sc_hd__inv_1
xload_ph3 ph3 0 0 vbench vbench load_ph3 sky130_fd_sc_hd__inv_1
xload_ck0 ck0 0 0 vbench vbench load_ck0 sky130_fd_sc_hd__inv_1
xload_latch latch 0 0 vbench vbench load_latch sky130_fd_sc_hd__inv_1
xload_q0 q0 0 0 vbench vbench load_q0 sky130_fd_sc_hd__inv_1
xload_q1 q1 0 0 vbench vbench load_q1 sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(vdd) v(vddro) v(stop) v(spkn) v(stopped) v(xcore.t0)

* keep the search state in the constants plot, which every transient plot can see
setplot const
let half = 0
let halfro = 0
let lsb = 0
let delay_settled = 0
let tend = 5.5n
let taken_early = -1.2n
let missed_late = -50p
let steps = 20
let moved_early = 0
let moved_late = 0
let bracket_ok = 1
let k = 0
let shift = 0
let shift_coarse = 0
let shift_fine = 0
let distances = vector(6)
let delays = vector(6)
let interval_min = 0
let decision = 0

* first pass: a photon 15 ns ahead, for the ring's own LSB and the settled STOPPED delay
tran 1p 20n 0 10p
meas tran rail find v(vdd) at=1n
meas tran railro find v(vddro) at=1n
let half = rail / 2
let halfro = railro / 2
meas tran rise_second when v(xcore.t0)=$&halfro rise=2
meas tran rise_last when v(xcore.t0)=$&halfro rise=12
let lsb = (rise_last - rise_second) / 80
meas tran stop_settled when v(stop)=$&half rise=1
meas tran stopped_settled when v(stopped)=$&half rise=1
let delay_settled = stopped_settled - stop_settled

* later passes: the STOP edge at 3.5 ns, the photon between 1.2 ns and 50 ps ahead of it
alterparam tstop = 3.5n

* bisect the photon time onto the stop flip-flop's decision; both ends must move, or the
* bracket did not straddle the decision point
let k = 0
while k < steps
  let shift = (taken_early + missed_late) / 2
  let shift_coarse = $&shift
  let shift_fine = shift - shift_coarse
  alterparam coarse = $&shift_coarse
  alterparam fine = $&shift_fine
  reset
  tran 1p $&tend 0 10p
  meas tran stopped_end find v(stopped) at=$&tend
  if stopped_end > half
    let taken_early = shift
    let moved_early = 1
  else
    let missed_late = shift
    let moved_late = 1
  end
  let k = k + 1
end
let bracket_ok = moved_early * moved_late
let decision = taken_early
let resolution_fs = (missed_late - taken_early) * 1e15
print bracket_ok resolution_fs

* sample the STOPPED delay at photons ahead of the decision point
let distances[0] = 0.01p
let distances[1] = 0.03p
let distances[2] = 0.1p
let distances[3] = 0.3p
let distances[4] = 1p
let distances[5] = 3p
let k = 0
while k < 6
  let shift = decision - distances[k]
  let shift_coarse = $&shift
  let shift_fine = shift - shift_coarse
  alterparam coarse = $&shift_coarse
  alterparam fine = $&shift_fine
  reset
  tran 1p $&tend 0 10p
  meas tran stop_rise when v(stop)=$&half rise=1
  meas tran stopped_rise when v(stopped)=$&half rise=1
  meas tran spkn_fall when v(spkn)=$&half fall=1
  let delays[k] = stopped_rise - stop_rise
  if k = 0
    let interval_min = stop_rise - spkn_fall
  end
  let distance_ps = distances[k] * 1e12
  let delay_ps = delays[k] * 1e12
  let extra_ps = (delays[k] - delay_settled) * 1e12
  echo sample $&k distance_ps $&distance_ps delay_ps $&delay_ps extra_ps $&extra_ps
  let k = k + 1
end

* fit delay against ln(distance) over the five nearest samples
let points = 5
let sum_x = 0
let sum_y = 0
let sum_xx = 0
let sum_xy = 0
let k = 0
while k < points
  let x = ln(distances[k])
  let sum_x = sum_x + x
  let sum_y = sum_y + delays[k]
  let sum_xx = sum_xx + x * x
  let sum_xy = sum_xy + x * delays[k]
  let k = k + 1
end
let slope = (points * sum_xy - sum_x * sum_y) / (points * sum_xx - sum_x * sum_x)
let intercept = (sum_y - slope * sum_x) / points
let tau = -slope

* photons closer than this take more than one LSB of extra delay
let window = exp((intercept - delay_settled - lsb) / tau)
let error_probability = window / 50n
if bracket_ok = 0
  echo the photon bracket did not straddle the decision point
  let error_probability = 1
end
let tau_ps = tau * 1e12
let lsb_ps = lsb * 1e12
let delay_settled_ps = delay_settled * 1e12
let window_fs = window * 1e15
let min_interval_ps = interval_min * 1e12
print lsb_ps delay_settled_ps window_fs
print tau_ps min_interval_ps
print error_probability
.endc
.end
