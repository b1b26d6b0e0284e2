v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 60 -10 60 170 {}
L 4 60 170 -60 170 {}
L 4 -60 170 -60 -10 {}
L 7 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VDD dir=inout}
T {VDD} -55 -6 0 0 0.2 0.2 {}
L 7 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
T {VSS} -55 14 0 0 0.2 0.2 {}
L 7 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=P dir=in}
T {P} -55 34 0 0 0.2 0.2 {}
L 7 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=TRIM0 dir=in}
T {TRIM0} -55 54 0 0 0.2 0.2 {}
L 7 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=TRIM1 dir=in}
T {TRIM1} -55 74 0 0 0.2 0.2 {}
L 7 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=TRIM2 dir=in}
T {TRIM2} -55 94 0 0 0.2 0.2 {}
L 7 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=TRIM3 dir=in}
T {TRIM3} -55 114 0 0 0.2 0.2 {}
L 7 60 140 80 140 {}
B 5 77.5 137.5 82.5 142.5 {name=TAP dir=out}
T {TAP} 55 134 0 1 0.2 0.2 {}
T {@symname} -30 175 0 0 0.2 0.2 {}
T {@name} -60 -30 0 0 0.2 0.2 {}
