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
C {devices/iopin.sym} -560 -440 0 0 {name=p4 lab=EN_DLY_B}
C {devices/iopin.sym} -560 -400 0 0 {name=p5 lab=VBN}
C {devices/iopin.sym} -560 -360 0 0 {name=p6 lab=VBP}
C {devices/iopin.sym} -560 -320 0 0 {name=p7 lab=VBF}
C {devices/iopin.sym} -560 -280 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -560 -240 0 0 {name=p9 lab=VSS}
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
C {devices/lab_pin.sym} 20 -50 0 1 {name=l12 sig_type=std_logic lab=RFT}
C {devices/lab_pin.sym} 20 10 0 1 {name=l13 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 40 -20 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {VBN filter, about 1.2 us with CFB and the reference diode} 110 -28 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MRF L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l101 sig_type=std_logic lab=RFT}
C {devices/lab_pin.sym} -20 400 0 0 {name=l102 sig_type=std_logic lab=EN_DLY_B}
C {devices/lab_pin.sym} 20 430 0 1 {name=l103 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 400 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {Opens RF while VBN is precharged, so that the 10 uA of IREF charges only the gates on IREF. No DC current flows, so its on resistance only adds a little to RF.} 150 392 0 0 0.2 0.2 {}
T {delay of EN} 3000 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -440 0 0 {name=MDLY L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 -470 0 1 {name=l105 sig_type=std_logic lab=DLY}
C {devices/lab_pin.sym} 2980 -440 0 0 {name=l106 sig_type=std_logic lab=VBF}
C {devices/lab_pin.sym} 3020 -410 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3020 -440 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {About 1 uA, a 1/57 copy of MBF, so the delay starts once the bias is up and scales with IREF.} 3150 -448 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3020 -320 0 0 {name=CDLY model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -350 0 1 {name=l109 sig_type=std_logic lab=DLY}
C {devices/lab_pin.sym} 3020 -290 0 1 {name=l110 sig_type=std_logic lab=VSS}
T {About 1 pF. The pulse lasts 0.95 us (ff_cold) to 1.36 us (ss_hot), 1.13 us at tt.} 3090 -328 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -200 0 0 {name=MRST L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -230 0 1 {name=l111 sig_type=std_logic lab=DLY}
C {devices/lab_pin.sym} 2980 -200 0 0 {name=l112 sig_type=std_logic lab=EN_B}
C {devices/lab_pin.sym} 3020 -170 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3020 -200 0 1 {name=l114 sig_type=std_logic lab=VSS}
T {empties CDLY as soon as EN falls} 3150 -208 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -60 0 0 {name=MNI1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -90 0 1 {name=l115 sig_type=std_logic lab=EN_DLY_B}
C {devices/lab_pin.sym} 2980 -60 0 0 {name=l116 sig_type=std_logic lab=DLY}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3020 -60 0 1 {name=l118 sig_type=std_logic lab=VSS}
T {EN_DLY_B = not DLY, drives MPD in hp_buffer} 3150 -68 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 60 0 0 {name=MPI1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l119 sig_type=std_logic lab=EN_DLY_B}
C {devices/lab_pin.sym} 2980 60 0 0 {name=l120 sig_type=std_logic lab=DLY}
C {devices/lab_pin.sym} 3020 90 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3020 60 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 200 0 0 {name=MNI2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 170 0 1 {name=l123 sig_type=std_logic lab=PRE_B}
C {devices/lab_pin.sym} 2980 200 0 0 {name=l124 sig_type=std_logic lab=EN_DLY_B}
C {devices/lab_pin.sym} 3020 230 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3020 200 0 1 {name=l126 sig_type=std_logic lab=VSS}
T {PRE_B is low while the precharge runs} 3150 192 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 320 0 0 {name=MPI2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 290 0 1 {name=l127 sig_type=std_logic lab=PRE_B}
C {devices/lab_pin.sym} 2980 320 0 0 {name=l128 sig_type=std_logic lab=EN_DLY_B}
C {devices/lab_pin.sym} 3020 350 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3020 320 0 1 {name=l130 sig_type=std_logic lab=VDD}
T {precharge of VBN} 4000 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 -440 0 0 {name=MGS L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4020 -470 0 1 {name=l131 sig_type=std_logic lab=NRG}
C {devices/lab_pin.sym} 3980 -440 0 0 {name=l132 sig_type=std_logic lab=PRE_B}
C {devices/lab_pin.sym} 4020 -410 0 1 {name=l133 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 4020 -440 0 1 {name=l134 sig_type=std_logic lab=VDD}
T {Joins MNR to IREF during the pulse. Switching the gate, not the drain, keeps MNR from kicking IREF at the end.} 4150 -448 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -320 0 0 {name=MGD L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 -350 0 1 {name=l135 sig_type=std_logic lab=NRG}
C {devices/lab_pin.sym} 3980 -320 0 0 {name=l136 sig_type=std_logic lab=PRE_B}
C {devices/lab_pin.sym} 4020 -290 0 1 {name=l137 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4020 -320 0 1 {name=l138 sig_type=std_logic lab=VSS}
T {holds MNR off after the pulse} 4150 -328 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 -320 0 0 {name=MGE L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4620 -350 0 1 {name=l192 sig_type=std_logic lab=NRG}
C {devices/lab_pin.sym} 4580 -320 0 0 {name=l193 sig_type=std_logic lab=EN_B}
C {devices/lab_pin.sym} 4620 -290 0 1 {name=l194 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4620 -320 0 1 {name=l195 sig_type=std_logic lab=VSS}
T {Holds MNR off while EN is low. MGS and MGD are both off then, and a floating NRG let the replica draw about 1 uA.} 4750 -328 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -200 0 0 {name=MNR L=8 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 -230 0 1 {name=l139 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 3980 -200 0 0 {name=l140 sig_type=std_logic lab=NRG}
C {devices/lab_pin.sym} 4020 -170 0 1 {name=l141 sig_type=std_logic lab=SNR}
C {devices/lab_pin.sym} 4020 -200 0 1 {name=l142 sig_type=std_logic lab=VSS}
T {one unit of MBN, 10 uA} 4150 -208 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4020 -80 2 0 {name=RNR W=0.69 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4020 -110 0 1 {name=l143 sig_type=std_logic lab=SNR}
C {devices/lab_pin.sym} 4020 -50 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4040 -80 0 1 {name=l145 sig_type=std_logic lab=VSS}
T {same as RREF} 4110 -88 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 60 0 0 {name=MPR L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4020 30 0 1 {name=l146 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 3980 60 0 0 {name=l147 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 4020 90 0 1 {name=l148 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4020 60 0 1 {name=l149 sig_type=std_logic lab=VDD}
T {Replica mirror diode. MCP's drain sits at VBN, not at its own VSG, so the 1:10 copy is 2.6 % low at ss_cold and 1.7 % high at ff_hot.} 4150 52 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 200 0 0 {name=MCP L=2 W=100 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4020 170 0 1 {name=l150 sig_type=std_logic lab=REP}
C {devices/lab_pin.sym} 3980 200 0 0 {name=l151 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 4020 230 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4020 200 0 1 {name=l153 sig_type=std_logic lab=VDD}
T {100 uA into the replica} 4150 192 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 340 0 0 {name=MREP L=8 W=160 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 310 0 1 {name=l154 sig_type=std_logic lab=REP}
C {devices/lab_pin.sym} 3980 340 0 0 {name=l155 sig_type=std_logic lab=REP}
C {devices/lab_pin.sym} 4020 370 0 1 {name=l156 sig_type=std_logic lab=SREP}
C {devices/lab_pin.sym} 4020 340 0 1 {name=l157 sig_type=std_logic lab=VSS}
T {Replica of MBN and RREF at 10 units, so REP sits at the final VBN. 100 uA charges CFB in about 0.2 us.} 4150 332 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4020 480 2 0 {name=RREP0 W=0.69 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4020 450 0 1 {name=l158 sig_type=std_logic lab=SREP}
C {devices/lab_pin.sym} 4020 510 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4040 480 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4140 480 2 0 {name=RREP1 W=0.69 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4140 450 0 1 {name=l161 sig_type=std_logic lab=SREP}
C {devices/lab_pin.sym} 4140 510 0 1 {name=l162 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4160 480 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4260 480 2 0 {name=RREP2 W=0.69 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4260 450 0 1 {name=l164 sig_type=std_logic lab=SREP}
C {devices/lab_pin.sym} 4260 510 0 1 {name=l165 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4280 480 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4380 480 2 0 {name=RREP3 W=0.69 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4380 450 0 1 {name=l167 sig_type=std_logic lab=SREP}
C {devices/lab_pin.sym} 4380 510 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4400 480 0 1 {name=l169 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4500 480 2 0 {name=RREP4 W=0.69 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4500 450 0 1 {name=l170 sig_type=std_logic lab=SREP}
C {devices/lab_pin.sym} 4500 510 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4520 480 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4620 480 2 0 {name=RREP5 W=0.69 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4620 450 0 1 {name=l173 sig_type=std_logic lab=SREP}
C {devices/lab_pin.sym} 4620 510 0 1 {name=l174 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4640 480 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4740 480 2 0 {name=RREP6 W=0.69 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4740 450 0 1 {name=l176 sig_type=std_logic lab=SREP}
C {devices/lab_pin.sym} 4740 510 0 1 {name=l177 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4760 480 0 1 {name=l178 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4860 480 2 0 {name=RREP7 W=0.69 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4860 450 0 1 {name=l179 sig_type=std_logic lab=SREP}
C {devices/lab_pin.sym} 4860 510 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4880 480 0 1 {name=l181 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4980 480 2 0 {name=RREP8 W=0.69 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4980 450 0 1 {name=l182 sig_type=std_logic lab=SREP}
C {devices/lab_pin.sym} 4980 510 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5000 480 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 5100 480 2 0 {name=RREP9 W=0.69 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5100 450 0 1 {name=l185 sig_type=std_logic lab=SREP}
C {devices/lab_pin.sym} 5100 510 0 1 {name=l186 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5120 480 0 1 {name=l187 sig_type=std_logic lab=VSS}
T {ten units of RREF} 5190 472 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 640 0 0 {name=MPV L=0.35 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4020 610 0 1 {name=l188 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 3980 640 0 0 {name=l189 sig_type=std_logic lab=PRE_B}
C {devices/lab_pin.sym} 4020 670 0 1 {name=l190 sig_type=std_logic lab=REP}
C {devices/lab_pin.sym} 4020 640 0 1 {name=l191 sig_type=std_logic lab=VDD}
T {Joins REP to VBN during the pulse. Off after it, so the replica adds no noise or power.} 4150 632 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 780 0 0 {name=MNV L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 750 0 1 {name=l196 sig_type=std_logic lab=REP}
C {devices/lab_pin.sym} 3980 780 0 0 {name=l197 sig_type=std_logic lab=EN_DLY_B}
C {devices/lab_pin.sym} 4020 810 0 1 {name=l198 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 4020 780 0 1 {name=l199 sig_type=std_logic lab=VSS}
T {MPV alone passes nothing while VBN is low, so MNV carries the first half of the charge.} 4150 772 0 0 0.2 0.2 {}
