* ac_wide on the macro: wide-range transimpedance and bandwidth at the pins
.include ../fixture.spice
.param range_bit=0
.include ../varactor_shunt.spice

xdut VDD VSS IIN OUT EN RANGE CODE2 CODE1 CODE0 VFINE IREF hp_frontend
isig VDD IIN dc 0 ac 1
.include servo_held.spice

.control
set num_threads=1
op
print v(out)
ac dec 40 1k 1g
let tz = db(v(out))
meas ac tz_db find tz at=100k
let limit = tz_db - 3
meas ac bw_hz when tz=limit fall=1
let bw_mhz = bw_hz/1e6
print bw_mhz
meas ac peak_db max tz from=100k to=1g
let peaking_db = peak_db - tz_db
print peaking_db
.endc
.end
