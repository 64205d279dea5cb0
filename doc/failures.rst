Design failures
===============

Each entry is a failure met while designing the first cut, with its cause and
the fix that went into the circuit or bench.

Standard-threshold PMOS input leaves no headroom
------------------------------------------------

*Seen:* with pfet_01v8 as the TIA input device, VSG at 400 uA was 1.13 to
1.34 V across the corners, so the input and TOUT sat at 0.3 V at ss_cold and
the NMOS current cap had no room to work.

*Cause:* the standard PMOS threshold is about 1 V in this kit.

*Fix:* MP1, MP2, M3 and the follower are pfet_01v8_lvt. MP1 has L = 0.6 um,
which raises its threshold at ff_hot enough for MP1 and MP2 to stay saturated
at 1.98 V.

MP1 in triode under a fixed cascode bias
----------------------------------------

*Seen:* the TIA's open-loop gain was only 11 to 20 V/V and the transimpedance
fell 1.3 kOhm short of Rt - 1/gm.

*Cause:* VBP was set by a fixed drop from VDD, so MP1 got 0.13 V of VSD while
its saturation voltage was 0.2 to 0.3 V.

*Fix:* VBP comes from a diode (MBP) at about twelve times MP2's current
density, so MP1's VSD follows its own saturation voltage plus 30 to 60 mV at
every corner. The loop gain is now 30 to 45 dB.

Bias flicker noise through the current cap
------------------------------------------

*Seen:* 18.7 nA rms narrow-range input noise at tt and 26.7 nA at ff_hot,
against 10 nA.

*Cause:* the small reference diode (2/0.5 um) and the mirrors of the VBF
branch contributed most of it as flicker noise, multiplied by the 40:1 cap and
a 30:1 buffer mirror.

*Fix:* large-area bias devices (16/8 um for the reference and its mirrors),
a long-channel MN2 (120/1 um), a long-channel buffer source and diode with a
1:5 mirror from a 60 uA branch, 0.28 V of resistor degeneration under the
reference and the cap, and a 0.8 us RC filter on VBN. The worst corner is now
8.3 nA (ff_hot).

Gain expansion at full scale
----------------------------

*Seen:* the transimpedance from the 50 uA step was 76.3 dBOhm at ss_cold
while the small-signal figure was 75.6 dBOhm.

*Cause:* the gain stage's current more than doubles over full scale, so its
1/gm falls and its gain rises along the step.

*Fix:* M3 widened from 100 to 300 um, which moves it deeper into weak
inversion and raises its degeneration factor, and Rt lowered to re-centre the
chain. The step and small-signal figures now differ by 0.2 to 0.4 dB and THD
improved from -37.6 to -41.4 dBc or better.

Floating bank branches stop the operating point
-----------------------------------------------

*Seen:* ngspice reported "out of range for cosh" in the varactor model on
transient runs at some corners, which voids the run.

*Cause:* an open branch node had no DC path but leakage, and the first Newton
step from a zero start drove it hundreds of volts away.

*Fix:* each branch has a small NMOS that holds its node at VSS while the
branch is open, driven by a local inverter. The first Newton step can still
overflow the kit's varactor expression, so every simulation goes straight to
gmin and source stepping (ngspice option noopiter).

Bank too small at ff_cold
-------------------------

*Seen:* the trim search could not get below 2.02 MHz at ff_cold, so the
bank had no room at its low end (-0.9 % against the 3 % wanted).

*Cause:* RD was 6.6 kOhm, not the 8 kOhm planned, because one contact head of
each short res_high_po unit adds about 220 Ohm that had been left out of the
unit's value.

*Fix:* the unit of Rs and RD is 3.2 um long instead of 2.4 um, so RD is
about 8.1 kOhm and the bank keeps 17 % of room at ff_cold.

Trim bandwidth read against a reference too close to the pole
-------------------------------------------------------------

*Seen:* the stand-in test of the trim search read its known single pole
0.8 % high.

*Cause:* the -3 dB level was taken against the response at 200 kHz, which is
already attenuated by a 2 MHz pole.

*Fix:* the trim search takes its reference at 10 kHz.

Start-up bench started from a full supply
-----------------------------------------

*Seen:* the stand-in test of the start-up bench found the supply at full
voltage in the operating point, with the ramp starting only after it.

*Cause:* ngspice uses a source's dc value, not its value at time zero, for
the transient's operating point.

*Fix:* the fixture's supply has the same dc value as its ramp's start.

Trim search voided at a crossing by gmin stepping
-------------------------------------------------

*Seen:* at ff, 1.62 V, 85 C with low R and C (a crossing, not a sign-off
corner), the trim search printed "out of range for cosh" in a branch-1
varactor at code 5, which voids the run. The same operating point solved
alone without the error, and the error moved between codes and cases as
the hold-down NMOS was resized (four, none and six of 56 code and VFINE cases
for widths of 0.42, 1 and 2 um), so no device size was the cure.

*Cause:* the kit varactor's charge expression takes the cosh of its
gate-to-well voltage over 0.125 V, which overflows beyond about 89 V. Its
internal node is tied to the well only by a resistor whose value depends on
that same voltage, and ngspice's homotopies for the operating point (dynamic
gmin stepping with its default factor of 10, and source stepping) take
Newton steps of about 100 V on that node in some cases. The circuit's own
operating point is well defined. Source stepping alone, tried first, cured
the crossing but failed in 56 of the 200 mismatch samples with the drawn
bank, and 100 kOhm from each branch node to VSS did not cure those, so the
branch nodes were not floating.

*Fix:* the operating point is found by dynamic gmin stepping in steps of 2
(ngspice options noopiter and gminfactor=2). All 56 code and VFINE cases at
the crossing, the six failed mismatch samples that were tried alone, and then
every run of the next `signoff run` (all 200 mismatch samples among them) and
of `make crossings` ran without the error. The crossing is kept as a project
row (trim_fast_low_supply).

Block rows judged on schematic neighbours
-----------------------------------------

*Seen:* the first benches of hp_tia and hp_gain drove their cell from the
schematic bias generator and TIA and loaded it with the schematic buffer, and
`signoff run` on the cell's own configuration failed the block row with "has
no layout yet; met on the schematic", although the figure was inside its
limits.

*Cause:* a configuration of kind analog judges its rows on drawn cells only,
and hp_bias and hp_buffer stay schematic in this release.

*Fix:* the block benches bias their cell with kit devices in the bench, as
the chain does: the reference diodes of hp_bias for VBN and VBP of hp_tia, a
copy of MP1 as a diode at 350 uA for the TOUT level of hp_gain, and the
drawn hp_gain as the TIA's load.

Varactor guard ring against varac.5
-----------------------------------

*Seen:* each cap_var_lvt drawn by the kit's generator with its guard ring
failed varac.5 (n-well enclosure of the varactor poly, 0.15 um) in hp_bank.

*Cause:* the generated n-well encloses the gate contact heads by 15 nm, and
it cannot grow inside the generated guard ring.

*Fix:* the varactors are drawn without their guard ring and with a larger
n-well. Their substrate terminal reaches VSS through the substrate taps of
the edge devices, and LVS matches.

Abutting guard rings of generated devices
-----------------------------------------

*Seen:* in hp_tia, overlapping the guard rings of two generated devices to
share them gave licon faults, since the two cells' contact arrays do not
line up.

*Fix:* the rings are kept 0.1 um apart, the n-well is painted over the gap,
and the facing sides are joined by metal 1 bands.

Model output pole at the block's -3 dB point
--------------------------------------------

*Seen:* the first model bench at tt put the output pole (GOUT with the
buffer) at the -3 dB point of its block run, 130.8 MHz, and the model's
wide-range bandwidth came out at 86.1 MHz against the chain's 93.0 MHz,
7.4 % low.

*Cause:* the gain stage with the buffer rises by about 0.1 dB near 50 MHz
before it falls, so a real pole at its -3 dB point takes too much from the
band below it. The product of the measured TIA and output blocks gives the
chain's 93.0 MHz exactly, so the loss was in the fit, not in the blocks.

*Fix:* the pole is fitted to the block's magnitude in dB up to its -3 dB
point (176 MHz at tt). The model then reads 91.0 MHz at tt, and 0.6 to
4.9 % from the chain over the five corners.

Model start-up time from a settling band
----------------------------------------

*Seen:* with the start-up time taken as OUT within 1 % of its final value,
the chain had not settled by the end of an 8 us run at tt.

*Cause:* OUT closes its last few percent with a time constant of about 1.5 us
after it has entered the quiescent window.

*Fix:* the model's start-up hold is read as the start-up row reads it: the
time from EN rising until OUT enters the quiescent window (0.5 to 1.3 V) for
good, 1.35 us at tt. The datasheet says that OUT is still settling then.

Bank tables lost in a run folder with capitals
----------------------------------------------

*Seen:* the first clean-clone CI run voided the model bench at every corner,
with no bank table written, while it had run in the working tree.

*Cause:* the bench named each table through ngspice's ``set``, which
lowercases its value, and the clone's temporary folder had capitals in its
name. ngspice reported each missing folder as a note and went on.

*Fix:* the tables are named relative to the run folder, and the bench now
voids a run whose log reports a missing file. A run under a folder with
capitals was clean.

A layout script wrote into the kit
----------------------------------

*Seen:* the first build of hp_ctrl rewrote the Magic views of and2_1, and3_1,
inv_2 and tapvpwrvgnd_1 in the kit's standard-cell folder.

*Cause:* the script ended with ``writeall force``, as the device-only
scripts do, and Magic saves every cell in memory, the kit's standard cells
included, where they were read from.

*Fix:* hp_ctrl's script saves its own cell alone (``save hp_ctrl``). Four
other kit cells read and rewritten by Magic came out byte for byte the same,
so the rewritten files hold the kit's content.

Comparisons read as redirection in ngspice
------------------------------------------

*Seen:* the first hp_ctrl block bench stopped with "No such file or
directory".

*Cause:* in ngspice's control language ``>`` and ``<`` inside ``let``
redirect output.

*Fix:* the bench compares with ``gt`` and ``lt``.

Metal2 spacing next to a wide strap in hp_buffer
------------------------------------------------

*Seen:* Magic flagged met2.3b between the VBF via's pad and MCS's drain
strap, 0.19 um apart.

*Cause:* a metal2 strap wider than 3 um needs 0.28 um of spacing.

*Fix:* the drain strap ends 0.1 um higher, which leaves 0.29 um.

hp_buffer's gain under its budget at ff_hot
-------------------------------------------

*Seen:* the block row on hp_buffer's gain reads -0.7026 dB at ff_hot
against the gain split's floor of -0.67 dB (0.94 V/V less 1.5 %), on the
schematic as well as on the extraction.

*Cause:* MF's own output conductance. At L = 0.35 um and OUT at 0.68 V its
gm/gds is 12.4 at ff_hot, which alone limits the follower to 0.922 V/V.

*Fix:* MF is 0.38 um long and 130 um wide, which keeps its gm. The row
then reads -0.47 to -0.62 dB over the corners (``signoff run
signoff/hp_buffer.toml``).

A Verilator pragma in a comment
-------------------------------

*Seen:* Verilator stopped on "Unknown verilator comment" in the model.

*Cause:* a line comment that begins with the word Verilator is read as a
pragma.

*Fix:* the comment was reworded.

A queue as a task output crashed Icarus
---------------------------------------

*Seen:* a first reader that split each parameter line into a queue of words
stopped Icarus 13 in elaboration with a failed assertion, and a version with
helper functions that built strings character by character crashed vvp.

*Cause:* not found in the time given. Both are faults of the simulator on
legal code.

*Fix:* the reader keeps ``$sscanf`` and appends end markers to each line,
so that every conversion is made and the returned count means the same in
Icarus and in Verilator.

hp_gain's enable switch tied to VSS only through the substrate
--------------------------------------------------------------

*Seen:* LVS of hp_gain failed after MEN was added: "the device reaches the
rest of its net only through the well or substrate".

*Cause:* the metal1 link from MEN's guard ring to the resistor ring ran
below the end of the ring's metal1, so MEN's sources and body met VSS only
through the substrate. The quick LVS match of ``signoff extract`` merged
them and did not show it.

*Fix:* the link crosses at MEN's centre line, where both rings carry
metal1.

Resistor via centres off the grid in hp_bias
--------------------------------------------

*Seen:* the first build of hp_bias left the links of SP, SR, SF and IREF
open.

*Cause:* the resistors' contact centres fall on a 2.5 nm grid, so Magic
shrank each via1 box to 0.255 um and the kit's via1 drawing refused it.

*Fix:* the script's via helper snaps every centre to the 5 nm grid.

IREF shorted to VSS in hp_bias
------------------------------

*Seen:* LVS of hp_bias merged IREF with VSS.

*Cause:* the metal1 strap on MNF's left guard-ring tap ran up the whole row
and crossed the IREF gate bar.

*Fix:* the strap stops at the bar, along the bottom taps of MNP and MBN.

The bench's clock lost its fraction of a ns in Verilator
-------------------------------------------------------

*Seen:* six checks of the model's bench that compare a 20 ps and a 200 ps
time step missed by 0.002 to 0.085 under Verilator and passed in Icarus.

*Cause:* Verilator 5.046 compiles ``$realtime * 1e-9`` with an integer cast
of the time in ns, so 2500.43 ns became 2.500000e-6 s and the coarse
instance was aligned one fine step late.

*Fix:* the bench copies ``$realtime`` into a real before it scales it.

The model's noise repeated every 4398 steps in Verilator
--------------------------------------------------------

*Seen:* the white-noise variance check missed under Verilator (2.579e-13
against its band) and a spectrum of the model's noise showed a line at
11.4 MHz.

*Cause:* Verilator's ``$random(seed)`` is not the standard's generator.
From the model's seed it enters a cycle of 17592 calls, which at 20 calls a
step repeats the noise every 4398 steps.

*Fix:* the model draws with ``$dist_uniform``, which gives the standard's
sequence in both simulators. A new check of the bench looks for a recurring
8-step window in the white record; on the old generator under Verilator it
failed at a lag of 4398 steps.

The macro could not read hp_buffer's devices
--------------------------------------------

*Seen:* Magic wrote no hp_frontend.gds ("Failure to read entire subtree of
the cell") once hp_buffer had been redrawn.

*Cause:* hp_buffer's script saved only its own cell, so the views of its
generated devices were never written, and the macro reads the leaves from
their saved views.

*Fix:* hp_buffer's script writes every cell it made, as the other leaf
scripts do.

The replica's gate floated while EN was low
-------------------------------------------

*Seen:* with the precharge replica in hp_bias, EN low left 1.14 uA at
ss_cold, over the 1 uA row.

*Cause:* both switches on the replica's gate (MGS and MGD) are off while EN
is low, so the gate drifted up and the replica conducted.

*Fix:* MGE, an NMOS on EN_B, holds the gate low while EN is low.

The precharge switch passed nothing near ground
-----------------------------------------------

*Seen:* VBN lagged the replica by up to 0.7 V during the precharge, and was
still 19 mV short when it ended at ss_cold.

*Cause:* MPV, a PMOS with its body at VDD, has little overdrive while VBN
is near 0 V.

*Fix:* MNV, an NMOS in parallel, carries the early part of the charge. The
2 mV settling at ss_cold went from 2.70 to 2.19 us on the schematic.

The replica's copy error settles through RF
-------------------------------------------

*Seen:* after the precharge VBN was 5 to 10 mV off its final value and
took about 1.9 us to settle through RF.

*Cause:* the 1:10 copy into the replica has its drain at VBN and its
reference at its own VSG, so it is -2.6 % off at ss_cold and +1.7 % at
ff_hot. A longer copy L reached only about 1 % and put 10 pF on its gate,
and a follower of IREF in place of the replica kicked IREF by 57 mV when it
was switched off.

*Fix:* none beyond the replica as built. The 2 mV settling row is met at
every corner with the remaining error, so it is kept.

OUT below ground at EN rising in the narrow range
-------------------------------------------------

*Seen:* with MPD held on by EN_DLY_B, OUT still fell to -145 mV at ff_hot in
the narrow range, while the wide range stayed above -32 mV.

*Cause:* SEL rises with EN, so the bank's branches, held at VSS while off,
pull GOUT down from VDD in under 1 ns. MF's gate, accumulated onto its own
well at OUT, couples several mA into OUT within that edge, far more than the
20 ns fall of the wide range.

*Fix:* MPD is 64 um wide (16 fingers of 4 um), which gives -32 mV at
ff_hot on the schematic (``signoff sim signoff/humanpulse.toml startup
--corner ff_hot --schematic``). Copies of that run's deck with MPD at 24, 32
and 48 um gave -68, -57 and -41 mV.

The generator's pitch for a 0.15 um gate
----------------------------------------

*Seen:* the first drawing of the wide MPD failed met1.2 beside every
strapped column and shorted EN_DLY_B to VSS.

*Cause:* the straps were placed at the usual pitch of L + 0.29 um, but the
generator spaces 0.15 um gates 0.48 um apart to fit their contacts.

*Fix:* the script sets MPD's pitch to 0.48 um and joins the gate rows beyond
the last source column.

The varactor's cosh overflowed again with the drawn macro
---------------------------------------------------------

*Seen:* once the chain carried the macro's wire loads and the new hp_bias,
gmin stepping by a factor of 2 voided the narrow-range runs at ff_cold
(ac_narrow, noise, loop, trim and the model bench) with "out of range for
cosh", and so did the flat macro's narrow-range runs. Factors of 2.5, 3, 4
and 5 each cured some of these runs and voided others, and which ones moved
with every small change of the layout.

*Cause:* the kit varactor's charge is a function of the voltage across its
inner node, which reaches the rest of the circuit only through a resistor
whose value depends on that same voltage. Gmin stepping takes Newton steps
of hundreds of volts on that node.

*Fix:* the narrow-range decks (ac_narrow, noise, loop and trim, the macro's
too) include benches/varactor_shunt.spice, which sets ngspice's rshunt to
1 GOhm, a conductance from every node to ground, which gives the inner node a DC path. With gmin stepping by a factor
of 2 in the chain and 3 in the macro, every narrow-range run was then clean.
A 1 TOhm shunt did not cure it, nor did 1 GOhm with a factor of 2.5. The
decks that read the supply current keep no shunt, because 1 GOhm on every
node of the flat macro raised its off current at ff_hot from 0.41 to
2.36 uA. The model bench reads the supply current in the same run as its
narrow-range noise, so that run turns the shunt on only after the supply
currents are read, and steps gmin by a factor of 2.5. Its check of the
ngspice log now lets ngspice's own fallback from dynamic to true gmin
stepping pass, which the shunt brings about in some runs; a failure of the
fallback still voids the run. With the planted fault that shorts a unit of
Rs, the model bench had been voided at ff_cold in the same way, so the fault
could not be caught until this fix. These settings were found by trial on
this layout and may need a new trial after a change of it.

The idle side of the servo was drawn to the working one
--------------------------------------------------------

*Seen:* in the first cut of hp_servo, the hold node of the side not in use
left its rail during the window and moved toward the working side's
voltage, at about 0.1 V/us. At tt the source side reached 1.33 V, so both
sides conducted at once.

*Cause:* both hold nodes hang on outputs of the same OTA. As the error goes
to zero, each output settles where its push and pull currents are equal.
With plain mirror outputs, that point depends on the output voltage through
channel-length modulation, and it lies at the working side's voltage.

*Fix:* the OTA's output branches are cascoded, so the idle node moves only
by the random offset current of its mirrors. The sink was also made wider
(40 um), so that its hold node stays below the cascoded output's ceiling at
1.62 V.

The servo's latches set as EN rose
----------------------------------

*Seen:* at ss_cold the entry latch and the window latch were both set
within 0.3 us of EN rising. The window then ended before OUT had come up.

*Cause:* while EN is low, the entry detector's node and the comparator's
output float, because their bias comes from VBF, which is off then. When EN
rises, the latches are released before those nodes are driven.

*Fix:* a PMOS holds the detector's node high and an NMOS holds the
comparator's output low while EN is low. The window latch can also only be
set once the entry latch is.

The servo's hold analysis hit the varactor's cosh
-------------------------------------------------

*Seen:* the hold operating point with gmin at 1e-15 printed "out of range
for cosh" at ff_cold.

*Cause:* that operating point was taken on the whole chain, whose bank
varactors fail in gmin stepping at that gmin. The 1 GOhm shunt that cures
them elsewhere would itself leak 0.7 nA from each hold node.

*Fix:* the leakage comes from a copy of hp_servo in the same deck, with its
pins held at the chain's voltages at the end of the transient, and with the
chain's own supply at zero for that operating point, so that no varactor is
biased in it. The gain from each hold node to OUT is
still taken on the chain, at the default gmin.

The servo's held state fought itself on the extracted cell
-----------------------------------------------------------

*Seen:* with the drawn hp_servo extracted, the tia bench stopped at tt with
"out of range for cosh" in a bank varactor. The first operating point of
the hold search failed dynamic gmin, true gmin and source stepping, and
only the transient operating point converged.

*Cause:* that operating point had the window forced open and both hold
nodes free, to tell the needed side from which one carried current. The
two sides then fight, with nothing to settle them, and Newton's steps swing
the bank's nodes far enough for the varactor's cosh to overflow.

*Fix:* the side now comes from OUT at zero correction, with both hold nodes
at their rails and the window shut: above the target the sink is needed,
below it the source. The operating point that then closed the servo's loop on the
working side still failed its stepping at some corners, so it was replaced
as well (the next notes but three).

Every reset dropped the servo's hold
------------------------------------

*Seen:* the trim and model decks set the held state once, before their
first reset; after it, the forcing sources were back at 0 V behind 1e15 Ohm,
so the later analyses ran with the servo's hold nodes free.

*Cause:* ngspice's reset restores every instance to its netlist values, so
the forcing sources went back to 0 V behind 1e15 Ohm.

*Fix:* each deck that resets (trim and model_chain) puts the held voltages
and the 1 Ohm forcing resistors back after each reset. The trim deck has
since stopped resetting: it sets code and VFINE on the fixture's sources,
so that the hold and the pin on GOUT stay.

The model started from the held level
-------------------------------------

*Seen:* model_chain read vq with the servo holding, so vq was 0.45 VDD
plus the residual, and the model's approach from vq to 0.45 VDD had almost
nothing to do.

*Cause:* model_chain read vq in an operating point with the servo holding,
but the model applies the servo's approach from vq after each EN rise.

*Fix:* vq is read at zero correction, both hold nodes at their rails, and
the held operating point gives only TOUT's level and the supply current.

Plots found by their number shifted
-----------------------------------

*Seen:* after the held state's operating points were added before a deck's
own analyses, the noise and AC decks read the wrong plots.

*Cause:* the decks named plots as ac1, noise2 and so on, and every
operating point before them takes a number.

*Fix:* each deck keeps the name of the plot it made ($curplot) and returns
to it by that name.

trim's log check voided a search that had converged
---------------------------------------------------

*Seen:* the trim search at tt and 1.62 V stopped with "the search did not
run cleanly", although every measure had a value.

*Cause:* the operating point that closes the servo's loop needed true gmin
stepping after dynamic gmin stepping gave up, and the deck's log check
counted ngspice's warning "Dynamic gmin stepping failed" as a failure.

*Fix:* the check leaves out only ngspice's warnings that one convergence
aid gave way to the next. An operating point that none of them finds ends
in an error line of its own, which still voids the search.

The servo's target starved the gain stage at 1.62 V and -40 C
------------------------------------------------------------

*Seen:* with hp_servo holding OUT at 0.45 VDD, tz_wide at ss_cold was
67.90 dBOhm on the macro's whole extraction (ac_wide of ``signoff run
signoff/hp_frontend.toml``) and 67.94 dBOhm on the chain, against 72. The
held operating point had OUT at 0.732 V, TOUT at 1.115 V and GOUT at 31 mV;
the gain stage gave -5.9 dB, against +1.75 dB with its current kept
(attempt 2 below). The same held state missed at two crossings of the
macro, typical transistors at -40 C and 1.62 V (71.87 dBOhm, GOUT 0.13 V)
and fast transistors with low R and C at -40 C and 1.62 V (71.64 dBOhm,
GOUT 0.23 V), in ``signoff sim crossings/hp_frontend.toml ac_wide`` at
tt_cold_1v62 and ff_cold_1v62.

*Cause:* hp_buffer's follower MF sits 0.70 V above GOUT at ss_cold, most of
it MF's threshold, so OUT at 0.45 VDD needs GOUT near 30 mV. GOUT is the
gain stage's current times RD, so that current, and with it the stage's
gain, goes almost to zero. The correction at IIN reaches GOUT through the
stage (TOUT rises by 0.33 V and M3's source-gate voltage falls), and so
does any correction before it. At 1.62 V the target is lowest while MF's
shift is largest in the cold.

*Attempts:* the first three on the chain's ac_wide deck at ss_cold, the
second and third as one-off bench-side runs with an ideal current source in
place of the servo's correction (not kept as benches):

1. The correction at IIN, as planned and built: 67.94 dBOhm.
2. An ideal sink at GOUT: 37.4 uA puts OUT at 0.730 V and keeps the gain
   stage's current, with tz at 75.50 dBOhm, but GOUT is then at 29 mV, so
   a real sink there would have 29 mV across it against the 0.18 V that
   its 4.8 kOhm degeneration drops at that current. It cannot be built.
3. An ideal sink at IIN of 10, 20, 30 and 40 uA: OUT at 0.978, 0.922,
   0.868 and 0.819 V, tz at 75.17, 74.78, 74.20 and 73.33 dBOhm. The row
   holds only while OUT stays above about 0.78 V (0.48 VDD) at ss_cold.
4. The held state searched at k VDD for k = 0.45, 0.48, 0.50 and 0.52, on
   the chain's ac_wide deck (one-off copies of the deck, not kept), wide
   range, dBOhm:

   ====================  =====  =====  =====  =====
   case                  0.45   0.48   0.50   0.52
   ====================  =====  =====  =====  =====
   ss_cold               67.42  71.94  73.09  73.80
   tt, -40 C, 1.62 V     71.87  72.78  73.17  73.48
   ff, -40 C, 1.62 V     71.64  72.06  72.27  72.45
   ss_hot                74.28  74.77  75.01  75.20
   ff_hot                73.04  73.05  72.97  72.84
   ====================  =====  =====  =====  =====

*Fix:* the target is VDD/2, a divider of ten units over ten with a short
trim unit below VT for the units' body effect (VT within 0.7 mV of VDD/2 at
the five corners). The source side then carries about 48 uA at ff_hot, and
a part whose untrimmed OUT lands near VDD/2, as tt does, needs almost no
correction; both came out as failures of their own (the next two notes).
A higher ratio gains margin at the low end but loses it at the high end.
The crossing of fast transistors with high R and C at 85 C and 1.98 V then
reads 76.06 dBOhm on the macro, over the 76 dBOhm ceiling: with the present
design, 2.1 dB of gain stage there, it needs k at most 0.481 while ss_cold
needs at least 0.481 (the same one-off sweep on the final circuit gave
75.96, 75.99, 76.03 and 76.06 dBOhm at k = 0.47, 0.48, 0.49 and 0.50, and
71.05, 71.94, 72.59 and 73.09 dBOhm at ss_cold), so no ratio of VDD holds
both. That crossing stands in signoff/pending.

The source ran in triode at ff_hot
----------------------------------

*Seen:* with the target at VDD/2 alone, the servo's noise share at ff_hot
was 3.94 nA rms against 3.5, and tz_wide there fell to 72.97 dBOhm
(``signoff run signoff/humanpulse.toml`` before the fix).

*Cause:* the source needs about 48 uA at ff_hot, where IIN sits 0.49 V below
VDD. SP (16 um, about 7 kOhm at low R) dropped 0.33 V of that, which left
SRC (20 um) 0.15 V against an overdrive near 0.39 V, in triode. Its
degeneration then no longer held down its channel and flicker noise, and
its low output resistance loaded IIN.

*Fix:* SRC is 40 um wide and SP 8 um long (about 4 kOhm), which leaves SRC
about 0.31 V against an overdrive near 0.2 V. The noise share at ff_hot is
2.90 nA rms and tz_wide 73.20 dBOhm.

Small offsets sat in the hold nodes' dead band
----------------------------------------------

*Seen:* with the target at VDD/2, tt needs only +10 mV of correction, and
OUT was still 13.2 mV off its target 4 us after EN, against 5 mV, and
7.1 mV off 13 us after EN (servo bench, ``signoff run
signoff/humanpulse.toml`` before the fix). A waveform of the hold node
showed CHN still climbing towards the sink's threshold when the window
shut.

*Cause:* both hold nodes started at zero correction, CHN at VSS and CHP at
VDD. The OTA charges the working one with a current in proportion to the
error, 0.37 uA at 10 mV, and about 0.5 V on 5 pF takes 7 us before the sink
conducts at all. Any part whose untrimmed OUT lay within about 30 mV of the
target was therefore left partly uncorrected, whatever the target.

*Fix:* until OUT comes up, RN and RP hold the nodes at copies of SINK and
SRC biased at 4 uA (PRN and PRP), so the window starts with a few uA in
each side and the correction begins at once. The copies charge the nodes
in about 0.7 us, before OUT enters its window, and EN low still pulls both
to their rails. At tt OUT is 0.80 mV off its target 4 us after EN. When the
correction is small, both sides keep a few uA in hold: at tt the sink
carries about 4.4 uA and the source 2.0 uA (one-off operating points at the
hold nodes' held voltages), where the held-state decks put the net 2.4 uA in
the sink alone, so the noise share that they give at tt leaves the source's
2.0 uA out.

The macro's start-up deck compared strings that ngspice does not compare
------------------------------------------------------------------------

*Seen:* the macro's start-up deck stopped at every corner with "vector wide
is not available".

*Cause:* its net check chose the macro by ``if $macro eq wide``; ngspice
reads both sides of such a test as vectors, and a quoted form is never true
either.

*Fix:* the loop keeps a numeric counter and tests it.

The supply detector took ngspice's gmin stepping through a false low supply
---------------------------------------------------------------------------

*Seen:* with hp_servo in the macro, the AC, noise, trim and tran decks
printed "out of range for cosh" from a bank varactor at one or two corners
each, and gmin stepping failed in the same operating points. Which corners
failed moved with every small change of the decks or the cell.

*Cause:* one-off runs that forced single servo nets through 1 Ohm showed
the culprit: with the supply detector's output DT forced low, every
operating point converged by dynamic gmin stepping at the first try, on the
chain and on the macro; forcing the power-up latch alone did the same on
the chain but not on the macro, and a four times lower divider resistance
did neither. DT is a plain function of VDD and EN at DC, so forcing it
changes no solution; what it changes is the path of the stepping. The
likely path, not traced node by node: along the stepping DT passes through
a high state, a false low supply that sets the power-up latch and through
it resets the rest of the servo's logic, and the stepping fails on the
jumps that follow.

*Fix:* DT is labelled in hp_servo's layout, and every DC deck holds it low
through 1 Ohm, as the supply has settled in its operating points. The
transient decks leave it free.

The servo's own loop at DC was an ill-conditioned operating point
-----------------------------------------------------------------

*Seen:* with DT held, the operating point that closed the servo's loop
through the forced-open window (the working side's hold node left free)
still failed gmin stepping at tt and ss_hot on the macro, and once fell
through to ngspice's transient operating point, which left the hold node
at zero correction.

*Cause:* the hold node's only DC path is the OTA's output, so that
operating point solves an integrator's loop at DC.

*Fix:* no deck closes the servo's loop at DC any more. With every servo net
forced, a search moves the working side's hold node until OUT is within
20 uV of the target, each step an operating point with the window shut. A
plain secant search took four to six steps in the runs read but wandered
for 16 at ff_cold, where the source side is nearly off, so the search is
regula falsi (Illinois) on a bracket, run in the wide range. The mismatch bench then
opens the window with the hold node still forced and searches the node
where the forcing source carries no current, the servo's own null with
that sample's mismatch.

The mismatch residual missed its yield
--------------------------------------

*Seen:* with the servo's own null found in each sample, 89 of 100
mismatch samples at ss_hot had OUT within 10 mV of 0.45 VDD (mean 3.2 mV,
sigma 5.8 mV, ``signoff sim ... mc --corner ss_hot`` on the extracted
hp_servo), against 97.

*Cause:* the OTA's input pair (16 um by 0.5 um each) dominated. Lowering
the pair's degeneration from 20 to 7 kOhm, which halves the weight of the
output mirrors' mismatch, left sigma at 5.7 mV (same run on the schematic).

*Fix:* each device of the pair is 32 um by 1 um, drawn as two halves in the
same ABBA row; sigma fell to 3.6 mV, with no sample outside 10 mV (same run
on the schematic, 97 of 100 samples gave a value, three stopped at the
varactor's cosh). The degeneration stays at 20 kOhm.

Holding the window shut in the start-up decks shorted WS's driver
-----------------------------------------------------------------

*Seen:* the macro's off current read 170 to 455 uA.

*Cause:* WS was forced low through 1 Ohm for the whole transient, but the
servo's logic drives WS high while EN is low.

*Fix:* WS's forcing source follows the supply until EN rises and then goes
low, so that it only holds what the logic itself holds until the window
opens.

The servo could skip its window on a fast supply ramp with EN tied high
-----------------------------------------------------------------------

*Seen:* on the macro's whole extraction, with EN tied to VDD through
1 kOhm and the supply ramped from rest in 1 us, OUT stood at 1.593 V
140 us after the ramp at ff_cold, and at 1.557 and 1.559 V in two of 16
fixed-seed mismatch samples at ss_cold, against 0.5 to 1.3 V. In those
runs the window never opened. Five more ss_cold samples opened it at once,
about 6 us after the ramp, without the power-up delay (servo_fast_ramp
bench, on commit ec24d60's circuit).

*Cause:* the supply detector's output DT rises through a weak load into
its slowing capacitor, so on a ramp of a few us it never reaches the
inverter's threshold before the divider turns SD on. LOW_SUPPLY stays low,
PUP is never set and DONE is never cleared, so both latches come up as
their own race gives. A part whose DONE comes up high never opens the
window, and its source hold node stays where the ramp left it, near VSS,
with SRC passing its full current into IIN. Nothing else forces the hold
nodes while EN is high and the window has not run.

*Fix:* a power-on timer beside the detector. PON starts at VSS and is
charged by a tenth of a bias unit (the delay's own mirror) onto 0.8 pF.
While it is below an inverter's threshold and PUP is not set, two series
PMOS pull DT high over SD, so LOW_SUPPLY rises and sets PUP, which clears
DONE and the entry latch and holds both hold nodes at their threshold
precharge, whatever the latches' race gives. Once PUP is set the pull lets
go, DT falls and the delay runs; should PUP fall again while PON is still
low, the pull sets it again. A PMOS holds PON at VDD while EN is low, so
that EN rising on a good supply starts no delay.

The first cut joined the timer to the detector's output inverter as a NAND
(LOW_SUPPLY from DT_B and the timer). It met the fast-ramp rows, but in CI
the macro's narrow-range AC, noise and trim decks at tt and ff_hot printed
the varactor's cosh overflow. With the timer acting on DT instead, the
same decks printed it at ff_cold, and the chain's noise deck at ff_hot.
Gmin factors of 2, 2.5 and 4 in place of 3, or no noopiter, each left some
other run void. PON is a node that only 50 nA drives, so along gmin
stepping it stays low until gmin is tiny, and its late swing changes the
stepping of the whole circuit; that is inferred, not traced. With PON held
at VDD through 1 Ohm in a copy of the macro's ff_cold ac_narrow deck, the
run gave its value with no overflow. Every DC deck now holds PON at VDD, as
it holds DT low, since both are settled there once the supply is up, and
the macro's decks prove PON by its charging current as they do the other
four nets. The servo bench's operating points after its transient hold
WS, DT and PON the same way, and so does its hold copy, whose leakage
operating point at ff_cold (gmin 1e-15) otherwise failed every stepping
and gave a hold current of tens of uA. With PON held, the macro at a gmin
factor of 3 still voids its trim search at ff_cold, and a factor of 2
voids it at tt. The chain at a factor of 2 voided its noise deck at
ff_hot in a local run, and at 3 a local run gave every chain bench's
values but servo_loop's at ff_cold. CI on a clean clone of commit 9f0dbcf,
at 3, then voided the chain's loop, noise and trim runs at ff_cold as
well, so which run overflows moves with the build and the gmin factor. Both
configurations step gmin by 3. No gmin setting cleared every run; the
cause lay elsewhere, and the next note gives it and its fix.
The same
first cut built its gates from the logic's 0.15 um devices, whose off
leakage raised the macro's supply current with EN low from 0.99 to
1.065 uA at ff_hot, against 1 uA; the timer's inverters and the detector's
output inverter now have 1 um gates.

With the timer acting on DT, the same bench keeps OUT at 0.811 to 0.990 V
over the five corners and at 0.806 to 0.815 V in all 16 ss_cold samples,
every window ending 54 to 123 us after the ramp, and the macro's supply
current with EN low is 0.978 uA at ff_hot. Ramps of 3, 10, 30 and 100 us at
ss_cold, ff_cold and ff_hot keep OUT at 0.811 to 0.991 V, each window
running after the ramp.

Runs voided by the kit varactor's cosh: GOUT thrown off in gmin stepping
------------------------------------------------------------------------

*Seen:* after hp_servo's power-on timer went in, CI of commit bf001b6
voided the chain's loop, noise, trim and servo_loop runs at ff_cold and
the macro's trim search at ff_cold: each log printed "out of range for
cosh" from a kit varactor in an operating point, although the point then
converged and gave the same figures as a clean run. Mismatch samples had
done the same now and then since hp_servo went into the chain.

*Cause:* the varactors' lower plates are the bank's nodes, which the
bank's switches join to GOUT. In a copy of the noise deck's failing
operating point at ff_cold, a stiff source on the bank node B3 removed the
overflow, and stiff sources on VFINE, or 1 MOhm on B3 or on the varactor's
inner node, did not: a Newton step of ngspice's gmin stepping throws GOUT,
whose own DC path is about 8 kOhm, hundreds of volts off, the varactor
evaluates its charge there, and the step is then rejected. Which
operating point takes such a step changes with the gmin factor and with
any change of the circuit, which is why no gmin factor, source stepping or
iteration limit cleared every run. A stress deck of 48 narrow-range
operating points a corner (the eight codes, VFINE at 0, 0.6 and 1.2 V, two
hold states; a throwaway deck on the chain netlist of commit 6df89c9, not
kept) overflowed in 31 of 48 at ff_cold with
the committed gmin factor of 3, in 6 with an iteration limit of 20, and
with source stepping alone in none at ff_cold but in 3 at tt and 3 at
ss_hot.

*Fix:* every deck that sets the servo's held state pins GOUT through
1 mOhm and 1 GH to a source: a short at DC, so that no Newton step can
move GOUT, and over 6 TOhm from
1 kHz up, so that no AC or noise figure feels it. The held-state search
finds the pin's value that puts OUT at 0.5 VDD, then moves the hold until
the pin carries under 2 nA, which is the chain's own operating point within
16 uV at GOUT; with RANGE and the light put back it brings the pin under
2 nA again (benches/servo_held.spice and its macro twin). With GOUT pinned
at its wide-range value in each narrow-range point, the same stress deck
overflowed in none of the 48 points at any of the five corners (at the
four corners other than ff_cold it had overflowed in none without the pin
either), and the voided runs at ff_cold give their values: noise 6.70 nA,
phase margins 63.6 and 63.5 deg, trim 2.000 MHz on the chain and 1.9997 MHz
on the macro (signoff sim of each bench at ff_cold). At tt the chain's AC,
tran, thd and servo loop figures moved by under 0.1 %. The mismatch deck
lets the pin go before it reads the servo's own residual, since OUT must
answer the hold there, and so does the model bench before it reads OUT at
zero correction.

CI of that commit (295ab6b) gave a value in every run it had voided, all
200 mismatch samples among them, and the three planted faults of the chain
were caught. It voided the servo bench at ff_cold instead, in the first of
the operating points after its transient that stepped each hold node by
1 mV for its gain to OUT, a deck with no pin. Those points now pin GOUT at
its value as the window left it, and read each gain as OUT's 1 Hz response
to an AC drive on the hold node's forcing source, where the 1 GH is over
6 GOhm against GOUT's 8 kOhm. The hold drift that the gains feed moved by
0.3 % at tt and ss_cold against the 1 mV steps (4.258 against 4.271 uV at
tt). CI of commit 30f39cd then gave every row of the chain and the macro a
value at every corner and in every mismatch sample, and ``make crossings``
on the same commit gave every run its value at all nine crossings, where
the run on commit 29b2b14 had voided the macro's two AC runs at one
crossing and chain runs at three.
