* buffer_block: gain and bandwidth of hp_buffer into the 2 pF pin load

* supply and enable through 1 kOhm
vsupply VDD 0 {vdd}
vground VSS 0 0
venb enb_drive 0 0
renb enb_drive EN_B 1k

* VBF as hp_bias makes it: 60 uA out of a copy of its MBF diode, which MCS
* mirrors five times. hp_bias itself stays out, so the row judges hp_buffer
* alone.
xmbf VBF VBF VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=24 nf=1
+ ad='W*0.29' as='W*0.29' pd='2*(W + 0.29)' ps='2*(W + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
ibf VBF VSS dc 60u

* GOUT held at the gain stage's quiescent level, with the ac drive
vgout GOUT 0 dc 0.40 ac 1

* device under test and the pin load
xbuffer GOUT OUT VBF EN_B VDD VSS hp_buffer
cload OUT VSS 2p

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
.endc
.end
