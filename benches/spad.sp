* Bench SPAD
.subckt spad CATHODE ANODE FIRE vbd=10 cd=40f rs=1k ilatch=75u

* model the junction
Cjunction CATHODE ANODE {cd}

* model the avalanche branch
Vbreakdown CATHODE breakdown {vbd}
Rseries breakdown sense {rs}
Vsense sense switched 0
Savalanche switched ANODE control 0 spad_avalanche

* latch the avalanche
* The switch control is FIRE plus 0.5 V per ilatch of avalanche current. The switch closes
* on the FIRE pulse and opens once the current falls below ilatch with FIRE low.
Efire firelevel 0 FIRE 0 1
Hlatch control firelevel Vsense {0.5/ilatch}
.model spad_avalanche sw vt=0.75 vh=0.25 ron=1 roff=1e12
.ends
