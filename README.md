# humanpulse-frontend

humanpulse-frontend is a photodiode transimpedance front end in SKY130 that
reads a pulse-oximetry or near-infrared photodiode and drives a
microcontroller's ADC. It gives 74 dBOhm in two pin-selected ranges: a wide
range of more than 40 MHz for modulated light, and a narrow range whose 2 MHz
pole is set by a tunable capacitor bank. The bank combines binary-weighted
MIM branches (the coarse code) with a MOS varactor in each branch, tuned by a
fine voltage, and needs no inductive peaking.

In this release the front end is one drawn hard macro, hp_frontend, with its
GDS, a LEF written by Magic and every row of the specification met on its
whole extraction except those in Open items. Its six leaf cells (hp_tia with
Rt and Cf, hp_gain, hp_bank, hp_bias, hp_buffer and hp_ctrl) are laid out in
Magic from the kit's device generators and standard cells, and the macro's
script places them and draws the straps between them. The chain's benches, which also
break the TIA loop and run the mismatch samples, simulate the six extracted
leaves in a bench-side top level (benches/chain.spice) whose wire loads are
read from a hierarchical extraction of the macro. The release also holds a
real-number model of the front end for the microcontroller's chip
simulations (model/), which runs in Icarus Verilog and Verilator, the
decoder in SystemVerilog taken through the kit's stock OpenROAD flow (rtl/,
flow/), and the datasheet, [doc/datasheet.rst](doc/datasheet.rst).

A start-up offset servo, hp_servo, holds OUT at VDD/2. It is drawn and
signed off as a leaf cell of its own, placed in the macro, whose decks hold
it through its labelled nets, and it is in the model. Two crossings of
passives against transistors miss the transimpedance window; see Open
items.

## Block diagram

```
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
```

The TIA is a cascoded inverter: MP1 (lvt PMOS) gives the transconductance,
MN2 caps the current at about 400 uA, and Rt with Cf closes the loop. The gain
stage is a source-degenerated lvt PMOS in its own n-well whose gain is the
ratio of two strings of one res_high_po unit; an NMOS switch at the foot of RD
opens the stage when EN is low. The bank loads GOUT in the narrow range, and a
body-tied PMOS follower drives OUT. When EN rises, hp_bias delays it by
about 1 us (EN_DLY_B). During that time a replica of the reference at ten
times its current charges VBN's filter, and MPD in hp_buffer holds OUT at
ground while GOUT comes down, so OUT neither dips below ground nor drifts
for microseconds after it enters its window.

## Results

Every figure of the chain comes from one `signoff run signoff/humanpulse.toml`
of commit 30f39cd, in CI on a clean clone. That run simulates all seven leaf cells from their
extraction (capacitance only, so the resistors keep their drawn values),
joined by the macro's wire loads in benches/chain.spice, with hp_servo in
the chain and holding its correction (the AC, loop, noise, trim, tran and
mismatch decks first search the held state, benches/servo_held.spice,
with GOUT pinned through 1 GH so that ngspice's gmin stepping cannot throw
the bank's varactors out of the range of their cosh); the source column
reads "extracted" for such a row. The run column names the
bench. "Worst" is the corner value nearest its limit, and the range spans
the five corners. A run that printed the kit varactor's "out of range for
cosh" in one of its operating points would be void for the sign-off tool,
whatever it measured; in this run none did, and every row has a value at
every corner and in every mismatch sample.

| figure | limit | tt | worst | range over corners | source | run |
|---|---|---|---|---|---|---|
| transimpedance, wide range | 72 to 76 dBOhm | 74.17 | 75.01 (ss_hot) | 73.01 to 75.01 | extracted | ac_wide |
| transimpedance, narrow range | 72 to 76 dBOhm | 74.16 | 73.00 (ff_cold) | 73.00 to 74.99 | extracted | ac_narrow |
| wide-range bandwidth | at least 40 MHz | 87.9 | 73.5 (ss_hot) | 73.5 to 106.8 | extracted | ac_wide |
| narrow-range bandwidth after trim | 1.9 to 2.1 MHz | 2.000 | 2.000 | 2.000 at every corner | extracted | trim |
| phase margin, wide range | at least 50 deg | 63.4 | 63.2 (ff_hot) | 63.2 to 64.9 | extracted | loop |
| phase margin, narrow range | at least 50 deg | 63.2 | 61.5 (ss_cold) | 61.5 to 64.6 | extracted | loop |
| input noise, narrow, 1 kHz to 2 MHz | at most 10 nA rms | 6.63 | 8.40 (ff_hot) | 6.40 to 8.40 | extracted | noise |
| quiescent OUT, the servo holding | 0.5 to 1.3 V | 0.900 | 0.990 (ff_hot, ff_cold) | 0.810 to 0.990 | extracted | tran |
| OUT at 50 uA | 0.3 to 1.5 V | 1.166 | 1.221 (ff_hot) | 1.083 to 1.221 | extracted | tran |
| transimpedance from the 50 uA step | 72 to 76 dBOhm, tt | 74.50 | 74.50 | tt only | extracted | tran |
| the same at every corner | 72 to 76 dBOhm | 74.50 | 75.58 (ss_hot) | 73.20 to 75.58 | extracted | tran |
| start-up from EN, both ranges | at most 10 us | 1.21 | 1.44 (ss_hot) | 1.03 to 1.44 | extracted | startup |
| power, 1.8 V, 27 C | at most 3.0 mW | 1.51 | 1.51 | tt only | extracted | tran |
| mismatch yield, 100 samples | at least 0.97 | not run at tt | 1.00 (ss_hot and ss_cold) | 1.00 at both | extracted | mc |
| THD, 25 uA +- 25 uA at 1 MHz (stretch) | at most -40 dBc | -42.3 | -29.7 (ss_cold) | -56.7 to -29.7 | extracted | thd |
| supply current with EN low, one front end (project row) | at most 1 uA | 0.22 | 0.98 (ff_hot) | 0.18 to 0.98 | extracted | startup |
| OUT within 2 mV of its final value after EN, both ranges, servo held off (project row) | at most 3 us | 1.23 wide, 1.31 narrow | 2.48 (ss_hot) | 1.05 to 2.48 | extracted | startup |
| lowest OUT after EN rises, both ranges (project row) | at least -50 mV | -7 mV | -18 mV (ff_hot) | -18 to -0.5 mV | extracted | startup |
| overlap of adjacent codes (project row) | at least 0 % | 8.49 | 4.05 (ss_hot) | 4.05 to 14.18 | extracted | trim |
| room above 2 MHz at code 0 (project row) | at least 3 % | 36.63 | 5.98 (ss_hot) | 5.98 to 80.79 | extracted | trim |
| room below 2 MHz at code 7 (project row) | at least 3 % | 38.83 | 21.66 (ff_cold) | 21.66 to 51.18 | extracted | trim |
| trim at ff, 85 C, 1.62 V (project row) | 1.9 to 2.1 MHz | | 2.000 | ff_hot at 1.62 V only | extracted | trim |
| model against the transistors, wide-range bandwidth | at most 10 % | 0.001 | 6.27 (ss_cold) | 0.001 to 6.27 | model | model |
| model rows of its own (transimpedance, bandwidths, noise, power, narrow-range error, parameter files current) | as in signoff/humanpulse.toml | met | met | met at every corner | model | model |
| control logic bench and reset test | 0 failures | 0 | 0 | no corners | RTL | logic |
| flow setup slack, slow and fast, 5 % derate | at least 0 ns | 4.03 | 4.03 | flow's own two corners | routed | flow |
| flow hold slack, slow and fast, 5 % derate | at least 0 ns | 1.03 | 1.03 | flow's own two corners | routed | flow |
| flow routing violations | 0 | 0 | 0 | once | routed | flow |

Every mismatch sample kept the quiescent window and 34 MHz, all 100 at
ss_hot and all 100 at ss_cold. The THD stretch goal is met at tt, ff_cold and ff_hot
and missed at the slow corners, worst at ss_cold (-29.7 dBc), where GOUT is
held lowest (0.11 V).

### Start-up offset servo

hp_servo drives OUT to VDD/2 after each EN rising, and at power-up with
EN already high once its power-up delay has run out, then holds its
correction until EN falls. At power-up a supply detector (slow ramps) and a
power-on timer (fast ramps) hold it in reset, with both latches cleared
and both hold nodes at threshold, until the delay starts. Its rows run on the chain above
with the drawn hp_servo in it (benches/chain.spice), from the same `signoff
run signoff/humanpulse.toml` of commit 30f39cd; the transient benches run
the window itself.

| figure | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | run |
|---|---|---|---|---|---|---|---|
| OUT against VDD/2 13 us after EN, wide range | within 10 mV | 1.00 mV | 1.84 | 1.57 | -0.09 | -0.28 | servo |
| the same, RANGE rising 2 us after EN | within 10 mV | 1.00 mV | 1.84 | 1.58 | -0.02 | -0.27 | servo_narrow |
| the same after a 100 us supply ramp with EN high | within 10 mV | 0.90 mV | 1.60 | 1.40 | -0.17 | -0.06 | servo_ramp |
| OUT against VDD/2 at the window's earliest end | within 5 mV | 0.80 mV | 1.58 | 1.37 | -0.37 | -0.37 | servo |
| end of the window after EN | 4 to 8 us | 5.97 | 7.59 | 7.17 | 4.58 | 4.85 | servo |
| OUT within 10 mV of its held value after EN | at most 10 us | 1.93 | 2.49 | 2.40 | 1.49 | 1.56 | servo |
| step of OUT as the window shuts, wide range | at most 5 mV | 0.35 mV | 0.49 | 0.42 | 0.39 | 0.25 | servo |
| the same, narrow range | at most 5 mV | 0.35 mV | 0.49 | 0.43 | 0.46 | 0.26 | servo_narrow |
| drift of OUT over 10 ms of hold | at most 2 mV | 0.004 mV | 0.016 | 0.0004 | 0.0009 | 0.024 | servo |
| servo loop phase margin, both ranges | at least 60 deg | 88.6 | 84.8 | 83.7 | 84.9 | 84.7 | servo_loop |
| the servo's share of the input noise | at most 3.5 nA rms | 1.56 | 3.18 | 3.25 | 2.10 | 2.90 | noise |
| mismatch samples within 10 mV of VDD/2 | at least 97 of 100 | | 99 | 99 | | | mc |
| power that hp_servo adds | at most 0.2 mW at tt | 0.117 mW | | | | | servo |
| block residual, 100 mV offset, 5 kOhm stand-in | within 10 mV | 0.94 mV | 1.69 | 1.62 | -0.09 | 0.88 | servo_block, in `signoff run signoff/hp_servo.toml` |

The servo's own rows are met at every corner. In mismatch, sample 50 holds
OUT 11.6 mV (ss_hot) and 11.8 mV (ss_cold) below VDD/2 and the other 99 at
each corner within 10 mV (sigma 3.4 and 3.5 mV).

The target is VDD/2 because hp_buffer's follower sits 0.70 V above GOUT at
ss_cold. There OUT at VDD/2 holds GOUT at 0.11 V, which leaves the gain
stage its current, where 0.45 VDD left GOUT near 30 mV and the transimpedance
at 67.4 dBOhm (doc/failures.rst, "The servo's target starved the gain stage
at 1.62 V and -40 C"). The largest corrections are then about 48 uA from the
source at ff_hot and 41 uA into the sink at ss_cold. Until OUT comes up,
both hold nodes sit at copies of SINK and SRC biased at 4 uA, so that a part
that needs little correction starts correcting at once. At tt, whose
untrimmed OUT is 10 mV above VDD/2, the sink then holds about 4.4 uA and the
source 2.0 uA; the noise deck's held state puts the net 2.4 uA in the sink
alone.

The drawn macro's own configuration, signoff/hp_frontend.toml, holds the
specification's rows (locked in signoff/hp_frontend.limits.toml), three
project rows of the start-up bench and six of the fast-ramp bench (OUT, the
window and the power-up delay after a 1 us supply ramp with EN tied to VDD,
at every corner and over 16 mismatch samples at ss_cold). Its decks
(benches/macro) read only the macro's pins, hp_servo's five labelled nets
(WS, CHN, CHP, DT and PON) and GOUT, which the top level labels. Each deck
that forces the servo's nets proves them first by their charging current,
the held-state search proves GOUT by OUT following its pin, and the
fast-ramp deck only reads WS. They run on the flat
extraction of the whole macro with the straps between the cells. These
figures come from one `signoff run signoff/hp_frontend.toml` of commit
30f39cd, in CI on a clean clone, source "extracted macro", with hp_servo holding
as in the chain.

| figure | limit | tt | worst | range over corners | source | run |
|---|---|---|---|---|---|---|
| transimpedance, wide range | 72 to 76 dBOhm | 74.17 | 75.01 (ss_hot) | 73.01 to 75.01 | extracted macro | ac_wide |
| transimpedance, narrow range | 72 to 76 dBOhm | 74.16 | 73.00 (ff_cold) | 73.00 to 74.99 | extracted macro | ac_narrow |
| wide-range bandwidth | at least 40 MHz | 88.7 | 74.2 (ss_hot) | 74.2 to 107.8 | extracted macro | ac_wide |
| narrow-range bandwidth after trim | 1.9 to 2.1 MHz | 2.000 | 1.9997 (ff_cold) | 1.9997 to 2.0002 | extracted macro | trim |
| input noise, narrow, 1 kHz to 2 MHz | at most 10 nA rms | 6.63 | 8.40 (ff_hot) | 6.40 to 8.40 | extracted macro | noise |
| quiescent OUT, the servo holding | 0.5 to 1.3 V | 0.900 | 0.990 (ff_hot, ff_cold) | 0.810 to 0.990 | extracted macro | tran |
| OUT at 50 uA | 0.3 to 1.5 V | 1.166 | 1.221 (ff_hot) | 1.083 to 1.221 | extracted macro | tran |
| transimpedance from the 50 uA step | 72 to 76 dBOhm, tt | 74.50 | 74.50 | tt only | extracted macro | tran |
| the same at every corner | 72 to 76 dBOhm | 74.50 | 75.58 (ss_hot) | 73.20 to 75.58 | extracted macro | tran |
| start-up from EN, both ranges | at most 10 us | 1.21 | 1.44 (ss_hot) | 1.03 to 1.44 | extracted macro | startup |
| power, 1.8 V, 27 C | at most 3.0 mW | 1.51 | 1.51 | tt only | extracted macro | tran |
| supply current with EN low (project row) | at most 1 uA | 0.22 | 0.98 (ff_hot) | 0.18 to 0.98 | extracted macro | startup |
| OUT within 2 mV of its final value after EN, servo held off (project row) | at most 3 us | 1.23 wide, 1.31 narrow | 2.50 (ss_hot) | 1.05 to 2.50 | extracted macro | startup |
| lowest OUT after EN rises (project row) | at least -50 mV | -6 mV | -14 mV (ff_hot) | -14 to -0.6 mV | extracted macro | startup |
| OUT 140 us after a 1 us supply ramp, EN tied to VDD (project row) | 0.5 to 1.3 V | 0.901 | 0.990 (ff_cold) | 0.811 to 0.990; 0.806 to 0.815 in 16 samples at ss_cold | extracted macro | servo_fast_ramp |
| the window opens and shuts after that ramp (project row) | every run | yes | yes | every corner and every sample | extracted macro | servo_fast_ramp |
| end of the ramp to the end of the window (project row) | at least 40 us | 73.6 | 54.0 (ff_cold) | 54.0 to 95.5; 79.3 to 122.6 in the samples | extracted macro | servo_fast_ramp |

Every row of the macro is met at every corner. Its DRC ends open on the
licon.16 item of the kit's varactors in hp_bank, as hp_bank's own does (see
Layout), so the run ends SIGNOFF OPEN; LVS, the LEF check and the planted
fault pass. The supply current with EN low is 0.98 uA at ff_hot,
within 2 % of its row.

Each drawn cell also has a configuration of its own (signoff/hp_tia.toml,
signoff/hp_gain.toml, signoff/hp_bank.toml, signoff/hp_bias.toml,
signoff/hp_buffer.toml, signoff/hp_ctrl.toml) with DRC, LVS, extraction and
rows on that block. The limits of the analog rows divide the 72 to 76 dBOhm
window as the gain budget of the architecture plan does, or come from its
current budget. The block benches bias their cell as
the chain does, with kit devices in the bench where the neighbour stays
schematic (a copy of MP1 as a diode sets TOUT for hp_gain, and the reference
diodes of hp_bias set VBN and VBP for hp_tia), so that each row judges drawn
cells alone. These figures come from `signoff run` on each configuration.

| figure | limit | tt | worst | range over corners | source | run |
|---|---|---|---|---|---|---|
| Z_TIA at 100 kHz, hp_tia loaded by hp_gain | 71.34 to 74.56 dBOhm | 73.10 | 74.51 (ss_hot) | 71.49 to 74.51 | extracted | hp_tia: tia_block |
| gain of hp_gain at 100 kHz | 1.32 to 1.84 dB | 1.53 | 1.49 (ff_hot) | 1.49 to 1.60 | extracted | hp_gain: gain_block |
| bank span, code 7 at 1.8 V over code 0 at 0 V | at least 1.91 | 2.24 | 2.18 (ss_hot) | 2.18 to 2.31 | extracted | hp_bank: bank_block |
| TIA current cap that VBN sets in a copy of MN2 over RDEG | 300 to 400 uA | | 384.7 (worst) | | extracted | hp_bias: bias_block |
| buffer current that VBF sets in a copy of MCS | 260 to 300 uA | | 297.3 (worst) | 284.8 to 297.3 | extracted | hp_bias: bias_block |
| gain of hp_buffer into 2 pF at 100 kHz | -0.67 to -0.41 dB | -0.537 | -0.622 (ff_hot) | -0.622 to -0.470 | extracted | hp_buffer: buffer_block |
| hp_ctrl outputs off the truth table, 32 input combinations | 0 | 0 | 0 | 0 at every corner | extracted | hp_ctrl: ctrl_block |

The terms of the transimpedance are printed at every corner by ac_wide (TIA,
gain stage and buffer in dB) and by the tia deck (Z_TIA, Rt and 1/gm_T), so
that a drift shows where it starts. At tt the TIA gives 4.52 kOhm from an Rt of
4.98 kOhm and 1/gm_T of 0.46 kOhm (`make sim`, tia). Device currents, MP1's
gm and the noise of each device are read on the schematic only, since
extraction renumbers devices: `make probes` runs that bench at tt, ss_cold and
ff_hot (at tt, 362 uA in the TIA, 53 uA in the gain stage and gm_T = 2.64 mS).

Curves at tt with the core extracted, made by `make plots` (tools/curves.py
writes them):

![transimpedance](doc/img/transimpedance_tt.png)
![bank tuning](doc/img/tuning_tt.png)
![input noise](doc/img/noise_tt.png)
![step](doc/img/step_tt.png)

The tuning curves at ss_cold are in doc/img/tuning_ss_cold.png.

## Layout

The six leaf cells are drawn by short Magic scripts (layout/*.tcl) that place
the kit's own device generators and wire them, and layout/hp_frontend.tcl
places the six cells, draws the straps and the supply ring, and writes the
macro's GDS and LEF. `make layout` writes
build/layout/CELL.mag and CELL.gds, and `make pictures` draws the pictures
below from them. Sizes and wiring capacitance are the figures of `signoff run`
on each cell's configuration.

| cell | size | area_um2 | wiring_fF | floorplan |
|---|---|---|---|---|
| hp_tia | 49.7 x 38.6 um | 1917 | 314 | MP1 over MP2 in one n-well, MN2 and MN1 below with RDEG beside MN1, Rt as one strip with a dummy on each side, Cf below Rt |
| hp_gain | 36.8 x 25.5 um | 938 | 160 | 13 units of Rs and RD in one row, X D S D S D D S D D S D S D X, M3 below in its own n-well tapped to S5, the enable switch MEN west of the row at the foot of RD |
| hp_bank | 127.3 x 124.6 um | 15862 | 1020 | 4 x 4 MIM units in common centroid (A B C A / A D A B / B A X A / A C B A), each with its varactor on its left, switches and hold-downs along the bottom |
| hp_bias | 151.3 x 106.6 um | 16129 | 1156 | MNP, MBN and MNF (L = 8 um) in one row with MBN in the middle, RREF, RSP and RSF side by side at their own w and l, MBP and MBF (two fingers, each source row strapped to the VDD rail) in one n-well, RF as one strip, CFB as one 90 x 90 um MIM, the enable switches on the edge; the delay of EN and the precharge replica in a band over CFB, the replica resistors under CFB and CDLY in a strip on the east side |
| hp_buffer | 73.1 x 12.8 um | 936 | 230 | MF in its own n-well tied to OUT, MCS in a VDD well beside it with a dummy finger between its six finger pairs, MPD (16 fingers) east of MCS under the OUT strap, GOUT on the west edge and OUT on the east |
| hp_ctrl | 11.9 x 3.2 um | 38 | 18 | and2_1, three and3_1 and inv_2 of sky130_fd_sc_hd in one row between two tap cells, wired in metal1 and metal2 |
| hp_servo | 231.8 x 210.1 um | 48144 | 3968 | the MIMs (CHN, CHP, CT, CD, CSD and the power-on timer's CPON) in the bottom row, then an NMOS power row with SINK beside its copy PRN, NMOS and PMOS logic rows, a PMOS power row with the input pair in ABBA and SRC beside its copy PRP, and a resistor row with the VT divider and the supply detector divider each in common centroid between dummies; m3 tracks between rows, m4 trunks, every port on the top edge at a fixed x, where the macro's straps meet it |
| hp_frontend | 336.6 x 428.6 um | 144280 | 7176 (cells included) | the seven cells as subcells along the signal path, hp_bias under hp_tia, hp_gain east of hp_tia with TOUT level, hp_bank in the east half, hp_buffer and hp_ctrl in one row under it, hp_servo upside down over hp_tia and hp_gain with its ports on a channel below it, straps on met3 (north and south) and met4 (east and west), a VSS and a VDD band on met5 round the core, every pin on the edge |

![hp_tia](doc/img/layout_hp_tia.png)
![hp_gain](doc/img/layout_hp_gain.png)
![hp_bank](doc/img/layout_hp_bank.png)
![hp_bias](doc/img/layout_hp_bias.png)
![hp_buffer](doc/img/layout_hp_buffer.png)
![hp_ctrl](doc/img/layout_hp_ctrl.png)
![hp_frontend](doc/img/layout_hp_frontend.png)

Where the drawing departs from the plan's floorplan:

- MP1 and MP2 do not share diffusion. The generator draws one device at a
  time and their fingers differ in width (5 and 10 um), so they abut in one
  n-well and XP is joined by short straps.
- RDEG lies on its side beside MN1, under MN2, which keeps XN, XM and IIN
  short.
- M3 is drawn as two rows of 30 fingers, which LVS merges into the
  schematic's 60 fingers.
- Each varactor sits on the left of its MIM unit, since the MIM generator
  always puts the bottom-plate strap on the right. The varactors are drawn
  without their guard ring, whose n-well failed varac.5, and their substrate
  terminal reaches VSS through the substrate taps of the edge devices.
- LVS merges each series string, so it cannot check the interleaving of Rs
  and RD, nor the common centroid of the bank. Both are read from the scripts.

Extraction adds about 48 to 64 fF to each bank unit, which lowers the room
above 2 MHz at code 0 from 14 % to 7 % at ss_hot, and about 0.1 pF to TOUT and
50 fF to GOUT, which lowers the wide-range bandwidth from 104.8 to 93.1 MHz
at tt.

The macro's top level adds 2.1 fF (TOUT) to 44.5 fF (EN) to the nets
between cells, read by `make wire-loads` from a hierarchical extraction
(tools/wire_loads.tcl, then tools/wire_loads.py, which writes
benches/wire_loads.spice). The chain's benches take these loads, and `make
check` fails if the committed file no longer matches the layout. A
resistance extraction of hp_bias and hp_buffer (`make resistance`, outside
CI) gives buffer_current 281.6 to 292.8 uA over the corners.

Magic's full rules flag licon.16 (every tap contacted) in the middle of each
varactor in hp_bank, and so in the macro. A lone cap_var_lvt from the kit's own generator fails
in the same way, because the kit's Magic technology counts the varactor's
diffusion as a tap, while the kit's KLayout deck, which the same DRC check
runs, finds nothing. The item stays open in signoff/pending with a 'tool:'
reason.

## Crossings

Beyond the five sign-off corners, `make crossings` runs the chain's benches,
the macro's two AC benches on its whole extraction and the block benches of
hp_tia, hp_gain and hp_bank at nine crossings that the specification's
ranges allow: slow at both temperatures with low R and C at 1.62 V, fast at
85 C and 1.62 V, fast and slow with high R and C at both temperatures and
1.98 V, and typical and fast at -40 C and 1.62 V. It runs outside CI and
writes doc/crossings.rst, failures included. The block benches of hp_bias,
hp_buffer, hp_ctrl and hp_servo have no configuration there yet.

With hp_servo holding, `make crossings` on commit 30f39cd gives these
transimpedances in dBOhm, from the AC benches in both ranges (the chain and
the macro alike where both ran) and from the chain's settled 50 uA step:

| crossing | wide | narrow | 50 uA step |
|---|---|---|---|
| ss, -40 C, 1.62 V, low R and C | 70.34, missed | 70.32, missed | 71.76, missed |
| ss, 85 C, 1.62 V, low R and C | 72.23 | 72.22 | 72.69 |
| ff, 85 C, 1.62 V, low R and C | 72.76 | 72.75 | 72.99 |
| ff, -40 C, 1.98 V, high R and C | 75.76 | 75.73 | 76.02, missed |
| ff, 85 C, 1.98 V, high R and C | 76.06, missed | 76.03, missed | 76.15, missed |
| ss, -40 C, 1.98 V, high R and C | 75.17 | 75.14 | 75.69 |
| ss, 85 C, 1.98 V, high R and C | 75.81 | 75.79 | 76.09, missed |
| tt, -40 C, 1.62 V | 73.17 | 73.15 | 73.96 |
| ff, -40 C, 1.62 V, low R and C | 72.27 | 72.26 | 72.70 |

The servo's noise share misses its 3.5 nA at both slow crossings with low R
and C (3.94 and 3.71 nA), while noise_narrow holds there (7.81 and
8.97 nA). Every run gives its value at every crossing. The misses are crossings of passives against transistors, and no ratio
of VDD for the servo's target meets both ends (doc/failures.rst). Every one
stands in signoff/pending.

## Real-number model

model/hp_frontend_model.sv is a SystemVerilog model of hp_frontend with real
IIN, VDD and VFINE, logic EN, RANGE and CODE, a real OUT and the supply
current as an extra real output, IDD. It instantiates rtl/hp_ctrl.sv as its
decoder. The TIA is a complex pole pair, GOUT with the buffer one real pole
whose capacitance follows the bank's units and a tanh law of the varactor,
and the input noise is white plus flicker. Both poles are updated exactly
for an input held over a step, so they do not move with the time step DT.
After each EN rise the start-up servo moves OUT's DC level from vq toward
VDD/2, a first-order approach from the servo's entry to the end of its
window, and holds it until EN falls; through the window every SEL is low,
as hp_servo makes them through the decoder's RANGE.
The datasheet gives its ports, equations and use.

Its parameters are never typed in. The model bench (benches/model.py, a
command bench of signoff/humanpulse.toml) runs at each corner:

1. the transistor chain, for the operating point, the supply current with
   EN high and low, Z_TIA at TOUT, the input noise density and the start-up;
2. the gain stage with the bank and the buffer, driven at TOUT by an ideal
   source at the TIA's operating point, at every code and seven VFINE
   values, and the resistance at GOUT;
3. the chain with hp_servo from EN rising (benches/model_servo.sp), with a
   DC input current that puts OUT 100 mV above VDD/2 before the servo
   acts (a secant search in operating points with the servo held at zero
   correction), for the servo's entry, window end and time constant;
4. the fits (tools/modelfit.py, tools/noise.py), which write the parameter
   file;
5. the model in Icarus with tones (model/hp_frontend_model_sweep.sv), and the
   chain's wide-range response and its narrow range at the model's own trim
   as the reference (tools/bandwidth.py).

`make model-params` copies each corner's file to model/params/CORNER.txt,
the files that a chip team uses. They are generated and committed with
their generator, and the project row model_params_current fails if a file no
longer matches its corner's block runs. `make model-check` runs the model's
self-checking bench (model/hp_frontend_model_tb.sv, 144 checks of steps,
tones, both time steps, the bank law, power-down, noise and the servo on
round parameters in tests/cases) and checks that each bad parameter file stops
the model, first in Icarus Verilog and then in Verilator
(`verilator --binary --timing`). The model uses only what IEEE 1800 defines,
reads the time through a real and draws its noise with `$dist_uniform`, so
both simulators see the same sequence. Under Verilator five checks of the
bench fail and are kept as listed misses in
tests/cases/verilator_known_misses.txt: checks of unknown inputs, which a
two-state simulator cannot hold. The target fails on any other failing
check, or if a listed one passes.

![model against transistors](doc/img/model_tt.png)

## Control logic and flow

rtl/hp_ctrl.sv holds the decoder's logic as cells/hp_ctrl.spice does. The
logic bench (benches/logic_tb.sv) runs all 32 combinations of EN, RANGE and
CODE through hp_ctrl into the model and checks SEL, EN_B and the model's
bank units, capacitance, OUT and IDD. Its reset test holds EN low with RANGE
and CODE unknown, and after EN rises it checks that every SEL stays low
until the servo's window has ended. benches/flow.sh takes hp_ctrl through the kit's stock
OpenROAD-flow-scripts on sky130hd (flow/hp_ctrl): a 10 ns virtual clock,
2 ns input and output delays on every port, a 70 fF load on every output,
the slow and fast Liberty corners with a 5 % derate, and a 50 x 50 um die.
In the run above it routed with 4.03 ns of setup slack, 1.03 ns of hold
slack and no violation, and a run on its own took 59 s.

The routed netlist holds the same logic as cells/hp_ctrl.spice in other
cells. Synthesis chose and2_2 for SEL3 where the SPICE has and2_1, and
inv_1 for EN_B where it has inv_2, and SEL2 to SEL0 are and3_1 in both. The
flow adds a clkdlybuf4s15_1 buffer on each of the ten ports, and tap and fill
cells, which the hand-written netlist does not have.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IIN | input | photodiode anode; the cathode goes to VDD |
| OUT | output | to the ADC, 2 pF sampling load |
| EN | input | high to run; low powers every branch down |
| RANGE | input | 0 for the wide range, 1 for the narrow range |
| CODE2..CODE0 | input | bank code in the narrow range |
| VFINE | input | fine tuning voltage, 0 to 1.8 V |
| IREF | input | 10 uA reference current into the pin |

In the narrow range the 8-unit branch is always on and CODE adds 0 to 7
units, so a trim search over CODE and VFINE sets the 2 MHz pole.

## Set-up and use

The project needs the `signoff` command of this machine; it is the
project's sign-off, and only a run whose last line is SIGNOFF PASS is signed
off. It also needs ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog,
Verilator, Yosys and OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, make, Python 3
with NumPy and pytest, and the sky130A kit under $PDK_ROOT.

- `make sim` builds the netlists and the layouts and runs the main benches at
  tt. A test (tests/test_fresh_clone.py) runs its first bench in a fresh
  clone.
- `make layout` runs the layout scripts into build/layout, the macro's
  GDS and LEF included.
- `make wire-loads` reads the macro's wire loads into
  benches/wire_loads.spice after a change of the layout.
- `make resistance` runs hp_bias and hp_buffer with wire resistance
  (resistance/*.toml, outside CI).
- `make check` builds the netlists and the layouts, runs the project's tests
  (pytest) and the model's self-checking bench (`make model-check`), and runs
  `signoff run` on each configuration in signoff/. CI runs this.
- `make model-params` rewrites the model's parameter files in model/params
  from the model bench at the five corners, after a design change.
- `make probes` reads device currents, gm_T and per-device noise on the
  schematics.
- `make crossings` runs the benches at the crossings (outside CI, several
  minutes) and rewrites doc/crossings.rst.
- `make plots` redraws the curves in doc/img, and `make pictures` the layout
  pictures (with the Python in $PYTHON_EXE, which has the klayout module).

CI (`.ci/run`) installs rsync, make, pytest and NumPy, checks that the tools of this
machine are there, copies the locked limits with
`rsync -rl --exclude pending ../shared/lock/ .`, runs `make check` and prints
signoff/pending. The last whole CI run on a clean clone of commit 8ba0a4b, with an empty
HOME, took 1961 s on 8 cores, over the 30 minutes that CI aims at; the
chain's configuration (its rows, the 200 mismatch samples and its four
planted faults) took most of it. It ended with exit status 0: the chain's
configuration and hp_bias, hp_buffer, hp_ctrl, hp_gain, hp_servo and hp_tia
SIGNOFF PASS, and hp_bank and the macro SIGNOFF OPEN on their licon.16
'tool:' items alone. The tables above give the figures of the CI run of
commit 30f39cd; that of 8ba0a4b, whose trim deck sets code and VFINE
without a reset, gave the chain the same figures to the digits that the
sign-off tool prints at each corner.

## Layout of the tree

| folder | contents |
|---|---|
| cells | the leaf cells (xschem .sch and .sym), hp_ctrl (SPICE of kit cells), hp_frontend, the macro's schematic, and hp_servo's device table (hp_servo.table), from which tools/schematic_table.py types out its schematic |
| layout | the Magic scripts of the leaf cells and of the macro; hp_servo's script places and wires the devices of its schematic netlist |
| benches | ngspice decks, one per bench, the shared fixture, the bench-side top level (chain.spice) with the macro's wire loads (wire_loads.spice, generated), the trim search, the block benches of the drawn cells and the macro's own decks (benches/macro) |
| resistance | copies of the configurations of hp_bias and hp_buffer with wire resistance, run by `make resistance` |
| signoff | the configurations, the locked limits, the sign-off corners shared by the drawn cells (blocks/corners.toml) and the list of open items |
| crossings | configurations that run the benches at the crossings, outside CI |
| model | the real-number model, its self-checking bench, its sweep for the model bench, and the parameter files of each corner (params, generated) |
| rtl | hp_ctrl in SystemVerilog |
| flow | the stock flow's configuration and constraints for hp_ctrl |
| tests | pytest cases of the benches' measurements, of the crossings table and of the model bench's code, the model's test parameter files, and the planted faults |
| tools | the bandwidth, noise and model fits of the model bench, the wire-load reader of the macro, and the curve, model-plot, crossings-table and layout-picture generators |
| doc | datasheet, design review, design failures, crossings, the curves and the layout pictures |

The benches' measurements are tested on stand-in front ends with known
answers (tests/cases): a single pole, a two-pole loop, a square-law output, an
RC start-up, a noisy resistor and a tunable pole for the trim search,
including a garbled netlist that must fail. The lines of a bench that read
the inner nets of the real cells are dropped in those tests, since a stand-in
has no such nets; they are read only in the sign-off runs.

The wire-load reader (tools/wire_loads.py) is tested on a small
hand-written extraction with known sums (tests/cases/wire_loads_top.ext):
the scale of its capacitances, the couplings counted on both nets, rounding
up, and an unlabelled net, a garbled line, a missing scale line and a
missing file, which must fail.

The model bench's own code (tools/bandwidth.py, tools/noise.py,
tools/modelfit.py) is tested on responses with known answers: a single
pole, a pole pair, white and 1/f noise, a bank law and its trim, the error of
two unequal bandwidths in both orders, band edges given the wrong way round,
and a garbled response, a truncated density and a garbled parameter file
that must fail.

The schematics were first typed out from the first-cut SPICE by a conversion
script that is not part of the project; since then they are edited as the
design's sources. hp_ctrl.spice and hp_frontend.spice are hand-written.

## Planted faults

Each fault is a patch that `signoff run` applies to a copy of the project,
and each must turn a passing check into a failing one.

| fault | slip | caught by |
|---|---|---|
| tia_without_cf | Cf left out of hp_tia, in the schematic and the layout script | pm_wide, on the extracted hp_tia (43.2 deg at ss_cold) |
| bank_vfine_to_vss | the bank's VFINE tied to VSS at the top level of the chain (benches/chain.spice) | trim_overlap (-11.7 to -20.1 % at every corner) |
| gain_well_to_vdd | M3's n-well tap strapped to VDD in the layout of hp_gain | lvs of hp_gain |
| gain_source_unit_shorted | one unit of Rs shorted in hp_gain, in the schematic and the layout script | model_tz, the model's own transimpedance (76.33 dBOhm at ss_hot) |
| ctrl_code_swap | CODE[1] and CODE[0] swapped on their way to SEL in rtl/hp_ctrl.sv | logic_bench (12 failures) |
| macro_sel_crossed | the SEL2 and SEL1 straps crossed in layout/hp_frontend.tcl | lvs of hp_frontend (the bank's 4-unit and 2-unit branches swapped) |
| servo_inputs_swapped | OUT and VT swapped at hp_servo's OTA pair, in its device table and schematic; the layout script draws from the schematic's netlist, so the drawn cell follows | servo_block_residual, in `signoff run signoff/hp_servo.toml` |


## Open items

signoff/pending lists what is not met or not built, and CI prints it:

- the licon.16 flags of Magic's full rules on the kit's varactors in hp_bank
  and in the macro that holds it (two 'tool:' items), so `signoff run
  signoff/hp_bank.toml` ends SIGNOFF OPEN on DRC alone;
- the crossings that miss or give no value (see Crossings): the
  transimpedance at slow, -40 C, 1.62 V with low R and C (70.34 dBOhm) and
  at fast, 85 C, 1.98 V with high R and C (76.06 dBOhm), the 50 uA step
  above 76 dBOhm at three crossings with high R and C, the servo's noise
  share at both slow crossings with low R and C;
- the crossings of the block benches of hp_bias, hp_buffer, hp_ctrl and
  hp_servo, which have not been run.
