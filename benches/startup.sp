* startup: supply ramp, then EN rising, both ranges
.include chain.spice
.include fixture.spice
.param en_start=0 t_en=3u supply_start=0

* The supply ramps over 1 us. EN rises at 3 us, a wide-range and a narrow-range
* chain side by side (the narrow one at CODE = 4, VFINE = 0.6 V).
xwide VDD VSS IIN OUT EN RANGE CODE2 CODE1 CODE0 VFINE IREF hp_frontend
isig VDD IIN 0

xnarrow VDD VSS IIN_N OUT_N EN RANGE_N CODE2 CODE1 CODE0 VFINE IREF_N hp_frontend
cpd_n VDD IIN_N 2p
idark_n VDD IIN_N 1n
iref_n 0 IREF_N 10u
vrange_n range_n_drive 0 {vdd}
rrange_n range_n_drive RANGE_N 1k
cload_n OUT_N VSS 2p

* the supply's final level, for the window switch's waveform
vlevel level 0 {vdd}

.control
set num_threads=1

* inner nets: both servos held off, as the design review's R40 asks: zero
* correction, their hold nodes at the rails, and the window switch forced
* shut, so that these rows read the chain's own start-up and RANGE reaches
* the narrow chain's decoder at once. The servo's start-up has its own bench
* (servo).
* WS follows the supply while EN is low, as the servo's own logic drives
* it then, and goes low as EN rises.
let level = @vlevel[dc]
set level = "$&level"
alter @v.xwide.xchain.vforce_ws[pwl] = [ 0 0 1u $level 3u $level 3.001u 0 ]
alter @v.xnarrow.xchain.vforce_ws[pwl] = [ 0 0 1u $level 3u $level 3.001u 0 ]
alter r.xwide.xchain.rforce_n = 1
alter r.xwide.xchain.rforce_p = 1
alter r.xwide.xchain.rforce_ws = 1
alter r.xnarrow.xchain.rforce_n = 1
alter r.xnarrow.xchain.rforce_p = 1
alter r.xnarrow.xchain.rforce_ws = 1

tran 1n 33u 0 5n

* power-down operating point just before EN rises
meas tran iref_off_v find v(iref) at=2.9u
meas tran iin_off_v find v(iin) at=2.9u
meas tran tout_off_v find v(xwide.xchain.tout) at=2.9u
meas tran gout_off_v find v(xwide.xchain.gout) at=2.9u
meas tran out_off_v find v(out) at=2.9u
meas tran supply_off_a avg i(vsupply) from=2.5u to=2.9u

* both front ends hang on the one supply
let off_current_ua = -1e6*supply_off_a/2
print off_current_ua

* Last time OUT is outside the quiescent window (0.5 to 1.3 V): the distance
* from the window's centre crosses its half-width for the last time.
let outside_wide = abs(v(out) - 0.9) - 0.4
let outside_narrow = abs(v(out_n) - 0.9) - 0.4
meas tran enter_wide when outside_wide=0 cross=last
meas tran enter_narrow when outside_narrow=0 cross=last
let settle_us = (enter_wide - 3u)*1e6
print settle_us
let settle_us = (enter_narrow - 3u)*1e6
print settle_us

* OUT's final value 30 us after EN, when the VBN filter has long settled,
* then the last time OUT is more than 2 mV from it
meas tran out_final_wide find v(out) at=33u
meas tran out_final_narrow find v(out_n) at=33u
let miss_wide = abs(v(out) - out_final_wide) - 2m
let miss_narrow = abs(v(out_n) - out_final_narrow) - 2m
meas tran stay_wide when miss_wide=0 cross=last
meas tran stay_narrow when miss_narrow=0 cross=last
let settle_2mv_us = (stay_wide - 3u)*1e6
print settle_2mv_us
let settle_2mv_us = (stay_narrow - 3u)*1e6
print settle_2mv_us

* lowest OUT once EN has risen
meas tran out_low_wide min v(out) from=3u to=33u
meas tran out_low_narrow min v(out_n) from=3u to=33u
let out_min_v = out_low_wide
print out_min_v
let out_min_v = out_low_narrow
print out_min_v
.endc
.end
