* bias_block: currents that hp_bias sets in the TIA's current cap and the buffer's source

* supply, reference current, and enables through 1 kOhm
vsupply VDD 0 {vdd}
vground VSS 0 0
iref 0 IREF 10u
ven en_drive 0 {vdd}
ren en_drive EN 1k
venb enb_drive 0 0
renb enb_drive EN_B 1k

* device under test
xbias IREF EN EN_B EN_DLY_B VBN VBP VBF VDD VSS hp_bias

* Bench copy of the TIA's current cap: MN2 over RDEG, its drain held at
* TOUT's level. MN1 is left out, since it runs in triode under the cap.
vtout tout_copy 0 1.0
xmn2 tout_copy VBN xn VSS sky130_fd_pr__nfet_01v8 L=1 W=120 nf=24
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xrdeg xn VSS VSS sky130_fd_pr__res_high_po W=5.73 L=12

* Bench copy of the buffer's current source MCS, its drain held at OUT's level
vout out_copy 0 0.9
xmcs out_copy VBF VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=120 nf=12
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

.control
set num_threads=1
op

* MN2 sinks its current out of vtout, MCS sources into vout
let tia_cap_ua = -i(vtout) * 1e6
let buffer_ua = i(vout) * 1e6
let vbn_v = v(VBN)
let vbp_v = v(VBP)
let vbf_v = v(VBF)
print tia_cap_ua buffer_ua vbn_v vbp_v vbf_v
.endc
.end
