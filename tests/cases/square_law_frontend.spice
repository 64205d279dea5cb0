* Stand-in front end with a known distortion and step response: 5 kOhm, an
* output offset of 0.8 V, and a square term k*x^2 on the signal x about the
* 25 uA midpoint (0.125 V), so a 25 uA sine gives THD = k*0.125/2. The chain
* draws 1 mA from VDD.
.subckt hp_chain VDD VSS IIN FB OUT EN RANGE CODE2 CODE1 CODE0 VFINE IREF
vsense IIN VSS 0
hsense TOUT VSS vsense 5k
egain GOUT VSS TOUT VSS 1
bout OUT VSS v = 0.8 + v(TOUT) + square_k*(v(TOUT) - 0.125)**2
rload VDD VSS {vdd/1m}
.ends hp_chain

.subckt hp_frontend VDD VSS IIN OUT EN RANGE CODE2 CODE1 CODE0 VFINE IREF
xchain VDD VSS IIN IIN OUT EN RANGE CODE2 CODE1 CODE0 VFINE IREF hp_chain
.ends hp_frontend
