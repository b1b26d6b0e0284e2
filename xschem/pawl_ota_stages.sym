v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -130 -60 130 -60 130 60 -130 60 -130 -60 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=VDD dir=inout}
B 5 -152.5 17.5 -147.5 22.5 {name=VSS dir=inout}
B 5 -152.5 -22.5 -147.5 -17.5 {name=PBIAS2 dir=in}
B 5 -152.5 -2.5 -147.5 2.5 {name=TAIL dir=inout}
B 5 147.5 -42.5 152.5 -37.5 {name=D1 dir=inout}
B 5 147.5 -22.5 152.5 -17.5 {name=D2 dir=inout}
B 5 147.5 -2.5 152.5 2.5 {name=MIRROR dir=inout}
B 5 147.5 17.5 152.5 22.5 {name=FIRST dir=inout}
B 5 147.5 37.5 152.5 42.5 {name=OUT dir=out}
B 5 -152.5 37.5 -147.5 42.5 {name=KICK dir=in}
L 4 -150 -40 -130 -40 {}
T {VDD} -125 -46 0 0 0.2 0.2 {}
L 4 -150 -20 -130 -20 {}
T {PBIAS2} -125 -26 0 0 0.2 0.2 {}
L 4 -150 0 -130 0 {}
T {TAIL} -125 -6 0 0 0.2 0.2 {}
L 4 -150 20 -130 20 {}
T {VSS} -125 14 0 0 0.2 0.2 {}
L 4 -150 40 -130 40 {}
T {KICK} -125 34 0 0 0.2 0.2 {}
L 4 130 -40 150 -40 {}
T {D1} 125 -46 0 1 0.2 0.2 {}
L 4 130 -20 150 -20 {}
T {D2} 125 -26 0 1 0.2 0.2 {}
L 4 130 0 150 0 {}
T {MIRROR} 125 -6 0 1 0.2 0.2 {}
L 4 130 20 150 20 {}
T {FIRST} 125 14 0 1 0.2 0.2 {}
L 4 130 40 150 40 {}
T {OUT} 125 34 0 1 0.2 0.2 {}
T {@symname} -60 -80 0 0 0.2 0.2 {}
T {@name} -60 65 0 0 0.2 0.2 {}
