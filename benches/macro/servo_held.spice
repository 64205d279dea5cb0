* Held state of the start-up offset servo in the macro xdut, set before a
* deck's own analyses; benches/servo_held.spice does the same for the chain.
*
* The flat extraction names the servo's labelled nets xservo_ws, xservo_chn,
* xservo_chp, xservo_dt and xservo_pon. Each is forced behind 1e15 Ohm until
* the procedure below lowers that to 1 Ohm. CHP and PON are forced from VDD.
* The supply has settled in these operating points, so the supply
* detector's output DT is held low and the power-on timer's PON high
* throughout: left free, either leaves ngspice's gmin stepping to fail now
* and then (doc/failures.rst gives the forcing runs that show it).
vforce_ws force_ws 0 0
rforce_ws force_ws xdut.xservo_ws 1e15
vforce_n force_n 0 0
rforce_n force_n xdut.xservo_chn 1e15
vforce_p VDD force_p 0
rforce_p force_p xdut.xservo_chp 1e15
vforce_dt force_dt 0 0
rforce_dt force_dt xdut.xservo_dt 1e15
vforce_pon VDD force_pon 0
rforce_pon force_pon xdut.xservo_pon 1e15
* GOUT, a net that the macro's top level labels, is pinned through 1 mOhm
* and 1 GH, a short at DC and over 6 TOhm from 1 kHz up, as
* benches/servo_held.spice pins the chain's.
vforce_gout force_gout 0 0
lforce_gout force_gout force_gout_l 1e9
rforce_gout force_gout_l xdut.gout 1e15

* Every forced net is held through 1 Ohm in each operating point here, the
* window shut (WS low), DT low and PON high; an operating point with the
* servo's own loop closed at DC leaves ngspice's gmin stepping to fail at
* some corners. GOUT is pinned in every operating point here and in the deck
* after it, and the held state is searched for in two steps, as in
* benches/servo_held.spice, which gives the reasons: the pin's value that
* puts OUT within 20 uV of 0.5 VDD, then the hold node of the side that the
* pin's current at zero correction gives, moved by regula falsi until the
* pin carries under 2 nA. With RANGE put back, the pin is moved until it
* carries under 2 nA again.
*
* A forcing resistor makes its node even where the extraction has no such
* net, so the held state proves each net: a 1 V, 1 MHz drive on each forcing
* source must draw at least 10 nA, the charging current of 1.6 fF, where a
* node of the resistor alone would draw none. The deck stops with an error
* otherwise. The pin on GOUT is open at 1 MHz; the search proves GOUT, since
* OUT follows the pin only if xdut.gout is the net that drives the buffer.
.control
let supply_now = @vsupply[dc]
set supply = "$&supply_now"

* The search runs in the wide range, RANGE low, as the servo's window runs
* with every SEL low, and RANGE is then put back: the bank carries no DC
* current, so the held state is the same in both ranges.
let range_level = @vrange[dc]
set range_level = "$&range_level"
alter vrange dc=0

* zero correction, the window shut, DT low, PON high, GOUT pinned
alter vforce_ws dc=0
alter vforce_n dc=0
alter vforce_p dc=0
alter rforce_ws = 1
alter rforce_n = 1
alter rforce_p = 1
alter rforce_dt = 1
alter rforce_pon = 1
let g_start = 0.5 * $supply - 0.5
set g_a = "$&g_start"
alter vforce_gout dc=$g_a
alter rforce_gout = 1m

* the pin's value for OUT = 0.5 VDD, by the secant method
op
let out_error = v(out) - 0.5 * v(vdd)
set out_a = "$&out_error"
let g_next = ($g_a) + 0.1
set g_b = "$&g_next"
alter vforce_gout dc=$g_b
op
let out_error = v(out) - 0.5 * v(vdd)
set out_b = "$&out_error"
repeat 12
  let out_error = $out_b
  if abs(out_error) < 20u
    break
  end
  let g_next = ($g_b) - ($out_b) * (($g_b) - ($g_a)) / (($out_b) - ($out_a))
  set g_a = $g_b
  set out_a = $out_b
  set g_b = "$&g_next"
  alter vforce_gout dc=$g_b
  op
  let out_error = v(out) - 0.5 * v(vdd)
  set out_b = "$&out_error"
end
let out_error = $out_b
if abs(out_error) >= 20u
  echo "error: servo_held: no pin on GOUT of xdut puts OUT at 0.5 VDD, $out_b V off at $g_b V"
  quit 1
end
set held_gout = $g_b

* The pin's current is the error: flowing into the pin, the chain alone
* would put OUT higher and needs the sink.
let error_now = i(vforce_gout)
set error_a = "$&error_now"
set x_a = 0
if error_now > 0
  set source = vforce_n
  set side = sink
else
  set source = vforce_p
  set side = source
end
echo servo side: the $side, GOUT pinned at $held_gout V for OUT = 0.5 VDD carries $error_a A at zero correction

* The searched value x is CHN for the sink and VDD - CHP for the source.
* Regula falsi in its Illinois form, on a bracket: x = 0 on one side of
* zero, and x stepped up from 0.6 V by 0.2 V until the current has crossed
* it.
set x_b = 0.6
alter $source dc=$x_b
op
let error_now = i(vforce_gout)
set error_b = "$&error_now"
repeat 8
  let crossed = ($error_a) * ($error_b)
  if crossed < 0
    break
  end
  set x_a = $x_b
  set error_a = $error_b
  let x_next = ($x_b) + 0.2
  if x_next > $supply
    let x_next = $supply
  end
  set x_b = "$&x_next"
  alter $source dc=$x_b
  op
  let error_now = i(vforce_gout)
  set error_b = "$&error_now"
end
set found = 0
repeat 20
  let error_now = $error_b
  if abs(error_now) < 2n
    set found = 1
    break
  end
  let crossed = ($error_a) * ($error_b)
  if crossed >= 0
    break
  end
  let x_new = ($x_b) - ($error_b) * (($x_b) - ($x_a)) / (($error_b) - ($error_a))
  set x_c = "$&x_new"
  alter $source dc=$x_c
  op
  let error_now = i(vforce_gout)
  set error_c = "$&error_now"
  echo servo search: x = $x_c V, pin current $error_c A
  let same = ($error_c) * ($error_b)
  if same < 0
    set x_a = $x_b
    set error_a = $error_b
  else
    let halved = ($error_a) / 2
    set error_a = "$&halved"
  end
  set x_b = $x_c
  set error_b = $error_c
end
let error_now = $error_b
if abs(error_now) < 2n
  set found = 1
end
if $found = 0
  echo "error: servo_held: no held state found, the pin on GOUT carries $error_b A at x = $x_b V"
  quit 1
end
let held_n = v(xdut.xservo_chn)
let held_p = v(xdut.xservo_chp)
let below_p = v(vdd) - held_p
let out_error = v(out) - 0.5 * v(vdd)
set held_n = "$&held_n"
set held_p = "$&held_p"
set below_p = "$&below_p"
set out_error = "$&out_error"
echo servo held in xdut at CHN = $held_n V, CHP = $held_p V, GOUT = $held_gout V, OUT - 0.5 VDD = $out_error V, pin current $error_b A
alter vrange dc=$range_level

* With RANGE put back, the pin is moved until it carries under 2 nA again.
set g_a = $held_gout
op
let pin_now = i(vforce_gout)
set pin_a = "$&pin_now"
set g_b = $g_a
set pin_b = $pin_a
if abs(pin_now) >= 2n
  let g_next = ($g_a) + 1m
  set g_b = "$&g_next"
  alter vforce_gout dc=$g_b
  op
  let pin_now = i(vforce_gout)
  set pin_b = "$&pin_now"
  repeat 8
    let pin_now = $pin_b
    if abs(pin_now) < 2n
      break
    end
    let g_next = ($g_b) - ($pin_b) * (($g_b) - ($g_a)) / (($pin_b) - ($pin_a))
    set g_a = $g_b
    set pin_a = $pin_b
    set g_b = "$&g_next"
    alter vforce_gout dc=$g_b
    op
    let pin_now = i(vforce_gout)
    set pin_b = "$&pin_now"
  end
end
let pin_now = $pin_b
if abs(pin_now) >= 2n
  echo "error: servo_held: the pin on GOUT of xdut still carries $pin_b A at $g_b V"
  quit 1
end
echo servo held in xdut with RANGE put back: GOUT pinned at $g_b V, pin current $pin_b A

* net check in the held state
alter @vforce_ws[acmag] = 1
alter @vforce_n[acmag] = 1
alter @vforce_p[acmag] = 1
alter @vforce_dt[acmag] = 1
alter @vforce_pon[acmag] = 1
ac lin 1 1meg 1meg
let ws_na = 1e9 * abs(i(vforce_ws))
let chn_na = 1e9 * abs(i(vforce_n))
let chp_na = 1e9 * abs(i(vforce_p))
let dt_na = 1e9 * abs(i(vforce_dt))
let pon_na = 1e9 * abs(i(vforce_pon))
echo servo nets at 1 MHz: WS $&ws_na nA, CHN $&chn_na nA, CHP $&chp_na nA, DT $&dt_na nA, PON $&pon_na nA
if ws_na < 10 or chn_na < 10 or chp_na < 10 or dt_na < 10 or pon_na < 10
  echo "error: servo_held: xdut.xservo_ws, xdut.xservo_chn, xdut.xservo_chp, xdut.xservo_dt or xdut.xservo_pon is not a net of the macro"
  quit 1
end
alter @vforce_ws[acmag] = 0
alter @vforce_n[acmag] = 0
alter @vforce_p[acmag] = 0
alter @vforce_dt[acmag] = 0
alter @vforce_pon[acmag] = 0
.endc
