* one node with a known load
.subckt known A B VDD VSS
X0 VSS A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 A VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=1 l=0.15
C0 A VSS 1f
C1 A B 0.5f
C2 B VSS 2.739f
X2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
.ends
