v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gain stage} -600 -1000 0 0 0.4 0.4 {}
C {devices/iopin.sym} -560 -880 0 0 {name=p1 lab=TOUT}
C {devices/iopin.sym} -560 -840 0 0 {name=p2 lab=GOUT}
C {devices/iopin.sym} -560 -800 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -560 -760 0 0 {name=p4 lab=VSS}
C {devices/iopin.sym} -560 -720 0 0 {name=p5 lab=EN}
T {source degeneration} -20 -880 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 20 -760 2 0 {name=RS0 W=1.41 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -790 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -730 0 1 {name=l2 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 40 -760 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {Rs about 5.1 kOhm, gm3 Rs about 4} 110 -768 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 20 -650 2 0 {name=RS1 W=1.41 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -680 0 1 {name=l4 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 20 -620 0 1 {name=l5 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 40 -650 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {unit of Rs} 110 -658 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 20 -540 2 0 {name=RS2 W=1.41 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l7 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 20 -510 0 1 {name=l8 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 40 -540 0 1 {name=l9 sig_type=std_logic lab=VSS}
T {unit of Rs} 110 -548 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 20 -430 2 0 {name=RS3 W=1.41 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -460 0 1 {name=l10 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l11 sig_type=std_logic lab=S4}
C {devices/lab_pin.sym} 40 -430 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {unit of Rs} 110 -438 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 20 -320 2 0 {name=RS4 W=1.41 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l13 sig_type=std_logic lab=S4}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l14 sig_type=std_logic lab=S5}
C {devices/lab_pin.sym} 40 -320 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {unit of Rs} 110 -328 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -160 0 0 {name=M3 L=0.6 W=300 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l16 sig_type=std_logic lab=GOUT}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l17 sig_type=std_logic lab=TOUT}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l18 sig_type=std_logic lab=S5}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l19 sig_type=std_logic lab=S5}
T {Same type and L as MP1 at about 1/18 of its density, in weak inversion. Body on S5 in its own n-well.} 150 -168 0 0 0.2 0.2 {}
T {load RD} 1000 -880 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1020 -760 2 0 {name=RD0 W=1.41 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 -790 0 1 {name=l20 sig_type=std_logic lab=GOUT}
C {devices/lab_pin.sym} 1020 -730 0 1 {name=l21 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1040 -760 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {RD about 8.1 kOhm, same unit as Rs so the gain is a resistor ratio} 1110 -768 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1020 -650 2 0 {name=RD1 W=1.41 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 -680 0 1 {name=l23 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1020 -620 0 1 {name=l24 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1040 -650 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {unit of RD} 1110 -658 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1020 -540 2 0 {name=RD2 W=1.41 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 -570 0 1 {name=l26 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1020 -510 0 1 {name=l27 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 1040 -540 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {unit of RD} 1110 -548 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1020 -430 2 0 {name=RD3 W=1.41 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 -460 0 1 {name=l29 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l30 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} 1040 -430 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {unit of RD} 1110 -438 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1020 -320 2 0 {name=RD4 W=1.41 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 -350 0 1 {name=l32 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} 1020 -290 0 1 {name=l33 sig_type=std_logic lab=D5}
C {devices/lab_pin.sym} 1040 -320 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {unit of RD} 1110 -328 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1020 -210 2 0 {name=RD5 W=1.41 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 -240 0 1 {name=l35 sig_type=std_logic lab=D5}
C {devices/lab_pin.sym} 1020 -180 0 1 {name=l36 sig_type=std_logic lab=D6}
C {devices/lab_pin.sym} 1040 -210 0 1 {name=l37 sig_type=std_logic lab=VSS}
T {unit of RD} 1110 -218 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1020 -100 2 0 {name=RD6 W=1.41 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l38 sig_type=std_logic lab=D6}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l39 sig_type=std_logic lab=D7}
C {devices/lab_pin.sym} 1040 -100 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {unit of RD} 1110 -108 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1020 10 2 0 {name=RD7 W=1.41 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 -20 0 1 {name=l41 sig_type=std_logic lab=D7}
C {devices/lab_pin.sym} 1020 40 0 1 {name=l42 sig_type=std_logic lab=D8}
C {devices/lab_pin.sym} 1040 10 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {unit of RD} 1110 2 0 0 0.2 0.2 {}
T {enable} 1000 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 240 0 0 {name=MEN L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 210 0 1 {name=l44 sig_type=std_logic lab=D8}
C {devices/lab_pin.sym} 980 240 0 0 {name=l45 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 240 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {Opens RD when off, so M3's leakage has no path. About 30 Ohm at ss_cold, 0.4 % of RD.} 1150 232 0 0 0.2 0.2 {}
