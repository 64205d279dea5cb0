* trim: bank code and fine voltage search for a 2.0 MHz narrow-range bandwidth
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/chain.spice
.include @ROOT@/benches/fixture.spice
.param range_bit=1 code=0 vfine=0
.include @ROOT@/benches/varactor_shunt.spice

xdut VDD VSS IIN OUT EN RANGE CODE2 CODE1 CODE0 VFINE IREF hp_frontend
isig VDD IIN dc 0 ac 1
.include @ROOT@/benches/servo_held.spice

.control
set num_threads=1
setplot const
let target = 2e6
let fast = vector(8)
let slow = vector(8)

* Every vector of the search lives in the constants plot, which each new
* analysis leaves in view.
let code = 0
let reach_slow = 0
let reach_fast = 0
let gap = 0
let overlap_pct = 0
let span_high_pct = 0
let span_low_pct = 0
let best = 0
let room = 0
let spare = 0
let low = 0
let high = 0
let middle = 0
let step = 0
let trim_code = 0
let trim_vfine_v = 0
let bw_mhz = 0

* Reach of each code: VFINE = 0 gives the least capacitance, 1.8 V the
* most. Code and VFINE are set on the fixture's sources, so that the servo's
* held state and the pin on GOUT that benches/servo_held.spice set stay as
* they are. The bank has no DC path but the 1 GOhm shunts on its nodes and
* its switches' leakage, so no code or VFINE setting draws more than their
* few nA from the pinned GOUT.
let supply_v = @vsupply[dc]
let code = 0
while code < 8
  let setting = code
  let level = floor(setting/4)*supply_v
  alter vcode2 dc=$&level
  let level = (floor(setting/2)-2*floor(setting/4))*supply_v
  alter vcode1 dc=$&level
  let level = (setting-2*floor(setting/2))*supply_v
  alter vcode0 dc=$&level
  alter vfine_drive dc=0
  ac dec 100 10k 20meg
  meas ac search_tz find vdb(out) at=10k
  meas ac search_hz when vdb(out)=search_tz-3 fall=1
  let fast[code] = search_hz
  alter vfine_drive dc=1.8
  ac dec 100 10k 20meg
  meas ac search_tz find vdb(out) at=10k
  meas ac search_hz when vdb(out)=search_tz-3 fall=1
  let slow[code] = search_hz
  let reach_slow = slow[code]
  let reach_fast = fast[code]
  echo "code $&code reaches $&reach_slow Hz at VFINE = 1.8 V and $&reach_fast Hz at VFINE = 0"
  let code = code + 1
end

* overlap of adjacent codes, and room at both ends of the bank
let gap = fast[1] - slow[0]
let code = 1
while code < 7
  if fast[code+1] - slow[code] < gap
    let gap = fast[code+1] - slow[code]
  end
  let code = code + 1
end
let overlap_pct = 100*gap/target
let span_high_pct = 100*(fast[0] - target)/target
let span_low_pct = 100*(target - slow[7])/target
print overlap_pct span_high_pct span_low_pct

* The code whose range holds the target with the most room to spare, then a
* bisection of VFINE. Past either end of the bank the nearest end stands.
let best = 0
let room = -1e12
let code = 0
while code < 8
  let spare = fast[code] - target
  if target - slow[code] < spare
    let spare = target - slow[code]
  end
  if spare > room
    let room = spare
    let best = code
  end
  let code = code + 1
end
let low = 0
let high = 1.8
let step = 0
let setting = best
let level = floor(setting/4)*supply_v
alter vcode2 dc=$&level
let level = (floor(setting/2)-2*floor(setting/4))*supply_v
alter vcode1 dc=$&level
let level = (setting-2*floor(setting/2))*supply_v
alter vcode0 dc=$&level
while step < 12
  let middle = (low + high)/2
  alter vfine_drive dc=$&middle
  ac dec 100 10k 20meg
  meas ac search_tz find vdb(out) at=10k
  meas ac search_hz when vdb(out)=search_tz-3 fall=1
  if search_hz > target
    let low = middle
  else
    let high = middle
  end
  let step = step + 1
end
let trim_code = best
let trim_vfine_v = (low + high)/2
alter vfine_drive dc=$&trim_vfine_v
ac dec 100 10k 20meg
meas ac search_tz find vdb(out) at=10k
meas ac search_hz when vdb(out)=search_tz-3 fall=1
let bw_mhz = search_hz/1e6
print trim_code trim_vfine_v bw_mhz
.endc
.end
