* TSPC toggle stage

.subckt toggle CK RB Q QB VDD VSS

* Every PMOS has L 0.18 because the kit's pfet at L 0.15 leaks about 40 times more at ff and
* 85 C, which would both drain the dynamic nodes and spend the idle current budget.

* first stage, N1 = not N3 while CK is low
XM1 P1 N3 VDD VDD sky130_fd_pr__pfet_01v8 w=2.9 l=0.18 ad=0.841 as=0.841 pd=6.38 ps=6.38 $ stacked pair must raise N1 inside the short CK low phase
XM2 N1 CK P1 VDD sky130_fd_pr__pfet_01v8 w=2.9 l=0.18 ad=0.841 as=0.841 pd=6.38 ps=6.38 $ as XM1, clocked device next to N1
XM3 N1 N3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unclocked, N1 may fall late in the CK high phase

* second stage, precharged while CK is low
XM4 N2 CK VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ N2 must be high before CK rises
XM5 N2 N1 F2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ discharge of N2 starts the rising edge of N3
XM6 F2 CK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM5

* third stage
XM7 N3 N2 VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ N3 and N3B must settle before CK falls
XM8 N3 CK F3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ falling N3 has the whole CK high phase
XM9 F3 N2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM8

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
