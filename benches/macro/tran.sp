* tran on the macro: 50 uA photocurrent pulse, wide range, quiescent and settled output
.include ../fixture.spice
.param range_bit=0
.include ../varactor_shunt.spice

xdut VDD VSS IIN OUT EN RANGE CODE2 CODE1 CODE0 VFINE IREF hp_frontend
isig VDD IIN dc 0 pwl(0 0 2u 0 2.002u 50u 4u 50u 4.002u 0)
.include servo_held.spice

.control
set num_threads=1
tran 0.5n 5u 0 1n
meas tran vq_v avg v(out) from=1.5u to=1.95u
meas tran vfs_v avg v(out) from=3.5u to=3.95u
let tz_db = 20*log10((vfs_v - vq_v)/50u)
print tz_db

* settling of the step to 1 % of its size, from the edge's start
let step_error = abs(v(out) - vfs_v) - 0.01*abs(vfs_v - vq_v)
meas tran settled_at when step_error=0 cross=last from=2u to=3.95u
let settle_1pct_ns = (settled_at - 2u)*1e9
print settle_1pct_ns

meas tran supply_current avg i(vsupply) from=1.5u to=1.95u
let power_mw = -1e3*supply_current*v(vdd)[0]
print power_mw
.endc
.end
