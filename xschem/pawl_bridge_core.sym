v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 60 -70 60 70 {}
L 4 60 70 -60 70 {}
L 4 -60 70 -60 -70 {}
L 4 -80 -50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 60 -50 80 -50 {}
L 4 60 -30 80 -30 {}
L 4 60 0 80 0 {}
L 4 0 70 0 90 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=X dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=Y dir=inout}
B 5 77.5 -52.5 82.5 -47.5 {name=A dir=inout}
B 5 77.5 -32.5 82.5 -27.5 {name=B dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=P dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
T {X} -55 -57 0 0 0.2 0.2 {}
T {Y} -55 -37 0 0 0.2 0.2 {}
T {A} 45 -57 0 0 0.2 0.2 {}
T {B} 45 -37 0 0 0.2 0.2 {}
T {P} 45 -7 0 0 0.2 0.2 {}
T {VSS} -10 50 0 0 0.2 0.2 {}
T {@symname} -50 80 0 0 0.2 0.2 {}
T {@name} -50 -90 0 0 0.2 0.2 {}
