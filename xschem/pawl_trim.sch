v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -800 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -770 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -740 0 0 {name=p3 lab=P}
C {devices/ipin.sym} -400 -710 0 0 {name=p4 lab=TRIM0}
C {devices/ipin.sym} -400 -680 0 0 {name=p5 lab=TRIM1}
C {devices/ipin.sym} -400 -650 0 0 {name=p6 lab=TRIM2}
C {devices/ipin.sym} -400 -620 0 0 {name=p7 lab=TRIM3}
C {devices/opin.sym} -400 -590 0 0 {name=p8 lab=TAP}
T {string} 0 -480 0 0 0.2 0.2 {}
T {res_high_po at W 0.35, a width that the kit characterises} 0 -455 0 0 0.2 0.2 {}
T {16.1 mohm in all at tt draws about 66 na from P, so the middle arm carries under 0.1 ua} 0 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=RTOP W=0.35 L=482 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l1 lab=P}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l2 lab=t[15]}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l3 lab=VSS}
T {top, 482 um, 469 kohm} 40 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -150 0 0 {name=RU[15:1] W=0.35 L=89 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -180 0 0 {name=l4 lab=t[15:1]}
C {devices/lab_pin.sym} 0 -120 0 0 {name=l5 lab=t[14:0]}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l6 lab=VSS}
T {one step a unit, 87.4 kohm at tt, about 6 mv at VREF} 40 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RBOTTOM[163:0] W=0.35 L=89 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l7 lab=t[0],bottom[162:0]}
C {devices/lab_pin.sym} 0 30 0 0 {name=l8 lab=bottom[162:0],VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l9 lab=VSS}
T {bottom, 164 step units, 14.3 mohm: code 8 lands near 1.00 v at tt} 40 0 0 0 0.2 0.2 {}
T {drawn as the steps are, so the heads of the layout are in the schematic and the ratio holds over temperature} 40 25 0 0 0.2 0.2 {}
T {code inverters} 600 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -780 0 0 {name=MPI[3:0] W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 620 -750 0 1 {name=l10 lab=trim_n[3:0]}
C {devices/lab_pin.sym} 580 -780 0 0 {name=l11 lab=TRIM3,TRIM2,TRIM1,TRIM0}
C {devices/lab_pin.sym} 620 -810 0 1 {name=l12 lab=VDD}
C {devices/lab_pin.sym} 620 -780 0 1 {name=l13 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -680 0 0 {name=MNI[3:0] W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 620 -710 0 1 {name=l14 lab=trim_n[3:0]}
C {devices/lab_pin.sym} 580 -680 0 0 {name=l15 lab=TRIM3,TRIM2,TRIM1,TRIM0}
C {devices/lab_pin.sym} 620 -650 0 1 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 620 -680 0 1 {name=l17 lab=VSS}
T {minimum size, 0.84 / 0.15 and 0.42 / 0.15: the code is static} 660 -730 0 0 0.2 0.2 {}
T {tree: one level a code bit, the odd input passes while the bit is high} 600 -480 0 0 0.2 0.2 {}
T {pmos lvt 0.42 / 0.35 carries the signal, 45 to 114 kohm a path, small against the string;} 600 -455 0 0 0.2 0.2 {}
T {its well sits on the gate output, shared by the two gates of a pair, whose inputs differ by} 600 -430 0 0 0.2 0.2 {}
T {under one step (6 mv), so no supply ripple reaches the taps through well junctions} 600 -405 0 0 0.2 0.2 {}
T {nmos 0.42 / 0.15 is nearly off near 1 v, so it is kept small} 600 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -250 0 0 {name=MN1ODD[7:0] W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 620 -280 0 1 {name=l18 lab=n1[7:0]}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l19 lab=TRIM0}
C {devices/lab_pin.sym} 620 -220 0 1 {name=l20 lab=t[15:1:2]}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l21 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -250 0 0 {name=MP1ODD[7:0] W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 820 -220 0 1 {name=l22 lab=n1[7:0]}
C {devices/lab_pin.sym} 780 -250 0 0 {name=l23 lab=trim_n[0]}
C {devices/lab_pin.sym} 820 -280 0 1 {name=l24 lab=t[15:1:2]}
C {devices/lab_pin.sym} 820 -250 0 1 {name=l25 lab=n1[7:0]}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MN1EVEN[7:0] W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l26 lab=n1[7:0]}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l27 lab=trim_n[0]}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l28 lab=t[14:0:2]}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l29 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -100 0 0 {name=MP1EVEN[7:0] W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l30 lab=n1[7:0]}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l31 lab=TRIM0}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l32 lab=t[14:0:2]}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l33 lab=n1[7:0]}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -250 0 0 {name=MN2ODD[3:0] W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -280 0 1 {name=l34 lab=n2[3:0]}
C {devices/lab_pin.sym} 1080 -250 0 0 {name=l35 lab=TRIM1}
C {devices/lab_pin.sym} 1120 -220 0 1 {name=l36 lab=n1[7:1:2]}
C {devices/lab_pin.sym} 1120 -250 0 1 {name=l37 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -250 0 0 {name=MP2ODD[3:0] W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -220 0 1 {name=l38 lab=n2[3:0]}
C {devices/lab_pin.sym} 1280 -250 0 0 {name=l39 lab=trim_n[1]}
C {devices/lab_pin.sym} 1320 -280 0 1 {name=l40 lab=n1[7:1:2]}
C {devices/lab_pin.sym} 1320 -250 0 1 {name=l41 lab=n2[3:0]}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=MN2EVEN[3:0] W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -130 0 1 {name=l42 lab=n2[3:0]}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l43 lab=trim_n[1]}
C {devices/lab_pin.sym} 1120 -70 0 1 {name=l44 lab=n1[6:0:2]}
C {devices/lab_pin.sym} 1120 -100 0 1 {name=l45 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -100 0 0 {name=MP2EVEN[3:0] W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -70 0 1 {name=l46 lab=n2[3:0]}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l47 lab=TRIM1}
C {devices/lab_pin.sym} 1320 -130 0 1 {name=l48 lab=n1[6:0:2]}
C {devices/lab_pin.sym} 1320 -100 0 1 {name=l49 lab=n2[3:0]}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -250 0 0 {name=MN3ODD[1:0] W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -280 0 1 {name=l50 lab=n3[1:0]}
C {devices/lab_pin.sym} 1580 -250 0 0 {name=l51 lab=TRIM2}
C {devices/lab_pin.sym} 1620 -220 0 1 {name=l52 lab=n2[3:1:2]}
C {devices/lab_pin.sym} 1620 -250 0 1 {name=l53 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -250 0 0 {name=MP3ODD[1:0] W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -220 0 1 {name=l54 lab=n3[1:0]}
C {devices/lab_pin.sym} 1780 -250 0 0 {name=l55 lab=trim_n[2]}
C {devices/lab_pin.sym} 1820 -280 0 1 {name=l56 lab=n2[3:1:2]}
C {devices/lab_pin.sym} 1820 -250 0 1 {name=l57 lab=n3[1:0]}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=MN3EVEN[1:0] W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l58 lab=n3[1:0]}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l59 lab=trim_n[2]}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=l60 lab=n2[2:0:2]}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=l61 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -100 0 0 {name=MP3EVEN[1:0] W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -70 0 1 {name=l62 lab=n3[1:0]}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l63 lab=TRIM2}
C {devices/lab_pin.sym} 1820 -130 0 1 {name=l64 lab=n2[2:0:2]}
C {devices/lab_pin.sym} 1820 -100 0 1 {name=l65 lab=n3[1:0]}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -250 0 0 {name=MN4ODD W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -280 0 1 {name=l66 lab=TAP}
C {devices/lab_pin.sym} 2080 -250 0 0 {name=l67 lab=TRIM3}
C {devices/lab_pin.sym} 2120 -220 0 1 {name=l68 lab=n3[1]}
C {devices/lab_pin.sym} 2120 -250 0 1 {name=l69 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -250 0 0 {name=MP4ODD W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -220 0 1 {name=l70 lab=TAP}
C {devices/lab_pin.sym} 2280 -250 0 0 {name=l71 lab=trim_n[3]}
C {devices/lab_pin.sym} 2320 -280 0 1 {name=l72 lab=n3[1]}
C {devices/lab_pin.sym} 2320 -250 0 1 {name=l73 lab=TAP}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -100 0 0 {name=MN4EVEN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -130 0 1 {name=l74 lab=TAP}
C {devices/lab_pin.sym} 2080 -100 0 0 {name=l75 lab=trim_n[3]}
C {devices/lab_pin.sym} 2120 -70 0 1 {name=l76 lab=n3[0]}
C {devices/lab_pin.sym} 2120 -100 0 1 {name=l77 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -100 0 0 {name=MP4EVEN W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -70 0 1 {name=l78 lab=TAP}
C {devices/lab_pin.sym} 2280 -100 0 0 {name=l79 lab=TRIM3}
C {devices/lab_pin.sym} 2320 -130 0 1 {name=l80 lab=n3[0]}
C {devices/lab_pin.sym} 2320 -100 0 1 {name=l81 lab=TAP}
T {tap filter} 2600 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 -250 0 0 {name=CF[1:0] model=cap_mim_m3_1 W=22.23 L=22.23 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 -280 0 0 {name=l82 lab=TAP}
C {devices/lab_pin.sym} 2600 -220 0 0 {name=l83 lab=VSS}
T {2.0 pf at tt, two units under the 30 um side, behind 1.1 mohm of string and path at code 8;} 2640 -455 0 0 0.2 0.2 {}
T {with the string's own 1.1 pf it settles with about 4.5 us} 2640 -430 0 0 0.2 0.2 {}
T {and cuts the core's noise at 100 khz about threefold} 2640 -405 0 0 0.2 0.2 {}
