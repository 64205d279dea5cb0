* noise: narrow-range input-referred noise at 1 nA dark current, 1 kHz to 2 MHz
.include chain.spice
.include fixture.spice
.param range_bit=1 code=4 vfine=0.6
.include varactor_shunt.spice

xdut VDD VSS IIN OUT EN RANGE CODE2 CODE1 CODE0 VFINE IREF hp_frontend
isig VDD IIN dc 0 ac 1

* the servo's held correction from an ideal, noiseless source, for its share
icorrection IIN VSS dc 0
.include servo_held.spice

.control
set num_threads=1

* inner nets: the servo's held correction, for its share below
op
let correction = i(v.xdut.xchain.vservo_vss) - i(v.xdut.xchain.vservo_vdd)
set correction = "$&correction"

ac dec 10 1k 2meg
meas ac tz_ohm find vm(out) at=100k

* KLU breaks .noise, so this deck keeps the default sparse solver.
option noisemode=1
noise v(out) isig dec 20 1k 2meg 1
let in_rms_na = inoise_total*1e9
print in_rms_na

* inner nets: the servo's share, with its hold nodes at the rails and the
* same correction from icorrection, which is noiseless, as the difference in
* power
set with_servo = "$&in_rms_na"
alter v.xdut.xchain.vforce_n dc=0
alter v.xdut.xchain.vforce_p dc=0
alter icorrection dc=$correction
noise v(out) isig dec 20 1k 2meg 1
let without_na = inoise_total*1e9
let servo_noise_na = sqrt(abs($with_servo^2 - without_na^2))
print without_na servo_noise_na
.endc
.end
