* mc: one mismatch sample, quiescent output, wide-range bandwidth and the servo's residual
.include chain.spice
.include fixture.spice
.param range_bit=0

xdut VDD VSS IIN OUT EN RANGE CODE2 CODE1 CODE0 VFINE IREF hp_frontend
isig VDD IIN dc 0 ac 1

* At 1.62 V and slow, OUT sits 0.2 V or more above 0.45 VDD, well beyond the
* mismatch, so the servo works on its sink side.
.control
set servo_sink
.endc
.include servo_held.spice

.control
set num_threads=1
op
let vq_v = v(out)
print vq_v
set quiescent = $curplot

* the servo's residual, its hold nodes where the window left them
let residual_mv = (v(out) - 0.45*v(vdd))*1e3
let servo_pass = abs(residual_mv) le 10
print residual_mv servo_pass
ac dec 20 100k 1g
let tz = db(v(out))
meas ac tz_db find tz at=100k
let limit = tz_db - 3
meas ac bw_hz when tz=limit fall=1
let bw_mhz = bw_hz/1e6
print bw_mhz
let pass = ({$quiescent}.vq_v ge 0.5) and ({$quiescent}.vq_v le 1.3) and (bw_mhz ge 34)
print pass
.endc
.end
