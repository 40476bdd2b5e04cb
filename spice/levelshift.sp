* Ring to VDD level shifter

.subckt levelshift IN INB OUT VDD VSS

* Every PMOS has L 0.18 to keep idle leakage low, as in the toggle stage.

* cross-coupled stage
XM1 RESET IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same gate as the dummies on the other ring nodes
XM2 SET INB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM1
XM3 RESET SET VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ strong enough to hold against XM1 at 1.2 V gate (ff, 0 C), weak enough for XM1 at 1.5 V (ss, VDD 1.98 V)
XM4 SET RESET VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as XM3

* The stage holds its state while IN and INB stall together near mid-rail, so SET only sags
* (to about 1 V at the worst corner) and the buffer never sees a glitch. No extra latch is
* needed for the gated ring's regeneration.

* buffer
XM5 B1 SET VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps SET light so it rises fast
XM6 B1 SET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, threshold well below the sagging SET
XM7 VDD RESET VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy, loads RESET like XM5 loads SET
XM8 VSS RESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy, as XM6
XM9 B2 B1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fan-out about 2
XM10 B2 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM11 B3 B2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=0.18 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ fan-out about 2
XM12 B3 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ ratio sets CK0 duty near half at ff and ss
XM13 OUT B3 VDD VDD sky130_fd_pr__pfet_01v8 w=3.6 l=0.18 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ drives toggle CK, about 12 fF with wire
XM14 OUT B3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ edges equal to XM13's
.ends
