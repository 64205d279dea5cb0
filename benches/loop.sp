* loop: TIA loop gain by Tian's method, the probe between FB and IIN, both ranges
.include chain.spice
.include fixture.spice
.param vprobe=1 iprobe=0
.include varactor_shunt.spice

* wide range: the chain of hp_frontend with FB and IIN apart
xwide VDD VSS IIN FB OUT EN RANGE CODE2 CODE1 CODE0 VFINE IREF hp_chain
isig VDD IIN 0
vprobe FB IIN dc 0 ac {vprobe}
iprobe 0 FB dc 0 ac {iprobe}

* narrow range, CODE = 4 and VFINE = 0.6 V, with a fixture of its own
xnarrow VDD VSS IIN_N FB_N OUT_N EN RANGE_N CODE2 CODE1 CODE0 VFINE_N IREF_N hp_chain
cpd_n VDD IIN_N 2p
idark_n VDD IIN_N 1n
iref_n 0 IREF_N 10u
vrange_n range_n_drive 0 {vdd}
rrange_n range_n_drive RANGE_N 1k
vfine_n vfine_n_source 0 0.6
rfine_n vfine_n_source VFINE_N 1k
cload_n OUT_N VSS 2p
vprobe_n FB_N IIN_N dc 0 ac {vprobe}
iprobe_n 0 FB_N dc 0 ac {iprobe}

* both chains' servos held
.control
set servo_chains = ( xwide xnarrow )
set servo_outs = ( out out_n )
set servo_ranges = ( vrange vrange_n )
.endc
.include servo_held.spice

.control
set num_threads=1
ac dec 40 10k 10g
set voltage_injection = $curplot
* The probes are switched by alter, since a reset would drop the servos'
* held state.
alter @vprobe[acmag] = 0
alter @vprobe_n[acmag] = 0
alter @iprobe[acmag] = 1
alter @iprobe_n[acmag] = 1
ac dec 40 10k 10g

* Tian: the first AC plot holds the voltage injection, the current plot the current injection
let t_wide = -1/(1-1/(2*({$voltage_injection}.i(vprobe)*v(fb)-{$voltage_injection}.v(fb)*i(vprobe))+{$voltage_injection}.v(fb)+i(vprobe)))
let t_narrow = -1/(1-1/(2*({$voltage_injection}.i(vprobe_n)*v(fb_n)-{$voltage_injection}.v(fb_n)*i(vprobe_n))+{$voltage_injection}.v(fb_n)+i(vprobe_n)))

let mag_wide = db(t_wide)
let phase_wide = 180*cph(t_wide)/pi
meas ac loop_gain_wide_db find mag_wide at=10k
meas ac unity_wide_hz when mag_wide=0 fall=1
meas ac phase_at_unity_wide find phase_wide at=unity_wide_hz
let pm_wide_deg = 180 + phase_at_unity_wide
print pm_wide_deg

let mag_narrow = db(t_narrow)
let phase_narrow = 180*cph(t_narrow)/pi
meas ac loop_gain_narrow_db find mag_narrow at=10k
meas ac unity_narrow_hz when mag_narrow=0 fall=1
meas ac phase_at_unity_narrow find phase_narrow at=unity_narrow_hz
let pm_narrow_deg = 180 + phase_at_unity_narrow
print pm_narrow_deg
.endc
.end
