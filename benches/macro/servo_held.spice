* Held state of the start-up offset servo in the macro xdut, set before a
* deck's own analyses; benches/servo_held.spice does the same for the chain.
*
* The flat extraction names the servo's labelled nets xservo_ws, xservo_chn
* and xservo_chp. Each is forced behind 1e15 Ohm until the procedure below
* lowers that to 1 Ohm. CHP is forced from VDD.
vforce_ws force_ws 0 0
rforce_ws force_ws xdut.xservo_ws 1e15
vforce_n force_n 0 0
rforce_n force_n xdut.xservo_chn 1e15
vforce_p VDD force_p 0
rforce_p force_p xdut.xservo_chp 1e15

* A forcing resistor makes its node even where the extraction has no such
* net, so the first two operating points prove each net. CHN is pulled to
* VDD and CHP to VSS, both through 1 Ohm. With WS forced high the window is
* open and each forcing source must carry the OTA's output current; with
* WS forced low the window is shut and each must carry under a tenth of
* that. The deck stops with an error otherwise.
*
* The macro has no supply probes for the servo, so the side comes from OUT
* at zero correction: above 0.45 VDD the chain needs the sink (CHN), below
* it the source (CHP). The loop then closes through that side with the
* other at its rail, and the hold nodes are held where it left them, the
* window shut by its own logic.
.control
let supply_now = @vsupply[dc]
set supply = "$&supply_now"

* net check: hold nodes at the opposite rails, the window forced open
alter vforce_ws dc=$supply
alter vforce_n dc=$supply
alter vforce_p dc=$supply
alter rforce_ws = 1
alter rforce_n = 1
alter rforce_p = 1
op
let chn_open = 1e6 * abs(i(vforce_n))
let chp_open = 1e6 * abs(i(vforce_p))
set chn_open = "$&chn_open"
set chp_open = "$&chp_open"

* then forced shut
alter vforce_ws dc=0
op
let chn_open = $chn_open
let chp_open = $chp_open
let chn_shut = 1e6 * abs(i(vforce_n))
let chp_shut = 1e6 * abs(i(vforce_p))
echo servo nets: CHN $&chn_open uA open, $&chn_shut uA shut, CHP $&chp_open uA open, $&chp_shut uA shut
if chn_open < 0.1 or chp_open < 0.1 or chn_shut > 0.1 * chn_open or chp_shut > 0.1 * chp_open
  echo "error: servo_held: xdut.xservo_ws, xdut.xservo_chn or xdut.xservo_chp is not a net of the macro"
  quit 1
end

* side: zero correction, the window still forced shut
alter vforce_n dc=0
alter vforce_p dc=0
op
let out_over = v(out) - 0.45 * v(vdd)
set out_over = "$&out_over"
echo servo side: OUT - 0.45 VDD = $out_over V at zero correction

* loop closed on one side, the other at its rail
alter vforce_ws dc=$supply
alter rforce_ws = 1
if out_over > 0
  alter rforce_n = 1e15
else
  alter rforce_p = 1e15
end
op

* hold where the loop settled
let held_n = v(xdut.xservo_chn)
let held_p = v(xdut.xservo_chp)
let below_p = v(vdd) - held_p
set held_n = "$&held_n"
set held_p = "$&held_p"
set below_p = "$&below_p"
alter vforce_n dc=$held_n
alter vforce_p dc=$below_p
alter rforce_n = 1
alter rforce_p = 1
alter rforce_ws = 1e15
echo servo held in xdut at CHN = $held_n V, CHP = $held_p V
.endc
