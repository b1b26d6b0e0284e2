v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 -160 0 0 {name=p2 lab=INM}
C {devices/opin.sym} -400 -120 0 0 {name=p3 lab=D1}
C {devices/opin.sym} -400 -80 0 0 {name=p4 lab=D2}
C {devices/iopin.sym} -400 -40 0 0 {name=p5 lab=TAIL}
C {devices/iopin.sym} -400 0 0 0 {name=p6 lab=VSS}
T {VSS only biases the p-tap guard ring round the n-well, no device of the pair sits on it} -400 40 0 0 0.2 0.2 {}
T {input pair} 0 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=500 L=0.5 nf=50 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=D1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=INM}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=TAIL}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M2 W=500 L=0.5 nf=50 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 1 {name=l5 lab=D2}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=INP}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l7 lab=TAIL}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=TAIL}
T {lvt and short l keep vsg low for the 0.83 v common mode at ss, -40 c} 0 60 0 0 0.2 0.2 {}
T {w l 250 um2 a side for offset, in 10 um fingers interleaved ABBA} 0 85 0 0 0.2 0.2 {}
T {both sides in one n-well on TAIL, so no body effect} 0 110 0 0 0.2 0.2 {}
