v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {one lvt pmos unit (W 64 in eight fingers, L 8) everywhere on PBIAS, so the copies match by count} -200 -420 0 0 0.25 0.25 {}
T {lvt keeps PBIAS high enough for MN0 and RS at ss and 1.62 V} -200 -360 0 0 0.25 0.25 {}
T {PBIAS is a diode to VDD, so supply ripple reaches the sources' gates and sources alike} -200 -390 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -280 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -260 0 0 {name=p3 lab=NGATE}
C {devices/iopin.sym} -200 -240 0 0 {name=p4 lab=PBIAS}
C {devices/opin.sym} -200 -220 0 0 {name=p5 lab=X}
C {devices/opin.sym} -200 -200 0 0 {name=p6 lab=Y}
C {devices/opin.sym} -200 -180 0 0 {name=p7 lab=A}
C {devices/opin.sym} -200 -160 0 0 {name=p8 lab=B}
C {devices/opin.sym} -200 -140 0 0 {name=p9 lab=NBIAS}
C {devices/opin.sym} -200 -120 0 0 {name=p10 lab=PBIAS2}
T {balancing device: the OTA sets the core current here} 0 -80 0 0 0.2 0.2 {}
T {RS sets its gm near 1 / RS, so the balancing loop crosses over near 130 kHz at every corner} 0 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN0 W=4 L=2 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=PBIAS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=NGATE}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=NS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 20 120 0 0 {name=RS W=1.41 L=435 model=res_high_po spiceprefix=X mult=1}
T {100 kohm} 40 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 90 0 0 {name=l49 lab=NS}
C {devices/lab_pin.sym} 20 150 0 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 0 120 0 0 {name=l51 lab=VSS}
T {diode: two units, as each source} 200 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MP0 W=64 L=8 nf=8 mult=2 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 0 {name=l5 lab=PBIAS}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=PBIAS}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
T {arm sources: 4 uA each; W 64 brings VDsat near 0.15 V at fs, 85 C, so B's source stays saturated at 85 C and 1.62 V and keeps the supply out of B} 400 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MPX W=64 L=8 nf=8 mult=2 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l9 lab=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=PBIAS}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MPY W=64 L=8 nf=8 mult=2 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=l13 lab=Y}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=PBIAS}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MPA W=64 L=8 nf=8 mult=2 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l17 lab=A}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=PBIAS}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=MPB W=64 L=8 nf=8 mult=2 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l21 lab=B}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 lab=PBIAS}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 lab=VDD}
T {bias copy, one unit: 2 uA into the NBIAS diode} 0 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MPN W=64 L=8 nf=8 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 0 {name=l25 lab=NBIAS}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 lab=PBIAS}
C {devices/lab_pin.sym} 20 270 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 20 300 0 0 {name=l28 lab=VDD}
T {NBIAS unit for the buffer} 200 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MNB W=4 L=2 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l29 lab=NBIAS}
C {devices/lab_pin.sym} 180 300 0 0 {name=l30 lab=NBIAS}
C {devices/lab_pin.sym} 220 330 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 220 300 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MNP W=4 L=2 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l33 lab=PBIAS2}
C {devices/lab_pin.sym} 380 300 0 0 {name=l34 lab=NBIAS}
C {devices/lab_pin.sym} 420 330 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 420 300 0 0 {name=l36 lab=VSS}
T {PBIAS2 unit for the OTA tail and load, low VDsat} 600 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MPB2 W=20 L=2 nf=4 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 620 330 0 0 {name=l37 lab=PBIAS2}
C {devices/lab_pin.sym} 580 300 0 0 {name=l38 lab=PBIAS2}
C {devices/lab_pin.sym} 620 270 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 620 300 0 0 {name=l40 lab=VDD}
C {devices/ipin.sym} -200 -100 0 0 {name=p11 lab=EN}
T {power-down: EN low ties PBIAS and PBIAS2 to VDD and NBIAS and NGATE to VSS, so every source, copy and the OTA stop} 0 420 0 0 0.25 0.25 {}
T {ENB, made here; minimum logic sizes, static at CMOS levels} 0 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 540 0 0 {name=MEP W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 20 510 0 0 {name=l201 lab=VDD}
C {devices/lab_pin.sym} -20 540 0 0 {name=l202 lab=EN}
C {devices/lab_pin.sym} 20 570 0 0 {name=l203 lab=ENB}
C {devices/lab_pin.sym} 20 540 0 0 {name=l204 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 690 0 0 {name=MEN W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 20 660 0 0 {name=l205 lab=ENB}
C {devices/lab_pin.sym} -20 690 0 0 {name=l206 lab=EN}
C {devices/lab_pin.sym} 20 720 0 0 {name=l207 lab=VSS}
C {devices/lab_pin.sym} 20 690 0 0 {name=l208 lab=VSS}
T {pull-ups: MOP at W 2 lifts the 50 pF of gate on PBIAS within 0.3 us; MN0 stops once NGATE is down} 200 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 540 0 0 {name=MOP W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 220 510 0 0 {name=l209 lab=VDD}
C {devices/lab_pin.sym} 180 540 0 0 {name=l210 lab=EN}
C {devices/lab_pin.sym} 220 570 0 0 {name=l211 lab=PBIAS}
C {devices/lab_pin.sym} 220 540 0 0 {name=l212 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 540 0 0 {name=MOP2 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 420 510 0 0 {name=l213 lab=VDD}
C {devices/lab_pin.sym} 380 540 0 0 {name=l214 lab=EN}
C {devices/lab_pin.sym} 420 570 0 0 {name=l215 lab=PBIAS2}
C {devices/lab_pin.sym} 420 540 0 0 {name=l216 lab=VDD}
T {pull-downs: regular at L 0.5, so the leakage into NGATE stays in the pA} 600 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 690 0 0 {name=MON W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 620 660 0 0 {name=l217 lab=NBIAS}
C {devices/lab_pin.sym} 580 690 0 0 {name=l218 lab=ENB}
C {devices/lab_pin.sym} 620 720 0 0 {name=l219 lab=VSS}
C {devices/lab_pin.sym} 620 690 0 0 {name=l220 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 690 0 0 {name=MOG W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 820 660 0 0 {name=l221 lab=NGATE}
C {devices/lab_pin.sym} 780 690 0 0 {name=l222 lab=ENB}
C {devices/lab_pin.sym} 820 720 0 0 {name=l223 lab=VSS}
C {devices/lab_pin.sym} 820 690 0 0 {name=l224 lab=VSS}
