* tia: the terms of the TIA's transimpedance, Z_TIA = Rt - 1/gm_T
.include chain.spice
.include fixture.spice
.param range_bit=0

xdut VDD VSS IIN OUT EN RANGE CODE2 CODE1 CODE0 VFINE IREF hp_frontend
isig VDD IIN dc 0 ac 1
.include servo_held.spice

.control
set num_threads=1
ac lin 1 10k 10k

* At 10 kHz the photocurrent flows through Rt, and IIN moves by 1/gm_T
* per unit of it while the amplifier takes the current up.
let ztia_ohm = mag(v(xdut.xchain.tout))
let rt_ohm = mag(v(xdut.xchain.tout) - v(iin))
let inverse_gm_ohm = rt_ohm - ztia_ohm
print ztia_ohm rt_ohm inverse_gm_ohm
.endc
.end
