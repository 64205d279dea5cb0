* tran: 50 uA photocurrent pulse, wide range, quiescent and settled output
.include ../cells/hp_frontend.spice
.include fixture.spice
.param range_bit=0

xdut VDD VSS IIN OUT EN RANGE CODE2 CODE1 CODE0 VFINE IREF hp_frontend
isig VDD IIN dc 0 pwl(0 0 2u 0 2.002u 50u 4u 50u 4.002u 0)

.control
set num_threads=1

* operating point of the gain stage
op
let gout_v = v(xdut.xchain.gout)
let tout_v = v(xdut.xchain.tout)
print gout_v tout_v

* device probes: the TIA current and the drop across MN1, which stays small
* while MN2 sets the current, and the gain stage current
let tia_current_ua = 1e6*@m.xdut.xchain.xtia.xmn2.msky130_fd_pr__nfet_01v8[id]
let mn1_vds_mv = 1e3*@m.xdut.xchain.xtia.xmn1.msky130_fd_pr__nfet_01v8_lvt[vds]
let gain_current_ua = 1e6*@m.xdut.xchain.xgain.xm3.msky130_fd_pr__pfet_01v8_lvt[id]
print tia_current_ua mn1_vds_mv gain_current_ua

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
