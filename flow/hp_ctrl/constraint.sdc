current_design hp_ctrl

# virtual clock of a microcontroller's register interface, 100 MHz
create_clock -name mcu_clock -period 10.0

set inputs  [all_inputs]
set outputs [all_outputs]

# Every output carries the largest load, SEL[3]'s: the gate of the bank's
# 32 um base switch and its wire, about 70 fF.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.07 $outputs

# delays on every port
set_input_delay  -clock mcu_clock -max 2.0 $inputs
set_input_delay  -clock mcu_clock -min 0.5 $inputs
set_output_delay -clock mcu_clock -max 2.0 $outputs
set_output_delay -clock mcu_clock -min 0.0 $outputs

# 5 % derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
