* Stand-in front end with a known answer: 5 kOhm (73.98 dBOhm) and one pole at
* 1/(2 pi 1 kOhm 3.183 pF) = 50 MHz, with the TIA at 5 kOhm flat and the
* gain stage and buffer at exactly 1.
.subckt hp_chain VDD VSS IIN FB OUT EN RANGE CODE2 CODE1 CODE0 VFINE IREF
vsense IIN VSS 0
hsense TOUT VSS vsense 5k
egain GOUT VSS TOUT VSS 1
rpole GOUT POLE 1k
cpole POLE VSS 3.1831p
ebuffer OUT VSS POLE VSS 1
rfb FB VSS 1meg
.ends hp_chain

.subckt hp_frontend VDD VSS IIN OUT EN RANGE CODE2 CODE1 CODE0 VFINE IREF
xchain VDD VSS IIN IIN OUT EN RANGE CODE2 CODE1 CODE0 VFINE IREF hp_chain
.ends hp_frontend
