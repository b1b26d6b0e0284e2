v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -260 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 -220 0 0 {name=p3 lab=PBIAS2}
C {devices/iopin.sym} -600 -180 0 0 {name=p4 lab=TAIL}
C {devices/iopin.sym} -600 -140 0 0 {name=p5 lab=D1}
C {devices/iopin.sym} -600 -100 0 0 {name=p6 lab=D2}
C {devices/iopin.sym} -600 20 0 0 {name=p9 lab=MIRROR}
C {devices/iopin.sym} -600 60 0 0 {name=p10 lab=FIRST}
C {devices/opin.sym} -600 -60 0 0 {name=p7 lab=OUT}
C {devices/ipin.sym} -600 -20 0 0 {name=p8 lab=KICK}
T {tail} -300 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -300 0 0 {name=M1 W=20 L=2 nf=4 mult=4 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} -280 -270 0 1 {name=l1 lab=TAIL}
C {devices/lab_pin.sym} -320 -300 0 0 {name=l2 lab=PBIAS2}
C {devices/lab_pin.sym} -280 -330 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} -280 -300 0 1 {name=l4 lab=VDD}
T {four pbias2 units, vdsat 85 mv at 8 ua} -300 -240 0 0 0.2 0.2 {}
T {mirror load} -300 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 0 0 0 {name=M3 W=32 L=4 nf=1 mult=4 model=nfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} -280 -30 0 1 {name=l5 lab=D1}
C {devices/lab_pin.sym} -320 0 0 0 {name=l6 lab=MIRROR}
C {devices/lab_pin.sym} -280 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -280 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M4 W=32 L=4 nf=1 mult=4 model=nfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l9 lab=D2}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 lab=MIRROR}
C {devices/lab_pin.sym} 20 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 lab=VSS}
T {lvt and w/l 32 near weak inversion: d1 sits about 0.3 v, so the pair keeps 50 mv} -300 60 0 0 0.2 0.2 {}
T {of vsd over vdsat at fs, 85 c, 1.62 v, where the tail falls to 0.6 v} -300 85 0 0 0.2 0.2 {}
T {l 4 keeps the load flicker noise and gm below the pair} -300 110 0 0 0.2 0.2 {}
T {second stage} 300 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M6 W=20 L=2 nf=4 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l13 lab=OUT}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l14 lab=PBIAS2}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l16 lab=VDD}
T {one pbias2 unit, 2 ua} 300 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M5 W=32 L=4 nf=1 mult=2 model=nfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l17 lab=OUT}
C {devices/lab_pin.sym} 280 0 0 0 {name=l18 lab=FIRST}
C {devices/lab_pin.sym} 320 30 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 1 {name=l20 lab=VSS}
T {half of M3 at half the current, so d2 sits at d1} 300 60 0 0 0.2 0.2 {}
T {the gates sit on MIRROR and FIRST, which pawl_chop connects to D1 and D2 in turn} 300 85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=M7 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 1 {name=l21 lab=FIRST}
C {devices/lab_pin.sym} 280 250 0 0 {name=l22 lab=KICK}
C {devices/lab_pin.sym} 320 280 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 320 250 0 1 {name=l24 lab=VSS}
T {start-up: while KICK is high M7 holds FIRST low, so M5 lets the kick raise NGATE} 300 310 0 0 0.2 0.2 {}
T {compensation} 700 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 -250 0 0 {name=R1 W=1.41 L=162.64 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -280 0 0 {name=l25 lab=FIRST}
C {devices/lab_pin.sym} 700 -220 0 0 {name=l26 lab=Z}
C {devices/lab_pin.sym} 680 -250 0 0 {name=l27 lab=VSS}
T {37.7 kohm, just above 1 / gm of M5} 740 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -50 0 0 {name=C1[7:0] model=cap_mim_m3_1 W=28.19 L=28.19 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -80 0 0 {name=l28 lab=Z}
C {devices/lab_pin.sym} 700 -20 0 0 {name=l29 lab=OUT}
T {12.85 pf at tt for the loop margin, in eight units since no side may pass 30 um} 740 0 0 0 0.2 0.2 {}
