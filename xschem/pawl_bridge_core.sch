v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ptat pair: dvbe = vt ln 24 = 82 mV across R1, so about 4 uA at 27 C} -200 -420 0 0 0.25 0.25 {}
T {diode arm: vbe3 + i rd, about 1.07 V at balance} -200 -390 0 0 0.25 0.25 {}
T {resistor arm: i rb, equal to A near 27 C} -200 -360 0 0 0.25 0.25 {}
T {middle arm tap at 3.0% of RMA + RMB from A: flattest at tt, slow_cold and fast_hot (make tap-sweep)} -200 -330 0 0 0.25 0.25 {}
T {all resistors res_high_po 1 um wide, one unit width so the ratios track} -200 -300 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 -240 0 0 {name=p1 lab=X}
C {devices/iopin.sym} -200 -220 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} -200 -200 0 0 {name=p3 lab=A}
C {devices/iopin.sym} -200 -180 0 0 {name=p4 lab=B}
C {devices/iopin.sym} -200 -160 0 0 {name=p5 lab=P}
C {devices/iopin.sym} -200 -140 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 0 0 0 0 {name=Q1
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
T {one unit, centre of the 5 x 5 array} 30 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 -100 0 0 {name=R1
W=1
L=64
model=res_high_po
spiceprefix=X
mult=1}
T {21 kohm sets 4 uA} 220 -90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 -130 0 0 {name=l4 lab=Y}
C {devices/lab_pin.sym} 200 -70 0 0 {name=l5 lab=YE}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 180 0 0 0 {name=Q2
model=pnp_05v5_W3p40L3p40
m=24
spiceprefix=X
}
T {24 units around Q1} 210 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l7 lab=YE}
C {devices/lab_pin.sym} 160 0 0 0 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 200 30 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -100 0 0 {name=RD
W=1
L=318
model=res_high_po
spiceprefix=X
mult=1}
T {103 kohm lifts A to the level} 420 -90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 -130 0 0 {name=l10 lab=A}
C {devices/lab_pin.sym} 400 -70 0 0 {name=l11 lab=AE}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 380 0 0 0 {name=Q3
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
T {one unit beside the array} 410 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l13 lab=AE}
C {devices/lab_pin.sym} 360 0 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 400 30 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 -100 0 0 {name=RB
W=1
L=860
model=res_high_po
spiceprefix=X
mult=1}
T {280 kohm} 620 -90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 -130 0 0 {name=l16 lab=B}
C {devices/lab_pin.sym} 600 -70 0 0 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 -200 0 0 {name=RMA
W=1
L=112
model=res_high_po
spiceprefix=X
mult=1}
T {37 kohm} 820 -190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 -230 0 0 {name=l19 lab=A}
C {devices/lab_pin.sym} 800 -170 0 0 {name=l20 lab=P}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 -50 0 0 {name=RMB
W=1
L=3611
model=res_high_po
spiceprefix=X
mult=1}
T {1.17 Mohm} 820 -40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 -80 0 0 {name=l22 lab=P}
C {devices/lab_pin.sym} 800 -20 0 0 {name=l23 lab=B}
C {devices/lab_pin.sym} 780 -50 0 0 {name=l24 lab=VSS}
T {wire load estimates} 1000 -280 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 -200 0 0 {name=CwX
m=1
value=5f}
C {devices/lab_pin.sym} 1000 -230 0 0 {name=l25 lab=X}
C {devices/lab_pin.sym} 1000 -170 0 0 {name=l26 lab=VSS}
C {devices/capa.sym} 1100 -200 0 0 {name=CwY
m=1
value=5f}
C {devices/lab_pin.sym} 1100 -230 0 0 {name=l27 lab=Y}
C {devices/lab_pin.sym} 1100 -170 0 0 {name=l28 lab=VSS}
C {devices/capa.sym} 1200 -200 0 0 {name=CwA
m=1
value=10f}
C {devices/lab_pin.sym} 1200 -230 0 0 {name=l29 lab=A}
C {devices/lab_pin.sym} 1200 -170 0 0 {name=l30 lab=VSS}
C {devices/capa.sym} 1300 -200 0 0 {name=CwB
m=1
value=10f}
C {devices/lab_pin.sym} 1300 -230 0 0 {name=l31 lab=B}
C {devices/lab_pin.sym} 1300 -170 0 0 {name=l32 lab=VSS}
C {devices/capa.sym} 1400 -200 0 0 {name=CwP
m=1
value=20f}
C {devices/lab_pin.sym} 1400 -230 0 0 {name=l33 lab=P}
C {devices/lab_pin.sym} 1400 -170 0 0 {name=l34 lab=VSS}
