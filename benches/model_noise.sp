* One ring stage held at its switching point, for noise and drive sensitivity
.param vdd=1.8 vddro=1.8
.param held={vddro / 2}

* Solve with the sparse solver, because KLU breaks .noise and the channel decks ask for KLU
.option sparse

* supplies and the stage's enable and reset levels
vddro vddro 0 {vddro}
ven en 0 {vddro}
venb enb 0 0
vrst rst 0 0
vrstb rstb vddro 0

* inputs switched: A high pulls Q down, AB low pulls QB up
va a 0 {vddro}
vab ab 0 0

* Each output is held at mid-rail through a noiseless 10 ohm resistor, so the keeper loop is
* broken and the source current is the stage's drive at the switching point.
rhold_q q hold_q 10 noisy=0
vhold_q hold_q 0 {held}
rhold_qb qb hold_qb 10 noisy=0
vhold_qb hold_qb 0 {held}

* noise input: a current into each output node
iprobe_q 0 q dc 0 ac 1
iprobe_qb 0 qb dc 0 ac 0

xstage a ab q qb en enb rst rstb vddro 0 ring_stage
