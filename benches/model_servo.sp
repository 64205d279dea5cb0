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
xwide VDD VSS IIN OUT EN RANGE CODE2 CODE1 CODE0 VFINE IREF hp_frontend
isig VDD IIN dc @ISTEP@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 13u 0 5n
* The drawn hp_servo labels WS but not its latches: the entry is read as
* OUT passing 0.5 V, the bottom of the quiescent window, and the hold as WS
* falling.
let ent = (v(out) gt 0.5)*v(vdd)
let done = v(vdd) - v(xwide.xchain.xservo.ws)
wrdata @DIR@/servo_wave.txt v(out) ent done
.endc
.end
