* tia_block: hp_tia with its bias, transimpedance and closed-loop bandwidth

* supply and enables through 1 kOhm
vsupply VDD 0 {vdd}
vground VSS 0 0
venb enb_drive 0 0
renb enb_drive EN_B 1k
ven en_drive 0 {vdd}
ren en_drive EN 1k

* VBN and VBP as hp_bias makes them: 10 uA into the degenerated reference
* diode, and 10 uA out of the cascode diode. hp_bias stays schematic, so it
* is left out of this bench and the row judges the drawn cells alone.
iref 0 VBN 10u
xmbn VBN VBN SR VSS sky130_fd_pr__nfet_01v8 L=8 W=16 nf=1
+ ad='W*0.29' as='W*0.29' pd='2*(W + 0.29)' ps='2*(W + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xrref SR VSS VSS sky130_fd_pr__res_high_po W=0.69 L=60
cfilter VBN VSS 16p
ivbp VBP 0 10u
xmbp VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.6 nf=1
+ ad='W*0.29' as='W*0.29' pd='2*(W + 0.29)' ps='2*(W + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

* TIA with FB joined to IIN, loaded by the drawn gain stage as in the chain
xtia IIN IIN TOUT VBN VBP EN_B VDD VSS hp_tia
xgain TOUT GOUT EN VDD VSS hp_gain

* photodiode: 2 pF junction, 1 nA dark current, AC test current
cpd VDD IIN 2p
idark VDD IIN 1n
isig VDD IIN dc 0 ac 1

.control
set num_threads=1
op
let tout_v = v(TOUT)
print tout_v
ac dec 40 1k 1g

* Z_TIA at 100 kHz and the -3 dB point of v(TOUT)
let ztia = db(v(TOUT))
meas ac ztia_db find ztia at=100k
let limit = ztia_db - 3
meas ac bw_hz when ztia=limit fall=1
let tia_bw_mhz = bw_hz/1e6
print tia_bw_mhz
.endc
.end
