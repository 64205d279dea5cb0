* tran: 50 uA photocurrent pulse, wide range, quiescent and settled output
.include chain.spice
.include fixture.spice
.param range_bit=0
.include varactor_shunt.spice

xdut VDD VSS IIN OUT EN RANGE CODE2 CODE1 CODE0 VFINE IREF hp_frontend
isig VDD IIN dc 0 pwl(0 0 2u 0 2.002u 50u 4u 50u 4.002u 0)
.include servo_held.spice

.control
set num_threads=1

op
let gout_v = v(xdut.xchain.gout)
let tout_v = v(xdut.xchain.tout)
print gout_v tout_v

* inner nets: the TIA current shows as the drop across RDEG, MN1's drain is
* XM, and the gain stage current shows as the drop across Rs
let rdeg_drop_mv = 1e3*(v(xdut.xchain.xtia.xn) - v(xdut.xchain.xtia.xm))
let mn1_vds_mv = 1e3*v(xdut.xchain.xtia.xm)
let rs_drop_v = v(vdd) - v(xdut.xchain.xgain.s5)
print rdeg_drop_mv mn1_vds_mv rs_drop_v

tran 0.5n 5u 0 1n
meas tran vq_v avg v(out) from=1.5u to=1.95u
meas tran vfs_v avg v(out) from=3.5u to=3.95u
meas tran gout_fs_v avg v(xdut.xchain.gout) from=3.5u to=3.95u
meas tran tout_fs_v avg v(xdut.xchain.tout) from=3.5u to=3.95u
let tz_db = 20*log10((vfs_v - vq_v)/50u)
print tz_db
meas tran supply_current avg i(vsupply) from=1.5u to=1.95u
let power_mw = -1e3*supply_current*v(vdd)[0]
print power_mw
.endc
.end
