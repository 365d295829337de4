* Serialiser output stage alone, for the model's step runs: the retiming latches of tx_ser with their wire loads
* Bench sources stand in for the 4:2 stage at ev and od, so the step runs skip the dividers.

.subckt model_tx_retime ev od ck1g d_even d_odd VDD VSS
xle ev ck1g d_even VDD VSS tx_latchn
xlo od ck1g odl VDD VSS tx_latchn
xlp odl ck1g d_odd VDD VSS tx_latch
cck1g ck1g VSS 10f
cev ev VSS 3f
cod od VSS 3f
codl odl VSS 2f
.ends model_tx_retime
