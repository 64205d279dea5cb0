v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 -80 90 80 90 {}
L 4 -80 -70 -80 90 {}
L 4 80 -70 80 90 {}
L 4 -100 -40 -80 -40 {}
T {EN} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=EN dir=inout}
L 4 -100 -20 -80 -20 {}
T {OUT} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=OUT dir=inout}
L 4 -100 0 -80 0 {}
T {IIN} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=IIN dir=inout}
L 4 -100 20 -80 20 {}
T {VBF} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VBF dir=inout}
L 4 -100 40 -80 40 {}
T {RANGE} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=RANGE dir=inout}
L 4 -100 60 -80 60 {}
T {RANGE_W} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=RANGE_W dir=inout}
L 4 0 -90 0 -70 {}
T {VDD} -10 -66 0 0 0.2 0.2 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDD dir=inout}
L 4 0 90 0 110 {}
T {VSS} -10 74 0 0 0.2 0.2 {}
B 5 -2.5 107.5 2.5 112.5 {name=VSS dir=inout}
T {@symname} -80 -100 0 0 0.3 0.3 {}
T {@name} 60 -90 0 0 0.2 0.2 {}
