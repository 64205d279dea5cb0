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
L 4 -80 70 80 70 {}
L 4 -80 -50 -80 70 {}
L 4 80 -50 80 70 {}
L 4 -100 -20 -80 -20 {}
T {IREF} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=IREF dir=inout}
L 4 -100 0 -80 0 {}
T {EN} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=EN dir=inout}
L 4 -100 20 -80 20 {}
T {EN_B} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=EN_B dir=inout}
L 4 -100 40 -80 40 {}
T {EN_DLY_B} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=EN_DLY_B dir=inout}
L 4 80 -20 100 -20 {}
T {VBN} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=VBN dir=inout}
L 4 80 0 100 0 {}
T {VBP} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=VBP dir=inout}
L 4 80 20 100 20 {}
T {VBF} 75 14 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=VBF dir=inout}
L 4 0 -70 0 -50 {}
T {VDD} -10 -46 0 0 0.2 0.2 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
L 4 0 70 0 90 {}
T {VSS} -10 54 0 0 0.2 0.2 {}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
T {@symname} -80 -80 0 0 0.3 0.3 {}
T {@name} 60 -70 0 0 0.2 0.2 {}
