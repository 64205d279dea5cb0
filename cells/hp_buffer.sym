v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 -80 50 80 50 {}
L 4 -80 -50 -80 50 {}
L 4 80 -50 80 50 {}
L 4 -100 -20 -80 -20 {}
T {GOUT} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=GOUT dir=inout}
L 4 80 0 100 0 {}
T {OUT} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=inout}
L 4 -100 0 -80 0 {}
T {VBF} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VBF dir=inout}
L 4 -100 20 -80 20 {}
T {EN_DLY_B} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=EN_DLY_B dir=inout}
L 4 0 -70 0 -50 {}
T {VDD} -10 -46 0 0 0.2 0.2 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
L 4 0 50 0 70 {}
T {VSS} -10 34 0 0 0.2 0.2 {}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {@symname} -80 -80 0 0 0.3 0.3 {}
T {@name} 60 -70 0 0 0.2 0.2 {}
