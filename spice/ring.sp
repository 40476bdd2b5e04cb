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

.subckt ring STARTED STOPPED R T0 T1 T2 T3 TB0 TB1 TB2 TB3 VDDRO VSS

* The start and the stop each arrive as the rise of a trigger flip-flop's Q on VDD, and each crosses
* into VDDRO on the fall of an identical NMOS-driven node, so the ring's start and stop are timed by
* edges of one kind whether VDD is above or below VDDRO. Everything after the crossing runs on
* VDDRO and scales with the ring's own stage delay.

* cross STARTED and STOPPED into VDDRO
XE1 SA STARTED VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls SA down at the start, gate on VDD whether VDD is above or below VDDRO
XE2 SA STARTED VDDRO VDDRO sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak hold, L 0.5 so that it leaks 0.3 nA with its gate 0.36 V below VDDRO at ff and 85 C
XE3 SA RSTB VDDRO VDDRO sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ raises SA while R is high, so the ring is held off through a reset
XE4 SB STOPPED VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XE1
XE5 SB STOPPED VDDRO VDDRO sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XE2
XE6 SB RSTB VDDRO VDDRO sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XE3, so SB is ready before the next start

* invert SA and SB
XE7 SAB SA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ falls at a reset, not timed
XE8 SAB SA VDDRO VDDRO sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ rises at the start into the NAND, off when idle so L 0.18
XE9 SBB SB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XE7
XE10 SBB SB VDDRO VDDRO sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ rises at the stop into the NOR, as XE8

* EN is started and not stopped
XE11 ENN SAB ENNMID VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stack of two into the 21 um EN driver
XE12 ENNMID SB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stack of two into the 21 um EN driver
XE13 ENN SAB VDDRO VDDRO sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ off once started, L 0.18
XE14 ENN SB VDDRO VDDRO sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ raises ENN at the stop, sized so the stop comes as late after STOPPED as the start after STARTED
XE15 EN ENN VSS VSS sky130_fd_pr__nfet_01v8 w=5.3 l=0.15 ad=1.537 as=1.537 pd=11.18 ps=11.18 $ sixteen 2.64 um footer gates
XE16 EN ENN VDDRO VDDRO sky130_fd_pr__pfet_01v8 w=16 l=0.18 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ three times XE15, off when idle so L 0.18

* ENB is not started or stopped
XE17 ENBN SA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR into the 22 um ENB driver
XE18 ENBN SBB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lowers ENBN at the stop
XE19 ENBNMID SA VDDRO VDDRO sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ stack of two, raises ENBN at the start, off when idle so L 0.18
XE20 ENBN SBB ENBNMID VDDRO sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ stack of two, off once stopped
XE21 ENB ENBN VSS VSS sky130_fd_pr__nfet_01v8 w=6.4 l=0.15 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ sixteen 4.62 um header gates, heavier than EN's load
XE22 ENB ENBN VDDRO VDDRO sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2.5 times XE21, on when idle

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
