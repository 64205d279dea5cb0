v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
L 4 -100 -50 -80 -50 {}
T {GOUT} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=GOUT dir=inout}
L 4 -100 -30 -80 -30 {}
T {VFINE} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VFINE dir=inout}
L 4 -100 -10 -80 -10 {}
T {SEL3} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=SEL3 dir=inout}
L 4 -100 10 -80 10 {}
T {SEL2} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=SEL2 dir=inout}
L 4 -100 30 -80 30 {}
T {SEL1} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=SEL1 dir=inout}
L 4 -100 50 -80 50 {}
T {SEL0} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=SEL0 dir=inout}
L 4 0 -100 0 -80 {}
T {VDD} -10 -76 0 0 0.2 0.2 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
L 4 0 80 0 100 {}
T {VSS} -10 64 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {@symname} -80 -110 0 0 0.3 0.3 {}
T {@name} 60 -100 0 0 0.2 0.2 {}
