v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Transimpedance amplifier} -600 -680 0 0 0.4 0.4 {}
C {devices/iopin.sym} -560 -560 0 0 {name=p1 lab=IIN}
C {devices/iopin.sym} -560 -520 0 0 {name=p2 lab=FB}
C {devices/iopin.sym} -560 -480 0 0 {name=p3 lab=TOUT}
C {devices/iopin.sym} -560 -440 0 0 {name=p4 lab=VBN}
C {devices/iopin.sym} -560 -400 0 0 {name=p5 lab=VBP}
C {devices/iopin.sym} -560 -360 0 0 {name=p6 lab=EN_B}
C {devices/iopin.sym} -560 -320 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -560 -280 0 0 {name=p8 lab=VSS}
T {input stack} -20 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -440 0 0 {name=MP1 L=0.6 W=150 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -410 0 1 {name=l1 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l2 sig_type=std_logic lab=IIN}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -440 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {Input device at 400 uA, with L = 0.6 so MP1 and MP2 stay saturated at ff_hot.} 150 -448 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MP2 L=0.35 W=300 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l5 sig_type=std_logic lab=TOUT}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l6 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l7 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {cascode, vdsat under 0.17 V at ff_hot} 150 -308 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -160 0 0 {name=MN2 L=1 W=120 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l9 sig_type=std_logic lab=TOUT}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l10 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l11 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {current cap at about 400 uA, set by RREF over RDEG, long for low flicker} 150 -168 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 20 -20 2 0 {name=RDEG W=5.73 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l13 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 20 10 0 1 {name=l14 sig_type=std_logic lab=XM}
C {devices/lab_pin.sym} 40 -20 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {About 0.7 kOhm for 0.28 V at 400 uA, which keeps reference noise off TOUT.} 110 -28 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 120 0 0 {name=MN1 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 90 0 1 {name=l16 sig_type=std_logic lab=XM}
C {devices/lab_pin.sym} -20 120 0 0 {name=l17 sig_type=std_logic lab=IIN}
C {devices/lab_pin.sym} 20 150 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 120 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {input NMOS, triode below the cap} 150 112 0 0 0.2 0.2 {}
T {feedback} 1000 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1020 -440 2 0 {name=RT W=1.41 L=20.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 -470 0 1 {name=l20 sig_type=std_logic lab=TOUT}
C {devices/lab_pin.sym} 1020 -410 0 1 {name=l21 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 1040 -440 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {about 5.0 kOhm, centres the chain at 74 dBOhm} 1110 -448 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 -300 0 0 {name=CF model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l23 sig_type=std_logic lab=TOUT}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l24 sig_type=std_logic lab=FB}
T {about 0.14 pF, phase margin 62 to 70 deg} 1230 -308 0 0 0.2 0.2 {}
T {power-down} 1000 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -80 0 0 {name=MPU1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -50 0 1 {name=l25 sig_type=std_logic lab=IIN}
C {devices/lab_pin.sym} 980 -80 0 0 {name=l26 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1020 -110 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 -80 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {pull-up on IIN} 1150 -88 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 40 0 0 {name=MPU2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l29 sig_type=std_logic lab=TOUT}
C {devices/lab_pin.sym} 980 40 0 0 {name=l30 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1020 10 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 40 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {pull-up on TOUT} 1150 32 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 160 0 0 {name=MIP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 190 0 1 {name=l33 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 980 160 0 0 {name=l34 sig_type=std_logic lab=EN_B}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 160 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {EN inverter for the pull-ups} 1150 152 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 280 0 0 {name=MIN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 250 0 1 {name=l37 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 980 280 0 0 {name=l38 sig_type=std_logic lab=EN_B}
C {devices/lab_pin.sym} 1020 310 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 280 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {EN inverter for the pull-ups} 1150 272 0 0 0.2 0.2 {}
