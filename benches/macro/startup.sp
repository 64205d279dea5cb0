* startup on the macro: supply ramp, then EN rising, both ranges
.include ../fixture.spice
.param en_start=0 t_en=3u supply_start=0

* The supply ramps over 1 us and EN rises at 3 us, with a wide-range and a
* narrow-range macro side by side (the narrow one at CODE = 4, VFINE = 0.6 V).
xwide VDD VSS IIN OUT EN RANGE CODE2 CODE1 CODE0 VFINE IREF hp_frontend
isig VDD IIN 0

xnarrow VDD VSS IIN_N OUT_N EN RANGE_N CODE2 CODE1 CODE0 VFINE IREF_N hp_frontend
cpd_n VDD IIN_N 2p
idark_n VDD IIN_N 1n
iref_n 0 IREF_N 10u
vrange_n range_n_drive 0 {vdd}
rrange_n range_n_drive RANGE_N 1k
cload_n OUT_N VSS 2p

.control
set num_threads=1
tran 1n 33u 0 5n

* power-down current of one macro, both on the one supply
meas tran supply_off_a avg i(vsupply) from=2.5u to=2.9u
let off_current_ua = -1e6*supply_off_a/2
print off_current_ua

* last exit from the quiescent window (0.5 to 1.3 V)
let outside_wide = abs(v(out) - 0.9) - 0.4
let outside_narrow = abs(v(out_n) - 0.9) - 0.4
meas tran enter_wide when outside_wide=0 cross=last
meas tran enter_narrow when outside_narrow=0 cross=last
let settle_us = (enter_wide - 3u)*1e6
print settle_us
let settle_us = (enter_narrow - 3u)*1e6
print settle_us

* last exit from 2 mV of OUT's value 30 us after EN
meas tran out_final_wide find v(out) at=33u
meas tran out_final_narrow find v(out_n) at=33u
let error_wide = abs(v(out) - out_final_wide) - 2m
let error_narrow = abs(v(out_n) - out_final_narrow) - 2m
meas tran near_wide when error_wide=0 cross=last from=3u
meas tran near_narrow when error_narrow=0 cross=last from=3u
let settle_2mv_us = (near_wide - 3u)*1e6
print settle_2mv_us
let settle_2mv_us = (near_narrow - 3u)*1e6
print settle_2mv_us

* lowest OUT once EN has risen
meas tran out_min_wide min v(out) from=3u to=33u
meas tran out_min_narrow min v(out_n) from=3u to=33u
let out_min_v = out_min_wide
print out_min_v
let out_min_v = out_min_narrow
print out_min_v
.endc
.end
