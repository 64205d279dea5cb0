* servo_ramp: a 100 us supply ramp with EN tied to the supply, wide range
.include chain.spice
.param range_bit=0

* supply from zero over 100 us, and EN on it through 1 kOhm
vsupply VDD 0 dc 0 pwl(0 0 100u {vdd})
vground VSS 0 0
ren VDD EN 1k

* photodiode, reference and the static inputs, CODE = 4 and VFINE = 0.6 V
cpd VDD IIN 2p
idark VDD IIN 1n
iref 0 IREF 10u
rrange VSS RANGE 1k
rcode2 VDD CODE2 1k
rcode1 VSS CODE1 1k
rcode0 VSS CODE0 1k
vfine_drive vfine_source 0 0.6
rfine vfine_source VFINE 1k
cload OUT VSS 2p

xdut VDD VSS IIN OUT EN RANGE CODE2 CODE1 CODE0 VFINE IREF hp_frontend
isig VDD IIN 0

.control
set num_threads=1
save v(out) v(vdd) v(xdut.xchain.xservo.ws)
tran 10n 240u 0 50n

* the window shuts for good after the ramp
meas tran hold_at when v(xdut.xchain.xservo.ws)=0.9 fall=last
let hold_after_ramp_us = (hold_at - 100u)*1e6
print hold_after_ramp_us

meas tran vdd_end find v(vdd) at=240u
meas tran out_end find v(out) at=240u
let residual_mv = (out_end - 0.5*vdd_end)*1e3
print residual_mv
.endc
.end
