* Start and stop trigger

* Start and stop flip-flop, rising edge, asynchronous reset
.subckt trigger_flop D CK R RB Q QN VDD VSS

* Every PMOS here and in the trigger is 0.2 um long. At 0.15 um the pfet_01v8 leaks
* about 50 nA per um at ff and 85 C, which alone would exceed the idle budget.

* invert the clock
XM1 CKN CK VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the master keeper and the pass gates, so the keeper closes promptly
XM2 CKN CK VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twice the NMOS for equal edges

* sample D while CK is low
XM3 D CKN MASTER VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a falling D is not timed
XM4 D CK MASTER VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.2 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ a rising D reaches the master sharply, which narrows the window of late decisions

* hold the master, RB forces MASTERB high
XM5 MASTERB MASTER MASTERMID VSS sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 $ stack of two, master loop gain against the slave and keeper load
XM6 MASTERMID RB VSS VSS sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 $ stack of two, master loop gain against the slave and keeper load
XM7 MASTERB MASTER VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ weaker than the NMOS stack, keeps the master trip point low
XM8 MASTERB RB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, reset only
XM9 MASTER MASTERB MASTERKN VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ keeper regenerates the master, stack of two
XM10 MASTERKN CK VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ keeper regenerates the master, stack of two
XM11 MASTER MASTERB MASTERKP VDD sky130_fd_pr__pfet_01v8 w=2.25 l=0.2 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ keeper regenerates the master, stack of two, L 0.2 for leakage
XM12 MASTERKP CKN VDD VDD sky130_fd_pr__pfet_01v8 w=2.25 l=0.2 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ keeper regenerates the master, stack of two, L 0.2 for leakage

* pass the master while CK is high
XM13 MASTERB CK QN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ carries the timed fall of QN
XM14 MASTERB CKN QN VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the NMOS, passes the rising QN

* hold the slave, R clears Q and sets QN
XM15 Q QN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, falling Q not timed
XM16 Q R VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, reset only
XM17 Q QN SLAVEMID VDD sky130_fd_pr__pfet_01v8 w=2.8 l=0.2 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ stack of two, rising Q is the ring's start or stop edge
XM18 SLAVEMID R VDD VDD sky130_fd_pr__pfet_01v8 w=2.8 l=0.2 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ stack of two, rising Q is the ring's start or stop edge
XM19 QN RB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, reset only
XM20 QN Q SLAVEKN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper
XM21 SLAVEKN CKN SLAVEKR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper
XM22 SLAVEKR RB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper, released by R
XM23 QN Q SLAVEKP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper
XM24 SLAVEKP CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper
.ends

* Divider flip-flop, minimum size
.subckt divider_flop D CK R RB Q QN VDD VSS

* invert the clock
XM1 CKN CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives four gates
XM2 CKN CK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about twice the NMOS for equal edges

* sample D while CK is low
XM3 D CKN MASTER VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, D is slow
XM4 D CK MASTER VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, D is slow

* hold the master, RB forces MASTERB high
XM5 MASTERB MASTER MASTERMID VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two, pulls QN down through the slave gate
XM6 MASTERMID RB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two, pulls QN down through the slave gate
XM7 MASTERB MASTER VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, rising QN is not timed
XM8 MASTERB RB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, reset only
XM9 MASTER MASTERB MASTERKN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper
XM10 MASTERKN CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper
XM11 MASTER MASTERB MASTERKP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper
XM12 MASTERKP CKN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper

* pass the master while CK is high
XM13 MASTERB CK QN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ carries the timed fall of QN
XM14 MASTERB CKN QN VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the NMOS, passes the rising QN

* hold the slave, R clears Q and sets QN
XM15 Q QN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, falling Q not timed
XM16 Q R VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, reset only
XM17 Q QN SLAVEMID VDD sky130_fd_pr__pfet_01v8 w=2.8 l=0.2 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ stack of two, rising Q is the ring's start or stop edge
XM18 SLAVEMID R VDD VDD sky130_fd_pr__pfet_01v8 w=2.8 l=0.2 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ stack of two, rising Q is the ring's start or stop edge
XM19 QN RB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, reset only
XM20 QN Q SLAVEKN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper
XM21 SLAVEKN CKN SLAVEKR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper
XM22 SLAVEKR RB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper, released by R
XM23 QN Q SLAVEKP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper
XM24 SLAVEKP CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper
.ends

.subckt trigger SPKN STOP WINDOW R CAL STARTED STOPPED LATCH VDD VSS

* invert reset and mode
XM1 RB R VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives six flip-flops
XM2 RB R VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives six flip-flops
XM3 CALB CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static during a conversion
XM4 CALB CAL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static during a conversion

* replicate the quench inverter on STOP, once for the start and once for the stop
XM5 STOPN STOP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.75 as=0.75 pd=4 ps=4 $ same as the quench inverter
XM6 STOPN STOP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ same as the quench inverter
XM87 REPLICAN STOP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.75 as=0.75 pd=4 ps=4 $ same as the quench inverter
XM88 REPLICAN STOP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ same as the quench inverter

* select the start source
* STARTEDGE rises on the falling edge of SPKN, or of STOPN when CAL is high.
XM7 STARTEDGE SPKN SELECTMID VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two
XM8 STARTEDGE CAL SELECTMID VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two
XM9 SELECTMID CALB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two
XM10 SELECTMID STOPN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two
XM11 SELECTSPKN CAL VDD VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.2 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ stack of two, rising STARTEDGE is timed
XM12 STARTEDGE SPKN SELECTSPKN VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.2 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ stack of two, rising STARTEDGE is timed
XM13 SELECTSTOPN CALB VDD VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.2 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ stack of two, rising STARTEDGE is timed
XM14 STARTEDGE STOPN SELECTSTOPN VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.2 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ stack of two, rising STARTEDGE is timed

* gate the start clock
* The clock gates close once their own flip-flop has set, so no later edge reaches the
* flip-flop. The start clock pulse ends two gates after QN falls, the stop clock pulse four.
XM15 STARTCLKB STARTEDGE STARTGATE VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two, falling edge timed
XM16 STARTGATE STARTEDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two, falling edge timed
XM17 STARTCLKB STARTEDGE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, rising edge not timed
XM18 STARTCLKB STARTEDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, rising edge not timed

* drive the start clock
* This NAND has one input tied high so that it matches the stop clock's merging NAND.
XM19 STARTCLK STARTCLKB STARTCLKMID VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two, falling clock not timed
XM89 STARTCLKMID VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the stop clock's calibration input
XM20 STARTCLK STARTCLKB VDD VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.2 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ drives one flip-flop clock
XM90 STARTCLK VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.2 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ held off, matches the stop clock's drain load
XM21 SPARE STARTCLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy, matches the divider clock load on CALCLKB
XM22 SPARE STARTCLKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ dummy, matches the divider clock load on CALCLKB

* close the stop gates after the stop
* The normal gate is closed in calibration mode and the calibration gate in normal mode.
* STOPPEDB sees the load that the stop gate put on it alone.
XM24 STOPPEDX STOPPEDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same load on STOPPEDB as the start gate on STARTEDB
XM26 STOPPEDX STOPPEDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same load on STOPPEDB as the start gate on STARTEDB
XM91 STOPGATE STOPPEDX VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, not timed
XM92 STOPGATE CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, not timed
XM93 STOPGATEMID CAL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two, not timed
XM94 STOPGATE STOPPEDX STOPGATEMID VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two, not timed
XM95 CALGATE STOPPEDX VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, not timed
XM96 CALGATE CALB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, not timed
XM97 CALGATEMID CALB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two, not timed
XM98 CALGATE STOPPEDX CALGATEMID VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two, not timed

* gate the stop clock in normal mode
XM23 STOPCLKB STOP STOPGATEN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two, falling edge timed
XM99 STOPGATEN STOPGATE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two, falling edge timed
XM25 STOPCLKB STOP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, rising edge not timed
XM100 STOPCLKB STOPGATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, rising edge not timed
XM29 SPARE3 STOPCLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy, matches the divider clock load on CALCLKB
XM30 SPARE3 STOPCLKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ dummy, matches the divider clock load on CALCLKB

* select the calibration stop edge
* A copy of the start source mux with its SPKN input tied high, as SPKN idles. CALEDGE rises
* on the falling edge of REPLICAN in calibration mode and stays low in normal mode.
XM101 CALEDGE VDD CALSELECTMID VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XM7
XM102 CALEDGE CAL CALSELECTMID VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XM8
XM103 CALSELECTMID CALB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XM9
XM104 CALSELECTMID REPLICAN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XM10
XM105 CALSELECTHIGH CAL VDD VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.2 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ as XM11
XM106 CALEDGE VDD CALSELECTHIGH VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.2 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ as XM12
XM107 CALSELECTREPLICA CALB VDD VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.2 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ as XM13
XM108 CALEDGE REPLICAN CALSELECTREPLICA VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.2 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ as XM14

* gate the stop clock in calibration mode
XM109 CALCLKB CALEDGE CALCLKGATE VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XM15
XM110 CALCLKGATE CALGATE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XM16
XM111 CALCLKB CALEDGE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XM17
XM112 CALCLKB CALGATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XM18
XM113 DIVIDECLK CALCLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, divider is not timed
XM114 DIVIDECLK CALCLKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, divider is not timed

* merge the two stop clocks
XM27 STOPCLK STOPCLKB STOPCLKMID VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two, falling clock not timed
XM115 STOPCLKMID CALCLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two, falling clock not timed
XM28 STOPCLK STOPCLKB VDD VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.2 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ drives one flip-flop clock, as XM20
XM116 STOPCLK CALCLKB VDD VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.2 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ drives one flip-flop clock, as XM20

* hold the start and the stop
* The start flip-flop samples WINDOW, so a photon outside the window clocks in a zero.
XSTART WINDOW STARTCLK R RB STARTED STARTEDB VDD VSS trigger_flop
XSTOP ARM STOPCLK R RB STOPPED STOPPEDB VDD VSS trigger_flop

* match the loads of STARTED and STOPPED
* The ring's start and stop are the rises of STARTED and STOPPED, so STOPPED carries a dummy gate
* load equal to the divider clear and ARM gates that STARTED drives.
XM31 SPARE2 STOPPED VSS VSS sky130_fd_pr__nfet_01v8 w=1.08 l=0.15 ad=0.3132 as=0.3132 pd=3.32 ps=3.32 $ dummy, XM41 and XM67 less XM73 and XM82
XM32 SPARE2 STOPPED VDD VDD sky130_fd_pr__pfet_01v8 w=1.08 l=0.2 ad=0.3132 as=0.3132 pd=3.32 ps=3.32 $ dummy, XM43 and XM69 less XM74 and XM84

* divide STOP by 16
* The divider is held clear in normal mode and, in calibration mode, until the start.
XM41 CLEAR STARTED CLEARMID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 5 ns to the first count
XM42 CLEARMID CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 5 ns to the first count
XM43 CLEAR STARTED VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, not timed
XM44 CLEAR CAL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, not timed
XM45 CLEARB CLEAR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, not timed
XM46 CLEARB CLEAR VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives four flip-flops
XDIVIDE0 TOGGLE0 DIVIDECLK CLEAR CLEARB COUNT0 COUNTB0 VDD VSS divider_flop
XDIVIDE1 TOGGLE1 COUNTB0 CLEAR CLEARB COUNT1 COUNTB1 VDD VSS divider_flop
XDIVIDE2 TOGGLE2 COUNTB1 CLEAR CLEARB COUNT2 COUNTB2 VDD VSS divider_flop
XDIVIDE3 TOGGLE3 COUNTB2 CLEAR CLEARB COUNT3 COUNTB3 VDD VSS divider_flop

* Feed each divider stage from an inverter on COUNT rather than from COUNTB, so that the
* master input gate never shares charge with the slave node it would otherwise hang on.
XM47 TOGGLE0 COUNT0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, divider is not timed
XM48 TOGGLE0 COUNT0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, divider is not timed
XM49 TOGGLE1 COUNT1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, divider is not timed
XM50 TOGGLE1 COUNT1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, divider is not timed
XM51 TOGGLE2 COUNT2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, divider is not timed
XM52 TOGGLE2 COUNT2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, divider is not timed
XM53 TOGGLE3 COUNT3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, divider is not timed
XM54 TOGGLE3 COUNT3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, divider is not timed

* arm the stop flip-flop
* ARM follows STARTED in normal mode and the count of 15 in calibration mode, so in
* calibration the stop flip-flop sets on the 16th STOP edge after the starting one.
XM55 LASTB COUNT0 LAST1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 5 ns to settle
XM56 LAST1 COUNT1 LAST2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 5 ns to settle
XM57 LAST2 COUNT2 LAST3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 5 ns to settle
XM58 LAST3 COUNT3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 5 ns to settle
XM59 LASTB COUNT0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 5 ns to settle
XM60 LASTB COUNT1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 5 ns to settle
XM61 LASTB COUNT2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 5 ns to settle
XM62 LASTB COUNT3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 5 ns to settle
XM63 ALLOW CAL ALLOWMID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 5 ns to settle
XM64 ALLOWMID LASTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 5 ns to settle
XM65 ALLOW CAL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 5 ns to settle
XM66 ALLOW LASTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 5 ns to settle
XM67 ARMB STARTED ARMMID VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stack of two, drives the large ARM inverter
XM68 ARMMID ALLOW VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stack of two, drives the large ARM inverter
XM69 ARMB STARTED VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the large ARM inverter
XM70 ARMB ALLOW VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the large ARM inverter
XM71 ARM ARMB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ ARM rises sharply into the stop master
XM72 ARM ARMB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ ARM rises sharply through the master PMOS pass gate

* delay LATCH after the stop
XM73 DELAY1 STOPPED VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on STOPPED
XM74 DELAY1 STOPPED VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on STOPPED
XM75 DELAY2 DELAY1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, about 0.8 ns for the chain at tt
XM76 DELAY2 DELAY1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.6 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel, about 0.8 ns for the chain at tt
XM77 DELAY3 DELAY2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for delay
XM78 DELAY3 DELAY2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.6 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel for delay
XM79 DELAY4 DELAY3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for delay
XM80 DELAY4 DELAY3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.6 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel for delay
XM81 LATCHB DELAY4 LATCHMID VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two, drives the output inverter
XM82 LATCHMID STOPPED VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on STOPPED, settled long before DELAY4
XM83 LATCHB DELAY4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ not timed, twice the minimum for a clean LATCH fall
XM84 LATCHB STOPPED VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on STOPPED, LATCH falls with R
XM85 LATCH LATCHB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 29 fF of comparator clocks and wire
XM86 LATCH LATCHB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 29 fF of comparator clocks and wire
.ends
