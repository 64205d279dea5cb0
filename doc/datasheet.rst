humanpulse-frontend datasheet
=============================

humanpulse-frontend is a photodiode transimpedance front end in the SKY130
PDK (sky130A). It turns the current of an external photodiode into a
single-ended voltage for a microcontroller's ADC, with a midband
transimpedance of 74 dBOhm in two ranges that a pin selects. The wide range
serves modulated near-infrared light. The narrow range puts a tunable
capacitor bank on the load of the gain stage, and a bank code together with
a fine voltage sets its pole to 2 MHz for pulse readings.

The chain is DC-coupled. The photodiode's cathode sits at VDD and its anode
drives IIN, so light pushes current into IIN and OUT rises.

::

              VDD                          VFINE   SEL3..SEL0
               |                             |        |
    photodiode |                       +-----+--------+----+
    (cathode)  |                       |  hp_bank          |  8:4:2:1 MIM branches,
               v IIN   +----------+    |  (on GOUT)        |  one varactor each
    anode -----+------>| hp_tia   |    +---------+---------+
          FB joined    | Rt || Cf |--TOUT--> hp_gain --GOUT--> hp_buffer --> OUT (2 pF)
          to IIN       +----+-----+                               ^
                            | VBN VBP                             | VBF, EN_DLY_B
    IREF (10 uA in) --> hp_bias ----------------------------------+
    EN RANGE CODE2..0 --> hp_ctrl --> SEL3..SEL0, EN_B

.. list-table::
   :header-rows: 1
   :widths: 14 56 30

   * - Block
     - Function
     - In this release
   * - hp_tia
     - Cascoded inverter TIA with Rt (res_high_po) and Cf (cap_mim_m3_1)
       from TOUT to the input
     - drawn in Magic, simulated from its extraction
   * - hp_gain
     - Source-degenerated PMOS common source, Rs and RD from one
       res_high_po unit
     - drawn, simulated from its extraction
   * - hp_bank
     - Four switched branches of 8, 4, 2 and 1 MIM units on GOUT, each unit
       with a cap_var_lvt varactor whose gate is on VFINE
     - drawn, simulated from its extraction
   * - hp_bias
     - Mirrors of IREF for the TIA current cap (VBN), the TIA cascode (VBP)
       and the buffer (VBF), and a delay of EN (EN_DLY_B) during which a
       replica of the reference precharges VBN
     - drawn, simulated from its extraction
   * - hp_buffer
     - Body-tied PMOS source follower with a PMOS current source, and MPD,
       which holds OUT at ground until EN_DLY_B falls
     - drawn, simulated from its extraction
   * - hp_ctrl
     - Decoder of sky130_fd_sc_hd cells, SEL3 = EN and RANGE,
       SEL2..SEL0 = EN and RANGE and CODE2..CODE0, EN_B = not EN
     - drawn from kit cells, simulated from its extraction; the same logic
       in rtl/hp_ctrl.sv is routed by the stock flow
   * - hp_frontend
     - The macro: the six cells above, the straps between them, a VDD and
       VSS ring and the pins on its edge
     - drawn, with a LEF; the macro's rows are simulated on its whole
       extraction, the loop and mismatch rows on the chain of extracted
       cells with the macro's wire loads

Every figure below names its source. "Extracted" on a chain row means the
six cells from their extraction joined by the wire loads of the drawn macro
(benches/chain.spice), and "extracted macro" means the flat extraction of
hp_frontend, read at its pins only.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 10 14 40 24

   * - Name
     - Direction
     - Type
     - Description
     - Level
   * - VDD
     - supply
     - power
     - Positive supply. The photodiode's cathode is tied here.
     - 1.62 to 1.98 V
   * - VSS
     - supply
     - ground
     - Ground
     - 0 V
   * - IIN
     - input
     - analog current
     - Photodiode anode. Current into the pin raises OUT. The TIA holds
       the pin at its quiescent level, which sets the photodiode's reverse
       bias.
     - 0 to 50 uA of photocurrent
   * - OUT
     - output
     - analog voltage
     - Output to the ADC's sampling capacitor
     - quiescent 0.5 to 1.3 V, full scale 0.3 to 1.5 V (the specification's
       windows)
   * - EN
     - input
     - digital
     - High runs the chain, low powers every block down
     - CMOS, 0 V or VDD
   * - RANGE
     - input
     - digital
     - 0 selects the wide range, 1 the narrow range
     - CMOS, 0 V or VDD
   * - CODE2, CODE1, CODE0
     - input
     - digital
     - Bank code, CODE2 the most significant bit. It acts only in the
       narrow range.
     - CMOS, 0 V or VDD
   * - VFINE
     - input
     - analog voltage
     - Fine tuning of the bank. It drives only the varactor gates.
     - 0 to 1.8 V
   * - IREF
     - input
     - analog current
     - Reference current into an NMOS diode in hp_bias
     - 10 uA into the pin

Operating conditions
--------------------

These are the specification's conditions. Every bench of the chain applies
them through a common fixture, which also drives EN, RANGE, CODE2..CODE0 and VFINE
through 1 kOhm each.

.. list-table::
   :header-rows: 1
   :widths: 36 10 10 10 10 24

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
     - Note
   * - Supply, VDD
     - 1.62
     - 1.80
     - 1.98
     - V
     -
   * - Temperature
     - -40
     - 27
     - 85
     - C
     -
   * - Photodiode junction capacitance
     -
     - 2
     -
     - pF
     - from IIN to VDD
   * - Photodiode dark current
     -
     - 1
     -
     - nA
     -
   * - Signal photocurrent
     - 0
     -
     - 50
     - uA
     -
   * - Reference current into IREF
     -
     - 10
     -
     - uA
     -
   * - Fine tuning voltage, VFINE
     - 0
     -
     - 1.8
     - V
     -
   * - Load on OUT
     -
     - 2
     -
     - pF
     - ADC sampling capacitor

The figures below are taken at five sign-off corners. The two slow corners
pair slow transistors with high resistance and capacitance, and the two fast
corners pair fast transistors with low resistance and capacitance.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - VDD
     - Temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 1.80 V
     - 27 C
     - typical
   * - ss_hot
     - slow
     - 1.62 V
     - 85 C
     - high
   * - ss_cold
     - slow
     - 1.62 V
     - -40 C
     - high
   * - ff_cold
     - fast
     - 1.98 V
     - -40 C
     - low
   * - ff_hot
     - fast
     - 1.98 V
     - 85 C
     - low

Beyond these, ``make crossings`` runs the chain's benches and the macro's two
AC benches at nine crossings of process, supply, temperature and passives
that the specification's ranges allow (slow transistors with low R and C,
for example). Not every row holds there with the servo holding. The
transimpedance misses at two crossings of passives against transistors,
70.34 dBOhm at slow transistors with low R and C, -40 C and 1.62 V, and
76.06 dBOhm at fast transistors with high R and C, 85 C and 1.98 V. The
settled 50 uA step reads 76.02 to 76.15 dBOhm at three crossings with high
R and C, and the servo's noise share is 3.71 and 3.94 nA at the two slow
crossings with low R and C. Every run gives its value. The Crossings
document lists every row, from ``make crossings`` on commit 30f39cd.

Electrical characteristics
--------------------------

Typ is the tt corner, and min and max are the extremes over the five corners.
Every figure here comes from one ``signoff run signoff/humanpulse.toml`` of
this tree, written "sign-off" in the run column and followed by the bench
that printed the figure. That run simulates hp_tia, hp_gain and hp_bank from
their capacitance-only extraction and hp_bias, hp_buffer and hp_ctrl from
their schematics, and "extracted" in the source column means that.
Note that the sign-off tool's own table marks these rows "met on the
schematic", as three of the six blocks are schematic. The extraction adds
wiring capacitance but no wiring resistance.

**With hp_servo holding** (the start-up offset servo, below), the
operating point moves to OUT = VDD/2 at every corner and the figures move
with it; they are in the README's results table, from one ``signoff run
signoff/humanpulse.toml`` of commit 30f39cd, and the table below predates
the servo. Every binding row holds there at each of the five corners
(73.00 to 75.01 dBOhm in both ranges, on the chain and on the macro).

This table was not rerun for this release, in which all six leaf cells are
drawn and hp_gain has its enable. The README's results table holds this
release's sign-off run; against it the table below is within 0.06 dB on
transimpedance, 0.3 deg on phase margin and 0.01 nA on noise, and its
wide-range bandwidth is 2.2 to 3.2 MHz higher (90.5 MHz at tt, 79.6 MHz at
ss_hot in this release).

Unless a row says otherwise, the photodiode carries its 1 nA dark current,
OUT is loaded with 2 pF, and the narrow range is set to CODE = 4 and
VFINE = 0.6 V.

.. list-table::
   :header-rows: 1
   :widths: 20 20 7 7 7 7 12 9 11

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
     - Run
   * - Transimpedance, wide range
     - RANGE = 0, 100 kHz
     - 72.56
     - 74.13
     - 75.49
     - dBOhm
     - 72 to 76
     - extracted
     - sign-off, ac_wide
   * - Transimpedance, narrow range
     - RANGE = 1, 100 kHz
     - 72.55
     - 74.12
     - 75.47
     - dBOhm
     - 72 to 76
     - extracted
     - sign-off, ac_narrow
   * - Transimpedance from a 50 uA step
     - RANGE = 0, settled step of 0 to 50 uA with 2 ns edges
     - 72.93
     - 74.45
     - 75.70
     - dBOhm
     - 72 to 76
     - extracted
     - sign-off, tran
   * - Bandwidth, wide range
     - RANGE = 0, -3 dB from the 100 kHz value
     - 81.8
     - 93.1
     - 110.2
     - MHz
     - at least 40
     - extracted
     - sign-off, ac_wide
   * - Peaking, wide range
     - RANGE = 0, largest value above 100 kHz over the 100 kHz value
     - 0.23
     - 0.54
     - 0.61
     - dB
     -
     - extracted
     - sign-off, ac_wide
   * - Bandwidth, narrow range, untrimmed
     - RANGE = 1, -3 dB from the 100 kHz value
     - 1.44
     - 1.78
     - 2.13
     - MHz
     -
     - extracted
     - sign-off, ac_narrow
   * - Bandwidth, narrow range, trimmed
     - RANGE = 1, CODE and VFINE from the trim search
     - 2.000
     - 2.000
     - 2.000
     - MHz
     - 1.9 to 2.1
     - extracted
     - sign-off, trim
   * - TIA loop gain
     - both ranges, 10 kHz
     - 30.2
     - 38.0
     - 45.6
     - dB
     -
     - extracted
     - sign-off, loop
   * - TIA loop phase margin, wide range
     - RANGE = 0, loop broken between FB and IIN
     - 60.9
     - 62.1
     - 67.4
     - deg
     - at least 50
     - extracted
     - sign-off, loop
   * - TIA loop phase margin, narrow range
     - RANGE = 1, loop broken between FB and IIN
     - 58.9
     - 62.0
     - 68.2
     - deg
     - at least 50
     - extracted
     - sign-off, loop
   * - Input-referred noise, narrow range
     - RANGE = 1, .noise integrated from 1 kHz to 2 MHz
     - 4.85
     - 6.47
     - 8.29
     - nA rms
     - at most 10
     - extracted
     - sign-off, noise
   * - Quiescent OUT
     - RANGE = 0, dark current only
     - 0.750
     - 0.885
     - 1.007
     - V
     - 0.5 to 1.3
     - extracted
     - sign-off, tran
   * - OUT at full scale
     - RANGE = 0, 50 uA, settled
     - 0.971
     - 1.148
     - 1.311
     - V
     - 0.3 to 1.5
     - extracted
     - sign-off, tran
   * - Quiescent level of IIN
     - RANGE = 0, dark current only, read as TOUT (IIN differs from it by
       the dark current times Rt)
     - 0.785
     - 1.128
     - 1.469
     - V
     -
     - extracted
     - sign-off, tran (tout_v)
   * - Photodiode reverse bias
     - VDD of the corner minus the quiescent level of IIN
     - 0.51
     - 0.67
     - 0.84
     - V
     -
     - extracted
     - sign-off, tran (tout_v)
   * - THD
     - RANGE = 0, 25 uA +- 25 uA at 1 MHz
     - -49.8
     - -42.5
     - -41.4
     - dBc
     - at most -40 (stretch)
     - extracted
     - sign-off, thd
   * - Supply current, EN high
     - RANGE = 0, dark current only
     - 0.690
     - 0.777
     - 0.813
     - mA
     -
     - extracted
     - sign-off, tran (supply_current)
   * - Power, EN high
     - RANGE = 0, dark current only
     - 1.12
     - 1.40
     - 1.61
     - mW
     - at most 3.0 at tt
     - extracted
     - sign-off, tran
   * - Mismatch yield
     - 100 fixed-seed samples at ss_hot and at ss_cold, quiescent window
       and at least 34 MHz in the wide range
     - 1.00
     - not run
     - 1.00
     - share
     - at least 0.97
     - extracted
     - sign-off, mc

The untrimmed narrow-range bandwidth shows why the bank must be trimmed.
The same setting gives 1.44 MHz at ss_hot and 2.13 MHz at ff_hot.

In the mismatch samples, the quiescent OUT stayed within 0.898 to 0.916 V at
ss_hot and 0.999 to 1.015 V at ss_cold, and the wide-range bandwidth within
79.7 to 83.2 MHz and 105.9 to 109.1 MHz (sign-off, mc).

The curves below were drawn at tt by ``make plots``, which runs
``signoff sim signoff/humanpulse.toml curves`` on the same extracted netlists.

.. figure:: img/transimpedance_tt.png
   :alt: Transimpedance against frequency at tt, wide range and three narrow-range settings

   Transimpedance at tt, wide range and narrow range at three bank settings.

.. figure:: img/step_tt.png
   :alt: OUT for a 50 uA photocurrent pulse at tt

   OUT for a 50 uA photocurrent pulse in the wide range at tt.

.. figure:: img/noise_tt.png
   :alt: Input-referred noise density at tt in the narrow range

   Input-referred noise density at tt, narrow range, CODE = 4 and
   VFINE = 0.6 V.

Narrow range and trim
---------------------

In the narrow range hp_ctrl closes the 8-unit branch of the bank, and
CODE2..CODE0 close the 4, 2 and 1-unit branches, so GOUT carries 8 + CODE
units. Each unit is a 20 x 20 um MIM capacitor with its own varactor, whose
gate is on VFINE and whose n-well is on the branch node. Raising VFINE adds
capacitance and lowers the pole. CODE gives the coarse steps, and VFINE moves
the pole within each step. Open branches are held at VSS by a small NMOS, so
no branch node floats.

The tuning curves show the bandwidth against VFINE for every code. Most of
the change lies between 0.3 and 1.2 V, and the curves are flat outside it.

.. figure:: img/tuning_tt.png
   :alt: Narrow-range bandwidth against VFINE for codes 0 to 7 at tt

   Bank tuning at tt. The grey band is the 1.9 to 2.1 MHz window.

.. figure:: img/tuning_ss_cold.png
   :alt: Narrow-range bandwidth against VFINE for codes 0 to 7 at ss_cold

   Bank tuning at ss_cold.

Trim search
~~~~~~~~~~~

The trim bench finds the setting in the following steps, with the front end
in the narrow range and each bandwidth read as the -3 dB point against the
transimpedance at 10 kHz.

1. Each code is run at VFINE = 0 (least capacitance, highest bandwidth) and
   at VFINE = 1.8 V (most capacitance, lowest bandwidth). This gives the
   reach of every code.
2. The code whose reach holds 2.0 MHz with the most room at its nearer end
   is chosen. If no code holds it, the nearest end of the bank stands.
3. VFINE is bisected between 0 and 1.8 V in 12 steps. A bandwidth above
   2.0 MHz raises VFINE and one below lowers it, so the last step is
   1.8 V / 4096 (0.44 mV).
4. The bandwidth is read once more at the chosen code and VFINE.

The bench also prints how well the codes cover the target, and each of these
is a project row. Overlap is the smallest overlap of adjacent codes' reaches
as a share of 2 MHz, and the room at each end is the distance from 2 MHz to
the end of the bank.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 10 12 12 24

   * - Corner
     - Code 0 at VFINE = 0 (MHz)
     - Code 7 at VFINE = 1.8 V (MHz)
     - Trim code
     - Trim VFINE (V)
     - Bandwidth (MHz)
     - Overlap, room above, room below (%)
   * - tt
     - 2.750
     - 1.231
     - 2
     - 0.703
     - 2.000
     - 8.3, 37.5, 38.5
   * - ss_hot
     - 2.143
     - 0.987
     - 0
     - 0.804
     - 2.000
     - 4.0, 7.1, 50.6
   * - ss_cold
     - 2.251
     - 1.035
     - 0
     - 0.829
     - 2.000
     - 4.2, 12.5, 48.2
   * - ff_cold
     - 3.620
     - 1.569
     - 5
     - 0.557
     - 2.000
     - 14.0, 81.0, 21.5
   * - ff_hot
     - 3.451
     - 1.497
     - 5
     - 0.567
     - 2.000
     - 13.4, 72.5, 25.1
   * - ff_hot at 1.62 V
     - 3.456
     - 1.501
     - 5
     - 0.554
     - 2.000
     - 13.4, 72.8, 24.9

The trim code and VFINE columns were taken before hp_servo. With the servo
holding they no longer give 2.0 MHz, so they show only how the setting moves
across corners, and every part is trimmed. The project rows ask for an
overlap of at least 0 % and at least 3 % of room at each end. The last line
is the project row trim_fast_low_supply, which runs the search at ff_hot
with the supply at 1.62 V.

The bank alone is checked by its own configuration. Its capacitance at code 7
and VFINE = 1.8 V is 2.18 to 2.31 times that at code 0 and VFINE = 0 over the
corners, 2.24 at tt, against at least 1.91 (extracted,
``signoff run signoff/hp_bank.toml``, bench bank_block).

Trim in production
~~~~~~~~~~~~~~~~~~

In the table above the setting changes from code 0 to code 5 across the
corners, and every part must be trimmed at test. We suggest the integrating team repeats the bench's
search on each part.

1. Power the front end with EN high and RANGE = 1, and wait for start-up.
2. Drive a small photocurrent through the photodiode (a modulated LED, for
   example) and read the -3 dB frequency of OUT against a reference well
   below the pole. The bench takes its reference at 10 kHz, because a
   reference near 200 kHz already lies on the pole's slope and reads the
   bandwidth high.
3. Read the reach of each code at VFINE = 0 and 1.8 V, choose the code with
   the most room, and bisect VFINE as above.
4. Store CODE and the VFINE setting in the microcontroller's non-volatile
   memory, and apply them at every power-up before the narrow range is used.

A fixed setting does not hold 1.9 to 2.1 MHz over the supply and
temperature ranges. Set at 1.8 V and 27 C, it fails at -40 C and 1.62 V and
at 85 C and 1.98 V. Supply moves it as much as temperature, because the
servo's target follows VDD, so trim at the application's supply and
temperature. In every bench CODE and VFINE are static, and a change of
setting while the front end runs has not been simulated.

Power-down and start-up
-----------------------

EN low switches off every bias branch and puts every node into a defined
state.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Block
     - With EN low
   * - hp_ctrl
     - EN_B goes high and every SEL goes low.
   * - hp_bias
     - A switch on EN_B shunts IREF to VSS and another pulls VBN to VSS.
       CDLY is emptied, so EN_DLY_B is high, and the replica's gate is held
       low.
       VBP and VBF are pulled to VDD. The reference source keeps sourcing
       its 10 uA into the shunt, so the system should turn it off to save
       that current.
   * - hp_tia
     - IIN and TOUT are pulled to VDD, so Rt and Cf carry no current and the
       photodiode sits at zero bias. MN2 is off with VBN at VSS.
   * - hp_gain
     - MEN opens the foot of RD, so M3's leakage has no path to VSS. M3 is
       off with its gate (TOUT) at VDD, and GOUT floats up to near VDD,
       where it also holds the follower off.
   * - hp_bank
     - Every branch opens and its hold-down NMOS holds the branch node at
       VSS.
   * - hp_buffer
     - The current source is off with VBF at VDD, and MPD, on EN_DLY_B,
       pulls OUT to VSS.

When EN rises, hp_bias holds EN_DLY_B high for about 1 us (MDLY charges
CDLY from a copy of the buffer's bias). During that time a replica of the
reference at ten times its current drives VBN through MPV and MNV while MRF
holds RF open, so CFB is charged in a fraction of a microsecond instead of
slewing at IREF's 10 uA, and MPD in hp_buffer holds OUT at ground while GOUT
comes down from VDD. When EN_DLY_B falls the replica and its switches turn
off, so the power, the noise and RF's filtering of VBN are those of normal
operation. The replica's small copy error settles out through RF.

The startup bench ramps the supply from 0 over 1 us, holds EN low, and raises
EN at 3 us with a 1 ns edge through 1 kOhm. It runs a wide-range and a
narrow-range front end (CODE = 4, VFINE = 0.6 V) side by side on one supply,
and reads the power-down state at 2.9 us. It gives three times from EN
rising: the entry into the 0.5 to 1.3 V window (the specification's
start-up row), the time after which OUT stays within 2 mV of its value
30 us after EN, and OUT's lowest value. The chain figures come from the
startup bench of one ``signoff run signoff/humanpulse.toml`` of this tree,
with every leaf cell extracted, and the macro figures from the same bench
of ``signoff run signoff/hp_frontend.toml`` on the macro's whole extraction.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 10 10 10

   * - Figure (chain, wide / narrow)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - Limit
     - Unit
   * - Window entry after EN
     - 1.20 / 1.20
     - 1.43 / 1.43
     - 1.29 / 1.29
     - 1.02 / 1.02
     - 1.14 / 1.14
     - at most 10
     - us
   * - Within 2 mV of the final OUT
     - 1.23 / 1.30
     - 2.40 / 2.49
     - 2.18 / 2.25
     - 1.05 / 1.17
     - 1.87 / 1.93
     - at most 3 (project row)
     - us
   * - Lowest OUT after EN
     - -1.1 / -13.6
     - -1.3 / -12.2
     - -0.5 / -5.0
     - -0.4 / -5.1
     - -2.1 / -25.1
     - at least -50 (project row)
     - mV
   * - Supply current, EN low, one front end
     - 0.18
     - 0.21
     - 0.16
     - 0.17
     - 0.41
     - at most 1 (project row)
     - uA

On the extracted macro the same bench gives the window entry at 1.02 to
1.43 us, 2 mV settling at 1.05 to 2.50 us (ss_hot the slowest), the lowest OUT
at -24 mV (ff_hot, narrow range) and 0.16 to 0.41 uA with EN low.

OUT dips lowest in the narrow range, because SEL rises with EN and the
bank's branches, held at VSS while off, pull GOUT down from VDD in under
1 ns. MF's gate couples that edge onto OUT, and MPD (64 um) sinks it. In the
wide range GOUT falls in about 20 ns and OUT stays above -3 mV.

The current with EN low is highest at ff_hot. Before hp_gain had its enable
it was 2.2 uA there, nearly all of it the leakage of M3 (the 300 um
low-threshold PMOS) through Rs. MEN now opens the foot of RD with EN low.
It was 3 to 99 nA before the precharge replica was added, and is now 0.16
to 0.41 uA. In a transient of the schematic at tt with EN low, the gate of
the replica's 1:10 copy (MCP, 100 um of low-threshold PMOS) sat at 1.52 V
with VDD at 1.8 V, which leaves MCP in weak inversion. That is the likely
source, though no probe of MCP's current has been run. IIN and TOUT read
VDD at every corner.

The 50 uA step of the tran bench settles to 1 % of its size, from the
start of its 2 ns edge, in these times on the extracted macro (``signoff
run signoff/hp_frontend.toml``, tran, settle_1pct_ns):

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - 1 % settling of the 50 uA step, wide range (ns)
     - 20.4
     - 23.0
     - 18.0
     - 16.9
     - 20.9

Start-up offset servo
~~~~~~~~~~~~~~~~~~~~~

hp_servo sets the baseline that the ADC sees. After each EN rising it
drives OUT to VDD/2, ratiometric to the ADC's reference, and then holds
its correction at IIN until EN falls. The light source must stay off for
the first 8 us after EN rises (4 us is the earliest end of the window at
any corner, 8 us the latest), and for the power-up delay when EN is tied
high. Ambient light during the window is taken as
offset: a steady ambient current I shifts the held baseline by about
Z I, so light that is still on after the window reads as a change of
baseline of the same size. The sequence is:

1. EN rises. Both hold nodes are held at the threshold of the device they
   drive, where the sink and the source each pass a few uA, and every SEL
   is held low, so the chain starts in the wide range.
2. OUT comes up past about one NMOS threshold (1.0 to 1.5 us after EN).
   The servo's OTA then compares OUT with VDD/2 and integrates the
   error on one of its two hold capacitors, the sink side (OUT too high)
   or the source side (OUT too low).
3. An 8 R C timer ends the window. The hold nodes are then parked behind
   their followers, the OTA and the divider switch off, and RANGE reaches
   hp_ctrl.

At power-up with EN already high, the servo is held in reset, with both hold
nodes at threshold and both latches cleared, until the supply has come up,
and the window starts only after a delay of about 45 to 100 us from then.
Two circuits set the reset. A supply detector, which by its sizing
(cells/hp_servo.table) trips between about 1.2 and 1.55 V of VDD over the
corners, serves slow ramps. A power-on timer serves fast ones, on which the
detector cannot follow the supply. Its 0.8 pF capacitor starts at VSS and is
charged by a tenth of a bias unit, and until it crosses an inverter's
threshold the timer pulls the detector's output high whenever the reset
latch is not set. EN may be tied to VDD for supply ramps from 1 to 100 us
(the servo_ramp row below, and the fast-ramp rows of the macro). With EN low
the timer's capacitor is held at VDD, so EN rising on a good supply starts
the sequence above with no delay.

Figures from one `signoff run signoff/humanpulse.toml` of commit 30f39cd,
on the extracted hp_servo in the bench-side chain.

.. list-table::
   :header-rows: 1
   :widths: 36 9 9 9 9 9 19

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - Limit
   * - OUT against VDD/2 13 us after EN (mV)
     - 1.00
     - 1.84
     - 1.57
     - -0.09
     - -0.28
     - within 10
   * - The same with RANGE rising 2 us after EN (mV)
     - 1.00
     - 1.84
     - 1.58
     - -0.02
     - -0.27
     - within 10
   * - The same after a 100 us supply ramp, EN high (mV)
     - 0.90
     - 1.60
     - 1.40
     - -0.17
     - -0.06
     - within 10
   * - OUT against VDD/2 4 us after EN (mV)
     - 0.80
     - 1.58
     - 1.37
     - -0.37
     - -0.37
     - within 5
   * - End of the window after EN (us)
     - 5.97
     - 7.59
     - 7.17
     - 4.58
     - 4.85
     - 4 to 8
   * - OUT within 10 mV of its held value after EN (us)
     - 1.93
     - 2.49
     - 2.40
     - 1.49
     - 1.56
     - at most 10
   * - Step of OUT as the window shuts (mV)
     - 0.35
     - 0.49
     - 0.42
     - 0.39
     - 0.25
     - at most 5
   * - Drift of OUT over 10 ms of hold (mV)
     - 0.004
     - 0.016
     - 0.0004
     - 0.0009
     - 0.024
     - at most 2
   * - Servo loop phase margin, both ranges (deg)
     - 88.6
     - 84.8
     - 83.7
     - 84.9
     - 84.7
     - at least 60
   * - Servo's share of the input noise (nA rms)
     - 1.56
     - 3.18
     - 3.25
     - 2.10
     - 2.90
     - at most 3.5
   * - Power added by hp_servo (mW)
     - 0.117
     -
     -
     -
     -
     - at most 0.2 at tt

The hold drift is computed, not simulated over 10 ms: the current into each
hold node in an operating point with gmin and abstol at 1e-15, over its
capacitor and times its gain to OUT, read as OUT's 1 Hz response to the
hold node. In mismatch, 99 of the 100 samples at
each of ss_hot and ss_cold hold OUT within 10 mV of VDD/2 (sigma 3.4 and
3.5 mV); the one other, the same sample at both, holds it 11.6 and 11.8 mV
below.

The macro's own deck ties EN to VDD through 1 kOhm and ramps the supply
from rest in 1 us. On the whole extraction, OUT reads 0.811 to 0.990 V 140 us
after the ramp over the five corners and 0.806 to 0.815 V in all 16
fixed-seed mismatch samples at ss_cold, and every window ends 54 to 123 us
after the ramp, once the power-up delay has run (``signoff sim
signoff/hp_frontend.toml servo_fast_ramp``). Ramps of 3, 10, 30 and 100 us
at ss_cold, ff_cold and ff_hot give the same OUT (``--at
ramp=3u,10u,30u,100u``).

The target is VDD/2 so that the gain stage keeps its current at 1.62 V and
-40 C. hp_buffer's follower sits 0.70 V above GOUT at ss_cold, so OUT at
VDD/2 holds GOUT at 0.11 V there. The correction is then largest at ff_hot
(about 48 uA from the source) and at ss_cold (about 41 uA into the sink).
A part whose untrimmed OUT lies near VDD/2 holds a few uA in both the sink
and the source (4.4 and 2.0 uA at tt), since both hold nodes start at their
devices' thresholds.

Real-number model
-----------------

The model stands in for the front end in the microcontroller's chip
simulations. It is the SystemVerilog module hp_frontend_model in
model/hp_frontend_model.sv, which instantiates the decoder hp_ctrl from
rtl/hp_ctrl.sv, so that RANGE and CODE select the bank exactly as in the
circuit.

.. list-table::
   :header-rows: 1
   :widths: 12 12 14 62

   * - Port
     - Direction
     - Type
     - Description
   * - IIN
     - input
     - real
     - Photocurrent into the pin in A. Positive current makes OUT rise.
   * - VDD
     - input
     - real
     - Supply in V
   * - VFINE
     - input
     - real
     - Fine tuning voltage in V
   * - EN
     - input
     - logic
     - Low is power-down
   * - RANGE
     - input
     - logic
     - 0 wide, 1 narrow
   * - CODE[2:0]
     - input
     - logic
     - Bank code
   * - OUT
     - output
     - real
     - Output voltage in V
   * - IDD
     - output
     - real
     - Supply current in A. It is an extra port because a real port cannot
       carry a current into VDD.

.. list-table::
   :header-rows: 1
   :widths: 14 26 60

   * - Parameter
     - Default
     - Meaning
   * - DT
     - 50e-12
     - Time step in s
   * - PARAMS
     - "model/params/tt.txt"
     - Parameter file. The plusarg +hp_params=FILE overrides it.
   * - NOISE
     - 0
     - 1 adds the input noise to IIN
   * - SEED
     - 1
     - Seed of the noise

The model follows the circuit's two poles per range. The TIA's closed loop
is a complex pole pair with natural frequency f0_tia and quality factor
q_tia. GOUT with the buffer is one real pole with the time constant::

    tau_out = r_d (c_out + c_bank)

The model's two TIA poles and its output pole are read from block runs at
each corner. The pair is fitted to Z_TIA at TOUT with the TIA in the chain,
so it carries the real load of hp_gain. The output pole is fitted to the gain
stage with the bank and the buffer, driven at TOUT from an ideal source at
the TIA's operating point, at every code and seven VFINE values.

The output is the following, clamped to 0 .. VDD, where i is IIN after both
poles::

    OUT = vq + z_tia gain_stage gain_buffer i

The bank holds 8 + CODE units in the narrow range and none in the wide range,
and each unit follows the varactor law fitted to the transistor runs::

    c_unit(V) = c_unit_min + c_unit_span (1 + tanh((V - v_mid) / v_width)) / 2
    c_bank    = units c_unit(VFINE)

Each pole is updated exactly for an input held over one step, so the poles do
not move with DT. The input noise density is::

    in(f)^2 = in_white (1 + f_corner / f)

With NOISE = 1 the model adds white and flicker noise current of that
density to IIN, from the fixed seed SEED. IDD is idd_on_a with EN high and
idd_off_a with EN low.

With EN low, OUT is 0 and the poles' states are reset. After EN rises, OUT
stays at 0 for t_start_s, the chain's start-up time into the quiescent
window, and then the linear model runs from its quiescent level. The
transistors are still settling at that time, as the section on start-up
says. An unknown EN, RANGE
or CODE gives OUT = NaN, so that a floating control input shows at once. The
model is linear between its clamps, so distortion and the gain change near
full scale are in the transistor figures only.

After each EN rise the start-up servo corrects OUT's DC level. From
servo_entry_us after EN the level moves from vq toward 0.5 vdd_v, a
first-order approach with the time constant servo_tau_us. At
servo_window_us the correction freezes and holds until EN falls, which
clears it. Through the window the decoder sees RANGE low, so every SEL is
low and the narrow range applies only once the window has ended, as with
hp_servo. The transistors' hold nodes start at the sink's and the
source's thresholds, so their correction also begins at entry, and both
have settled when the window ends. The model
holds what its approach leaves at the window's end, without the servo's own
offset of a few mV.

The parameter file holds one "key value" pair a line, and '#' starts a
comment. The model bench writes one file a corner (model/params/CORNER.txt)
from transistor block runs at that corner.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Key
     - Meaning
   * - vq_v
     - Quiescent OUT in V
   * - z_tia_ohm
     - Midband transimpedance of the TIA in Ohm
   * - f0_tia_hz, q_tia
     - Natural frequency in Hz and quality factor of the TIA pole pair
   * - gain_stage, gain_buffer
     - Midband gain of hp_gain and of hp_buffer in V/V
   * - r_d_ohm
     - Resistance at GOUT in Ohm
   * - c_out_f
     - Fixed capacitance at GOUT, folded with the buffer, in F
   * - c_unit_min_f, c_unit_span_f
     - Least capacitance of one bank unit and its span over VFINE in F
   * - v_mid_v, v_width_v
     - Centre and width of the varactor transition in V
   * - in_white_a2hz, f_corner_hz
     - White input noise density in A^2/Hz and flicker corner in Hz
   * - idd_on_a, idd_off_a
     - Supply current with EN high and with EN low in A
   * - t_start_s
     - Start-up hold after EN rises in s
   * - vdd_v
     - Supply of the corner in V; the servo's target is 0.5 vdd_v
   * - servo_entry_us, servo_window_us
     - Servo's entry and the end of its window after EN rises in us
   * - servo_tau_us
     - Time constant of the servo's approach in us

The model compiles with Icarus Verilog, which needs -g2012 for real ports.
A chip testbench instantiates it like this (the names outside the model are
the testbench's own):

.. code-block:: systemverilog

   real photocurrent, supply, fine, out, supply_current;
   logic enable, narrow;
   logic [2:0] code;

   hp_frontend_model #(.PARAMS("model/params/ss_hot.txt")) frontend (
     .IIN(photocurrent), .VDD(supply), .VFINE(fine), .EN(enable),
     .RANGE(narrow), .CODE(code), .OUT(out), .IDD(supply_current)
   );

and is built and run with

.. code-block:: sh

   iverilog -g2012 -o build/chip.vvp rtl/hp_ctrl.sv model/hp_frontend_model.sv chip_tb.sv
   vvp build/chip.vvp +hp_params=model/params/ss_cold.txt

Each parameter file belongs to one sign-off corner, so a chip simulation at
ss_hot reads model/params/ss_hot.txt. The files are generated by the model
bench (``make model-params``) and must not be edited by hand. Every
``signoff run signoff/humanpulse.toml`` repeats the block runs and compares
them with the delivered files (row model_params_current, at most 1 % on any
parameter), so a file that no longer describes the circuit fails CI.

The model has its own trim. The output pole of a code is
1/(2 pi r_d (c_out + (8 + CODE) c_unit(VFINE))), so we take the code whose
range over VFINE holds 2 MHz with the most room, and invert the varactor law
for VFINE. At every corner this picks the same code as the transistor trim
search, and a VFINE within 32 mV of it:

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Model CODE
     - Model VFINE
     - Trim search CODE
     - Trim search VFINE
   * - tt
     - 2
     - 0.733 V
     - 2
     - 0.703 V
   * - ss_hot
     - 0
     - 0.826 V
     - 0
     - 0.804 V
   * - ss_cold
     - 0
     - 0.861 V
     - 0
     - 0.829 V
   * - ff_cold
     - 5
     - 0.564 V
     - 5
     - 0.557 V
   * - ff_hot
     - 5
     - 0.570 V
     - 5
     - 0.567 V

The model's agreement with the transistors and its own figures are below,
from the model bench (``signoff run signoff/humanpulse.toml``, bench model).
At each corner the bench fits the parameters from block runs, runs the model
in Icarus with tones, and simulates the transistor chain as the reference.
The limits are the specification's for the same figure of the front end.

.. list-table::
   :header-rows: 1
   :widths: 34 16 8 14 14 14

   * - Figure
     - Limit
     - tt
     - Worst
     - Range over corners
     - Run
   * - Model bandwidth error against the transistors, wide range
     - at most 10 %
     - 2.20 %
     - 4.89 % (ff_hot)
     - 0.61 to 4.89 %
     - sign-off, model
   * - Model transimpedance, wide range, 100 kHz
     - 72 to 76 dBOhm
     - 74.14
     - 75.49 (ss_hot)
     - 72.56 to 75.49
     - sign-off, model
   * - Model bandwidth, wide range
     - at least 40 MHz
     - 91.0
     - 78.7 (ff_hot)
     - 78.7 to 108.2
     - sign-off, model
   * - Model narrow-range bandwidth at the model's trimmed setting
     - 1.9 to 2.1 MHz
     - 1.996
     - 1.996 (ff_hot)
     - 1.996 to 1.996
     - sign-off, model
   * - Model error against the transistors at that setting, narrow range
     - at most 10 %
     - 1.41 %
     - 1.41 % (tt)
     - 0.06 to 1.41 %
     - sign-off, model
   * - Model input noise, narrow range, 1 kHz to 2 MHz
     - at most 10 nA rms
     - 6.56
     - 8.46 (ff_hot)
     - 4.86 to 8.46
     - sign-off, model
   * - Model supply power
     - at most 3.0 mW
     - 1.399
     - 1.399 (tt)
     - tt only
     - sign-off, model

The curves below compare the model with the transistor chain at tt, in the
wide range and in the narrow range at the model's own trim (``make plots``,
from the model bench's tables).

.. image:: img/model_tt.png
   :alt: model and transistor transimpedance at tt

The model reads 2.2 to 4.9 % low on the wide-range bandwidth, except at
ss_cold where it reads 0.6 % high. At tt the product of the measured TIA and
output blocks gives the chain's bandwidth to 0.01 %, so the difference lies
in the fitted forms, a pole pair and one real pole. The model's integrated
noise lies 1.6 to 3.0 % above the integral of the transistor chain's own
density over the same band (chain_noise_na, printed by the same bench),
which is the residue of the white and flicker fit.

Physical design
---------------

The front end is delivered as the hard macro hp_frontend, 336.6 x 431.0 um
(145085 um^2), with a GDS written by Magic (build/layout/hp_frontend.gds) and
a LEF abstract (build/layout/hp_frontend.lef) that ``signoff run
signoff/hp_frontend.toml`` checks against the layout. Every pin is on metal
at the macro's edge. The coordinates below are those of the LEF, with the
origin at the lower left corner.

.. list-table::
   :header-rows: 1
   :widths: 14 10 12 64

   * - Pin
     - Edge
     - Layer
     - Shape (x1, y1, x2, y2 in um)
   * - IIN
     - west
     - met3
     - 0.00, 160.30, 12.75, 160.90
   * - IREF
     - west
     - met3
     - 0.00, 113.49, 12.80, 114.09
   * - OUT
     - south
     - met3
     - 268.14, 0.00, 268.74, 16.75
   * - EN
     - south
     - met3
     - 277.19, 0.00, 277.59, 20.75
   * - RANGE
     - south
     - met3
     - 174.10, 0.00, 174.50, 187.15
   * - CODE2, CODE1, CODE0
     - south
     - met3
     - x from 280.50, 282.80 and 285.10, each 0.4 um wide, y 0.00 to 27.00
   * - VFINE
     - east
     - met3
     - 323.85, 96.80, 336.60, 97.40
   * - VDD
     - north
     - met4
     - 187.30, 424.03, 189.30, 431.03
   * - VSS
     - north
     - met5
     - 0.00, 427.03, 336.60, 431.03 (the ring's outer band)

A VSS band (outside) and a VDD band (inside) on met5, each 4 um wide, ring
the core. hp_bias sits in the lower left corner with hp_tia above it, so
that VBN and VBP run a few tens of um. hp_gain lies east of hp_tia with TOUT
level on both sides, hp_bank fills the east half, and hp_buffer and hp_ctrl
share a row under the bank, so that the select lines run along the bank's
switch edge and never pass IIN, FB or TOUT. FB is joined to IIN by one via
stack at hp_tia's corner. Straps between cells run north and south on met3
and east and west on met4.

hp_servo lies upside down over hp_tia and hp_gain, its ports facing a
channel under it that holds a VDD bar on met5, a VSS bar on met4 and one
met4 run for each of its signals. IIN reaches it from the column west of
hp_tia; OUT, RANGE and RANGE_W come up the channel between hp_gain and
hp_bank, and the RANGE pin feeds the servo, which passes RANGE on to
hp_ctrl as RANGE_W.

The leaf cells are drawn in Magic from the kit's own device generators and,
for hp_ctrl, its standard cells. Their areas are 1917 (hp_tia), 938
(hp_gain), 15862 (hp_bank), 16129 (hp_bias), 936 (hp_buffer) and 38 (hp_ctrl)
um^2, from ``signoff run`` on each cell's configuration. The bank's 16 units
(15 and one dummy tied to VSS) form a 4 x 4 common-centroid array.

The chain's loop and mismatch rows run on the extracted cells in a
bench-side top level whose wire loads come from a hierarchical extraction of
the macro (``make wire-loads`` writes benches/wire_loads.spice, and ``make
check`` fails if that file no longer matches the layout). Each load is the
net's capacitance in the top cell to substrate plus every coupling that
names it, taken to ground. They run from 2.1 fF (TOUT) to 44.5 fF (EN).

MBF in hp_bias and MCS in hp_buffer form the 1:5 mirror of the buffer's
current, so their source drops must match. A resistance extraction of both
cells (``make resistance``, outside CI) gives buffer_current 281.6 to
292.8 uA, against 284.8 to 297.3 uA without wire resistance, both inside
260 to 300 uA. In the macro both cells reach the VDD band by their own
straps. A resistance network of the band, worked from its drawn width and
met5's 29 mOhm/sq with the tt currents of each cell, puts hp_bias's tap
0.60 mV and hp_buffer's 0.75 mV below the VDD pin, so the ring adds about
0.15 mV between the two sources of the mirror.

The chain uses most of its transimpedance window, so a redraw of these cells
must keep the width and length of every resistor.
