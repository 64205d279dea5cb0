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

* Both servos at zero correction, CHN at VSS and CHP at VDD through 1 Ohm,
* so that these rows read the chain's own start-up. WS is forced only
* during the net check below.
vforce_ws force_ws 0 0
rforce_ws force_ws xwide.xservo_ws 1e15
rforce_ws_n force_ws xnarrow.xservo_ws 1e15
vforce_n force_n 0 0
rforce_n force_n xwide.xservo_chn 1
rforce_n_n force_n xnarrow.xservo_chn 1
vforce_p VDD force_p 0
rforce_p force_p xwide.xservo_chp 1
rforce_p_n force_p xnarrow.xservo_chp 1

* the full supply, for the net check
vfull full 0 {vdd}
rfull full 0 1meg

.control
set num_threads=1

* Net check at full supply with EN high, one macro at a time, as in
* servo_held.spice: the hold nodes pulled to the opposite rails, the window
* forced open and then shut. A forcing resistor makes its node even where
* the extraction has no such net.
let full = @vfull[dc]
set full = "$&full"
alter vsupply dc=$full
alter ven dc=$full
alter vforce_n dc=$full
alter vforce_p dc=$full
foreach macro wide narrow
  if $macro eq wide
    alter rforce_ws = 1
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
  alter vforce_ws dc=$full
  op
  let chn_open = 1e6 * abs(i(vforce_n))
  let chp_open = 1e6 * abs(i(vforce_p))
  set chn_open = "$&chn_open"
  set chp_open = "$&chp_open"
  alter vforce_ws dc=0
  op
  let chn_open = $chn_open
  let chp_open = $chp_open
  let chn_shut = 1e6 * abs(i(vforce_n))
  let chp_shut = 1e6 * abs(i(vforce_p))
  echo servo nets of x$macro: CHN $&chn_open uA open, $&chn_shut uA shut, CHP $&chp_open uA open, $&chp_shut uA shut
  if chn_open < 0.1 or chp_open < 0.1 or chn_shut > 0.1 * chn_open or chp_shut > 0.1 * chp_open
    echo "error: startup: the servo's WS, CHN or CHP is not a net of x$macro"
    quit 1
  end
end

* back to the start-up: supply and EN from zero, zero correction
alter vsupply dc=0
alter ven dc=0
alter vforce_ws dc=0
alter vforce_n dc=0
alter vforce_p dc=0
alter rforce_ws_n = 1e15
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
