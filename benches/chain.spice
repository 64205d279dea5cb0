* Bench-side top level: the six leaf cells with the top level's wire loads

* wire loads between blocks, estimated until the macro is drawn
.param wire_iin=15f wire_fb=5f wire_tout=20f wire_gout=25f wire_out=30f
+ wire_vbn=20f wire_vbp=20f wire_vbf=20f wire_en=20f wire_en_b=20f wire_en_dly_b=20f
+ wire_sel3=10f wire_sel2=10f wire_sel1=10f wire_sel0=10f

* The chain with the TIA's FB node brought out, so that the loop bench can
* break it. hp_frontend closes it.
.subckt hp_chain VDD VSS IIN FB OUT EN RANGE CODE2 CODE1 CODE0 VFINE IREF

* decoder
xctrl EN RANGE CODE2 CODE1 CODE0 SEL3 SEL2 SEL1 SEL0 EN_B VDD VSS hp_ctrl

* bias and signal chain
xbias IREF EN EN_B EN_DLY_B VBN VBP VBF VDD VSS hp_bias
xtia IIN FB TOUT VBN VBP EN_B VDD VSS hp_tia
xgain TOUT GOUT EN VDD VSS hp_gain
xbank GOUT VFINE SEL3 SEL2 SEL1 SEL0 VDD VSS hp_bank
xbuffer GOUT OUT VBF EN_DLY_B VDD VSS hp_buffer

* wire loads between blocks
cw_iin IIN VSS {wire_iin}
cw_fb FB VSS {wire_fb}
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
.ends hp_chain

.subckt hp_frontend VDD VSS IIN OUT EN RANGE CODE2 CODE1 CODE0 VFINE IREF
xchain VDD VSS IIN IIN OUT EN RANGE CODE2 CODE1 CODE0 VFINE IREF hp_chain
.ends hp_frontend
