* model_servo: the chain with hp_servo from EN rising to past the window's end
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/chain.spice
.include @ROOT@/benches/fixture.spice
.param range_bit=0 code=4 vfine=0.6 en_start=0 t_en=1u
.option gminfactor=2.5

* The DC input current sets OUT, before the servo acts, 100 mV above 0.5 VDD
* at every corner: near some corners vq is too close to 0.5 VDD for OUT's
* approach to give a time constant.
xwide VDD VSS IIN OUT EN RANGE CODE2 CODE1 CODE0 VFINE IREF hp_frontend
isig VDD IIN dc @ISTEP@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Input current for that start. The linear estimate from the block runs
* falls short where the gain stage compresses (ss_cold), so a secant search
* refines it in operating points with EN high and the servo held at zero
* correction through its forcing sources, which are then let go.
set supply = @SUPPLY@
alter ven dc=$supply
alter v.xwide.xchain.vforce_ws dc=0
alter v.xwide.xchain.vforce_n dc=0
alter v.xwide.xchain.vforce_p dc=0
alter r.xwide.xchain.rforce_ws = 1
alter r.xwide.xchain.rforce_n = 1
alter r.xwide.xchain.rforce_p = 1
alter r.xwide.xchain.rforce_dt = 1
alter r.xwide.xchain.rforce_pon = 1
set current_a = @ISTEP@
op
let start_error = v(out) - 0.5 * v(vdd) - 0.1
set error_a = "$&start_error"
let current_b = 1.2 * ($current_a)
set current_b = "$&current_b"
set found = 0
repeat 8
  alter isig dc=$current_b
  op
  let start_error = v(out) - 0.5 * v(vdd) - 0.1
  set error_b = "$&start_error"
  if abs(start_error) < 2m
    set found = 1
    break
  end
  let current_next = ($current_b) - ($error_b) * (($current_b) - ($current_a)) / (($error_b) - ($error_a))
  set current_a = $current_b
  set error_a = $error_b
  set current_b = "$&current_next"
end
if $found = 0
  echo "error: model_servo: no input current puts OUT 100 mV above 0.5 VDD, $error_b V off at $current_b A"
  quit 1
end
echo servo start: input current $current_b A, OUT - 0.5 VDD - 0.1 V = $error_b V
alter ven dc=0
alter r.xwide.xchain.rforce_ws = 1e15
alter r.xwide.xchain.rforce_n = 1e15
alter r.xwide.xchain.rforce_p = 1e15
alter r.xwide.xchain.rforce_dt = 1e15
alter r.xwide.xchain.rforce_pon = 1e15

tran 2n 13u 0 5n
* The drawn hp_servo labels WS but not its latches: the entry is read as
* OUT passing 0.5 V, the bottom of the quiescent window, and the hold as WS
* falling.
let ent = (v(out) gt 0.5)*v(vdd)
let done = v(vdd) - v(xwide.xchain.xservo.ws)
wrdata @DIR@/servo_wave.txt v(out) ent done
.endc
.end
