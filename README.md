# humanpulse-frontend

humanpulse-frontend is a photodiode transimpedance front end in SKY130 that
reads a pulse-oximetry or near-infrared photodiode and drives a
microcontroller's ADC. It gives 74 dBOhm in two pin-selected ranges: a wide
range of more than 40 MHz for modulated light, and a narrow range whose 2 MHz
pole is set by a tunable capacitor bank. The bank combines binary-weighted
MIM branches (the coarse code) with a MOS varactor in each branch, tuned by a
fine voltage, and needs no inductive peaking.

This release is the first cut on transistors: every analog block is an
xschem schematic of kit devices, simulated at five corners and with mismatch.
Nothing is drawn yet, and the model, the control logic's SystemVerilog and
its flow come later (see Open items).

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
                          | VBN VBP                             | VBF
  IREF (10 uA in) --> hp_bias ----------------------------------+
  EN RANGE CODE2..0 --> hp_ctrl --> SEL3..SEL0, EN_B
```

The TIA is a cascoded inverter: MP1 (lvt PMOS) gives the transconductance,
MN2 caps the current at about 400 uA, and Rt with Cf closes the loop. The gain
stage is a source-degenerated lvt PMOS in its own n-well whose gain is the
ratio of two strings of one res_high_po unit. The bank loads GOUT in the narrow
range, and a body-tied PMOS follower drives OUT.

## Results

Every figure below comes from one `signoff run signoff/humanpulse.toml` of
this tree on the schematic netlists, since no cell is drawn yet. The run
column names the bench of that run. "Worst" is the corner value nearest
its limit, as the sign-off tool reports it; the range spans the five corners.

| figure | limit | tt | worst | range over corners | source | run |
|---|---|---|---|---|---|---|
| transimpedance, wide range | 72 to 76 dBOhm | 74.12 | 75.48 (ss_hot) | 72.55 to 75.48 | schematic | ac_wide |
| transimpedance, narrow range | 72 to 76 dBOhm | 74.11 | 75.47 (ss_hot) | 72.54 to 75.47 | schematic | ac_narrow |
| wide-range bandwidth | at least 40 MHz | 104.8 | 91.6 (ff_hot) | 91.6 to 124.6 | schematic | ac_wide |
| narrow-range bandwidth after trim | 1.9 to 2.1 MHz | 2.000 | 2.000 | 2.000 to 2.000 | schematic | trim |
| phase margin, wide range | at least 50 deg | 63.9 | 62.8 (ss_cold) | 62.8 to 69.1 | schematic | loop |
| phase margin, narrow range | at least 50 deg | 64.4 | 62.2 (ss_cold) | 62.2 to 69.9 | schematic | loop |
| input noise, narrow, 1 kHz to 2 MHz | at most 10 nA rms | 6.46 | 8.28 (ff_hot) | 4.85 to 8.28 | schematic | noise |
| quiescent OUT | 0.5 to 1.3 V | 0.885 | 0.749 (ff_hot) | 0.749 to 1.009 | schematic | tran |
| OUT at 50 uA | 0.3 to 1.5 V | 1.148 | 1.312 (ss_cold) | 0.970 to 1.312 | schematic | tran |
| transimpedance from the 50 uA step | 72 to 76 dBOhm, tt | 74.44 | 74.44 | tt only | schematic | tran |
| the same at every corner (project row) | 72 to 76 dBOhm | 74.44 | 75.69 (ss_hot) | 72.92 to 75.69 | schematic | tran |
| start-up from EN, both ranges | at most 10 us | 1.35 wide, 1.45 narrow | 1.71 (ff_hot) | 0.72 to 1.71 | schematic | startup |
| power, 1.8 V, 27 C | at most 3.0 mW | 1.40 | 1.40 | tt only | schematic | tran |
| mismatch yield, 100 samples | at least 0.97 | not run at tt | 1.00 (ss_hot and ss_cold) | 1.00 | schematic | mc |
| THD, 25 uA +- 25 uA at 1 MHz (stretch) | at most -40 dBc | -42.5 | -41.4 (ff_hot) | -49.8 to -41.4 | schematic | thd |
| overlap of adjacent codes (project row) | at least 0 % | 9.9 | 5.3 (ss_hot) | 5.3 to 16.3 | schematic | trim |
| room above 2 MHz at code 0 (project row) | at least 3 % | 47.4 | 14.1 (ss_hot) | 14.1 to 95.6 | schematic | trim |
| room below 2 MHz at code 7 (project row) | at least 3 % | 35.2 | 17.0 (ff_cold) | 17.0 to 48.2 | schematic | trim |
| model against transistors, bandwidth | at most 10 % | | | | none | not built |
| control logic bench and reset test | 0 failures | | | | none | not built |
| flow slack and violations | 0 or better | | | | none | not built |

In the mismatch runs the quiescent OUT stayed within 0.900 to 0.917 V at
ss_hot and 1.002 to 1.017 V at ss_cold, and the wide-range bandwidth within
89.8 to 93.2 MHz and 119.0 to 122.8 MHz.

The terms of the transimpedance are printed at every corner by ac_wide (TIA,
gain stage and buffer in dB) and by the tia deck (Z_TIA, Rt and 1/gm_T), so
that a drift shows where it starts. At tt the TIA gives 4.52 kOhm from an Rt of
4.98 kOhm and 1/gm_T of 0.46 kOhm (`make sim`, tia).

Curves at tt, made by `make plots` (tools/curves.py writes them):

![transimpedance](doc/img/transimpedance_tt.png)
![bank tuning](doc/img/tuning_tt.png)
![input noise](doc/img/noise_tt.png)
![step](doc/img/step_tt.png)

The tuning curves at ss_cold are in doc/img/tuning_ss_cold.png.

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
off. It also needs ngspice, xschem, make, Python 3 with pytest, and the
sky130A kit under $PDK_ROOT.

- `make sim` builds the netlists from the schematics and runs the main
  benches at tt.
- `make check` builds the netlists, runs the project's tests (pytest) and
  runs `signoff run` on each configuration in signoff/. CI runs this.
- `make plots` redraws the curves in doc/img.

CI (`.ci/run`) installs rsync, make and pytest, copies the locked limits
with `rsync -rl --exclude pending ../shared/lock/ .`, runs `make check` and
prints signoff/pending. Two whole CI runs on a clean clone took 71 s and 87 s
on 8 cores, of which the sign-off took 65 to 70 s.

## Layout of the tree

| folder | contents |
|---|---|
| cells | the leaf cells (xschem .sch and .sym), hp_ctrl (SPICE of kit cells) and hp_frontend, the top level |
| benches | ngspice decks, one per bench, the shared fixture, and the trim search |
| signoff | the configuration, the locked limits and the list of open items |
| tests | pytest cases of the benches' measurements on stand-in circuits, and the planted faults |
| tools | the curve generator |
| doc | design review, design failures and the curves |

The benches' measurements are tested on stand-in front ends with known
answers (tests/cases): a single pole, a two-pole loop, a square-law output, an
RC start-up, a noisy resistor and a tunable pole for the trim search,
including a garbled netlist that must fail. The per-device noise and device
current probes are dropped in those tests, since a stand-in has no such
devices; they are read only in the sign-off runs.

The schematics were first typed out from the first-cut SPICE by a conversion
script that is not part of the project; since then they are edited as the
design's sources. hp_ctrl.spice and hp_frontend.spice are hand-written.

## Open items

signoff/pending lists what is not built or not met yet: the real-number
model, the control logic's SystemVerilog, bench and flow, the three layouts
(and so every row on the extracted layout), and the planted faults that come
with them. CI prints the list.
