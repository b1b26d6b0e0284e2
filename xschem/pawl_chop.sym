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
P 4 5 -130 -70 130 -70 130 70 -130 70 -130 -70 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=VDD dir=inout}
B 5 -152.5 -32.5 -147.5 -27.5 {name=VSS dir=inout}
B 5 -152.5 -12.5 -147.5 -7.5 {name=PH dir=in}
B 5 -152.5 7.5 -147.5 12.5 {name=INP dir=in}
B 5 -152.5 27.5 -147.5 32.5 {name=INM dir=in}
B 5 147.5 -52.5 152.5 -47.5 {name=GP dir=out}
B 5 147.5 -32.5 152.5 -27.5 {name=GM dir=out}
B 5 147.5 -12.5 152.5 -7.5 {name=D1 dir=inout}
B 5 147.5 7.5 152.5 12.5 {name=D2 dir=inout}
B 5 147.5 27.5 152.5 32.5 {name=MIRROR dir=inout}
B 5 147.5 47.5 152.5 52.5 {name=FIRST dir=inout}
L 4 -150 -50 -130 -50 {}
T {VDD} -125 -56 0 0 0.2 0.2 {}
L 4 -150 -30 -130 -30 {}
T {VSS} -125 -36 0 0 0.2 0.2 {}
L 4 -150 -10 -130 -10 {}
T {PH} -125 -16 0 0 0.2 0.2 {}
L 4 -150 10 -130 10 {}
T {INP} -125 4 0 0 0.2 0.2 {}
L 4 -150 30 -130 30 {}
T {INM} -125 24 0 0 0.2 0.2 {}
L 4 130 -50 150 -50 {}
T {GP} 125 -56 0 1 0.2 0.2 {}
L 4 130 -30 150 -30 {}
T {GM} 125 -36 0 1 0.2 0.2 {}
L 4 130 -10 150 -10 {}
T {D1} 125 -16 0 1 0.2 0.2 {}
L 4 130 10 150 10 {}
T {D2} 125 4 0 1 0.2 0.2 {}
L 4 130 30 150 30 {}
T {MIRROR} 125 24 0 1 0.2 0.2 {}
L 4 130 50 150 50 {}
T {FIRST} 125 44 0 1 0.2 0.2 {}
T {@symname} -60 -90 0 0 0.2 0.2 {}
T {@name} -60 75 0 0 0.2 0.2 {}
