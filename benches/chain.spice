* Bench-side top level: the seven leaf cells with the top level's wire loads

* Wire loads between blocks, read from the drawn macro. FB is joined to IIN
* by one via stack at hp_tia's corner, so its strap is in wire_iin.
.include wire_loads.spice

* The chain with the TIA's FB node brought out, so that the loop bench can
* break it. hp_frontend closes it.
.subckt hp_chain VDD VSS IIN FB OUT EN RANGE CODE2 CODE1 CODE0 VFINE IREF

* decoder, RANGE through the servo, which holds every SEL low during its window
xctrl EN RANGE_W CODE2 CODE1 CODE0 SEL3 SEL2 SEL1 SEL0 EN_B VDD VSS hp_ctrl

* bias and signal chain
xbias IREF EN EN_B EN_DLY_B VBN VBP VBF VDD VSS hp_bias
xtia IIN FB TOUT VBN VBP EN_B VDD VSS hp_tia
xgain TOUT GOUT EN VDD VSS hp_gain
xbank GOUT VFINE SEL3 SEL2 SEL1 SEL0 VDD VSS hp_bank
xbuffer GOUT OUT VBF EN_DLY_B VDD VSS hp_buffer

* Start-up offset servo, its supply through probes so that a deck can read
* its own current
xservo EN OUT IIN VBF RANGE RANGE_W SERVO_VDD SERVO_VSS hp_servo
vservo_vdd VDD SERVO_VDD 0
vservo_vss SERVO_VSS VSS 0

* The servo's window switch and hold nodes, its supply detector's output DT
* and its power-on timer's capacitor PON, nets that its layout labels, each
* behind 1e15 Ohm until a deck forces it (benches/servo_held.spice). CHP and
* PON are forced from VDD, so that they follow a supply ramp. WS's source
* has a waveform that a transient deck may set.
vforce_ws force_ws 0 dc 0 pwl(0 0 1 0)
rforce_ws force_ws xservo.ws 1e15
vforce_n force_n 0 0
rforce_n force_n xservo.chn 1e15
vforce_p VDD force_p 0
rforce_p force_p xservo.chp 1e15
vforce_dt force_dt 0 0
rforce_dt force_dt xservo.dt 1e15
vforce_pon VDD force_pon 0
rforce_pon force_pon xservo.pon 1e15
* GOUT, pinned behind 1e15 Ohm until a deck that sets the servo's held
* state (benches/servo_held.spice) lowers that to 1 mOhm: through 1 GH, a
* short at DC and over 6 TOhm from 1 kHz up, so that the pin bears on no AC
* or noise figure.
vforce_gout force_gout 0 0
lforce_gout force_gout force_gout_l 1e9
rforce_gout force_gout_l GOUT 1e15

* wire loads between blocks
cw_iin IIN VSS {wire_iin}
cw_tout TOUT VSS {wire_tout}
cw_gout GOUT VSS {wire_gout}
cw_out OUT VSS {wire_out}
cw_vbn VBN VSS {wire_vbn}
cw_vbp VBP VSS {wire_vbp}
cw_vbf VBF VSS {wire_vbf}
cw_en EN VSS {wire_en}
cw_enb EN_B VSS {wire_en_b}
cw_en_dly_b EN_DLY_B VSS {wire_en_dly_b}
cw_sel3 SEL3 VSS {wire_sel3}
cw_sel2 SEL2 VSS {wire_sel2}
cw_sel1 SEL1 VSS {wire_sel1}
cw_sel0 SEL0 VSS {wire_sel0}
cw_range_w RANGE_W VSS {wire_range_w}
.ends hp_chain

.subckt hp_frontend VDD VSS IIN OUT EN RANGE CODE2 CODE1 CODE0 VFINE IREF
xchain VDD VSS IIN IIN OUT EN RANGE CODE2 CODE1 CODE0 VFINE IREF hp_chain
.ends hp_frontend
