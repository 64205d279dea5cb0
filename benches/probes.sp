* probes: device currents, gm_T and per-device noise, on the schematic only
.include chain.spice
.include fixture.spice
.param range_bit=1 code=4 vfine=0.6

* Extraction renumbers devices, so `make probes` runs this deck with
* --schematic and no row reads it.
xdut VDD VSS IIN OUT EN RANGE CODE2 CODE1 CODE0 VFINE IREF hp_frontend
isig VDD IIN dc 0 ac 1
.include servo_held.spice

.control
set num_threads=1

* TIA and gain stage currents, MN1 under the cap, MP1's gm
op
let tia_current_ua = 1e6*@m.xdut.xchain.xtia.xmn2.msky130_fd_pr__nfet_01v8[id]
let mn1_vds_mv = 1e3*@m.xdut.xchain.xtia.xmn1.msky130_fd_pr__nfet_01v8_lvt[vds]
let gain_current_ua = 1e6*@m.xdut.xchain.xgain.xm3.msky130_fd_pr__pfet_01v8_lvt[id]
let gm_t_ms = 1e3*@m.xdut.xchain.xtia.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm]
let inverse_gm_device_ohm = 1e3/gm_t_ms
print tia_current_ua mn1_vds_mv gain_current_ua gm_t_ms inverse_gm_device_ohm

* narrow-range noise by device, referred to the input through the midband gain
ac dec 10 1k 2meg
meas ac tz_ohm find vm(out) at=100k
set midband = $curplot

* KLU breaks .noise, so this deck keeps the default sparse solver.
option noisemode=1
noise v(out) isig dec 20 1k 2meg 1
let in_rms_na = inoise_total*1e9
let scale = 1e9/{$midband}.tz_ohm
let rt_na = onoise_total_r.xdut.xchain.xtia.xrt.rbody*scale
let mp1_na = onoise_total.m.xdut.xchain.xtia.xmp1.msky130_fd_pr__pfet_01v8_lvt*scale
let mn2_na = onoise_total.m.xdut.xchain.xtia.xmn2.msky130_fd_pr__nfet_01v8*scale
let mbn_na = onoise_total.m.xdut.xchain.xbias.xmbn.msky130_fd_pr__nfet_01v8*scale
let rref_na = onoise_total_r.xdut.xchain.xbias.xrref.rbody*scale
let rf_na = onoise_total_r.xdut.xchain.xbias.xrf.rbody*scale
let mnf_na = onoise_total.m.xdut.xchain.xbias.xmnf.msky130_fd_pr__nfet_01v8*scale
let mbf_na = onoise_total.m.xdut.xchain.xbias.xmbf.msky130_fd_pr__pfet_01v8_lvt*scale
let m3_na = onoise_total.m.xdut.xchain.xgain.xm3.msky130_fd_pr__pfet_01v8_lvt*scale
let mf_na = onoise_total.m.xdut.xchain.xbuffer.xmf.msky130_fd_pr__pfet_01v8_lvt*scale
let mcs_na = onoise_total.m.xdut.xchain.xbuffer.xmcs.msky130_fd_pr__pfet_01v8_lvt*scale
print in_rms_na rt_na mp1_na mn2_na mbn_na rref_na rf_na mnf_na mbf_na m3_na mf_na mcs_na
.endc
.end
