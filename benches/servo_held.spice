* Held state of the start-up offset servo, set before a deck's own analyses.
* A deck lists its chains in servo_chains first, and their OUT nets in
* servo_outs; the default is xdut's, with OUT.
*
* Every net of the servo that its layout labels is forced through 1 Ohm in
* each operating point here: the window switch's gate WS low (the window
* shut), the hold nodes CHN and CHP, the supply detector's output DT low and
* the power-on timer's PON at VDD (the supply has settled). An operating
* point with the servo's own loop closed at DC leaves ngspice's gmin stepping
* to fail at some corners, and so does DT or PON left free (doc/failures.rst
* gives the forcing runs that show it).
*
* The kit varactors sit on the bank's nodes, which the bank's switches join
* to GOUT. When ngspice's gmin stepping tries a Newton step that throws GOUT
* hundreds of volts off, the varactor's cosh overflows and the run is void,
* whatever it then converges to (doc/failures.rst). So GOUT is pinned in
* every operating point here and in the deck after it: through 1 mOhm and
* 1 GH (benches/chain.spice), a short at DC and over 6 TOhm from 1 kHz up,
* to a source whose value is searched for like the hold.
*
* The held state is searched for in two steps, in the wide range
* (RANGE is put back after it). With GOUT pinned, OUT follows the pin's
* value alone, and the secant method finds the value that puts OUT within
* 20 uV of 0.5 VDD. The pin's current at zero correction then gives the
* side (flowing into the pin, the chain needs the sink, CHN; out of it, the
* source, CHP), and regula falsi on a bracket moves that side's hold node
* until the pin carries under 2 nA. GOUT's own DC path is about 8 kOhm, so
* that is the chain's own operating point within 16 uV at GOUT, and so at
* OUT. This is the servo's held state less its own residual, which the
* servo benches read (at most a few mV). Once RANGE and the light are put
* back, the pin is moved until it carries under 2 nA again. A deck that
* moves the hold or reads OUT's own DC response lets the pin go
* (rforce_gout back to 1e15 Ohm). The last chain's held GOUT is kept in
* held_gout, for a deck that puts the pin back after a reset.
*
* The hold is through 1 Ohm, since the 1 GOhm shunt of
* the AC, loop and noise decks would pull a softer hold; the hold capacitor is
* 1000 times the gate capacitance that couples into it, so a stiff hold
* changes the small-signal response by under 0.1 %.
.control
if $?servo_chains
else
  set servo_chains = ( xdut.xchain )
  set servo_outs = ( out )
end
if $?servo_ranges
else
  set servo_ranges = ( vrange )
end
let supply_now = @vsupply[dc]
set supply = "$&supply_now"

* The servo runs with the light off, so the photocurrent's DC is set aside
* while the held state is found.
let light_dc = @isig[dc]
set light_dc = "$&light_dc"
alter isig dc=0

* The search runs in the wide range, RANGE low, as the servo's window runs
* with every SEL low, and RANGE is then put back: the bank carries no DC
* current, so the held state is the same in both ranges.
set range_levels = ( )
foreach range $servo_ranges
  let level = @{$range}[dc]
  set range_levels = ( $range_levels "$&level" )
  alter $range dc=0
end

set held_gouts = ( )

* zero correction, the window shut, DT low, PON high
foreach chain $servo_chains
  alter v.{$chain}.vforce_ws dc=0
  alter v.{$chain}.vforce_n dc=0
  alter v.{$chain}.vforce_p dc=0
  alter r.{$chain}.rforce_ws = 1
  alter r.{$chain}.rforce_n = 1
  alter r.{$chain}.rforce_p = 1
  alter r.{$chain}.rforce_dt = 1
  alter r.{$chain}.rforce_pon = 1
end

* Each chain in turn. With GOUT pinned, OUT follows the pin alone, so the
* pin's value that puts OUT at 0.5 VDD is found first, by the secant method
* from 0.5 VDD - 0.5 V. The searched value x is then CHN for the sink and
* VDD - CHP for the source, so that x = 0 is zero correction on either
* side, and the error is the pin's current, positive where the chain alone
* would put GOUT, and so OUT, higher.
foreach chain $servo_chains
  let g_start = 0.5 * $supply - 0.5
  set g_start = "$&g_start"
  alter v.{$chain}.vforce_gout dc=$g_start
  alter r.{$chain}.rforce_gout = 1m
end
set index = 0
foreach chain $servo_chains
  let next_index = $index + 1
  set index = "$&next_index"
  set out_node = $servo_outs[$index]
  set pin = v.{$chain}.vforce_gout
  set g_a = $g_start
  op
  let out_error = v($out_node) - 0.5 * v(vdd)
  set out_a = "$&out_error"
  let g_next = ($g_a) + 0.1
  set g_b = "$&g_next"
  alter $pin dc=$g_b
  op
  let out_error = v($out_node) - 0.5 * v(vdd)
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
    alter $pin dc=$g_b
    op
    let out_error = v($out_node) - 0.5 * v(vdd)
    set out_b = "$&out_error"
  end
  let out_error = $out_b
  if abs(out_error) >= 20u
    echo "error: servo_held: no pin on GOUT of $chain puts OUT at 0.5 VDD, $out_b V off at $g_b V"
    quit 1
  end
  set held_gout = $g_b
  set held_gouts = ( $held_gouts $held_gout )

  let error_now = i($pin)
  set error_a = "$&error_now"
  set x_a = 0
  if error_now > 0
    set source = v.{$chain}.vforce_n
    set side = sink
  else
    set source = v.{$chain}.vforce_p
    set side = source
  end
  echo servo side in $chain: the $side, GOUT pinned at $held_gout V for OUT = 0.5 VDD carries $error_a A at zero correction

  * Regula falsi in its Illinois form, on a bracket: x = 0 on one side of
  * zero, and x stepped up from 0.6 V by 0.2 V until the current has crossed
  * it. Under 2 nA is within 16 uV at GOUT, and so at OUT.
  set x_b = 0.6
  alter $source dc=$x_b
  op
  let error_now = i($pin)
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
    let error_now = i($pin)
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
    let error_now = i($pin)
    set error_c = "$&error_now"
    echo servo search in $chain: x = $x_c V, pin current $error_c A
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
    echo "error: servo_held: no held state found for $chain, the pin on GOUT carries $error_b A at x = $x_b V"
    quit 1
  end
  let held_n = v({$chain}.xservo.chn)
  let held_p = v({$chain}.xservo.chp)
  let below_p = v(vdd) - held_p
  let out_error = v($out_node) - 0.5 * v(vdd)
  set held_n = "$&held_n"
  set held_p = "$&held_p"
  set below_p = "$&below_p"
  set out_error = "$&out_error"
  echo servo held in $chain at CHN = $held_n V, CHP = $held_p V, GOUT = $held_gout V, OUT - 0.5 VDD = $out_error V, pin current $error_b A
end
set index = 0
foreach range $servo_ranges
  let next_index = $index + 1
  set index = "$&next_index"
  alter $range dc=$range_levels[$index]
end
alter isig dc=$light_dc

* With RANGE and the light put back, each pin is moved until it carries
* under 2 nA again; in the narrow range the 1 GOhm shunts on the bank's nodes
* draw a few nA from GOUT.
set index = 0
foreach chain $servo_chains
  let next_index = $index + 1
  set index = "$&next_index"
  set pin = v.{$chain}.vforce_gout
  set g_a = $held_gouts[$index]
  op
  let pin_now = i($pin)
  set pin_a = "$&pin_now"
  set g_b = $g_a
  set pin_b = $pin_a
  if abs(pin_now) >= 2n
    let g_next = ($g_a) + 1m
    set g_b = "$&g_next"
    alter $pin dc=$g_b
    op
    let pin_now = i($pin)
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
      alter $pin dc=$g_b
      op
      let pin_now = i($pin)
      set pin_b = "$&pin_now"
    end
  end
  let pin_now = $pin_b
  if abs(pin_now) >= 2n
    echo "error: servo_held: the pin on GOUT of $chain still carries $pin_b A at $g_b V"
    quit 1
  end
  echo servo held in $chain with RANGE and the light put back: GOUT pinned at $g_b V, pin current $pin_b A
end
.endc
