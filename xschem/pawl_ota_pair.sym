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
P 4 5 -130 -50 130 -50 130 50 -130 50 -130 -50 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=INP dir=in}
B 5 -152.5 -12.5 -147.5 -7.5 {name=INM dir=in}
B 5 147.5 -32.5 152.5 -27.5 {name=D1 dir=out}
B 5 147.5 -12.5 152.5 -7.5 {name=D2 dir=out}
B 5 -152.5 7.5 -147.5 12.5 {name=TAIL dir=inout}
B 5 -152.5 27.5 -147.5 32.5 {name=VSS dir=inout}
L 4 -150 -30 -130 -30 {}
T {INP} -125 -36 0 0 0.2 0.2 {}
L 4 -150 -10 -130 -10 {}
T {INM} -125 -16 0 0 0.2 0.2 {}
L 4 -150 10 -130 10 {}
T {TAIL} -125 4 0 0 0.2 0.2 {}
L 4 -150 30 -130 30 {}
T {VSS} -125 24 0 0 0.2 0.2 {}
L 4 130 -30 150 -30 {}
T {D1} 125 -36 0 1 0.2 0.2 {}
L 4 130 -10 150 -10 {}
T {D2} 125 -16 0 1 0.2 0.2 {}
T {@symname} -60 -70 0 0 0.2 0.2 {}
T {@name} -60 55 0 0 0.2 0.2 {}
