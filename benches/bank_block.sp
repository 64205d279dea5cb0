* bank_block: hp_bank capacitance on GOUT at both ends of its range
* Two copies of the bank sit at the two settings, each with GOUT held at
* its quiescent 0.4 V by a source that also carries the ac drive.

vsupply VDD 0 {vdd}
vground VSS 0 0

* narrow range, code 0, VFINE = 0
xlow GOUT_LOW VFINE_LOW SEL3_LOW SEL2_LOW SEL1_LOW SEL0_LOW VDD VSS hp_bank
vgout_low GOUT_LOW 0 dc 0.4 ac 1
vfine_low vfine_low_drive 0 0
rfine_low vfine_low_drive VFINE_LOW 1k
vsel_low sel_on_low 0 {vdd}
vcode_low sel_off_low 0 0
rsel3_low sel_on_low SEL3_LOW 1k
rsel2_low sel_off_low SEL2_LOW 1k
rsel1_low sel_off_low SEL1_LOW 1k
rsel0_low sel_off_low SEL0_LOW 1k

* narrow range, code 7, VFINE = 1.8 V
xhigh GOUT_HIGH VFINE_HIGH SEL3_HIGH SEL2_HIGH SEL1_HIGH SEL0_HIGH VDD VSS hp_bank
vgout_high GOUT_HIGH 0 dc 0.4 ac 1
vfine_high vfine_high_drive 0 1.8
rfine_high vfine_high_drive VFINE_HIGH 1k
vsel_high sel_on_high 0 {vdd}
rsel3_high sel_on_high SEL3_HIGH 1k
rsel2_high sel_on_high SEL2_HIGH 1k
rsel1_high sel_on_high SEL1_HIGH 1k
rsel0_high sel_on_high SEL0_HIGH 1k

.control
ac lin 1 100k 100k

* the source current flows out of the bank, hence the sign
let c_min_pf = -imag(i(vgout_low)) / (2 * pi * 100k) * 1e12
let c_max_pf = -imag(i(vgout_high)) / (2 * pi * 100k) * 1e12
let span_ratio = c_max_pf / c_min_pf
print c_min_pf c_max_pf span_ratio
.endc
.end
