* buffer_block: gain and bandwidth of hp_buffer into the 2 pF pin load, and OUT as EN rises

* supply and enable through 1 kOhm
vsupply VDD 0 {vdd}
vground VSS 0 0
venable enable_drive 0 0
renable enable_drive EN_DLY_B 1k

* VBF as hp_bias makes it: 60 uA out of a copy of its MBF diode, which MCS
* mirrors five times. hp_bias itself stays out, so the row judges hp_buffer
* alone.
xmbf VBF VBF VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=24 nf=1
+ ad='W*0.29' as='W*0.29' pd='2*(W + 0.29)' ps='2*(W + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
ibf VBF VSS dc 60u

* GOUT held at the gain stage's quiescent level, with the ac drive
vgout GOUT 0 dc 0.40 ac 1

* device under test and the pin load
xbuffer GOUT OUT VBF EN_DLY_B VDD VSS hp_buffer
cload OUT VSS 2p

* A second copy sees EN rise at 100 ns. Its reference current comes up in
* 20 ns, and GOUT falls from VDD to VSS in 20 ns (hp_gain's RD pulls it
* down before the TIA is up) and settles at 0.40 V by 600 ns. EN_DLY_B holds
* MPD on until 1.1 us, and OUT must not dip below ground meanwhile.
xmbf_step VBF_STEP VBF_STEP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=24 nf=1
+ ad='W*0.29' as='W*0.29' pd='2*(W + 0.29)' ps='2*(W + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
ibf_step VBF_STEP VSS pwl 0 0 100n 0 120n 60u
vgout_step gout_drive 0 pwl 0 {vdd} 100n {vdd} 120n 0 400n 0 600n 0.40
rgout_step gout_drive GOUT_STEP 100
venable_step enable_step_drive 0 pwl 0 {vdd} 1100n {vdd} 1101n 0
renable_step enable_step_drive EN_DLY_B_STEP 1k
xbuffer_step GOUT_STEP OUT_STEP VBF_STEP EN_DLY_B_STEP VDD VSS hp_buffer
cload_step OUT_STEP VSS 2p

.control
set num_threads=1
op
let out_v = v(OUT)
let vbf_v = v(VBF)
print out_v vbf_v

ac dec 40 1k 10g
let gain = db(v(OUT))
meas ac gain_db find gain at=100k

* The run is void if the -3 dB point is not found, since bw_mhz uses it.
let limit = gain_db - 3
meas ac bw_hz when gain=limit fall=1
let bw_mhz = bw_hz/1e6
print bw_mhz

tran 0.5n 2u
meas tran out_min_v min v(OUT_STEP) from=0 to=2u
.endc
.end
