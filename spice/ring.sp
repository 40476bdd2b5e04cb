* Gated ring oscillator

* One delay stage with its keeper and reset devices. Q is driven from A and QB from AB, so a
* stage copies its input pair when A = TB and AB = T, and inverts it when A = T and AB = TB.
.subckt ring_stage A AB Q QB EN ENB RST RSTB VDDRO VSS

* gated inverter A to Q
XN1 Q A NQ VSS sky130_fd_pr__nfet_01v8 w=1.32 l=0.15 ad=0.3828 as=0.3828 pd=3.22 ps=3.22 $ smallest that keeps the LSB under 135 ps at ss_hot with the compact drawing's node load of about 26 fF, most of which is wiring, keepers and the comparator and shifter inputs
XN2 NQ EN VSS VSS sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 ad=0.7656 as=0.7656 pd=5.86 ps=5.86 $ twice XN1, off the node, so its width speeds the stack without loading the ring
XP1 Q A PQ VDDRO sky130_fd_pr__pfet_01v8 w=2.64 l=0.15 ad=0.7656 as=0.7656 pd=5.86 ps=5.86 $ twice XN1 for equal rise and fall
XP2 PQ ENB VDDRO VDDRO sky130_fd_pr__pfet_01v8 w=4.62 l=0.18 ad=1.3398 as=1.3398 pd=9.82 ps=9.82 $ long L cuts idle leakage, 1.75 times XP1 for the stack's drive, off the node as XN2

* gated inverter AB to QB
XN3 QB AB NQB VSS sky130_fd_pr__nfet_01v8 w=1.32 l=0.15 ad=0.3828 as=0.3828 pd=3.22 ps=3.22 $ as XN1
XN4 NQB EN VSS VSS sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 ad=0.7656 as=0.7656 pd=5.86 ps=5.86 $ as XN2
XP3 QB AB PQB VDDRO sky130_fd_pr__pfet_01v8 w=2.64 l=0.15 ad=0.7656 as=0.7656 pd=5.86 ps=5.86 $ as XP1
XP4 PQB ENB VDDRO VDDRO sky130_fd_pr__pfet_01v8 w=4.62 l=0.18 ad=1.3398 as=1.3398 pd=9.82 ps=9.82 $ as XP2

* keeper
XK1 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, weak against the drivers while running
XK2 Q QB VDDRO VDDRO sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, as it loads every node and fights every edge; both halves keep the same low threshold, L 0.18 for idle leakage
XK3 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XK1
XK4 QB Q VDDRO VDDRO sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XK2

* Each node carries one active reset device and one dummy of the other type, which is held
* off, so Q and QB see the same junctions and overlaps.
XR1 Q RSTB VDDRO VDDRO sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, overrides the keeper together with XR3
XR2 Q VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy matching XR3
XR3 QB RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, wins over the keeper PMOS
XR4 QB VDDRO VDDRO VDDRO sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy matching XR1
.ends

.subckt ring S R T0 T1 T2 T3 TB0 TB1 TB2 TB3 VDDRO VDD VSS

* S is split on VDD into a true and a complement copy, which cross into VDDRO on a cross-coupled
* pair. X falls at the start and Y at the stop, each pulled down by an NMOS driven from VDD, so
* the timed edges are of one kind whether VDD is above or below VDDRO. The ring stops when ENB
* rises, after Y falls, and starts when the later of EN's rise (after X falls) and ENB's fall
* (after the slow rise of Y) arrives. In the channel the two come within 60 ps of each other at
* every corner.

* split S on VDD
XE1 SBD S VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small load on S, drives the gate of XE7
XE2 SBD S VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced rise and fall on VDD
XE3 SDD VDD S VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ pass gate twice the first size, so SDD rises fast into the 2 um gate of XE5, which brought the ring's start 120 to 170 ps closer to its stop
XE4 SDD VSS S VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ carries the rising SDD, twice the first size as XE3

* cross into VDDRO
XE5 X SDD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice XE6 in width, so it pulls X down against XE6 with its gate at VDD 1.62 V and VDDRO 1.98 V
XE6 X Y VDDRO VDDRO sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled, weak so that XE5 wins, L 0.18 for idle leakage
XE7 Y SBD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XE5
XE8 Y X VDDRO VDDRO sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XE6

* XE11 is kept weak so that EN rises about when ENB falls. A stronger XE11 leaves ENB's fall, which
* waits for the slow rise of Y, to set the start alone.

* EN branch
XE9 XA X VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same input as XE15 so X and Y are loaded alike
XE10 XA X VDDRO VDDRO sky130_fd_pr__pfet_01v8 w=2.5 l=0.18 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as XE16, off when idle so L 0.18
XE11 XB XA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, weak into XE13 and XE14, delays the rise of EN to about the fall of ENB
XE12 XB XA VDDRO VDDRO sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ the fall of EN is not timed, so it keeps the first size
XE13 EN XB VSS VSS sky130_fd_pr__nfet_01v8 w=5.3 l=0.15 ad=1.537 as=1.537 pd=11.18 ps=11.18 $ eight 3.2 um gates, edge close to a ring node's
XE14 EN XB VDDRO VDDRO sky130_fd_pr__pfet_01v8 w=16 l=0.18 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ three times XE13, off when idle so L 0.18

* ENB branch
XE15 YA Y VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XE9
XE16 YA Y VDDRO VDDRO sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ width as XE10, on when idle so L 0.15
XE17 YB YA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout of three into XE19 and XE20
XE18 YB YA VDDRO VDDRO sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ three times XE17, off when idle
XE19 ENB YB VSS VSS sky130_fd_pr__nfet_01v8 w=6.4 l=0.15 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ eight 5.6 um PMOS gates, heavier than EN's load
XE20 ENB YB VDDRO VDDRO sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2.5 times XE19, on when idle

* reset input
XI1 RSTB R VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset is slow, minimum
XI2 RSTB R VDDRO VDDRO sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice XI1, L 0.18 because R may sit 0.36 V below VDDRO
XI3 RST RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XI4 RST RSTB VDDRO VDDRO sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice XI3, off when idle

* stages, the last one crossed
XSTAGE0 TB0 T0 T1 TB1 EN ENB RST RSTB VDDRO VSS ring_stage
XSTAGE1 TB1 T1 T2 TB2 EN ENB RST RSTB VDDRO VSS ring_stage
XSTAGE2 TB2 T2 T3 TB3 EN ENB RST RSTB VDDRO VSS ring_stage
XSTAGE3 T3 TB3 T0 TB0 EN ENB RST RSTB VDDRO VSS ring_stage
.ends
