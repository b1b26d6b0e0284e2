v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 80 -80 100 -80 {}
L 4 80 -50 100 -50 {}
L 4 80 -20 100 -20 {}
L 4 80 10 100 10 {}
L 4 80 40 100 40 {}
L 4 80 70 100 70 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=NGATE dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=PBIAS dir=inout}
B 5 97.5 -82.5 102.5 -77.5 {name=X dir=out}
B 5 97.5 -52.5 102.5 -47.5 {name=Y dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=A dir=out}
B 5 97.5 7.5 102.5 12.5 {name=B dir=out}
B 5 97.5 37.5 102.5 42.5 {name=NBIAS dir=out}
B 5 97.5 67.5 102.5 72.5 {name=PBIAS2 dir=out}
B 5 -102.5 37.5 -97.5 42.5 {name=EN dir=in}
T {VDD} -10 -95 0 0 0.2 0.2 {}
T {VSS} -10 80 0 0 0.2 0.2 {}
T {NGATE} -75 -47 0 0 0.2 0.2 {}
T {PBIAS} -75 -7 0 0 0.2 0.2 {}
T {X} 65 -87 0 0 0.2 0.2 {}
T {Y} 65 -57 0 0 0.2 0.2 {}
T {A} 65 -27 0 0 0.2 0.2 {}
T {B} 65 3 0 0 0.2 0.2 {}
T {NBIAS} 35 33 0 0 0.2 0.2 {}
T {PBIAS2} 30 63 0 0 0.2 0.2 {}
T {EN} -75 33 0 0 0.2 0.2 {}
T {@symname} -70 105 0 0 0.2 0.2 {}
T {@name} -70 -125 0 0 0.2 0.2 {}
