* a device line cut short
.subckt garbled A VSS
X0 VSS A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 w=1 l=0.15
C0 A VSS 1f
.ends
