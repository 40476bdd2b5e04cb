* StrongARM comparator with NAND latch

.subckt comparator INP INN CLK OUT VDD VSS

* clocked tail and input pair
XT TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice an input device, the inputs are at the rails when CLK rises
XIN1 P INP TAIL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the keepers bring the ring nodes to the rails before CLK rises, so the pair only steers
XIN2 Q INN TAIL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XIN1

* regenerative latch
XLN1 ON OP P VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fast regeneration, below the input pair
XLN2 OP ON Q VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as XLN1
XLP1 ON OP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the high side while CLK is high, L 0.18 for hold leakage
XLP2 OP ON VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XLP1

* precharge
XPC1 ON CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, precharge has a whole conversion to finish
XPC2 OP CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as XPC1
XPC3 P CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clears the last decision from P
XPC4 Q CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as XPC3

* Each NAND has its feedback input on the NMOS next to the output, because that input
* switches last.
XS1 OUT ON VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one sc_hd input load, L 0.18 for hold leakage
XS2 OUT OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as XS1
XS3 OUT OUTB NS1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stacked pair as strong as XS1
XS4 NS1 ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as XS3
XS5 OUTB OP VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ mirror of XS1 so ON and OP are loaded alike
XS6 OUTB OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as XS2
XS7 OUTB OUT NS2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as XS3
XS8 NS2 OP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as XS4
.ends
