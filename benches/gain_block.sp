* gain_block: small-signal gain of hp_gain alone, with TOUT biased as the TIA biases it

* supply
vsupply VDD 0 {vdd}
vground VSS 0 0
ven en_drive 0 {vdd}
ren en_drive EN 1k

* TOUT sits one VSG of MP1 below VDD at the TIA current, so a copy of MP1
* as a diode at 350 uA sets it at every corner. hp_bias and the TIA stay out
* of this bench, since the row judges hp_gain's extraction alone.
xreplica TOUT TOUT VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.6 W=150 nf=30
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
itia TOUT VSS dc 350u
isig VDD TOUT dc 0 ac 1

* device under test
xgain TOUT GOUT EN VDD VSS hp_gain

* next stages on GOUT: the buffer's gate and the open bank switches, within
* the plan's 0.12 pF budget for the node
cnext GOUT VSS 0.12p

.control
set num_threads=1
op
let tout_v = v(tout)
let gout_v = v(gout)
print tout_v gout_v

* A one-point sweep gives the gain directly, with no meas that could fail.
ac lin 1 100k 100k
let gain_db = db(v(gout)/v(tout))
print gain_db
.endc
.end
