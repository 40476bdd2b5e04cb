* Ring to VDD level shifter

.subckt levelshift IN INB OUT VDD VSS

* Every PMOS has L 0.18 to keep idle leakage low, as in the toggle stage.

* cross-coupled stage
XM1 RESET IN VSS VSS sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ pulls RESET, about 16 fF drawn, down against XM3 within half a 0.8 ns ring period at VDD 1.62 V; the dummies on the other ring nodes match it
XM2 SET INB VSS VSS sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ as XM1
XM3 RESET SET VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.18 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ raises RESET within half a ring period at VDD 1.62 V; the ratio to XM1 (1.2, as the first cut's 1.2/1) holds the state through a mid-rail stall
XM4 SET RESET VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.18 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ as XM3

* XM3 and XM4 fight the input NMOS at every edge, which costs about a quarter of the shifter's
* power at tt. A series PMOS gated by the input removes the fight but loses the state in a
* mid-rail stall, and a narrower pair leaves CK0 short of the rail at ss, 0 C and VDD 1.62 V, so
* both were dropped (doc/failures.rst).

* The stage holds its state while IN and INB stall together near mid-rail, so SET only sags
* (to about 1 V at the worst corner) and the buffer never sees a glitch. No extra latch is
* needed for the gated ring's regeneration.

* SET rises late, through XM4 after RESET falls, so CK0's rising edge trails its falling edge.
* RESET carries no dummy, which lets it fall and turn XM4 on sooner, and the buffer has two
* inverters with a low threshold in B1.

* buffer
XM5 B1 SET VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1.2 um so that mismatch moves CK0's duty little, and it drives the 3.6/1.2 output stage
XM6 B1 SET VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as wide as XM5, threshold well below the sagging SET
XM7 OUT B1 VDD VDD sky130_fd_pr__pfet_01v8 w=3.6 l=0.18 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ drives CK0, about 20 fF of drawn wire with the toggle's CK and the assembler input
XM8 OUT B1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ ratio sets CK0's duty near half at ff and ss
.ends
