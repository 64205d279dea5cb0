* servo_narrow: the start-up offset servo with RANGE rising during its window (CODE = 4, VFINE = 0.6 V)
.include chain.spice
.include fixture.spice
.param en_start=0 t_en=3u supply_start=0 range_bit=0 range_rise=1 t_range=5u

xnarrow VDD VSS IIN OUT EN RANGE CODE2 CODE1 CODE0 VFINE IREF hp_frontend
isig VDD IIN 0
* RANGE rises at 5 us, 2 us after EN and inside the window, which must not
* let it reach the bank before the hold

.control
set num_threads=1

save v(out) v(vdd) v(xnarrow.xchain.xservo.ws)
tran 2n 16u 0 5n

* window: EN rising to the servo's hold
meas tran hold_at when v(xnarrow.xchain.xservo.ws)=0.9 fall=1
let window_us = (hold_at - 3u)*1e6
print window_us

* residual 13 us after EN, against 0.5 VDD
meas tran vdd_end find v(vdd) at=16u
meas tran out_end find v(out) at=16u
let residual_mv = (out_end - 0.5*vdd_end)*1e3
print residual_mv

* charge injection, as in the wide range
meas tran before avg v(out) from={hold_at-0.2u} to=hold_at
meas tran after find v(out) at={hold_at+2u}
let injection_mv = abs(after - before)*1e3
print injection_mv
.endc
.end
