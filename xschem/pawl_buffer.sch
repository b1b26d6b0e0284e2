v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -120 0 0 {name=p3 lab=NBIAS}
C {devices/ipin.sym} -400 -80 0 0 {name=p4 lab=INP}
C {devices/ipin.sym} -400 -40 0 0 {name=p5 lab=INM}
C {devices/opin.sym} -400 0 0 0 {name=p6 lab=OUT}
C {devices/ipin.sym} -400 40 0 0 {name=p7 lab=READY}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -250 0 0 {name=M3
L=2
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l1 sig_type=std_logic lab=MIR}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l3 sig_type=std_logic lab=MIR}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -250 0 0 {name=M4
L=2
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l5 sig_type=std_logic lab=FIRST}
C {devices/lab_pin.sym} 320 -280 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l7 sig_type=std_logic lab=MIR}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {load, one 16/2 a side: L 2 for the first stage's gain, which sets the load regulation} 40 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1
L=2
W=20
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l9 sig_type=std_logic lab=MIR}
C {devices/lab_pin.sym} 20 30 0 1 {name=l10 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l11 sig_type=std_logic lab=INM}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M2
L=2
W=20
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l13 sig_type=std_logic lab=FIRST}
C {devices/lab_pin.sym} 320 30 0 1 {name=l14 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 280 0 0 0 {name=l15 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 320 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {pair 20/2 (40 um2): a small overlap to FIRST, which carries the supply ripple into TAP} 40 60 0 0 0.2 0.2 {}
T {lvt for its lower flicker at 100 kHz} 40 85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 250 0 0 {name=M5
L=2
W=4
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 170 220 0 1 {name=l17 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 170 280 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 130 250 0 0 {name=l19 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 170 250 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {tail, 2 bias units, 4 uA: the third unit went to the sink} 190 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 650 -250 0 0 {name=M6
L=1
W=8
nf=2
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 670 -220 0 1 {name=l21 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 670 -280 0 1 {name=l22 sig_type=std_logic lab=SOURCE}
C {devices/lab_pin.sym} 630 -250 0 0 {name=l23 sig_type=std_logic lab=FIRST}
C {devices/lab_pin.sym} 670 -250 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {10 units of 8/1, 1.6 uA per unit of W/L at idle against the load's 2,} 690 -330 0 0 0.2 0.2 {}
T {so the systematic offset stays small over temperature} 690 -305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 250 0 0 {name=M7
L=2
W=4
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 670 220 0 1 {name=l25 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 670 280 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 630 250 0 0 {name=l27 sig_type=std_logic lab=SINKG}
C {devices/lab_pin.sym} 670 250 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {sink, 8 bias units, 16 uA: 11.5 uA at slow_cold, so 10 uA sunk leaves 1.6 uA in M6} 690 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 480 -100 0 0 {name=R1
W=1.41
L=114
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 480 -130 0 0 {name=l29 sig_type=std_logic lab=FIRST}
C {devices/lab_pin.sym} 480 -70 0 0 {name=l30 sig_type=std_logic lab=ZERO}
C {devices/lab_pin.sym} 460 -100 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {26.6 k: the larger step of FIRST when the pair turns at the end of a slew lands VREF within 0.7% after the release; 22 k let it run 0.8% over at slow_cold} 500 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 50 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 20 0 0 {name=l32 sig_type=std_logic lab=ZERO}
C {devices/lab_pin.sym} 480 80 0 0 {name=l33 sig_type=std_logic lab=OUT}
T {1.8 pF, bottom plate on out: half the first cut's, so the loop reaches 10 kHz supply ripple with twice the gain} 500 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -250 0 0 {name=M8
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -220 0 1 {name=l46 sig_type=std_logic lab=FIRST}
C {devices/lab_pin.sym} 920 -280 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 -250 0 0 {name=l48 sig_type=std_logic lab=LATE}
C {devices/lab_pin.sym} 920 -250 0 1 {name=l49 sig_type=std_logic lab=VDD}
T {hold: until LATE rises the core is not yet biased, so FIRST is tied to VDD} 940 -330 0 0 0.2 0.2 {}
T {and M6 stays off; VREF then rises once, with TAP, when the buffer starts} 940 -305 0 0 0.2 0.2 {}
T {its off leakage, a few nA at 85 C, is far below the first stage's 4 uA} 940 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -250 0 0 {name=M9
L=0.35
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -220 0 1 {name=l50 sig_type=std_logic lab=READYN}
C {devices/lab_pin.sym} 1280 -250 0 0 {name=l51 sig_type=std_logic lab=READY}
C {devices/lab_pin.sym} 1320 -280 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 -250 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -100 0 0 {name=M10
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -130 0 1 {name=l54 sig_type=std_logic lab=READYN}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l55 sig_type=std_logic lab=READY}
C {devices/lab_pin.sym} 1320 -70 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 -100 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -100 0 0 {name=M11
L=0.5
W=80
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -130 0 1 {name=l58 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l59 sig_type=std_logic lab=READYN}
C {devices/lab_pin.sym} 1520 -70 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 -100 0 1 {name=l61 sig_type=std_logic lab=VSS}
T {inverter on READY, which the start-up squares up: lvt pull-up, so READYN follows VDD from about 0.4 V} 1340 -330 0 0 0.2 0.2 {}
T {and m12 and m11 hold the output before m6 can conduct} 1340 -305 0 0 0.2 0.2 {}
T {clamp: holds VREF at 0 V against the ramp coupled through C1 and M6 until READY; W 80 empties CO and the 10 pF outside} 1540 -160 0 0 0.2 0.2 {}
T {in a 1 us collapse before READYN has fallen with VDD, where W 20 left 0.15 V at slow_cold} 1540 -135 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 480 400 0 0 {name=RB
W=0.35
L=165
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 480 370 0 0 {name=l62 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 480 430 0 0 {name=l63 sig_type=std_logic lab=SINKG}
C {devices/lab_pin.sym} 460 400 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {165 k: with CK and M7's gate a corner near 600 kHz} 500 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 550 0 0 {name=CK model=cap_mim_m3_1 W=30 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 520 0 0 {name=l65 sig_type=std_logic lab=FIRST}
C {devices/lab_pin.sym} 480 580 0 0 {name=l66 sig_type=std_logic lab=SINKG}
T {1.2 pF: FIRST drives the sink too above the corner, so the output stage keeps its gm} 500 530 0 0 0.2 0.2 {}
T {when M6 is nearly off with 10 uA sunk into 60 pF; a larger CK loads FIRST and costs supply rejection} 500 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 550 0 0 {name=CO[5:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 520 0 0 {name=l67 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 800 580 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {output load, 6 units of 1.82 pF: an open VREF is no lighter than 10 pF outside} 820 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 650 -450 0 0 {name=M12
L=0.35
W=160
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 670 -420 0 1 {name=l70 sig_type=std_logic lab=SOURCE}
C {devices/lab_pin.sym} 670 -480 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 630 -450 0 0 {name=l72 sig_type=std_logic lab=READYN}
C {devices/lab_pin.sym} 670 -450 0 1 {name=l73 sig_type=std_logic lab=VDD}
T {source switch, regular: off at Vsg 0 it leaks far less than the lvt output device, which at 85 C} 690 -530 0 0 0.2 0.2 {}
T {and a VDD of 0.3 V leaks more than the clamp can sink; W 160 costs about 0.2 mV of VREF at 100 uA sourced} 690 -505 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 50 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 20 0 0 {name=l74 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 80 0 0 {name=l75 sig_type=std_logic lab=READYN}
T {0.2 pF to VDD: READYN follows a 1 us ramp while m9 is still below threshold} 1320 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -250 0 0 {name=M13
L=20
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -220 0 1 {name=l76 sig_type=std_logic lab=LATE}
C {devices/lab_pin.sym} 1680 -250 0 0 {name=l77 sig_type=std_logic lab=READYN}
C {devices/lab_pin.sym} 1720 -280 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1720 -250 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -100 0 0 {name=M14
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -130 0 1 {name=l80 sig_type=std_logic lab=LATE}
C {devices/lab_pin.sym} 1680 -100 0 0 {name=l81 sig_type=std_logic lab=READYN}
C {devices/lab_pin.sym} 1720 -70 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 -100 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 50 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 20 0 0 {name=l84 sig_type=std_logic lab=LATE}
C {devices/lab_pin.sym} 1700 80 0 0 {name=l85 sig_type=std_logic lab=VSS}
T {LATE, M8's gate: READYN inverted by a long pull-up into C3 (1.8 pF), so M8 lets go of FIRST a few us after the clamp and M12} 1740 -330 0 0 0.2 0.2 {}
T {and the slew into CO starts while M8 still eases it; released with READY, VREF ran 1.7% over at fast_hot} 1740 -305 0 0 0.2 0.2 {}
T {M14 drops LATE at once when READY falls, and C3 rides out the short rise of READY near 0.66 V on a slow ramp} 1740 -280 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 80 0 0 {name=p8 lab=EN}
T {power-down: READY is low while EN is low, so the clamp holds OUT; INP is emptied as well, so that TAP} 0 750 0 0 0.25 0.25 {}
T {starts from zero after even a short pulse, as after a supply ramp; held near 1 V, it let VREF run 0.8% over} 0 780 0 0 0.25 0.25 {}
T {ENB, made here; minimum logic sizes} 0 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MEP W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l201 lab=VDD}
C {devices/lab_pin.sym} -20 900 0 0 {name=l202 lab=EN}
C {devices/lab_pin.sym} 20 930 0 0 {name=l203 lab=ENB}
C {devices/lab_pin.sym} 20 900 0 0 {name=l204 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1050 0 0 {name=MEN W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 20 1020 0 0 {name=l205 lab=ENB}
C {devices/lab_pin.sym} -20 1050 0 0 {name=l206 lab=EN}
C {devices/lab_pin.sym} 20 1080 0 0 {name=l207 lab=VSS}
C {devices/lab_pin.sym} 20 1050 0 0 {name=l208 lab=VSS}
T {empties the 2 pF on TAP in about 20 ns; regular, so its leakage through the tree moves INP by microvolts} 200 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1050 0 0 {name=MTD W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 220 1020 0 0 {name=l209 lab=INP}
C {devices/lab_pin.sym} 180 1050 0 0 {name=l210 lab=ENB}
C {devices/lab_pin.sym} 220 1080 0 0 {name=l211 lab=VSS}
C {devices/lab_pin.sym} 220 1050 0 0 {name=l212 lab=VSS}
