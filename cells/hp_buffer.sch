v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output buffer} -600 -500 0 0 0.4 0.4 {}
C {devices/iopin.sym} -560 -380 0 0 {name=p1 lab=GOUT}
C {devices/iopin.sym} -560 -340 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -560 -300 0 0 {name=p3 lab=VBF}
C {devices/iopin.sym} -560 -260 0 0 {name=p4 lab=EN_DLY_B}
C {devices/iopin.sym} -560 -220 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -560 -180 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MCS L=2 W=120 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l1 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=VBF}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {300 uA source at 5 x MBF, long L for output resistance and low flicker} 150 -308 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -210 0 0 {name=MCS_DUMMY L=2 W=50 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -210 0 0 {name=l14 sig_type=std_logic lab=VBF}
C {devices/lab_pin.sym} 20 -240 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {Dummy fingers between MCS's six pairs, drain and source on VDD, so each source column
of MCS feeds one finger and no column carries current for two.} 150 -218 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -120 0 0 {name=MF L=0.38 W=130 nf=26 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l6 sig_type=std_logic lab=GOUT}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l7 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l8 sig_type=std_logic lab=OUT}
T {Source follower with gm about 2.8 mS into 2 pF, body on OUT in its own n-well.
L = 0.38 um sets gm/gds near 14 at ff_hot, which centres the gain in -0.67 to -0.41 dB.
At 0.35 um (12.4) ff_hot missed the floor, and at 0.5 um ss_cold passes the ceiling.} 150 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MPD L=0.15 W=64 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l9 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 60 0 0 {name=l10 sig_type=std_logic lab=EN_DLY_B}
C {devices/lab_pin.sym} 20 90 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 60 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {Pulls OUT low when off, and is held on until GOUT has come down after EN rises.
In the narrow range the bank's branches pull GOUT down from VDD in under
1 ns as EN rises, which couples several mA through MF's gate onto OUT.
W = 64 um holds OUT above -35 mV at ff_hot (W = 4 um gave -145 mV).} 150 44 0 0 0.2 0.2 {}
