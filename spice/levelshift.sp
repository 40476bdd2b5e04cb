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

* SET rises late, through XM4 after RESET falls, so CK0's rising edge trails its falling edge.
* RESET carries no dummy, which lets it fall and turn XM4 on sooner, and the buffer has two
* inverters with a low threshold in B1.

* buffer
XM5 B1 SET VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice minimum, so mismatch moves CK0's duty less
XM6 B1 SET VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as wide as XM5, threshold well below the sagging SET and early on its slow rise
XM7 OUT B1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ drives toggle CK, about 12 fF with wire and the assembler input
XM8 OUT B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ ratio sets CK0 duty near half at ff and ss
.ends
