* hp_frontend: the drawn macro's schematic, hand-written
.subckt hp_frontend VDD VSS IIN OUT EN RANGE CODE2 CODE1 CODE0 VFINE IREF

* decoder
xctrl EN RANGE_W CODE2 CODE1 CODE0 SEL3 SEL2 SEL1 SEL0 EN_B VDD VSS hp_ctrl

* bias and signal chain, the TIA's feedback node joined to IIN
xbias IREF EN EN_B EN_DLY_B VBN VBP VBF VDD VSS hp_bias
xtia IIN IIN TOUT VBN VBP EN_B VDD VSS hp_tia
xgain TOUT GOUT EN VDD VSS hp_gain
xbank GOUT VFINE SEL3 SEL2 SEL1 SEL0 VDD VSS hp_bank
xbuffer GOUT OUT VBF EN_DLY_B VDD VSS hp_buffer

* start-up offset servo, which passes RANGE on to the decoder as RANGE_W
xservo EN OUT IIN VBF RANGE RANGE_W VDD VSS hp_servo
.ends hp_frontend
