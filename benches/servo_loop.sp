* servo_loop: the servo's loop gain, broken at the hold node, both ranges
.include chain.spice
.include fixture.spice

* RANGE low and high (CODE = 4, VFINE = 0.6 V), each with its own fixture
xwide VDD VSS IIN OUT EN RANGE CODE2 CODE1 CODE0 VFINE IREF hp_frontend
isig VDD IIN 0

xnarrow VDD VSS IIN_N OUT_N EN RANGE_N CODE2 CODE1 CODE0 VFINE IREF_N hp_frontend
cpd_n VDD IIN_N 2p
idark_n VDD IIN_N 1n
iref_n 0 IREF_N 10u
vrange_n range_n_drive 0 {vdd}
rrange_n range_n_drive RANGE_N 1k
cload_n OUT_N VSS 2p

.control
set servo_chains = ( xwide.xchain xnarrow.xchain )
set servo_outs = ( out out_n )
set servo_ranges = ( vrange vrange_n )
.endc
.include servo_held.spice

* The hold node of the working side is driven through its forcing source,
* and that source's current is read with the window shut (the node's own
* capacitance, mostly C_H) and open (the OTA's return current added). Their
* ratio, less one, is the loop gain with C_H closing it.
.control
set num_threads=1
op
foreach chain xwide.xchain xnarrow.xchain
  let chn_now = v({$chain}.xservo.chn)
  if chn_now > 0.1
    alter @v.{$chain}.vforce_n[acmag] = 1
  else
    alter @v.{$chain}.vforce_p[acmag] = 1
  end
end
ac dec 40 1k 100meg
set shut = $curplot
alter v.xwide.xchain.vforce_ws dc=$supply
alter v.xnarrow.xchain.vforce_ws dc=$supply
alter r.xwide.xchain.rforce_ws = 1
alter r.xnarrow.xchain.rforce_ws = 1
ac dec 40 1k 100meg

let return_wide = i(v.xwide.xchain.vforce_n) + i(v.xwide.xchain.vforce_p)
let return_narrow = i(v.xnarrow.xchain.vforce_n) + i(v.xnarrow.xchain.vforce_p)
let node_wide = {$shut}.i(v.xwide.xchain.vforce_n) + {$shut}.i(v.xwide.xchain.vforce_p)
let node_narrow = {$shut}.i(v.xnarrow.xchain.vforce_n) + {$shut}.i(v.xnarrow.xchain.vforce_p)
let t_wide = return_wide/node_wide - 1
let t_narrow = return_narrow/node_narrow - 1

let mag_wide = db(t_wide)
let phase_wide = 180*cph(t_wide)/pi
meas ac gain_wide_db find mag_wide at=1k
meas ac unity_wide_hz when mag_wide=0 fall=1
meas ac phase_at_unity_wide find phase_wide at=unity_wide_hz
let servo_pm_deg = 180 + phase_at_unity_wide
let servo_unity_mhz = unity_wide_hz/1e6
print servo_pm_deg servo_unity_mhz

let mag_narrow = db(t_narrow)
let phase_narrow = 180*cph(t_narrow)/pi
meas ac gain_narrow_db find mag_narrow at=1k
meas ac unity_narrow_hz when mag_narrow=0 fall=1
meas ac phase_at_unity_narrow find phase_narrow at=unity_narrow_hz
let servo_pm_deg = 180 + phase_at_unity_narrow
let servo_unity_mhz = unity_narrow_hz/1e6
print servo_pm_deg servo_unity_mhz
.endc
.end
