* Held state of the start-up offset servo, set before a deck's own analyses.
* A deck lists its chains in servo_chains first, and their OUT nets in
* servo_outs; the default is xdut's, with OUT.
*
* At DC with EN high the servo's latches settle in hold, so only the window
* switch is forced, through its labelled net WS. The side comes from OUT at
* zero correction, both hold nodes at their rails and the window shut: above
* 0.45 VDD the chain needs the sink (CHN), below it the source (CHP). An
* operating point with the window open and both hold nodes free has the two
* sides fight to no particular end, and its gmin stepping can fail, so it is
* not used. The loop then closes on the needed side, with the other at its
* rail, and the hold nodes are held where it left them, the window shut.
* They are held through 1 Ohm, since the 1 GOhm shunt of the narrow-range
* decks would pull a softer hold; the hold capacitor is 1000 times the gate
* capacitance that couples into it, so a stiff hold changes the small-signal
* response by under 0.1 %.
.control
if $?servo_chains
else
  set servo_chains = ( xdut.xchain )
  set servo_outs = ( out )
end
let supply_now = @vsupply[dc]
set supply = "$&supply_now"

* The servo runs with the light off, so the photocurrent's DC is set aside
* while the held state is found. With the window open the servo holds every
* SEL low, as in its real window.
let light_dc = @isig[dc]
set light_dc = "$&light_dc"
alter isig dc=0

* The side, from OUT at zero correction: the window forced shut and both
* hold nodes at their rails. A deck that knows the side sets servo_sink,
* which saves this operating point.
foreach chain $servo_chains
  alter v.{$chain}.vforce_ws dc=0
  alter v.{$chain}.vforce_n dc=0
  alter v.{$chain}.vforce_p dc=0
  alter r.{$chain}.rforce_ws = 1
  alter r.{$chain}.rforce_n = 1
  alter r.{$chain}.rforce_p = 1
end
if $?servo_sink
else
  op
end

* The loop closed on that side through the open window, the other side's
* hold node at its rail. servo_outs names each chain's OUT, in the order of
* servo_chains.
let k = 0
foreach chain $servo_chains
  let k = k + 1
  set out_node = $servo_outs[$&k]
  if $?servo_sink
    let out_over = 1
  else
    let out_over = v($out_node) - 0.45 * v(vdd)
  end
  alter v.{$chain}.vforce_ws dc=$supply
  if out_over > 0
    alter r.{$chain}.rforce_n = 1e15
  else
    alter r.{$chain}.rforce_p = 1e15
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
