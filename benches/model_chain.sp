* model_chain: the transistor chain that the model is read against
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/chain.spice
.include @ROOT@/benches/fixture.spice
.param range_bit=0 code=4 vfine=0.6 en_start=1 t_en=1u
* Gmin stepping by a factor of 2.5 rather than the configuration's 3, the
* factor that kept the kit varactor's cosh in range at every corner here
* before GOUT was pinned; it is kept, as it gives every value (CI of commit
* 30f39cd).
.option gminfactor=2.5

xdut VDD VSS IIN OUT EN RANGE CODE2 CODE1 CODE0 VFINE IREF hp_frontend
isig VDD IIN dc 0 ac 1
.include @ROOT@/benches/servo_held.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* OUT with the servo at zero correction, where the model starts, then the
* operating point with the servo holding, EN high and low. OUT must answer
* the hold here, so the pin that benches/servo_held.spice put on GOUT is let
* go.
alter r.xdut.xchain.rforce_gout = 1e15
alter v.xdut.xchain.vforce_n dc=0
alter v.xdut.xchain.vforce_p dc=0
op
let natural = v(out)
set natural = "$&natural"
alter v.xdut.xchain.vforce_n dc=$held_n
alter v.xdut.xchain.vforce_p dc=$below_p
op
let vq_v = $natural
let tout_v = v(xdut.xchain.tout)
let idd_on_a = -i(vsupply)
print vq_v tout_v idd_on_a
alterparam en_start = 0
reset
op
let idd_off_a = -i(vsupply)
print idd_off_a

alterparam en_start = 1
reset
* a reset drops the servo's hold and the pin on GOUT: the held voltages go
* back, and the pin at GOUT's held value (benches/servo_held.spice)
alter v.xdut.xchain.vforce_n dc=$held_n
alter v.xdut.xchain.vforce_p dc=$below_p
alter r.xdut.xchain.rforce_n = 1
alter r.xdut.xchain.rforce_p = 1
alter r.xdut.xchain.rforce_ws = 1
alter r.xdut.xchain.rforce_dt = 1
alter r.xdut.xchain.rforce_pon = 1
alter v.xdut.xchain.vforce_gout dc=$held_gout
alter r.xdut.xchain.rforce_gout = 1m

* wide range: TIA at TOUT and the whole chain at OUT
ac dec 40 10k 1g
let tia_re = real(v(xdut.xchain.tout))
let tia_im = imag(v(xdut.xchain.tout))
let chain_mag = mag(v(out))
let chain_ph = 180/pi*cph(v(out))
wrdata @DIR@/chain_wide.txt tia_re tia_im chain_mag chain_ph

* narrow range at CODE 4, VFINE 0.6 V, as the noise row reads it, with the
* 1 GOhm shunt of the narrow-range decks; the supply currents above are read
* without it
alterparam range_bit = 1
option rshunt=1e9
reset
alter v.xdut.xchain.vforce_n dc=$held_n
alter v.xdut.xchain.vforce_p dc=$below_p
alter r.xdut.xchain.rforce_n = 1
alter r.xdut.xchain.rforce_p = 1
alter r.xdut.xchain.rforce_ws = 1
alter r.xdut.xchain.rforce_dt = 1
alter r.xdut.xchain.rforce_pon = 1
alter v.xdut.xchain.vforce_gout dc=$held_gout
alter r.xdut.xchain.rforce_gout = 1m

option noisemode=1
noise v(out) isig dec 20 1k 10meg
setplot previous
wrdata @DIR@/chain_noise.txt inoise_spectrum

* start-up from EN in the wide range, the servo running its window
alterparam range_bit = 0
alterparam en_start = 0
option rshunt=0
reset
tran 2n 6u 0 5n
wrdata @DIR@/chain_startup.txt v(out)
.endc
.end
