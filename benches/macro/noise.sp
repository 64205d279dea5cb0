* noise on the macro: narrow-range input-referred noise at 1 nA dark current, 1 kHz to 2 MHz
.include ../fixture.spice
.param range_bit=1 code=4 vfine=0.6
.include ../varactor_shunt.spice

xdut VDD VSS IIN OUT EN RANGE CODE2 CODE1 CODE0 VFINE IREF hp_frontend
isig VDD IIN dc 0 ac 1
.include servo_held.spice

.control
set num_threads=1
ac dec 10 1k 2meg
meas ac tz_ohm find vm(out) at=100k

* KLU breaks .noise, so this deck keeps the default sparse solver.
option noisemode=1
noise v(out) isig dec 20 1k 2meg 1
let in_rms_na = inoise_total*1e9
print in_rms_na
.endc
.end
