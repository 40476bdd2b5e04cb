* TSPC toggle stage for the ring rate

* First counter stage, clocked by CK0 at the ring rate. Its main devices are twice those of the
* later stages because its drawn nodes carry 14 to 19 fF of wiring, and the stage with the
* counter's sizes lost counts at ss, VDD 1.62 V, 0 C behind a 1.15 GHz ring.
.subckt toggle_fast CK RB Q QB VDD VSS

* Every PMOS has L 0.18 because the kit's pfet at L 0.15 leaks about 40 times more at ff and
* 85 C, which would both drain the dynamic nodes and spend the idle current budget.

* first stage, N1 = not N3 while CK is low
XM1 P1 N3 VDD VDD sky130_fd_pr__pfet_01v8 w=5.8 l=0.18 ad=1.682 as=1.682 pd=12.18 ps=12.18 $ twice the counter stage, N1 must rise inside the short CK low phase against about 14 fF of drawn wiring
XM2 N1 CK P1 VDD sky130_fd_pr__pfet_01v8 w=5.8 l=0.18 ad=1.682 as=1.682 pd=12.18 ps=12.18 $ as XM1
XM3 N1 N3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the counter stage

* second stage, precharged while CK is low
XM4 N2 CK VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twice the counter stage, precharges N2 and its 19 fF of drawn wiring at VDD 1.62 V and 0 C
XM5 N2 N1 F2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the counter stage, N2 must fall well inside the CK high phase
XM6 F2 CK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XM5

* third stage
XM7 N3 N2 VDD VDD sky130_fd_pr__pfet_01v8 w=4.8 l=0.18 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ twice the counter stage, N3 carries 19 fF of drawn wiring
XM8 N3 CK F3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the counter stage
XM9 F3 N2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XM8

* N1 keeper
XM10 N1B N1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on N1
XM11 N1B N1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM12 N1 N1B F4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only has to beat PMOS leakage
XM13 F4 CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, shared with the N1 reset

* N2 keeper
XM14 N2B N2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on N2
XM15 N2B N2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM16 N2 N2B F2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only has to beat PMOS leakage

* The keepers of N1 and N2 are driven by the node's own inverter rather than by N3. A node
* that is still charging when CK rises then turns its keeper off instead of being pulled back.

* N3 keeper, active while CK is low
XM17 K1 CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off while the third stage drives N3
XM18 N3 N3B K1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM19 N3 N3B K2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM20 K2 N2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off once N2 falls so XM7 is not opposed

* reset, N3 low with N2 high and N1 low
XM21 RST RB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, reset is slow
XM22 RST RB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM23 N1 RST F4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked foot, so it never fights the first stage
XM24 N2 RB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, XM26 turns the N2 keeper off first
XM25 N3 RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, beats the N3 keeper PMOS pair
XM26 N2B RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, beats XM14

* outputs
XM27 N3B N3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on N3
XM28 N3B N3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM29 Q N3B VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 5 fF output load and XM31's gate
XM30 Q N3B VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ half of XM29
XM31 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ next stage's CK at half the clock rate
XM32 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ half of XM31
.ends
