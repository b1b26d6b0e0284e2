v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {READY (the sense node) falls while the core copy is below the reference sink; MPK then pulls NGATE up} -200 -450 0 0 0.25 0.25 {}
T {it lets go near 0.45 of nominal at 27 C, and between 0.34 and 0.68 over the corners} -200 -420 0 0 0.25 0.25 {}
T {both currents go as 1 / R of the same res_high_po, so the trip point tracks over corners} -200 -390 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -280 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -260 0 0 {name=p3 lab=PBIAS}
C {devices/iopin.sym} -200 -240 0 0 {name=p4 lab=NGATE}
C {devices/opin.sym} -200 -220 0 0 {name=p5 lab=READY}
C {devices/opin.sym} -200 -200 0 0 {name=p6 lab=KICK}
T {one lvt unit of pawl_mirror: 2 uA at nominal} 0 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPS W=64 L=8 nf=8 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=READY}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=PBIAS}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {1.29 Mohm: about 0.9 uA of reference} 200 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=RREF W=0.69 L=2730 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 200 30 0 0 {name=l6 lab=REF}
C {devices/lab_pin.sym} 180 0 0 0 {name=l7 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MNR0 W=1 L=4 nf=1 mult=1 model=nfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l8 lab=REF}
C {devices/lab_pin.sym} 380 0 0 0 {name=l9 lab=REF}
C {devices/lab_pin.sym} 420 30 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 420 0 0 0 {name=l11 lab=VSS}
T {the lvt diode's low VGS keeps the reference's supply dependence small} 600 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MNR1 W=1 L=4 nf=1 mult=1 model=nfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l12 lab=READY}
C {devices/lab_pin.sym} 580 0 0 0 {name=l13 lab=REF}
C {devices/lab_pin.sym} 620 30 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 0 {name=l15 lab=VSS}
T {kick: wide, so NGATE climbs past the clamp that the unbiased OTA output and its Miller capacitor make} 800 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPK W=4 L=0.5 nf=1 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l16 lab=NGATE}
C {devices/lab_pin.sym} 780 0 0 0 {name=l17 lab=READY}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 820 0 0 0 {name=l19 lab=VDD}
T {READY also holds the buffer output off until the core carries about half its current} 800 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MPI W=0.42 L=4 nf=1 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 820 330 0 0 {name=l30 lab=KICK}
C {devices/lab_pin.sym} 780 300 0 0 {name=l31 lab=READY}
C {devices/lab_pin.sym} 820 270 0 0 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 820 300 0 0 {name=l33 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 450 0 0 {name=MNI W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 820 420 0 0 {name=l34 lab=KICK}
C {devices/lab_pin.sym} 780 450 0 0 {name=l35 lab=READY}
C {devices/lab_pin.sym} 820 480 0 0 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 820 450 0 0 {name=l37 lab=VSS}
