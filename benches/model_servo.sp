* model_servo: the chain with hp_servo from EN rising to past the window's end
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/chain.spice
.include @ROOT@/benches/fixture.spice
.param range_bit=0 code=4 vfine=0.6 en_start=0 t_en=1u
.option gminfactor=2.5

* The DC input current sets OUT, before the servo acts, 100 mV above 0.45 VDD
* at every corner: near some corners vq is too close to 0.45 VDD for OUT's
* approach to give a time constant.
xwide VDD VSS IIN OUT EN RANGE CODE2 CODE1 CODE0 VFINE IREF hp_frontend_servo
isig VDD IIN dc @ISTEP@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 13u 0 5n
let ent = v(xwide.xchain.xservo.ent)
let done = v(xwide.xchain.xservo.done)
wrdata @DIR@/servo_wave.txt v(out) ent done
.endc
.end
