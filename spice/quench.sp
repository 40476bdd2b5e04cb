* Passive quench
.subckt quench ANODE VQ SPKN VDD VSS

* quench and recharge the anode
* VQ is 1.2 V from the bench. The quench current is then 9 to 23 uA over the corners,
* well under the SPAD latching current, so every avalanche quenches.
XMQ ANODE VQ VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum, current set by VQ

* shift the anode to VDD
XMN SPKN ANODE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.75 as=0.75 pd=4 ps=4 $ SPKN falls in about 0.1 ns with a 1.8 V anode at ss
XMP SPKN ANODE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum, only restores SPKN during the recharge
.ends
