v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
L 4 60 40 80 40 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=PBIAS dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=NBIAS dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=P dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=NGATE dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=READY dir=out}
B 5 77.5 37.5 82.5 42.5 {name=KICK dir=out}
B 5 -82.5 37.5 -77.5 42.5 {name=EN dir=in}
T {VDD} -10 -55 0 0 0.2 0.2 {}
T {VSS} -10 40 0 0 0.2 0.2 {}
T {PBIAS} -55 -47 0 0 0.2 0.2 {}
T {NBIAS} -55 -27 0 0 0.2 0.2 {}
T {P} -55 -7 0 0 0.2 0.2 {}
T {NGATE} 15 -7 0 0 0.2 0.2 {}
T {READY} 15 13 0 0 0.2 0.2 {}
T {KICK} 15 27 0 0 0.2 0.2 {}
T {EN} -55 33 0 0 0.2 0.2 {}
T {@symname} -50 65 0 0 0.2 0.2 {}
T {@name} -50 -80 0 0 0.2 0.2 {}
