# Hierarchical extraction of the drawn macro, for tools/wire_loads.py
addpath ../layout
addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
load hp_frontend
extract path .
extract all
quit -noprompt
