* Ring core
.subckt core STARTED STOPPED R RB LATCH PH0 PH1 PH2 PH3 CK0 Q0 QB0 VDDRO VDD VSS

* ring
xring STARTED STOPPED R T0 T1 T2 T3 TB0 TB1 TB2 TB3 VDDRO VSS ring

* phase comparators, INP on T and INN on TB
xcompare0 T0 TB0 LATCH PH0 VDD VSS comparator
xcompare1 T1 TB1 LATCH PH1 VDD VSS comparator
xcompare2 T2 TB2 LATCH PH2 VDD VSS comparator
xcompare3 T3 TB3 LATCH PH3 VDD VSS comparator

* level shifter on the last stage
xshift T3 TB3 CK0 VDD VSS levelshift

* dummy level-shifter inputs, the same device as the shifter's input pair
xdummy0 VSS T0 VSS VSS sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
xdummy1 VSS T1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
xdummy2 VSS T2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
xdummyb0 VSS TB0 VSS VSS sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
xdummyb1 VSS TB1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
xdummyb2 VSS TB2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98

* counter stage 0
xtoggle0 CK0 RB Q0 QB0 VDD VSS toggle_fast

.ends core
