* thd: 25 uA +- 25 uA photocurrent at 1 MHz, wide range
.include chain.spice
.include fixture.spice
.param range_bit=0
.include varactor_shunt.spice

xdut VDD VSS IIN OUT EN RANGE CODE2 CODE1 CODE0 VFINE IREF hp_frontend
isig VDD IIN dc 25u sin(25u 25u 1meg)
.include servo_held.spice

.control
set num_threads=1
tran 1n 6u 0 2n
fourier 1meg v(out)
let thd_dbc = 20*log10(thd11/100)
print thd_dbc
.endc
.end
