* servo: EN rising after the supply, the start-up offset servo, wide range
.include chain.spice
.include fixture.spice
.param en_start=0 t_en=3u supply_start=0

* The supply ramps over 1 us and EN rises at 3 us.
xwide VDD VSS IIN OUT EN RANGE CODE2 CODE1 CODE0 VFINE IREF hp_frontend
isig VDD IIN 0

* After the transient, the chain's hold nodes are driven through its own
* forcing sources (benches/chain.spice) for their gain to OUT. The
* hold current comes from the hold nodes of a copy
* of hp_servo whose pins sit at the chain's held voltages. At DC with EN
* high the copy's latches settle in hold, with the window shut, once its
* supply detector's DT is held low and its power-on timer's PON at the
* copy's supply, where both settle. The copy's supply is off during the
* transient.

xhold HOLD_EN HOLD_OUT HOLD_IIN HOLD_VBF VSS HOLD_RANGE_W HOLD_VDD VSS hp_servo
vhold_en HOLD_EN 0 0
vhold_out HOLD_OUT 0 0
vhold_iin HOLD_IIN 0 0
vhold_vbf HOLD_VBF 0 0
vhold_vdd HOLD_VDD 0 0
vhold_n hold_n 0 0
rhold_n hold_n xhold.chn 1e15
vhold_p hold_p 0 0
rhold_p hold_p xhold.chp 1e15
rhold_pon HOLD_VDD xhold.pon 1e15
rhold_dt xhold.dt 0 1e15

* one hold capacitor alone, for its value at the corner
xcap cap_top 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
vcap cap_top 0 dc 0 ac 1

.control
set num_threads=1
save v(out) v(vdd) v(xwide.xchain.gout) v(xwide.xchain.xservo.chn) v(xwide.xchain.xservo.chp) v(xwide.xchain.xservo.ws) i(v.xwide.xchain.vservo_vdd) i(v.xwide.xchain.vservo_vss) v(iin) v(xwide.xchain.vbf) i(vhold_n) i(vhold_p) i(vcap)
tran 2n 16u 0 5n
* window: EN rising to the servo's hold
meas tran hold_at when v(xwide.xchain.xservo.ws)=0.9 fall=1
let window_us = (hold_at - 3u)*1e6
print window_us

* residual 13 us after EN, against 0.5 VDD
meas tran vdd_end find v(vdd) at=16u
meas tran out_end find v(out) at=16u
let residual_mv = (out_end - 0.5*vdd_end)*1e3
print residual_mv

* OUT at the window's earliest end, 4 us after EN
meas tran out_early find v(out) at=7u
meas tran vdd_early find v(vdd) at=7u
let early_mv = (out_early - 0.5*vdd_early)*1e3
print early_mv

* start-up: EN rising until OUT stays within 10 mV of its final value
let miss = abs(v(out) - out_end) - 10m
meas tran stay when miss=0 cross=last
let settle_10mv_us = (stay - 3u)*1e6
print settle_10mv_us

* Charge injection: OUT 2 us after the hold against its mean over the last
* 0.2 us of the window
meas tran before avg v(out) from={hold_at-0.2u} to=hold_at
meas tran after find v(out) at={hold_at+2u}
let injection_mv = abs(after - before)*1e3
print injection_mv

* The servo's own supply and the correction through the TIA: the larger of
* its two pin currents, times VDD, once it holds
meas tran servo_vdd avg i(v.xwide.xchain.vservo_vdd) from=13u to=16u
meas tran servo_vss avg i(v.xwide.xchain.vservo_vss) from=13u to=16u
let servo_power_mw = (servo_vdd + servo_vss + abs(servo_vdd - servo_vss))/2*vdd_end*1e3
print servo_power_mw

* hold nodes and the chain's pins as the window left them
meas tran chn_held find v(xwide.xchain.xservo.chn) at=16u
meas tran chp_held find v(xwide.xchain.xservo.chp) at=16u
meas tran iin_held find v(iin) at=16u
meas tran vbf_held find v(xwide.xchain.vbf) at=16u
meas tran gout_held find v(xwide.xchain.gout) at=16u
meas tran supply find v(vdd) at=16u
let chp_below = supply - chp_held
set supply = $&supply
set chn_held = $&chn_held
set chp_held = $&chp_held
set chp_below = $&chp_below
set out_held = $&out_end
set iin_held = $&iin_held
set vbf_held = $&vbf_held
set gout_held = $&gout_held

* Gain from each hold node to OUT, the chain at rest with EN high. GOUT is
* pinned at its value as the window left it, through the 1 GH that
* benches/servo_held.spice gives the reason for, so that gmin stepping
* cannot throw the bank's varactors out of their cosh's range. The 1 GH is
* over 6 GOhm at 1 Hz, against GOUT's 8 kOhm, so each gain is read as the
* 1 Hz response of OUT to a 1 V AC drive on that hold node's forcing source
* (CHP is forced from VDD, so its drive moves CHP by -1 V).
alter vsupply dc=$supply
alter ven dc=$supply
alter v.xwide.xchain.vforce_n dc=$chn_held
alter v.xwide.xchain.vforce_p dc=$chp_below
alter r.xwide.xchain.rforce_n = 1
alter r.xwide.xchain.rforce_p = 1
alter v.xwide.xchain.vforce_gout dc=$gout_held
alter r.xwide.xchain.rforce_gout = 1m

* the window shut, DT low and PON high, as in benches/servo_held.spice
alter v.xwide.xchain.vforce_ws dc=0
alter r.xwide.xchain.rforce_ws = 1
alter r.xwide.xchain.rforce_dt = 1
alter r.xwide.xchain.rforce_pon = 1
alter @v.xwide.xchain.vforce_n[acmag] = 1
ac lin 1 1 1
let gain_n = real(v(out))
set gain_n = $&gain_n
alter @v.xwide.xchain.vforce_n[acmag] = 0
alter @v.xwide.xchain.vforce_p[acmag] = 1
ac lin 1 1 1
let gain_p = -real(v(out))
set gain_p = $&gain_p
alter @v.xwide.xchain.vforce_p[acmag] = 0
echo hold node gains to OUT at 1 Hz: CHN $gain_n, CHP $gain_p

* Hold: the node currents of the copy, with gmin and abstol at 1e-15. The
* chain is switched off for it, since its varactors fail gmin stepping at
* that gmin.
option gmin=1e-15 abstol=1e-15
alter r.xwide.xchain.rforce_ws = 1e15
alter r.xwide.xchain.rforce_dt = 1e15
alter r.xwide.xchain.rforce_pon = 1e15
alter r.xwide.xchain.rforce_gout = 1e15
alter vsupply dc=0
alter ven dc=0
alter vhold_vdd dc=$supply
alter vhold_en dc=$supply
alter vhold_out dc=$out_held
alter vhold_iin dc=$iin_held
alter vhold_vbf dc=$vbf_held
alter vhold_n dc=$chn_held
alter vhold_p dc=$chp_held
alter rhold_n = 1
alter rhold_p = 1
alter rhold_pon = 1
alter rhold_dt = 1
op
let leak_n_pa = i(vhold_n)*1e12
let leak_p_pa = i(vhold_p)*1e12
print leak_n_pa leak_p_pa
set leak_n = $&leak_n_pa
set leak_p = $&leak_p_pa

ac lin 1 1meg 1meg
let c_hold = abs(imag(i(vcap)))/(2*pi*1e6)
print c_hold

* OUT's drift over 10 ms, both hold nodes leaking the same way
let hold_drift_mv = (abs($leak_n*$gain_n) + abs($leak_p*$gain_p))*1e-12*10m/c_hold*1e3
print hold_drift_mv
.endc
.end
