Design review
=============

The architecture plan of the front end was reviewed before design, by
reading and hand calculation from the specification, the plan and the kit's
model files. The findings are R1 to R11 below, and a second reading of the
plan added C1 and C2. After the first circuit, the plan's sections on
crossings, layout, the model, the logic and the flow had a review of their
own (R12 to R16), and the first run at the crossings added X1. The drawn
macro's plan had a third round (R17 to R23), the start-up offset servo's
plan a fourth (R24 to R28), and the drawn leaves, read as they landed, a
fifth and sixth (R29 to R41, the sixth round's R38 to R40 on the servo).
S1 was found in the servo's own runs. Each line gives the failing case, its
severity, what was done, and the run or test that covers it. A run named as ``signoff ... BENCH`` is
part of every ``signoff run signoff/humanpulse.toml`` (and so of CI) unless it
says ``make sim``.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 35 24

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - R1
     - The budget left out the TIA's own 1/gm. With a 200 uA cap the chain
       fell to 70.3 dBOhm at ff_hot.
     - high
     - The cap is about 400 uA (300 to 380 uA measured). With the kit's lvt
       PMOS, gm_T is 2.3 to 3.0 mS rather than the planned 5 mS, so 1/gm_T
       is 340 to 590 Ohm. Rt (about 5.0 kOhm) is centred on the measured
       terms, and the chain spans 72.5 to 75.5 dBOhm over the corners. The
       loop gain is 30 to 45 dB, so the planned 40 dB holds only at ss_cold
       and tt is at 37 dB; its error is inside the measured terms.
     - ``ac_wide`` and ``ac_narrow`` at every corner; the ``tia`` deck prints
       Z_TIA, Rt and 1/gm_T (``make sim`` at tt, ``signoff sim`` at any corner)
   * - R2
     - The TIA loop could not be broken, so its phase margin was unmeasurable.
     - high
     - hp_tia has an FB port. The loop deck builds the chain (hp_chain) with
       a Tian probe between FB and IIN.
     - ``loop``, both ranges, every corner; fault ``tia_without_cf`` fails
       pm_wide (40.1 deg at ss_cold, with hp_tia extracted)
   * - R3
     - M3 in a VDD well loses about 1.6 dB to body effect.
     - high
     - M3 sits in its own n-well tied to its source (body on S5).
     - ``ac_wide`` at tt (gain_db); ``tran`` prints gout_v at every corner
   * - R4
     - The varactor was on the wrong side of its C-V curve, so VFINE above
       0.3 V did nothing and a 2 MHz target could fall between codes.
     - medium
     - Gate on VFINE and n-well on the branch node. Each 8-unit branch tunes
       by 18 % at ss_cold.
     - ``trim`` prints each code's reach at VFINE = 0 and 1.8 V at every
       corner; ``make plots`` draws the tuning curves at tt and ss_cold
   * - R5
     - Bias noise reaches the input through MN2, times the mirror ratio.
     - medium
     - MN2 and the reference are degenerated (0.28 V), VBN has a 0.8 us RC
       filter, the bias devices are large, and the buffer's mirror is 1:5.
       The worst figure is 8.3 nA rms (ff_hot).
     - ``noise`` at every corner; ``make probes`` prints the largest
       contributors, referred to the input, at tt, ss_cold and ff_hot
   * - R6
     - Bandwidth and margin were budgeted with an op-amp model.
     - medium
     - Cf (about 0.14 pF) was sized on the transistor loop: 62 to 70 deg on
       the schematic, 59 to 68 deg with the core extracted, and the wide
       range reaches 81.8 MHz or more.
     - ``loop`` and ``ac_wide`` at ss_hot and ff_cold, as at every corner
   * - R7
     - A two-pole model misses a four-pole chain by 8 to 15 %.
     - medium
     - The model takes the TIA as a complex pair and GOUT with the buffer as
       one real pole, each fitted to its own block run (see R13).
     - ``signoff ... model`` prints bw_error_pct at every corner (0.6 to
       4.9 %)
   * - R8
     - A decoder with no clock gives the flow no slack to report.
     - medium
     - The flow times hp_ctrl against a 10 ns virtual clock with input and
       output delays on every port.
     - ``signoff ... flow`` prints setup_slack_ns, hold_slack_ns and
       violations
   * - R9
     - GOUT collapses at ss_cold if the inverter runs below its cap.
     - medium
     - MN1 (40/0.15 lvt) stays in triode with 5 to 60 mV across it, so MN2
       sets the current at every corner. GOUT is 0.35 to 0.47 V, above the
       plan's 0.42 V at ff_hot, ss_hot and tt, because the wider M3 runs at a
       larger VSG difference. OUT and the varactor bias stay inside their
       windows, so the plan's GOUT window is not kept as a row.
     - ``tran`` prints gout_v, the drop across RDEG and mn1_vds_mv at every
       corner; ``make probes`` prints the TIA current; ``trim`` at ss_cold
   * - R10
     - Power-down left IREF and IIN undefined.
     - low
     - EN_B shunts IREF and pulls IIN and TOUT to VDD, VBP and VBF to VDD, and
       OUT to VSS.
     - ``startup`` prints iref_off_v, iin_off_v, tout_off_v, gout_off_v,
       out_off_v and off_current_ua at every corner
   * - R11
     - The plan did not say how drawn cells are checked and simulated.
     - high
     - hp_tia, hp_gain and hp_bank are drawn. Each has ``layout`` and
       ``parasitics = "c"`` in signoff/humanpulse.toml, so every row of the
       chain simulates their extraction, and a configuration of its own with
       DRC, LVS, extraction and one row on the block.
     - ``signoff run`` on signoff/hp_tia.toml (ztia), signoff/hp_gain.toml
       (gain) and signoff/hp_bank.toml (bank_span); fault
       ``gain_well_to_vdd`` fails lvs of hp_gain
   * - C1
     - A chain that clips at 50 uA passes every binding row at the corners
       other than tt, since only tran_tz reads the large-signal gain and it
       runs at tt alone.
     - high
     - The step's transimpedance is held to 72 to 76 dBOhm at every corner,
       first by a project row and now by the locked row tran_tz_all, which
       replaced it.
     - ``tran`` at every corner
   * - C2
     - The trim row passes at every corner even with the varactors stuck.
     - high
     - The trim search prints each code's reach at both ends of VFINE. Project
       rows require adjacent codes to overlap (trim_overlap) and 3 % of room
       at each end of the bank (trim_span_high, trim_span_low).
     - ``trim`` at every corner; fault ``bank_vfine_to_vss`` fails
       trim_overlap
   * - X1
     - The trim search is voided at ff, 1.62 V, 85 C with low R and C: the
       kit varactor's cosh overflows in branch 1 during gmin stepping.
     - high
     - The operating point is found by gmin stepping in steps of 2
       (options noopiter and gminfactor=2). Resizing the hold-down did not
       cure it, and source stepping alone failed in mismatch samples
       (Design failures, "Trim search voided at a crossing by gmin
       stepping").
     - ``make crossings`` (the Crossings table); project row
       trim_fast_low_supply runs the trim search at that crossing in every
       ``signoff run``
   * - R12
     - Row benches read device names that extraction renumbers.
     - high
     - The row benches read nets only (tran prints the drops across RDEG and
       Rs and MN1's drain). The device currents, gm_T and the per-device
       noise moved to the probes bench, which no row uses and ``make
       probes`` runs on the schematic.
     - every row bench in ``signoff run signoff/humanpulse.toml``, on the
       extraction of the drawn cells
   * - R13
     - Two real poles miss this chain by 12 to 18 %.
     - high
     - The model's TIA is a complex pair whose natural frequency and Q are
       fitted to Z_TIA read at TOUT, and its output pole is fitted to the
       gain stage with the bank and the buffer, driven at TOUT. The output
       block peaks by about 0.1 dB before it falls, so its pole is fitted to
       the magnitude up to the block's own -3 dB point, not placed at that
       point (which put the model 7 % low at tt).
     - ``signoff ... model`` prints bw_error_pct at every corner (0.6 to
       4.9 %, worst at ff_hot)
   * - R14
     - The Cf fault plants nothing once hp_tia is drawn.
     - high
     - tia_without_cf removes Cf from the schematic and from the layout
       script, and its build remakes both.
     - fault ``tia_without_cf`` fails pm_wide with hp_tia simulated from
       its extraction
   * - R15
     - The stock sky130hd power grid does not fit a five-gate core.
     - medium
     - flow/hp_ctrl/config.mk sets a 50 x 50 um die, which the flow's row
       grid turns into a core of about 40 x 38 um. A core under 30 x 30 um
       was not tried.
     - ``signoff ... flow`` routes hp_ctrl with no violation
   * - R16
     - A fixed Euler step moves the model's poles.
     - low
     - The pair advances by e^(A dt) and the output pole by
       y = x + (y - x) exp(-dt / tau), with x the pair's output averaged
       over the step under the pole's own weight, so that neither moves with
       dt.
     - ``make model-check`` compares 20 ps and 200 ps steps in both ranges
   * - R17
     - The model runs in Icarus only. It calls ``$abs``, which IEEE 1800 does
       not define, and its reader takes the -1 that Verilator's ``$sscanf``
       returns at the end of a line for a blank line.
     - high
     - The model and its bench use a function of their own for the
       magnitude. The reader appends end markers to each line, so that
       every conversion is made in both simulators, and checks that exactly
       one key and one value stand before them. The bench then runs under
       Verilator with 12 of its checks failing: 5 unknown-input checks,
       which a two-state simulator cannot hold, and 7 time-step and noise
       comparisons whose cause is not found yet. They stay as listed misses.
     - ``make model-check`` runs the bench and the bad parameter files in
       Icarus and in Verilator, and fails on any miss that is not listed
   * - R18
     - EN low leaves 2.2 uA at ff_hot, nearly all of it M3's leakage
       through Rs.
     - medium
     - hp_gain has an enable, MEN (nfet_01v8, W = 20 um, L = 0.15 um) at the
       foot of RD, in its schematic and its layout script. EN low opens RD,
       so M3 has no path to VSS and GOUT floats up towards VDD, where it
       also holds the follower off. MEN adds about 30 Ohm to RD.
     - project row ``off_current`` on the start-up bench, at most 1 uA at
       every corner (0.099 uA at ff_hot)
   * - R19
     - The macro's decks cannot read inner nets, and taking the wire loads
       out of hp_frontend strips them from every chain deck.
     - high
     - hp_chain, with FB and the wire loads, moved to the bench-side
       benches/chain.spice, which also closes it into an hp_frontend for
       the chain decks. cells/hp_frontend.spice is the macro's schematic,
       with no loads. The macro's own decks are not written yet, since the
       macro is not drawn.
     - every row of ``signoff run signoff/humanpulse.toml``; the macro's
       rows are listed in signoff/pending
   * - R23
     - hp_bias's source resistors do not share one width, so a row of one
       width would fail LVS and move the mirror.
     - medium
     - RREF and RSP are drawn 0.69 um wide and 60 um long and RSF 1.41 um
       wide and 20.3 um long, side by side in one row, each from the kit's
       generator of its width.
     - ``signoff run signoff/hp_bias.toml``: lvs matches 14 devices, and the
       rows tia_cap and buffer_current hold at every corner
   * - R24
     - A servo running from EN would wind C_H to its limit while OUT comes
       up from VSS, and a window timed from EN alone misses power-up with EN
       high.
     - high
     - Both hold nodes are held at zero correction (CHN at VSS, CHP at VDD)
       until OUT has first come up past about one NMOS threshold, latched in
       ENT. The OTA's output range bounds each hold node. Power-up with EN
       high is R38.
     - project rows ``servo_residual`` and ``servo_residual_narrow`` at
       every corner (servo and servo_narrow benches)
   * - R25
     - The macro's decks cannot set the held state from pins alone.
     - medium
     - hp_servo's layout labels CHN, CHP, WS, DT and PON. It has two hold
       nodes, one for each side of the correction, so more than two nets
       are labelled; DT, the supply detector's output, is held low and PON,
       the power-on timer's capacitor, high in the DC decks, because left
       free either leaves ngspice's gmin stepping to fail now and then (the
       forcing runs are in doc/failures.rst). Every DC deck forces these nets
       through 1 Ohm (benches/servo_held.spice, and
       benches/macro/servo_held.spice on the macro's flat extraction) and
       searches the held state with the window shut. The macro's decks then
       drive each forcing source with 1 V at 1 MHz and stop with an error
       unless each draws at least 10 nA, since a forcing resistor would
       otherwise make a node of a net that the extraction lacks. GOUT, which
       the macro's top level labels, is pinned through 1 GH in each deck
       that sets the held state, its value searched until the pin carries
       under 2 nA, so that
       gmin stepping cannot throw the bank's varactors out of the range of
       their cosh; OUT following the pin proves the net.
     - LVS of hp_servo (``signoff run signoff/hp_servo.toml``) and of the
       macro, and every deck of ``signoff run signoff/hp_frontend.toml``
   * - R26
     - +-60 uA does not reach the correction at ff_hot.
     - high
     - VT is 0.45 VDD. The sink (up to about 70 uA, 4.8 kOhm) and the
       source (8 kOhm) each have their own hold node and rest off when
       not in use. The side not in use carries 0.1 to 0.3 uA in the
       schematic runs.
     - ``servo_residual`` at every corner, and ``servo_mc_residual`` (97 or
       more of 100 mismatch samples within 10 mV) at ss_hot and ss_cold
   * - R27
     - The hold row would measure the solver, and a 10 ms transient does
       not fit in CI.
     - medium
     - Each window switch's far side is parked by a follower of its hold
       node. The drift is the hold nodes' currents in an operating point
       with gmin and abstol at 1e-15 (a copy of hp_servo with its pins at
       the chain's held voltages, so that no varactor is in that operating
       point), times 10 ms over the hold capacitor and the node's gain to
       OUT.
     - project row ``servo_hold_drift`` (servo bench)
   * - R28
     - A 5 us one-shot misses the 4 us bound.
     - medium
     - The window is 8 R C: a unit current from the buffer's mirror into
       3.5 pF against eight such units into 200 kOhm, with no VDD term.
     - project row ``servo_window`` at every corner
   * - R29
     - The model bench's clock loses its fraction of a ns under Verilator
       5.046, so six 20 ps against 200 ps checks miss by up to 0.085.
     - medium
     - The bench copies ``$realtime`` into a real before it scales it.
     - ``make model-check``: the six checks pass under Verilator and are off
       tests/cases/verilator_known_misses.txt
   * - R30
     - Verilator's ``$random(seed)`` repeats the model's white noise every
       4398 steps (a line at 11.4 MHz) and leaves its variance 3 % off.
     - high
     - The model draws with ``$dist_uniform(seed, 32'sh8000_0000,
       32'sh7fff_ffff)``, the standard's sequence in both simulators. A new
       check of the bench fails on a recurring 8-step window of white
       samples; run once on the old generator under Verilator it failed at a
       lag of 4398 steps, with the variance at 2.579e-13 failing beside it.
     - ``make model-check`` (132 checks): the recurrence and variance checks
       pass under Verilator, whose known misses are only the five four-state
       checks
   * - R31
     - hp_buffer's gain is -0.703 dB at ff_hot against the -0.67 dB floor,
       because MF's gm/gds is 12.4 at L = 0.35 um.
     - medium
     - MF is 0.38 um long and 130 um wide, at the same gm.
     - ``signoff run signoff/hp_buffer.toml``: buffer_gain -0.47 to
       -0.62 dB
   * - R32
     - The datasheet's block table called three drawn cells schematic.
     - low
     - The table says for every cell and the macro where its figures come
       from.
     - read with the datasheet of this release
   * - R33
     - The macro's rows could drift from the specification's.
     - medium
     - signoff/hp_frontend.toml includes the locked
       signoff/hp_frontend.limits.toml and takes its corners from it. Its
       own decks (benches/macro) read only the macro's pins.
     - ``signoff run signoff/hp_frontend.toml``: every locked row met on the
       whole extraction at every corner
   * - R34
     - MBF's source was 200 Ohm from VDD in hp_bias, so a resistance
       extraction put buffer_current at 300.5 to 311.3 uA, past its ceiling.
     - medium
     - MBF is two 12 um fingers, each source row strapped to the VDD rail
       (about 21 Ohm, 0.6 mV), as each finger pair of MCS is in hp_buffer.
       In the macro each cell has its own strap to the VDD band, and a
       network estimate of the band puts 0.15 mV between the two taps.
     - ``make resistance`` (outside CI): buffer_current 281.6 to 292.8 uA
   * - R35
     - OUT reached 2 mV of its final value only 7.3 to 11.5 us after EN,
       because VBN slews at IREF's 10 uA into CFB.
     - high
     - hp_bias delays EN by about 1 us (EN_DLY_B). During the delay a
       replica of the reference at ten times its current charges VBN, with
       RF opened by MRF, and both are off after it.
     - project row ``settle_2mv`` on the start-up bench, chain and macro:
       at most 2.50 us on the macro (ss_hot), against 3 us
   * - R36
     - OUT fell to -0.10 to -0.17 V as EN rose, through MF's gate capacitance.
     - medium
     - MPD in hp_buffer is held on by EN_DLY_B until GOUT has come down, and
       is 64 um wide, since in the narrow range the bank pulls GOUT down in
       under 1 ns.
     - project row ``out_min`` on the start-up bench, chain and macro: at
       least -24 mV on the macro (ff_hot), against -50 mV
   * - R37
     - A bypass of RF would not speed VBN, which is slewing.
     - high
     - No bypass. The replica charges CFB directly (R35).
     - as R35; the noise, power and off-current rows still hold
   * - R38
     - At power-up with EN tied high, a window timed from the supply's ramp
       may close while VDD still rises.
     - high
     - A supply detector (a 13/10 divider of long res_high_po units into an
       NMOS, tripping between 1.23 and 1.55 V) sets a latch, and a delay
       of the window timer's kind (a tenth of its unit current into 4.4 pF
       against the same reference) holds the servo's enable low until it
       has run out. EN may be tied to VDD for ramps up to 100 us.
     - project row ``servo_residual_ramp`` (servo_ramp bench, 100 us ramp
       with EN high, at every corner)
   * - R39
     - A narrow-range SEL high during the window would load GOUT with the
       bank while the servo settles.
     - medium
     - hp_servo passes RANGE on to hp_ctrl as RANGE_W, RANGE gated by the
       inverse of the window switch's gate, so every SEL is low until the
       window has ended, whatever RANGE does. The narrow servo bench raises RANGE 2 us after EN, inside the
       window; the logic bench checks every SEL low through the window.
     - project rows ``servo_residual_narrow`` and ``servo_injection_narrow``
       (servo_narrow bench), and the logic bench of ``make model-check``
   * - R40
     - The start-up rows would read the servo's settling rather than the
       chain's.
     - medium
     - The start-up bench (chain and macro) runs with both hold nodes at
       zero correction, forced through their labelled nets; the servo's
       own settling is read by the servo bench.
     - project rows ``settle_2mv`` and ``out_min`` (startup bench) and
       ``servo_startup`` (servo bench)
   * - R41
     - Holding GOUT low while EN is low would bring back M3's leakage.
     - medium
     - GOUT still floats up with EN low; the dip is stopped at OUT (R36).
     - project rows ``off_current`` (at most 0.41 uA, ff_hot) and
       ``out_min``
   * - S1
     - OUT at 0.45 VDD left GOUT near ground at 1.62 V, -40 C, starving
       the gain stage (67.4 dBOhm, ss_cold).
     - high
     - VT = VDD/2 after review; SRC widened; hold nodes start at threshold.
     - tz rows; crossings tt_cold_1v62, ff_cold_1v62
   * - S2
     - EN tied high on a 1 us ramp: the detector never tripped, and a latch
       race could skip the window.
     - high
     - A power-on timer (PON, 0.8 pF) holds the reset.
     - macro rows ``fast_ramp_*``
