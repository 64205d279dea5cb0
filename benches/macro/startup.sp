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

* Both servos held off, as the design review's R40 asks: zero correction,
* CHN at VSS and CHP at VDD through 1 Ohm, and the window switch forced
* shut (WS low) once EN has risen; while EN is low WS follows the supply,
* as the servo's own logic drives it then. These rows then read the chain's
* own start-up.
vforce_ws force_ws 0 dc 0 pwl(0 0 1u {vdd} {t_en} {vdd} {t_en+1n} 0)
rforce_ws force_ws xwide.xservo_ws 1e15
rforce_ws_n force_ws xnarrow.xservo_ws 1e15
vforce_n force_n 0 0
rforce_n force_n xwide.xservo_chn 1
rforce_n_n force_n xnarrow.xservo_chn 1
vforce_p VDD force_p 0
rforce_p force_p xwide.xservo_chp 1
rforce_p_n force_p xnarrow.xservo_chp 1

.control
set num_threads=1

* Net check, one macro at a time, before the supply comes up: as in
* servo_held.spice, a 1 V, 1 MHz drive on each forcing source must draw at
* least 10 nA, the charging current of 1.6 fF, since a forcing resistor
* makes its node even where the extraction has no such net. The
* capacitances are there with the supply at zero, so no operating point
* with the servo running is needed for it.
alter rforce_ws = 1
alter @vforce_ws[acmag] = 1
alter @vforce_n[acmag] = 1
alter @vforce_p[acmag] = 1
let which = 0
foreach macro wide narrow
  let which = which + 1
  if which = 1
    alter rforce_ws_n = 1e15
    alter rforce_n_n = 1e15
    alter rforce_p_n = 1e15
  else
    alter rforce_ws = 1e15
    alter rforce_n = 1e15
    alter rforce_p = 1e15
    alter rforce_ws_n = 1
    alter rforce_n_n = 1
    alter rforce_p_n = 1
  end
  ac lin 1 1meg 1meg
  let ws_na = 1e9 * abs(i(vforce_ws))
  let chn_na = 1e9 * abs(i(vforce_n))
  let chp_na = 1e9 * abs(i(vforce_p))
  echo servo nets of x$macro at 1 MHz: WS $&ws_na nA, CHN $&chn_na nA, CHP $&chp_na nA
  if ws_na < 10 or chn_na < 10 or chp_na < 10
    echo "error: startup: the servo's WS, CHN or CHP is not a net of x$macro"
    quit 1
  end
end

* back to the start-up, both servos held off: zero correction and the
* window shut, so that RANGE reaches the narrow macro's decoder at once
alter @vforce_ws[acmag] = 0
alter @vforce_n[acmag] = 0
alter @vforce_p[acmag] = 0
alter rforce_ws = 1
alter rforce_ws_n = 1
alter rforce_n = 1
alter rforce_p = 1
alter rforce_n_n = 1
alter rforce_p_n = 1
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
