* A broken stand-in: a resistor with one node.
.subckt hp_frontend VDD VSS IIN OUT EN RANGE CODE2 CODE1 CODE0 VFINE IREF
rbroken IIN
.ends hp_frontend
