* Stand-in front end for the start-up and power measures: OUT follows EN to
* 0.9 V through a 1 us time constant, and the chain draws 1 mA from VDD.
.subckt hp_chain VDD VSS IIN FB OUT EN RANGE CODE2 CODE1 CODE0 VFINE IREF
eset SET VSS EN VSS {0.9/vdd}
rset SET OUT_RC 1k
cset OUT_RC VSS 1n
eout OUT VSS OUT_RC VSS 1
rload VDD VSS {vdd/1m}
rtout TOUT VSS 1k
rgout GOUT VSS 1k
rinput IIN VSS 1meg
.ends hp_chain

.subckt hp_frontend VDD VSS IIN OUT EN RANGE CODE2 CODE1 CODE0 VFINE IREF
xchain VDD VSS IIN IIN OUT EN RANGE CODE2 CODE1 CODE0 VFINE IREF hp_chain
.ends hp_frontend
