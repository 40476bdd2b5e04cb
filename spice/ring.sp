* Gated ring oscillator

* One delay stage with its keeper and reset devices. Q is driven from A and QB from AB, so a
* stage copies its input pair when A = TB and AB = T, and inverts it when A = T and AB = TB.
.subckt ring_stage A AB Q QB EN ENB RST RSTB VDDRO VSS

* gated inverter A to Q
XN1 Q A NQ VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ sets the 80 ps stage delay at tt with the node load
XN2 NQ EN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XN1, at the rail so the node sees no enable junction
XP1 Q A PQ VDDRO sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twice XN1 for equal rise and fall
XP2 PQ ENB VDDRO VDDRO sky130_fd_pr__pfet_01v8 w=3.5 l=0.18 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ long L cuts idle leakage, wider to keep XP1's drive

* gated inverter AB to QB
XN3 QB AB NQB VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XN1
XN4 NQB EN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XN2
XP3 QB AB PQB VDDRO sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XP1
XP4 PQB ENB VDDRO VDDRO sky130_fd_pr__pfet_01v8 w=3.5 l=0.18 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ as XP2

* keeper
XK1 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, weak against the drivers while running
XK2 Q QB VDDRO VDDRO sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, L 0.18 for idle leakage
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

* S and R are converted by inverters on VDDRO, so VDD is not used inside the ring. While S or R
* is high with VDD below VDDRO, the first PMOS is only weakly off and draws a small current.

* enable input
XE1 SB S VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small load on S, drives XE3 to XE6
XE2 SB S VDDRO VDDRO sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice XE1, L 0.18 because S may sit 0.36 V below VDDRO

* The pass gate stands in for the extra inverter of the ENB path. Its size puts ENB about 35 ps
* ahead of EN at tt, where the first ring period matches the steady one best.
XE3 SD VDDRO SB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, delay set against XE5 and XE6
XE4 SD VSS SB VDDRO sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XE3
XE5 SR SB VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ drives XE9 and XE10 with the skew above
XE6 SR SB VDDRO VDDRO sky130_fd_pr__pfet_01v8 w=2.8 l=0.18 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ twice XE5, off when idle so L 0.18

* enable drivers
XE7 EN SD VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ eight 1.5 um gates, edge close to a ring node's
XE8 EN SD VDDRO VDDRO sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ twice XE7, off when idle so L 0.18
XE9 ENB SR VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as XE7 so EN and ENB have equal edges
XE10 ENB SR VDDRO VDDRO sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as XE8

* reset input
XI1 RSTB R VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset is slow, minimum
XI2 RSTB R VDDRO VDDRO sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice XI1, L 0.18 as XE2
XI3 RST RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XI4 RST RSTB VDDRO VDDRO sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice XI3, off when idle

* stages, the last one crossed
XSTAGE0 TB0 T0 T1 TB1 EN ENB RST RSTB VDDRO VSS ring_stage
XSTAGE1 TB1 T1 T2 TB2 EN ENB RST RSTB VDDRO VSS ring_stage
XSTAGE2 TB2 T2 T3 TB3 EN ENB RST RSTB VDDRO VSS ring_stage
XSTAGE3 T3 TB3 T0 TB0 EN ENB RST RSTB VDDRO VSS ring_stage
.ends
