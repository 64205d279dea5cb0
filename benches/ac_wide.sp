* ac_wide: wide-range transimpedance and bandwidth from the photodiode model
.include chain.spice
.include fixture.spice
.param range_bit=0
.include varactor_shunt.spice

xdut VDD VSS IIN OUT EN RANGE CODE2 CODE1 CODE0 VFINE IREF hp_frontend
isig VDD IIN dc 0 ac 1
.include servo_held.spice

.control
set num_threads=1
op
print v(xdut.xchain.tout) v(xdut.xchain.gout) v(out)
ac dec 40 1k 1g

* chain and its terms at 100 kHz
let tz = db(v(out))
meas ac tz_db find tz at=100k
let limit = tz_db - 3
meas ac bw_hz when tz=limit fall=1
let bw_mhz = bw_hz/1e6
print bw_mhz
let ztia = db(v(xdut.xchain.tout))
meas ac ztia_db find ztia at=100k
let gain = db(v(xdut.xchain.gout)/v(xdut.xchain.tout))
meas ac gain_db find gain at=100k
let buffer = db(v(out)/v(xdut.xchain.gout))
meas ac buffer_db find buffer at=100k
meas ac peak_db max tz from=100k to=1g
let peaking_db = peak_db - tz_db
print peaking_db
.endc
.end
