* Level shifter holding its state through an input stall
.param vdd=1.8 vddro=1.8 held=1 skew=0.05
.param level={held} apart={skew}
.param sense={2 * level - 1}
.param in_stall={vddro * (0.5 - sense * apart / 2)} inb_stall={vddro * (0.5 + sense * apart / 2)}
.csparam level={level}

* supplies
vdd vdd 0 {vdd}
vddro vddro 0 {vddro}
vbench vbench 0 {vdd}

* T3 starts at the held level (1 high, 0 low) and moves towards mid-rail at 2 ns, where IN and INB
* stall for 5 ns, apart by skew of VDDRO in the sense that pulls against the held state. They then
* return to the held level.
vin in 0 pwl(0 {level * vddro} 2n {level * vddro} 2.1n {in_stall} 7.1n {in_stall} 7.2n {level * vddro})
vinb inb 0 pwl(0 {(1 - level) * vddro} 2n {(1 - level) * vddro} 2.1n {inb_stall} 7.1n {inb_stall} 7.2n {(1 - level) * vddro})
cwire_in in 0 2f
cwire_inb inb 0 2f

* shifter loaded by toggle stage 0 held in reset, and the assembler input
vreset_in reset_in 0 {vdd}
xdrive_resetb reset_in 0 0 vbench vbench rb sky130_fd_sc_hd__inv_2
xshift in inb ck0 vdd 0 levelshift
xtoggle0 ck0 rb q0 qb0 vdd 0 toggle_fast
cwire_ck0 ck0 0 1f
xload_ck0 ck0 0 0 vbench vbench load_ck0 sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(vdd) v(ck0) v(xshift.set) v(xshift.reset)
tran 5p 9n 0 20p

* sag of the held-high internal node and CK0's excursion during the stall
meas tran rail find v(vdd) at=1n
meas tran set_low min v(xshift.set) from=2n to=7.2n
meas tran reset_low min v(xshift.reset) from=2n to=7.2n
meas tran ck0_low min v(ck0) from=2n to=9n
meas tran ck0_high max v(ck0) from=2n to=9n
meas tran ck0_after find v(ck0) at=8.9n
let sag_mv = (rail - (level * set_low + (1 - level) * reset_low)) * 1e3
let ck0_excursion_mv = (level * (rail - ck0_low) + (1 - level) * ck0_high) * 1e3
let ck0_after_error_mv = abs(ck0_after - level * rail) * 1e3
print sag_mv ck0_excursion_mv ck0_after_error_mv
.endc
.end
