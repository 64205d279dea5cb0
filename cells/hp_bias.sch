v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias for the TIA and the buffer} -600 -680 0 0 0.4 0.4 {}
C {devices/iopin.sym} -560 -560 0 0 {name=p1 lab=IREF}
C {devices/iopin.sym} -560 -520 0 0 {name=p2 lab=EN}
C {devices/iopin.sym} -560 -480 0 0 {name=p3 lab=EN_B}
C {devices/iopin.sym} -560 -440 0 0 {name=p4 lab=VBN}
C {devices/iopin.sym} -560 -400 0 0 {name=p5 lab=VBP}
C {devices/iopin.sym} -560 -360 0 0 {name=p6 lab=VBF}
C {devices/iopin.sym} -560 -320 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -560 -280 0 0 {name=p8 lab=VSS}
T {reference and VBN} -20 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -440 0 0 {name=MBN L=8 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l2 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 -410 0 1 {name=l3 sig_type=std_logic lab=SR}
C {devices/lab_pin.sym} 20 -440 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {IREF diode, large area for low flicker noise} 150 -448 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 20 -300 2 0 {name=RREF W=0.69 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l5 sig_type=std_logic lab=SR}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 40 -300 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {About 28 kOhm for 0.28 V at 10 uA, and with RDEG it sets the TIA current.} 110 -308 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -160 0 0 {name=MSH L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l8 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l9 sig_type=std_logic lab=EN_B}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {shunts IREF when off} 150 -168 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 20 -20 2 0 {name=RF W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l12 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 10 0 1 {name=l13 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 40 -20 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {VBN filter, about 0.8 us with CFB} 110 -28 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 20 120 0 0 {name=CFB model=cap_mim_m3_1 W=90 L=90 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 90 0 1 {name=l15 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 150 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {about 16 pF, keeps reference noise off TOUT} 90 112 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MPDN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l17 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} -20 260 0 0 {name=l18 sig_type=std_logic lab=EN_B}
C {devices/lab_pin.sym} 20 290 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 260 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {pulls VBN low when off} 150 252 0 0 0.2 0.2 {}
T {cascode bias VBP} 1000 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -440 0 0 {name=MBP L=0.35 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -410 0 1 {name=l21 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 980 -440 0 0 {name=l22 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1020 -470 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 -440 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {Diode at about 12 x the density of MP2, so MP1 gets vdsat plus 30 to 60 mV.} 1150 -448 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MPUP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l25 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l26 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {pulls VBP to VDD when off} 1150 -308 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -160 0 0 {name=MNP L=8 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -190 0 1 {name=l29 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 980 -160 0 0 {name=l30 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l31 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 1020 -160 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {10 uA for the cascode bias} 1150 -168 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1020 -20 2 0 {name=RSP W=0.69 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 -50 0 1 {name=l33 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 1020 10 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1040 -20 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {same as RREF, 10 uA} 1110 -28 0 0 0.2 0.2 {}
T {buffer bias VBF} 2000 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -440 0 0 {name=MBF L=2 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -410 0 1 {name=l36 sig_type=std_logic lab=VBF}
C {devices/lab_pin.sym} 1980 -440 0 0 {name=l37 sig_type=std_logic lab=VBF}
C {devices/lab_pin.sym} 2020 -470 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 -440 0 1 {name=l39 sig_type=std_logic lab=VDD}
T {VBF diode, mirrors 1:5 into MCS} 2150 -448 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -300 0 0 {name=MPUF L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -270 0 1 {name=l40 sig_type=std_logic lab=VBF}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l41 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 2020 -330 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 -300 0 1 {name=l43 sig_type=std_logic lab=VDD}
T {pulls VBF to VDD when off} 2150 -308 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -160 0 0 {name=MNF L=8 W=96 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -190 0 1 {name=l44 sig_type=std_logic lab=VBF}
C {devices/lab_pin.sym} 1980 -160 0 0 {name=l45 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 2020 -130 0 1 {name=l46 sig_type=std_logic lab=SF}
C {devices/lab_pin.sym} 2020 -160 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {60 uA, so the 1:5 mirror adds little noise at OUT} 2150 -168 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2020 -20 2 0 {name=RSF W=1.41 L=20.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2020 -50 0 1 {name=l48 sig_type=std_logic lab=SF}
C {devices/lab_pin.sym} 2020 10 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2040 -20 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {a sixth of RREF for 60 uA} 2110 -28 0 0 0.2 0.2 {}
