v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 7 0 -100 0 -80 {}
L 7 0 80 0 100 {}
L 7 -100 -40 -80 -40 {}
L 7 -100 0 -80 0 {}
L 7 -100 40 -80 40 {}
L 7 80 0 100 0 {}
L 7 -100 80 -80 80 {}
L 7 -100 -80 -80 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=NBIAS dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=INP dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=INM dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
B 5 -102.5 77.5 -97.5 82.5 {name=READY dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=EN dir=in}
T {VDD} 5 -75 0 0 0.2 0.2 {}
T {VSS} 5 55 0 0 0.2 0.2 {}
T {NBIAS} -75 -50 0 0 0.2 0.2 {}
T {INP} -75 -10 0 0 0.2 0.2 {}
T {INM} -75 30 0 0 0.2 0.2 {}
T {OUT} 75 -10 0 1 0.2 0.2 {}
T {EN} -75 -90 0 0 0.2 0.2 {}
T {@symname} 0 -120 0 0 0.2 0.2 {}
T {@name} 85 -100 0 0 0.2 0.2 {}
