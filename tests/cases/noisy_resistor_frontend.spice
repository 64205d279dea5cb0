* Stand-in front end whose only noise is a 10 kOhm resistor across the sensed
* input, so the input-referred noise is sqrt(4kT/10k) over the band.
.subckt hp_frontend VDD VSS IIN OUT EN RANGE CODE2 CODE1 CODE0 VFINE IREF
vsense IIN VSS 0
rnoise IIN VSS 10k
hsense OUT VSS vsense 5k
.ends hp_frontend
