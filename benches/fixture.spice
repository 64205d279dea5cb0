* Surroundings of the front end, shared by the benches
* Each deck adds its own photocurrent source isig from VDD into IIN.
.param range_bit=0 range_rise=0 t_range=1 code=4 vfine=0.6 en_start=1 t_en=1u supply_start=1

* supply, ramped over 1 us from supply_start*vdd
vsupply VDD 0 dc {supply_start*vdd} pwl(0 {supply_start*vdd} 1u {vdd})
vground VSS 0 0

* photodiode, cathode at VDD: 2 pF junction and 1 nA dark current
cpd VDD IIN 2p
idark VDD IIN 1n

* reference current from its own source into the pin
iref 0 IREF 10u

* Control inputs through 1 kOhm. EN rises with a 1 ns edge at t_en when a
* deck starts it low, and RANGE at t_range when a deck sets range_rise; the
* other inputs hold their levels.
ven en_drive 0 dc {en_start*vdd} pwl(0 {en_start*vdd} {t_en} {en_start*vdd} {t_en+1n} {vdd})
ren en_drive EN 1k
vrange range_drive 0 dc {range_bit*vdd} pwl(0 {range_bit*vdd} {t_range} {range_bit*vdd} {t_range+1n} {max(range_bit, range_rise)*vdd})
rrange range_drive RANGE 1k
vcode2 code2_drive 0 {floor(code/4)*vdd}
rcode2 code2_drive CODE2 1k
vcode1 code1_drive 0 {(floor(code/2)-2*floor(code/4))*vdd}
rcode1 code1_drive CODE1 1k
vcode0 code0_drive 0 {(code-2*floor(code/2))*vdd}
rcode0 code0_drive CODE0 1k

* fine-tune voltage from a 1 kOhm source
vfine_drive vfine_source 0 {vfine}
rfine vfine_source VFINE 1k

* ADC sampling load
cload OUT VSS 2p
