v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -700 0 0 {name=p1 lab=GOUT}
C {devices/iopin.sym} -400 -660 0 0 {name=p2 lab=VFINE}
C {devices/iopin.sym} -400 -620 0 0 {name=p3 lab=SEL3}
C {devices/iopin.sym} -400 -580 0 0 {name=p4 lab=SEL2}
C {devices/iopin.sym} -400 -540 0 0 {name=p5 lab=SEL1}
C {devices/iopin.sym} -400 -500 0 0 {name=p6 lab=SEL0}
C {devices/iopin.sym} -400 -460 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -400 -420 0 0 {name=p8 lab=VSS}
T {An open branch is held at VSS, so its node never floats} -420 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 -500 0 0 {name=M3 L=0.15 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 -530 0 1 {name=l17 sig_type=std_logic lab=GOUT}
C {devices/lab_pin.sym} 80 -470 0 1 {name=l18 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 40 -500 0 0 {name=l19 sig_type=std_logic lab=SEL3}
C {devices/lab_pin.sym} 80 -500 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {Ron 35 ohm tt, 65 ohm worst, under 0.8 % of RD} 0 -450 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -250 0 0 {name=C0 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -280 0 0 {name=l27 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 240 -220 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {one unit, 0.81 pF at tt} 200 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_var_lvt.sym} 240 0 0 0 {name=CV0 model=cap_var_lvt W=10 L=2.5 VM=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -30 0 0 {name=l31 sig_type=std_logic lab=VFINE}
C {devices/lab_pin.sym} 240 30 0 0 {name=l32 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 200 20 0 0 {name=l33 sig_type=std_logic lab=VSS}
T {swing 18 % of u at ss_cold} 200 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 -250 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 -280 0 0 {name=l36 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 440 -220 0 0 {name=l37 sig_type=std_logic lab=VSS}
T {one unit, 0.81 pF at tt} 400 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_var_lvt.sym} 440 0 0 0 {name=CV1 model=cap_var_lvt W=10 L=2.5 VM=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l40 sig_type=std_logic lab=VFINE}
C {devices/lab_pin.sym} 440 30 0 0 {name=l41 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 400 20 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {swing 18 % of u at ss_cold} 400 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -250 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 -280 0 0 {name=l45 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 640 -220 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {one unit, 0.81 pF at tt} 600 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_var_lvt.sym} 640 0 0 0 {name=CV2 model=cap_var_lvt W=10 L=2.5 VM=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l49 sig_type=std_logic lab=VFINE}
C {devices/lab_pin.sym} 640 30 0 0 {name=l50 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 600 20 0 0 {name=l51 sig_type=std_logic lab=VSS}
T {swing 18 % of u at ss_cold} 600 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -250 0 0 {name=C3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 -280 0 0 {name=l54 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 840 -220 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {one unit, 0.81 pF at tt} 800 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_var_lvt.sym} 840 0 0 0 {name=CV3 model=cap_var_lvt W=10 L=2.5 VM=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 -30 0 0 {name=l58 sig_type=std_logic lab=VFINE}
C {devices/lab_pin.sym} 840 30 0 0 {name=l59 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 800 20 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {swing 18 % of u at ss_cold} 800 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 -250 0 0 {name=C4 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -280 0 0 {name=l63 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 1040 -220 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {one unit, 0.81 pF at tt} 1000 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_var_lvt.sym} 1040 0 0 0 {name=CV4 model=cap_var_lvt W=10 L=2.5 VM=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=l67 sig_type=std_logic lab=VFINE}
C {devices/lab_pin.sym} 1040 30 0 0 {name=l68 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 1000 20 0 0 {name=l69 sig_type=std_logic lab=VSS}
T {swing 18 % of u at ss_cold} 1000 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 -250 0 0 {name=C5 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -280 0 0 {name=l72 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 1240 -220 0 0 {name=l73 sig_type=std_logic lab=VSS}
T {one unit, 0.81 pF at tt} 1200 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_var_lvt.sym} 1240 0 0 0 {name=CV5 model=cap_var_lvt W=10 L=2.5 VM=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -30 0 0 {name=l76 sig_type=std_logic lab=VFINE}
C {devices/lab_pin.sym} 1240 30 0 0 {name=l77 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 1200 20 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {swing 18 % of u at ss_cold} 1200 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 -250 0 0 {name=C6 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 -280 0 0 {name=l81 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 1440 -220 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {one unit, 0.81 pF at tt} 1400 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_var_lvt.sym} 1440 0 0 0 {name=CV6 model=cap_var_lvt W=10 L=2.5 VM=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 -30 0 0 {name=l85 sig_type=std_logic lab=VFINE}
C {devices/lab_pin.sym} 1440 30 0 0 {name=l86 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 1400 20 0 0 {name=l87 sig_type=std_logic lab=VSS}
T {swing 18 % of u at ss_cold} 1400 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 -250 0 0 {name=C7 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1640 -280 0 0 {name=l90 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 1640 -220 0 0 {name=l91 sig_type=std_logic lab=VSS}
T {one unit, 0.81 pF at tt} 1600 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_var_lvt.sym} 1640 0 0 0 {name=CV7 model=cap_var_lvt W=10 L=2.5 VM=1 spiceprefix=X}
C {devices/lab_pin.sym} 1640 -30 0 0 {name=l94 sig_type=std_logic lab=VFINE}
C {devices/lab_pin.sym} 1640 30 0 0 {name=l95 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 1600 20 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {swing 18 % of u at ss_cold} 1600 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 -500 0 0 {name=M2 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -530 0 1 {name=l99 sig_type=std_logic lab=GOUT}
C {devices/lab_pin.sym} 1980 -470 0 1 {name=l100 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 1940 -500 0 0 {name=l101 sig_type=std_logic lab=SEL2}
C {devices/lab_pin.sym} 1980 -500 0 1 {name=l102 sig_type=std_logic lab=VSS}
T {half of M3 for half the branch} 1900 -450 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2140 -250 0 0 {name=C8 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2140 -280 0 0 {name=l109 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 2140 -220 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {one unit, 0.81 pF at tt} 2100 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_var_lvt.sym} 2140 0 0 0 {name=CV8 model=cap_var_lvt W=10 L=2.5 VM=1 spiceprefix=X}
C {devices/lab_pin.sym} 2140 -30 0 0 {name=l113 sig_type=std_logic lab=VFINE}
C {devices/lab_pin.sym} 2140 30 0 0 {name=l114 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 2100 20 0 0 {name=l115 sig_type=std_logic lab=VSS}
T {swing 18 % of u at ss_cold} 2100 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 -250 0 0 {name=C9 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2340 -280 0 0 {name=l118 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 2340 -220 0 0 {name=l119 sig_type=std_logic lab=VSS}
T {one unit, 0.81 pF at tt} 2300 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_var_lvt.sym} 2340 0 0 0 {name=CV9 model=cap_var_lvt W=10 L=2.5 VM=1 spiceprefix=X}
C {devices/lab_pin.sym} 2340 -30 0 0 {name=l122 sig_type=std_logic lab=VFINE}
C {devices/lab_pin.sym} 2340 30 0 0 {name=l123 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 2300 20 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {swing 18 % of u at ss_cold} 2300 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2540 -250 0 0 {name=C10 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2540 -280 0 0 {name=l127 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 2540 -220 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {one unit, 0.81 pF at tt} 2500 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_var_lvt.sym} 2540 0 0 0 {name=CV10 model=cap_var_lvt W=10 L=2.5 VM=1 spiceprefix=X}
C {devices/lab_pin.sym} 2540 -30 0 0 {name=l131 sig_type=std_logic lab=VFINE}
C {devices/lab_pin.sym} 2540 30 0 0 {name=l132 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 2500 20 0 0 {name=l133 sig_type=std_logic lab=VSS}
T {swing 18 % of u at ss_cold} 2500 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2740 -250 0 0 {name=C11 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2740 -280 0 0 {name=l136 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 2740 -220 0 0 {name=l137 sig_type=std_logic lab=VSS}
T {one unit, 0.81 pF at tt} 2700 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_var_lvt.sym} 2740 0 0 0 {name=CV11 model=cap_var_lvt W=10 L=2.5 VM=1 spiceprefix=X}
C {devices/lab_pin.sym} 2740 -30 0 0 {name=l140 sig_type=std_logic lab=VFINE}
C {devices/lab_pin.sym} 2740 30 0 0 {name=l141 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 2700 20 0 0 {name=l142 sig_type=std_logic lab=VSS}
T {swing 18 % of u at ss_cold} 2700 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3060 -500 0 0 {name=M1 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3080 -530 0 1 {name=l145 sig_type=std_logic lab=GOUT}
C {devices/lab_pin.sym} 3080 -470 0 1 {name=l146 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 3040 -500 0 0 {name=l147 sig_type=std_logic lab=SEL1}
C {devices/lab_pin.sym} 3080 -500 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {quarter of M3} 3000 -450 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3240 -250 0 0 {name=C12 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3240 -280 0 0 {name=l155 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 3240 -220 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {one unit, 0.81 pF at tt} 3200 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_var_lvt.sym} 3240 0 0 0 {name=CV12 model=cap_var_lvt W=10 L=2.5 VM=1 spiceprefix=X}
C {devices/lab_pin.sym} 3240 -30 0 0 {name=l159 sig_type=std_logic lab=VFINE}
C {devices/lab_pin.sym} 3240 30 0 0 {name=l160 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 3200 20 0 0 {name=l161 sig_type=std_logic lab=VSS}
T {swing 18 % of u at ss_cold} 3200 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3440 -250 0 0 {name=C13 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3440 -280 0 0 {name=l164 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 3440 -220 0 0 {name=l165 sig_type=std_logic lab=VSS}
T {one unit, 0.81 pF at tt} 3400 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_var_lvt.sym} 3440 0 0 0 {name=CV13 model=cap_var_lvt W=10 L=2.5 VM=1 spiceprefix=X}
C {devices/lab_pin.sym} 3440 -30 0 0 {name=l168 sig_type=std_logic lab=VFINE}
C {devices/lab_pin.sym} 3440 30 0 0 {name=l169 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 3400 20 0 0 {name=l170 sig_type=std_logic lab=VSS}
T {swing 18 % of u at ss_cold} 3400 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3760 -500 0 0 {name=M0 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3780 -530 0 1 {name=l173 sig_type=std_logic lab=GOUT}
C {devices/lab_pin.sym} 3780 -470 0 1 {name=l174 sig_type=std_logic lab=B0}
C {devices/lab_pin.sym} 3740 -500 0 0 {name=l175 sig_type=std_logic lab=SEL0}
C {devices/lab_pin.sym} 3780 -500 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {eighth of M3, even nf keeps GOUT on the inner drains} 3700 -450 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3940 -250 0 0 {name=C14 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3940 -280 0 0 {name=l183 sig_type=std_logic lab=B0}
C {devices/lab_pin.sym} 3940 -220 0 0 {name=l184 sig_type=std_logic lab=VSS}
T {one unit, 0.81 pF at tt} 3900 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_var_lvt.sym} 3940 0 0 0 {name=CV14 model=cap_var_lvt W=10 L=2.5 VM=1 spiceprefix=X}
C {devices/lab_pin.sym} 3940 -30 0 0 {name=l187 sig_type=std_logic lab=VFINE}
C {devices/lab_pin.sym} 3940 30 0 0 {name=l188 sig_type=std_logic lab=B0}
C {devices/lab_pin.sym} 3900 20 0 0 {name=l189 sig_type=std_logic lab=VSS}
T {swing 18 % of u at ss_cold} 3900 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 -780 0 0 {name=MI3P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -810 0 1 {name=l901 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 -780 0 0 {name=l902 sig_type=std_logic lab=SEL3}
C {devices/lab_pin.sym} 280 -750 0 1 {name=l903 sig_type=std_logic lab=SELB3}
C {devices/lab_pin.sym} 280 -780 0 1 {name=l904 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 -660 0 0 {name=MI3N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -690 0 1 {name=l905 sig_type=std_logic lab=SELB3}
C {devices/lab_pin.sym} 240 -660 0 0 {name=l906 sig_type=std_logic lab=SEL3}
C {devices/lab_pin.sym} 280 -630 0 1 {name=l907 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 -660 0 1 {name=l908 sig_type=std_logic lab=VSS}
T {local inverter, minimum size} 200 -850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 -660 0 0 {name=MD3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -690 0 1 {name=l909 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 460 -660 0 0 {name=l910 sig_type=std_logic lab=SELB3}
C {devices/lab_pin.sym} 500 -630 0 1 {name=l911 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 -660 0 1 {name=l912 sig_type=std_logic lab=VSS}
T {holds B3 at VSS while open} 440 -610 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 -780 0 0 {name=MI2P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 -810 0 1 {name=l913 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2140 -780 0 0 {name=l914 sig_type=std_logic lab=SEL2}
C {devices/lab_pin.sym} 2180 -750 0 1 {name=l915 sig_type=std_logic lab=SELB2}
C {devices/lab_pin.sym} 2180 -780 0 1 {name=l916 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2160 -660 0 0 {name=MI2N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 -690 0 1 {name=l917 sig_type=std_logic lab=SELB2}
C {devices/lab_pin.sym} 2140 -660 0 0 {name=l918 sig_type=std_logic lab=SEL2}
C {devices/lab_pin.sym} 2180 -630 0 1 {name=l919 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2180 -660 0 1 {name=l920 sig_type=std_logic lab=VSS}
T {local inverter, minimum size} 2100 -850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2380 -660 0 0 {name=MD2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -690 0 1 {name=l921 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 2360 -660 0 0 {name=l922 sig_type=std_logic lab=SELB2}
C {devices/lab_pin.sym} 2400 -630 0 1 {name=l923 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2400 -660 0 1 {name=l924 sig_type=std_logic lab=VSS}
T {holds B2 at VSS while open} 2340 -610 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3260 -780 0 0 {name=MI1P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3280 -810 0 1 {name=l925 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3240 -780 0 0 {name=l926 sig_type=std_logic lab=SEL1}
C {devices/lab_pin.sym} 3280 -750 0 1 {name=l927 sig_type=std_logic lab=SELB1}
C {devices/lab_pin.sym} 3280 -780 0 1 {name=l928 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3260 -660 0 0 {name=MI1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3280 -690 0 1 {name=l929 sig_type=std_logic lab=SELB1}
C {devices/lab_pin.sym} 3240 -660 0 0 {name=l930 sig_type=std_logic lab=SEL1}
C {devices/lab_pin.sym} 3280 -630 0 1 {name=l931 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3280 -660 0 1 {name=l932 sig_type=std_logic lab=VSS}
T {local inverter, minimum size} 3200 -850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3480 -660 0 0 {name=MD1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3500 -690 0 1 {name=l933 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 3460 -660 0 0 {name=l934 sig_type=std_logic lab=SELB1}
C {devices/lab_pin.sym} 3500 -630 0 1 {name=l935 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3500 -660 0 1 {name=l936 sig_type=std_logic lab=VSS}
T {holds B1 at VSS while open} 3440 -610 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3960 -780 0 0 {name=MI0P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3980 -810 0 1 {name=l937 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3940 -780 0 0 {name=l938 sig_type=std_logic lab=SEL0}
C {devices/lab_pin.sym} 3980 -750 0 1 {name=l939 sig_type=std_logic lab=SELB0}
C {devices/lab_pin.sym} 3980 -780 0 1 {name=l940 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3960 -660 0 0 {name=MI0N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3980 -690 0 1 {name=l941 sig_type=std_logic lab=SELB0}
C {devices/lab_pin.sym} 3940 -660 0 0 {name=l942 sig_type=std_logic lab=SEL0}
C {devices/lab_pin.sym} 3980 -630 0 1 {name=l943 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3980 -660 0 1 {name=l944 sig_type=std_logic lab=VSS}
T {local inverter, minimum size} 3900 -850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4180 -660 0 0 {name=MD0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4200 -690 0 1 {name=l945 sig_type=std_logic lab=B0}
C {devices/lab_pin.sym} 4160 -660 0 0 {name=l946 sig_type=std_logic lab=SELB0}
C {devices/lab_pin.sym} 4200 -630 0 1 {name=l947 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4200 -660 0 1 {name=l948 sig_type=std_logic lab=VSS}
T {holds B0 at VSS while open} 4140 -610 0 0 0.15 0.15 {}
