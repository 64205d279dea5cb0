* servo_block: hp_servo alone, OUT against 0.5 VDD once the window has closed

* supply, EN rising at 1 us and RANGE low, both through 1 kOhm
vsupply VDD 0 {vdd}
vground VSS 0 0
venable enable_drive 0 pwl 0 0 1u 0 1.001u {vdd}
renable enable_drive EN 1k
vrange range_drive 0 0
rrange range_drive RANGE 1k

* VBF as the chain biases it: 60 uA out of a diode-connected copy of MBF
xmbf VBF VBF VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=24 nf=1
+ ad='W*0.29' as='W*0.29' pd='2*(W + 0.29)' ps='2*(W + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
ibf VBF VSS dc 60u

* The chain as a stand-in: IIN held at 1.0 V through vprobe, and OUT at its
* quiescent level less 5 kOhm times the current into IIN, since current
* drawn out of the TIA's input lowers OUT through the chain. With a plus
* sign the schematic ran away to the rail with the sink fully on. The
* quiescent level carries a 100 mV offset and comes up 0.5 us after EN, so
* that OUT is low while EN is.
vhold held 0 1.0
vprobe held IIN 0
vquiescent quiescent 0 pwl 0 0 1.5u 0 1.6u {0.5*vdd + 0.1}
bout OUT 0 v = v(quiescent) - 5000 * i(vprobe)

xservo EN OUT IIN VBF RANGE RANGE_W VDD VSS hp_servo

.control
set num_threads=1
tran 10n 16.2u

* a failed measure would leave its sentinel
let out_v = -1000
let vdd_v = -1000
let iin_ua = -1000
meas tran out_v find v(OUT) at=16u
meas tran vdd_v find v(VDD) at=16u
meas tran iin_a find i(vprobe) at=16u
meas tran window_end when v(xservo.WS)=0.9 fall=1 from=1.1u
if out_v < -100 or vdd_v < -100
  echo "servo_block: OUT or VDD was not measured"
else
  let residual_mv = 1000 * (out_v - 0.5 * vdd_v)
  let iin_ua = 1e6 * iin_a
  let window_us = 1e6 * (window_end - 1u)
  print residual_mv iin_ua window_us
end
.endc
.end
