v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {every resistor is a string of one res_high_po unit, W 1.41 L 44.75 (10.6 kohm at tt), so the ratios track} -200 -420 0 0 0.25 0.25 {}
T {1.41 um is a width that the kit characterises and its generator draws} -200 -390 0 0 0.25 0.25 {}
T {unit counts as in layout/pawl_bridge_core.tcl} -200 -360 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=X}
C {devices/iopin.sym} -200 -280 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} -200 -260 0 0 {name=p3 lab=A}
C {devices/iopin.sym} -200 -240 0 0 {name=p4 lab=B}
C {devices/iopin.sym} -200 -220 0 0 {name=p5 lab=P}
C {devices/iopin.sym} -200 -200 0 0 {name=p6 lab=VSS}
T {ptat pair} 0 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 0 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
T {one unit, centre of the 5 x 5 array} 0 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 300 0 0 0 {name=Q2[23:0] model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l4 lab=YE}
C {devices/lab_pin.sym} 280 0 0 0 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 320 30 0 1 {name=l6 lab=VSS}
T {24 units around Q1: dvbe = vt ln 24, 82 mv at 27 c} 300 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -200 0 0 {name=R1[1:0] W=1.41 L=44.75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -230 0 0 {name=l7 lab=Y,r1[0]}
C {devices/lab_pin.sym} 300 -170 0 0 {name=l8 lab=r1[0],YE}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l9 lab=VSS}
T {2 units, 21 kohm: dvbe across it sets about 4 ua at 27 c} 300 -300 0 0 0.2 0.2 {}
T {diode arm} 700 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 -200 0 0 {name=RD[8:0] W=1.41 L=44.75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -230 0 0 {name=l10 lab=A,rd[7:0]}
C {devices/lab_pin.sym} 700 -170 0 0 {name=l11 lab=rd[7:0],AE}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l12 lab=VSS}
T {9 units lift A to about 1.09 v at 27 c and set the balance,} 700 -320 0 0 0.2 0.2 {}
T {so RMB carries about 1 na at 27 c} 700 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 700 0 0 0 {name=Q3 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l13 lab=AE}
C {devices/lab_pin.sym} 680 0 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 720 30 0 1 {name=l15 lab=VSS}
T {one unit in its own column right of the array, with dummies round it} 700 60 0 0 0.2 0.2 {}
T {resistor arm} 1100 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 -200 0 0 {name=RB[25:0] W=1.41 L=44.75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 -230 0 0 {name=l16 lab=B,rb[24:0]}
C {devices/lab_pin.sym} 1100 -170 0 0 {name=l17 lab=rb[24:0],VSS}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l18 lab=VSS}
T {26 units, 275 kohm: B equals A near 27 c} 1100 -300 0 0 0.2 0.2 {}
T {middle arm} 1500 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 -200 0 0 {name=RMA[9:0] W=1.41 L=44.75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -230 0 0 {name=l19 lab=A,rma[8:0]}
C {devices/lab_pin.sym} 1500 -170 0 0 {name=l20 lab=rma[8:0],P}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l21 lab=VSS}
T {tap at 10 of 132 units from A, the flattest drift of make tap-sweep} 1500 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=RMB[121:0] W=1.41 L=44.75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l22 lab=P,rmb[120:0]}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l23 lab=rmb[120:0],B}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l24 lab=VSS}
T {122 units, 1.29 mohm} 1500 60 0 0 0.2 0.2 {}
