* model_output: gain stage, bank and buffer driven at TOUT, every code and a few VFINE values
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/chain.spice
.include @ROOT@/benches/fixture.spice
.param range_bit=0 code=0 vfine=0 tout_v=@TOUT_V@ drive=1 probe=0
.include @ROOT@/benches/varactor_shunt.spice

* The chain below TOUT, fed by an ideal source at the TIA's own operating
* point, with the bias and decoder of the chain.
xctrl EN RANGE CODE2 CODE1 CODE0 SEL3 SEL2 SEL1 SEL0 EN_B VDD VSS hp_ctrl
xbias IREF EN EN_B EN_DLY_B VBN VBP VBF VDD VSS hp_bias
xgain TOUT GOUT EN VDD VSS hp_gain
xbank GOUT VFINE SEL3 SEL2 SEL1 SEL0 VDD VSS hp_bank
xbuffer GOUT OUT VBF EN_DLY_B VDD VSS hp_buffer
vtout TOUT 0 dc {tout_v} ac {drive}
igout 0 GOUT dc 0 ac {probe}
isig VDD IIN 0
rin IIN 0 1meg

* wire loads of hp_chain on these nets
cw_tout TOUT VSS {wire_tout}
cw_gout GOUT VSS {wire_gout}
cw_out OUT VSS {wire_out}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* resistance at GOUT, wide range
alterparam drive = 0
alterparam probe = 1
reset
ac dec 10 10k 100k
let rgout = mag(v(gout))
wrdata @DIR@/output_rgout.txt rgout

* stage and buffer gain and the output pole, wide range
alterparam drive = 1
alterparam probe = 0
reset
ac dec 40 10k 1g
let stage = mag(v(gout))
let buffer = mag(v(out)/v(gout))
let output = mag(v(out))
wrdata @DIR@/output_wide.txt stage buffer output

* Narrow range at each code and VFINE. The loop's vectors live in the
* constants plot, which each new analysis leaves in view.
alterparam range_bit = 1
setplot const
let code = 0
let step = 0
let vfine = 0
let index = 0
while code < 8
  let step = 0
  while step < 7
    let vfine = 0.3*step
    alterparam code = $&code
    alterparam vfine = $&vfine
    reset
    ac dec 40 10k 100meg
    let output = mag(v(out))
    let index = 10*code + step
    * set lowercases its value, so the table's name is kept relative to the
    * run folder, whose path may hold capitals
    set table = output_narrow_{$&index}.txt
    wrdata $table output
    let step = step + 1
  end
  let code = code + 1
end
.endc
.end
