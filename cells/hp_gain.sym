v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -30 80 -30 {}
L 4 -80 30 80 30 {}
L 4 -80 -30 -80 30 {}
L 4 80 -30 80 30 {}
L 4 -100 0 -80 0 {}
T {TOUT} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=TOUT dir=inout}
L 4 80 0 100 0 {}
T {GOUT} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=GOUT dir=inout}
L 4 -100 20 -80 20 {}
T {EN} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=EN dir=inout}
L 4 0 -50 0 -30 {}
T {VDD} -10 -26 0 0 0.2 0.2 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=VDD dir=inout}
L 4 0 30 0 50 {}
T {VSS} -10 14 0 0 0.2 0.2 {}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
T {@symname} -80 -60 0 0 0.3 0.3 {}
T {@name} 60 -50 0 0 0.2 0.2 {}
