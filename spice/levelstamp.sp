* levelstamp channel
.subckt levelstamp ANODE VQ STOP WINDOW R CAL LATCH PH0 PH1 PH2 PH3 CK0 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD VDDRO VSS

* photon front end and trigger
xquench ANODE VQ SPKN VDD VSS quench
xtrigger SPKN STOP WINDOW R CAL STARTED STOPPED LATCH VDD VSS trigger

* counter reset, active low
xresetp RB R VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives eight toggle resets, L 0.2 for idle leakage
xresetn RB R VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ring, comparators, shifter and counter stage 0
xcore STARTED STOPPED R RB LATCH PH0 PH1 PH2 PH3 CK0 Q0 QB0 VDDRO VDD VSS core

* ripple counter stages 1 to 7, each clocked by the previous QB
xtoggle1 QB0 RB Q1 QB1 VDD VSS toggle
xtoggle2 QB1 RB Q2 QB2 VDD VSS toggle
xtoggle3 QB2 RB Q3 QB3 VDD VSS toggle
xtoggle4 QB3 RB Q4 QB4 VDD VSS toggle
xtoggle5 QB4 RB Q5 QB5 VDD VSS toggle
xtoggle6 QB5 RB Q6 QB6 VDD VSS toggle
xtoggle7 QB6 RB Q7 QB7 VDD VSS toggle

* estimated wiring
cwire_spkn SPKN VSS 2f
cwire_started STARTED VSS 3f
cwire_stopped STOPPED VSS 3f
cwire_rb RB VSS 8f
cwire_q0 QB0 VSS 1f
cwire_q1 QB1 VSS 1f
cwire_q2 QB2 VSS 1f
cwire_q3 QB3 VSS 1f
cwire_q4 QB4 VSS 1f
cwire_q5 QB5 VSS 1f
cwire_q6 QB6 VSS 1f
.ends levelstamp
