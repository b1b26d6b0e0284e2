v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -130 -40 130 -40 130 40 -130 40 -130 -40 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=INP dir=in}
B 5 -152.5 -2.5 -147.5 2.5 {name=INM dir=in}
B 5 147.5 -22.5 152.5 -17.5 {name=D1 dir=out}
B 5 147.5 -2.5 152.5 2.5 {name=D2 dir=out}
B 5 -152.5 17.5 -147.5 22.5 {name=TAIL dir=inout}
L 4 -150 -20 -130 -20 {}
T {INP} -125 -26 0 0 0.2 0.2 {}
L 4 -150 0 -130 0 {}
T {INM} -125 -6 0 0 0.2 0.2 {}
L 4 -150 20 -130 20 {}
T {TAIL} -125 14 0 0 0.2 0.2 {}
L 4 130 -20 150 -20 {}
T {D1} 125 -26 0 1 0.2 0.2 {}
L 4 130 0 150 0 {}
T {D2} 125 -6 0 1 0.2 0.2 {}
T {@symname} -60 -60 0 0 0.2 0.2 {}
T {@name} -60 45 0 0 0.2 0.2 {}
