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
* The held state is therefore searched
* for: OUT at zero correction gives the side (above 0.5 VDD the chain needs
* the sink, CHN; below it the source, CHP), and regula falsi on a bracket
* then moves that side's hold node until OUT is within 20 uV of 0.5 VDD,
* in the wide range (RANGE is put back after it). This is the
* servo's held state less its own residual, which the servo benches read
* (at most a few mV). The hold is through 1 Ohm, since the 1 GOhm shunt of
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

* The search runs in the wide range, RANGE low, and RANGE is then put back:
* the bank carries no DC current, so the held state is the same in both
* ranges, and the narrow range's bank nodes fail ngspice's operating points
* now and then at the kit varactor's cosh.
set range_levels = ( )
foreach range $servo_ranges
  let level = @{$range}[dc]
  set range_levels = ( $range_levels "$&level" )
  alter $range dc=0
end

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

* Each chain in turn. The searched value x is CHN for the sink and VDD - CHP
* for the source, so that x = 0 is zero correction on either side.
set index = 0
foreach chain $servo_chains
  let next_index = $index + 1
  set index = "$&next_index"
  set out_node = $servo_outs[$index]
  op
  let error_now = v($out_node) - 0.5 * v(vdd)
  set error_a = "$&error_now"
  set x_a = 0
  if error_now > 0
    set source = v.{$chain}.vforce_n
    set side = sink
  else
    set source = v.{$chain}.vforce_p
    set side = source
  end
  echo servo side in $chain: the $side, OUT - 0.5 VDD = $error_a V at zero correction

  * Regula falsi in its Illinois form, on a bracket: x = 0 on one side of
  * 0.5 VDD, and x stepped up from 0.6 V by 0.2 V until OUT has crossed it.
  set x_b = 0.6
  alter $source dc=$x_b
  op
  let error_now = v($out_node) - 0.5 * v(vdd)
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
    let error_now = v($out_node) - 0.5 * v(vdd)
    set error_b = "$&error_now"
  end
  set found = 0
  repeat 20
    let error_now = $error_b
    if abs(error_now) < 20u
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
    let error_now = v($out_node) - 0.5 * v(vdd)
    set error_c = "$&error_now"
    echo servo search in $chain: x = $x_c V, OUT - 0.5 VDD = $error_c V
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
  if abs(error_now) < 20u
    set found = 1
  end
  if $found = 0
    echo "error: servo_held: no held state found for $chain, OUT - 0.5 VDD = $error_b V at x = $x_b V"
    quit 1
  end
  let held_n = v({$chain}.xservo.chn)
  let held_p = v({$chain}.xservo.chp)
  let below_p = v(vdd) - held_p
  set held_n = "$&held_n"
  set held_p = "$&held_p"
  set below_p = "$&below_p"
  echo servo held in $chain at CHN = $held_n V, CHP = $held_p V, OUT - 0.5 VDD = $error_b V
end
set index = 0
foreach range $servo_ranges
  let next_index = $index + 1
  set index = "$&next_index"
  alter $range dc=$range_levels[$index]
end
alter isig dc=$light_dc
.endc
