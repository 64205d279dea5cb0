* model_narrow: the transistor chain at the model's trimmed setting
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/chain.spice
.include @ROOT@/benches/fixture.spice
.param range_bit=1 code=@CODE@ vfine=@VFINE@
.include @ROOT@/benches/varactor_shunt.spice

xdut VDD VSS IIN OUT EN RANGE CODE2 CODE1 CODE0 VFINE IREF hp_frontend
isig VDD IIN dc 0 ac 1
.include @ROOT@/benches/servo_held.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 10k 20meg
let chain_mag = mag(v(out))
wrdata @DIR@/chain_narrow.txt chain_mag
.endc
.end
