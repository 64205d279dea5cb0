* mc: one mismatch sample, quiescent output, wide-range bandwidth and the servo's residual
.include chain.spice
.include fixture.spice
.param range_bit=0

xdut VDD VSS IIN OUT EN RANGE CODE2 CODE1 CODE0 VFINE IREF hp_frontend
isig VDD IIN dc 0 ac 1

.include servo_held.spice

.control
set num_threads=1

* inner nets: the servo's own residual. benches/servo_held.spice has put OUT at
* 0.5 VDD; the servo itself settles where its OTA's output current is zero,
* which this sample's mismatch moves. With the window forced open and the
* working side's hold node still forced, a secant search on that node finds
* where the forcing source carries no current, and OUT's distance from
* 0.5 VDD there is the residual. OUT must answer the hold here, so the pin
* that benches/servo_held.spice put on GOUT is let go.
alter r.xdut.xchain.rforce_gout = 1e15
alter v.xdut.xchain.vforce_ws dc=$supply
op
let current_now = i($source)
set current_a = "$&current_now"
set x_a = $x_b
let x_next = ($x_b) + 5m
set x_b = "$&x_next"
alter $source dc=$x_b
op
let current_now = i($source)
set current_b = "$&current_now"
set settled = 0
repeat 12
  let current_now = $current_b
  if abs(current_now) < 1n
    set settled = 1
    break
  end
  let slope = (($current_b) - ($current_a)) / (($x_b) - ($x_a))
  let x_new = ($x_b) - ($current_b) / slope
  set x_a = $x_b
  set current_a = $current_b
  set x_b = "$&x_new"
  alter $source dc=$x_b
  op
  let current_now = i($source)
  set current_b = "$&current_now"
end
let current_now = $current_b
if abs(current_now) < 1n
  set settled = 1
end
if $settled = 0
  echo "error: mc: the servo's OTA current did not settle, $current_b A at x = $x_b V"
  quit 1
end
let residual_mv = (v(out) - 0.5*v(vdd))*1e3
let servo_pass = abs(residual_mv) le 10
print residual_mv servo_pass
alter v.xdut.xchain.vforce_ws dc=0

* then held there with the window shut
op
let vq_v = v(out)
print vq_v
set quiescent = $curplot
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
