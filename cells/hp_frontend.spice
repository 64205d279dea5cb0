* hp_frontend top level, hand-written

* The whole chain with the TIA feedback node brought out, so that the loop
* bench can break it. hp_frontend below closes it.
.subckt hp_chain VDD VSS IIN FB OUT EN RANGE CODE2 CODE1 CODE0 VFINE IREF

* decoder
xctrl EN RANGE CODE2 CODE1 CODE0 SEL3 SEL2 SEL1 SEL0 EN_B VDD VSS hp_ctrl

* bias and signal chain
xbias IREF EN EN_B VBN VBP VBF VDD VSS hp_bias
xtia IIN FB TOUT VBN VBP EN_B VDD VSS hp_tia
xgain TOUT GOUT VDD VSS hp_gain
xbank GOUT VFINE SEL3 SEL2 SEL1 SEL0 VDD VSS hp_bank
xbuffer GOUT OUT VBF EN_B VDD VSS hp_buffer

* estimated wire loads between blocks, until the top level is drawn
cw_iin IIN VSS 15f
cw_fb FB VSS 5f
cw_tout TOUT VSS 20f
cw_gout GOUT VSS 25f
cw_out OUT VSS 30f
cw_vbn VBN VSS 20f
cw_vbp VBP VSS 20f
cw_vbf VBF VSS 20f
cw_enb EN_B VSS 20f
cw_sel3 SEL3 VSS 10f
cw_sel2 SEL2 VSS 10f
cw_sel1 SEL1 VSS 10f
cw_sel0 SEL0 VSS 10f
.ends hp_chain

.subckt hp_frontend VDD VSS IIN OUT EN RANGE CODE2 CODE1 CODE0 VFINE IREF
xchain VDD VSS IIN IIN OUT EN RANGE CODE2 CODE1 CODE0 VFINE IREF hp_chain
.ends hp_frontend
