* Held state of the start-up offset servo, set before a deck's own analyses.
* A deck lists its chains in servo_chains first; the default is xdut's.
*
* At DC with EN high the servo's latches settle in hold, so only the window
* switch is forced, through its labelled net WS. With the window open and
* both hold nodes free, the two sides fight to no particular end, so the
* first operating point only tells which side the chain needs. The second closes the loop on that side, with the other
* at its rail, and the hold nodes are then held where it left them, the
* window shut. They are held through 1 Ohm, since the 1 GOhm shunt of the
* narrow-range decks would pull a softer hold; the hold capacitor is 1000
* times the gate capacitance that couples into it, so a stiff hold changes
* the small-signal response by under 0.1 %.
.control
if $?servo_chains
else
  set servo_chains = ( xdut.xchain )
end
let supply_now = @vsupply[dc]
set supply = "$&supply_now"

* The servo runs with the light off, so the photocurrent's DC is set aside
* while the held state is found. With the window open the servo holds every
* SEL low, as in its real window.
let light_dc = @isig[dc]
set light_dc = "$&light_dc"
alter isig dc=0

* window held open: at DC the loop closes through both sides
foreach chain $servo_chains
  alter v.{$chain}.vforce_ws dc=$supply
  alter v.{$chain}.vforce_p dc=0
  alter r.{$chain}.rforce_ws = 1
end

* The idle side to its rail: the source's if the servo takes current from
* IIN. A deck that knows the side sets servo_sink, which saves this
* operating point.
if $?servo_sink
  foreach chain $servo_chains
    alter r.{$chain}.rforce_p = 1
  end
else
  op
  foreach chain $servo_chains
    let sink_net = i(v.{$chain}.vservo_vss) - i(v.{$chain}.vservo_vdd)
    if sink_net > 0
      alter r.{$chain}.rforce_p = 1
    else
      alter r.{$chain}.rforce_n = 1
    end
  end
end
op

* hold where the loop settled, the window shut by its own logic
foreach chain $servo_chains
  let held_n = v({$chain}.xservo.chn)
  let held_p = v({$chain}.xservo.chp)
  let below_p = v(vdd) - held_p
  set held_n = "$&held_n"
  set held_p = "$&held_p"
  set below_p = "$&below_p"
  alter v.{$chain}.vforce_n dc=$held_n
  alter v.{$chain}.vforce_p dc=$below_p
  alter r.{$chain}.rforce_n = 1
  alter r.{$chain}.rforce_p = 1
  alter r.{$chain}.rforce_ws = 1e15
  echo servo held in $chain at CHN = $held_n V, CHP = $held_p V
end
alter isig dc=$light_dc
.endc
