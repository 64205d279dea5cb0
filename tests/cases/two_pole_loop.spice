* Stand-in chain with a known TIA loop: a transconductor of 20 mS into
* 10 kOhm || 1.5915 pF (10 MHz), a unity buffer, and 1 kOhm from the buffer to
* FB. The input node has 1 kOhm to VSS against the photodiode's 2 pF, its
* own 0.067 pF and the top level's 15 fF. The loop gain is 200 times the
* 1k/1k divider, 100, with poles at 10 MHz and 1/(2 pi 500 Ohm 2.082 pF).
.subckt hp_chain VDD VSS IIN FB OUT EN RANGE CODE2 CODE1 CODE0 VFINE IREF
gamp TOUT VSS IIN VSS 20m
rout TOUT VSS 10k
cout TOUT VSS 1.5915p
ebuffer DRIVE VSS TOUT VSS 1
rfb DRIVE FB 1k
rin IIN VSS 1k
cin IIN VSS 0.067p
cwire IIN VSS 15f
eout OUT VSS TOUT VSS 1
.ends hp_chain
