* hp_ctrl: bank select decoder, sky130_fd_sc_hd cells
.subckt hp_ctrl EN RANGE CODE2 CODE1 CODE0 SEL3 SEL2 SEL1 SEL0 EN_B VDD VSS
Xsel3 EN RANGE VSS VSS VDD VDD SEL3 sky130_fd_sc_hd__and2_1
Xsel2 EN RANGE CODE2 VSS VSS VDD VDD SEL2 sky130_fd_sc_hd__and3_1
Xsel1 EN RANGE CODE1 VSS VSS VDD VDD SEL1 sky130_fd_sc_hd__and3_1
Xsel0 EN RANGE CODE0 VSS VSS VDD VDD SEL0 sky130_fd_sc_hd__and3_1
Xen_b EN VSS VSS VDD VDD EN_B sky130_fd_sc_hd__inv_2
.ends
