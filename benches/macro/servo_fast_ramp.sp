* servo_fast_ramp on the macro: a 1 us supply ramp with EN tied to the supply, wide range
.param ramp=1u
.csparam ramp={ramp}
.csparam tread={ramp+140u}
.csparam tstop={ramp+141u}

* supply from zero, and EN on it through 1 kOhm
vsupply VDD 0 dc 0 pwl(0 0 {ramp} {vdd})
vground VSS 0 0
ren VDD EN 1k

* photodiode, reference and the static inputs, CODE = 0 and VFINE = 0.6 V
cpd VDD IIN 2p
idark VDD IIN 1n
iref 0 IREF 10u
rrange VSS RANGE 1k
rcode2 VSS CODE2 1k
rcode1 VSS CODE1 1k
rcode0 VSS CODE0 1k
vfine_drive vfine_source 0 0.6
rfine vfine_source VFINE 1k
cload OUT VSS 2p

xdut VDD VSS IIN OUT EN RANGE CODE2 CODE1 CODE0 VFINE IREF hp_frontend
isig VDD IIN 0

.control
set num_threads=1
save v(out) v(vdd) v(xdut.xservo_ws)
tran 10n $&tstop 0 10n

* OUT 140 us after the ramp
meas tran out_end find v(out) at=$&tread
let out_v = out_end
print out_v

* The window must open and shut after the ramp. WS is high while the servo
* is held in reset and through the window, so its last fall is the
* window's end; a part that skips the window leaves WS low from the ramp on.
let half = 0.5*v(vdd)
meas tran window_end when v(xdut.xservo_ws)=half fall=last
meas tran ws_end find v(xdut.xservo_ws) at=$&tread
let window_ran = (window_end gt ramp + 2e-6) and (ws_end lt 0.2)
print window_ran

* the power-up delay before the window
let window_end_us = (window_end - ramp)*1e6
print window_end_us
.endc
.end
