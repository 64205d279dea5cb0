* Stand-in front end for the trim search: one pole whose frequency follows the
* bank code and VFINE as
*   f = pole_f0 / ((1 + pole_step*code + pole_bend*code^2) * (1 + pole_tune*VFINE/1.8))
* The parameters come from the test's header.
.subckt hp_frontend VDD VSS IIN OUT EN RANGE CODE2 CODE1 CODE0 VFINE IREF
vsense IIN VSS 0
fcopy VSS POLE vsense 1
cpole POLE VSS 1p
bpole POLE VSS i = v(POLE)*2*pi*1p*pole_f0/((1 + pole_step*((4*v(CODE2)+2*v(CODE1)+v(CODE0))/vdd) + pole_bend*((4*v(CODE2)+2*v(CODE1)+v(CODE0))/vdd)**2)*(1 + pole_tune*v(VFINE)/1.8))
ebuffer OUT VSS POLE VSS 1
.ends hp_frontend
