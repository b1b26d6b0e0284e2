v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -280 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -260 0 0 {name=p3 lab=PBIAS}
C {devices/ipin.sym} -200 -240 0 0 {name=p4 lab=NBIAS}
C {devices/ipin.sym} -200 -220 0 0 {name=p5 lab=P}
C {devices/iopin.sym} -200 -200 0 0 {name=p6 lab=NGATE}
C {devices/opin.sym} -200 -180 0 0 {name=p7 lab=READY}
C {devices/opin.sym} -200 -160 0 0 {name=p8 lab=KICK}
T {SENSE falls while the core copy is below the reference sink; MPK then pulls NGATE up} -200 -480 0 0 0.25 0.25 {}
T {it lets go near 0.45 of nominal at 27 C, and between 0.34 and 0.68 over the corners} -200 -450 0 0 0.25 0.25 {}
T {both currents go as 1 / R of the same res_high_po, so the trip point tracks over corners} -200 -420 0 0 0.25 0.25 {}
T {one lvt unit of pawl_mirror: 2 uA at nominal} 0 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPS W=64 L=8 nf=8 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=PBIAS}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=SENSE}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {1.29 Mohm in 61 units, as drawn: about 0.9 uA of reference} 200 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=RREF[60:0] W=0.69 L=44.75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l5 lab=RTOP,RS[59:0]}
C {devices/lab_pin.sym} 200 30 0 0 {name=l6 lab=RS[59:0],REF}
C {devices/lab_pin.sym} 180 0 0 0 {name=l7 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MNR0 W=1 L=4 nf=1 mult=1 model=nfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l8 lab=REF}
C {devices/lab_pin.sym} 380 0 0 0 {name=l9 lab=REF}
C {devices/lab_pin.sym} 420 30 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 420 0 0 0 {name=l11 lab=VSS}
T {the lvt diode's low VGS keeps the reference's supply dependence small} 600 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MNR1 W=1 L=4 nf=1 mult=1 model=nfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l12 lab=SENSE}
C {devices/lab_pin.sym} 580 0 0 0 {name=l13 lab=REF}
C {devices/lab_pin.sym} 620 30 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 0 {name=l15 lab=VSS}
T {kick: wide, so NGATE climbs past the clamp that the unbiased OTA output and its Miller capacitor make} 800 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPK W=4 L=0.5 nf=1 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 780 0 0 0 {name=l17 lab=SENSE}
C {devices/lab_pin.sym} 820 30 0 0 {name=l18 lab=NGATE}
C {devices/lab_pin.sym} 820 0 0 0 {name=l19 lab=VDD}
T {KICK holds the OTA's second stage off until the core carries about half its current} 800 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MPI W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 780 300 0 0 {name=l21 lab=SENSE}
C {devices/lab_pin.sym} 820 330 0 0 {name=l22 lab=KICK}
C {devices/lab_pin.sym} 820 300 0 0 {name=l23 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 450 0 0 {name=MNI W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 820 420 0 0 {name=l24 lab=KICK}
C {devices/lab_pin.sym} 780 450 0 0 {name=l25 lab=SENSE}
C {devices/lab_pin.sym} 820 480 0 0 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 820 450 0 0 {name=l27 lab=VSS}
T {supply: VDD / 1.40 against P; READY waits for VDD above about 1.50 V and drops below about 1.44 V} -200 600 0 0 0.25 0.25 {}
T {P lags the core sense by about 1 us and overshoots while the loop lacks headroom; a low P reads as a high supply,} -200 630 0 0 0.25 0.25 {}
T {so READY's rise is delayed (below) until P has passed the divider, and a high P errs towards holding} -200 660 0 0 0.25 0.25 {}
T {divider of W 0.35 L 89 units, as the trim string: 47 units, about 0.4 uA at 1.8 V} 0 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=RT[11:0] W=0.35 L=89 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 770 0 0 {name=l28 lab=DTOP,DT[10:0]}
C {devices/lab_pin.sym} 0 830 0 0 {name=l29 lab=DT[10:0],DIV}
C {devices/lab_pin.sym} -20 800 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 950 0 0 {name=RB[29:0] W=0.35 L=89 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 920 0 0 {name=l31 lab=DIV,DB[28:0]}
C {devices/lab_pin.sym} 0 980 0 0 {name=l32 lab=DB[28:0],HYS}
C {devices/lab_pin.sym} -20 950 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 1100 0 0 {name=RH[4:0] W=0.35 L=89 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l34 lab=HYS,DH[3:0]}
C {devices/lab_pin.sym} 0 1130 0 0 {name=l35 lab=DH[3:0],VSS}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l36 lab=VSS}
T {hysteresis: RH is shorted while the supply is low} 200 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1100 0 0 {name=MH W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l37 lab=HYS}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l38 lab=LOW}
C {devices/lab_pin.sym} 220 1130 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 220 1100 0 0 {name=l40 lab=VSS}
T {lvt pair and load, 0.1 uA from NBIAS, which the core sense guarantees} 400 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 800 0 0 {name=MCL1 W=1 L=2 nf=1 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 380 800 0 0 {name=l42 lab=CA}
C {devices/lab_pin.sym} 420 830 0 0 {name=l43 lab=CA}
C {devices/lab_pin.sym} 420 800 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 800 0 0 {name=MCL2 W=1 L=2 nf=1 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 580 800 0 0 {name=l46 lab=CA}
C {devices/lab_pin.sym} 620 830 0 0 {name=l47 lab=CB}
C {devices/lab_pin.sym} 620 800 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 950 0 0 {name=MC1 W=2 L=2 nf=1 mult=1 model=nfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 420 920 0 0 {name=l49 lab=CA}
C {devices/lab_pin.sym} 380 950 0 0 {name=l50 lab=DIV}
C {devices/lab_pin.sym} 420 980 0 0 {name=l51 lab=TAIL}
C {devices/lab_pin.sym} 420 950 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 950 0 0 {name=MC2 W=2 L=2 nf=1 mult=1 model=nfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 620 920 0 0 {name=l53 lab=CB}
C {devices/lab_pin.sym} 580 950 0 0 {name=l54 lab=P}
C {devices/lab_pin.sym} 620 980 0 0 {name=l55 lab=TAIL}
C {devices/lab_pin.sym} 620 950 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 1100 0 0 {name=MCT W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 520 1070 0 0 {name=l57 lab=TAIL}
C {devices/lab_pin.sym} 480 1100 0 0 {name=l58 lab=NBIAS}
C {devices/lab_pin.sym} 520 1130 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 520 1100 0 0 {name=l60 lab=VSS}
T {second stage: LOW is high while the supply is low} 800 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 800 0 0 {name=MCS W=1 L=1 nf=1 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 0 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 780 800 0 0 {name=l62 lab=CB}
C {devices/lab_pin.sym} 820 830 0 0 {name=l63 lab=LOW}
C {devices/lab_pin.sym} 820 800 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 950 0 0 {name=MCN W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 820 920 0 0 {name=l65 lab=LOW}
C {devices/lab_pin.sym} 780 950 0 0 {name=l66 lab=NBIAS}
C {devices/lab_pin.sym} 820 980 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 820 950 0 0 {name=l68 lab=VSS}
T {ARMED: core sense and supply both up; lvt pull-downs and a regular series pull-up,} 1100 720 0 0 0.2 0.2 {}
T {so ARMED stays low while VDD is too low for logic} 1100 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 800 0 0 {name=MAP1 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1120 770 0 0 {name=l69 lab=ARMEDT}
C {devices/lab_pin.sym} 1080 800 0 0 {name=l70 lab=KICK}
C {devices/lab_pin.sym} 1120 830 0 0 {name=l71 lab=ARMEDS}
C {devices/lab_pin.sym} 1120 800 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 950 0 0 {name=MAP2 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1120 920 0 0 {name=l73 lab=ARMEDS}
C {devices/lab_pin.sym} 1080 950 0 0 {name=l74 lab=LOW}
C {devices/lab_pin.sym} 1120 980 0 0 {name=l75 lab=ARMED}
C {devices/lab_pin.sym} 1120 950 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 950 0 0 {name=MAN1 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1320 920 0 0 {name=l77 lab=ARMED}
C {devices/lab_pin.sym} 1280 950 0 0 {name=l78 lab=KICK}
C {devices/lab_pin.sym} 1320 980 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1320 950 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 950 0 0 {name=MAN2 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1520 920 0 0 {name=l81 lab=ARMED}
C {devices/lab_pin.sym} 1480 950 0 0 {name=l82 lab=LOW}
C {devices/lab_pin.sym} 1520 980 0 0 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 1520 950 0 0 {name=l84 lab=VSS}
T {two inverters square ARMED up; HOLD follows VDD through CD and READY's lvt pull-down keeps it at VSS} 1700 720 0 0 0.2 0.2 {}
T {before the logic can switch; lvt at L 0.15 has no lower threshold than a regular PMOS, hence L 0.5 on MRN} 1700 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 800 0 0 {name=MHP W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1720 770 0 0 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 1680 800 0 0 {name=l86 lab=ARMED}
C {devices/lab_pin.sym} 1720 830 0 0 {name=l87 lab=HOLD}
C {devices/lab_pin.sym} 1720 800 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 950 0 0 {name=MHN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1720 920 0 0 {name=l89 lab=HOLD}
C {devices/lab_pin.sym} 1680 950 0 0 {name=l90 lab=ARMED}
C {devices/lab_pin.sym} 1720 980 0 0 {name=l91 lab=SLOW}
C {devices/lab_pin.sym} 1720 950 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 800 0 0 {name=MRP W=1 L=1 nf=1 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1920 770 0 0 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 1880 800 0 0 {name=l94 lab=HOLD}
C {devices/lab_pin.sym} 1920 830 0 0 {name=l95 lab=READY}
C {devices/lab_pin.sym} 1920 800 0 0 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 950 0 0 {name=MRN W=2 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1920 920 0 0 {name=l97 lab=READY}
C {devices/lab_pin.sym} 1880 950 0 0 {name=l98 lab=HOLD}
C {devices/lab_pin.sym} 1920 980 0 0 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 1920 950 0 0 {name=l100 lab=VSS}
T {READY rises a few us after ARMED: 0.1 uA from NBIAS discharges CD; MHP is regular, since an lvt one leaks more} 1700 1050 0 0 0.2 0.2 {}
T {than that at fs_hot; a comparison made while P is still rising cannot release the holds; HOLD rises at once} 1700 1075 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1150 0 0 {name=MHD W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1120 0 0 {name=l101 lab=SLOW}
C {devices/lab_pin.sym} 1680 1150 0 0 {name=l102 lab=NBIAS}
C {devices/lab_pin.sym} 1720 1180 0 0 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 1720 1150 0 0 {name=l104 lab=VSS}
T {0.5 pF to VDD, so HOLD also follows a fast ramp} 1500 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1300 0 0 {name=CD model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1270 0 0 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 1500 1330 0 0 {name=l106 lab=HOLD}
T {supply collapse: STORE follows VDD through MSS and CS with a time constant of about 0.7 us, so a fast fall leaves it above VDD} 2100 720 0 0 0.25 0.25 {}
T {MDP then drives DUMP from STORE, and MRD pulls READY low while VDD can still drive the buffer's clamp} 2100 750 0 0 0.25 0.25 {}
T {the comparator, on its 0.1 uA tail, trips too late for a 1 us fall, after which VREF kept 0.45 V at slow_cold; slower falls are its own} 2100 780 0 0 0.25 0.25 {}
T {at rest STORE equals VDD, so the path draws only leakage} 2100 810 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 950 0 0 {name=MSS W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 2120 920 0 0 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 2080 950 0 0 {name=l108 lab=VSS}
C {devices/lab_pin.sym} 2120 980 0 0 {name=l109 lab=STORE}
C {devices/lab_pin.sym} 2120 950 0 0 {name=l110 lab=STORE}
T {long and always on, a few MOhm; its n-well is STORE, so no junction empties STORE into a falling VDD} 2100 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1150 0 0 {name=CS model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1120 0 0 {name=l111 lab=STORE}
C {devices/lab_pin.sym} 2100 1180 0 0 {name=l112 lab=VSS}
T {0.45 pF: with MSS it sets STORE's lag, and it feeds DUMP} 2100 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 950 0 0 {name=MDP W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 2420 920 0 0 {name=l113 lab=STORE}
C {devices/lab_pin.sym} 2380 950 0 0 {name=l114 lab=VDD}
C {devices/lab_pin.sym} 2420 980 0 0 {name=l115 lab=DUMP}
C {devices/lab_pin.sym} 2420 950 0 0 {name=l116 lab=STORE}
T {lvt: on once VDD is about 0.5 V under STORE at slow_cold, and not for a step from 1.98 V to 1.62 V at fast_hot} 2400 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1150 0 0 {name=MDN W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1120 0 0 {name=l117 lab=DUMP}
C {devices/lab_pin.sym} 2380 1150 0 0 {name=l118 lab=EN}
C {devices/lab_pin.sym} 2420 1180 0 0 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 2420 1150 0 0 {name=l120 lab=VSS}
T {weak: holds DUMP against MDP's leakage, and loses to MDP in a collapse} 2400 1220 0 0 0.2 0.2 {}
T {on EN, not VDD: MDP's leakage, 0.13 uA at fs_hot, would flow here while EN is low} 2400 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 950 0 0 {name=MRD W=2 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 2720 920 0 0 {name=l121 lab=READY}
C {devices/lab_pin.sym} 2680 950 0 0 {name=l122 lab=DUMP}
C {devices/lab_pin.sym} 2720 980 0 0 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 2720 950 0 0 {name=l124 lab=VSS}
T {as MRN: outruns MRP, which HOLD below VSS turns fully on in a collapse} 2700 1050 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 -140 0 0 {name=p9 lab=EN}
T {power-down: EN low opens the reference string and the supply divider, holds SENSE high so the kick and KICK rest,} -200 1450 0 0 0.25 0.25 {}
T {and forces ARMED low, so HOLD rises and READY falls; EN's rise then starts the core as a supply ramp does} -200 1480 0 0 0.25 0.25 {}
T {ENB, made here; minimum logic sizes} -200 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 1600 0 0 {name=MEP W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} -180 1570 0 0 {name=l201 lab=VDD}
C {devices/lab_pin.sym} -220 1600 0 0 {name=l202 lab=EN}
C {devices/lab_pin.sym} -180 1630 0 0 {name=l203 lab=ENB}
C {devices/lab_pin.sym} -180 1600 0 0 {name=l204 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -200 1750 0 0 {name=MEN W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} -180 1720 0 0 {name=l205 lab=ENB}
C {devices/lab_pin.sym} -220 1750 0 0 {name=l206 lab=EN}
C {devices/lab_pin.sym} -180 1780 0 0 {name=l207 lab=VSS}
C {devices/lab_pin.sym} -180 1750 0 0 {name=l208 lab=VSS}
T {string switches: W 4 at L 0.5 add about 5 kohm to 1.29 Mohm and 4.5 Mohm at 1.4 V, ss, -40 C} 0 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MSR W=4 L=0.5 nf=1 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l209 lab=VDD}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l210 lab=ENB}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l211 lab=RTOP}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l212 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 1600 0 0 {name=MDS W=4 L=0.5 nf=1 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 220 1570 0 0 {name=l213 lab=VDD}
C {devices/lab_pin.sym} 180 1600 0 0 {name=l214 lab=ENB}
C {devices/lab_pin.sym} 220 1630 0 0 {name=l215 lab=DTOP}
C {devices/lab_pin.sym} 220 1600 0 0 {name=l216 lab=VDD}
T {SENSE pull-up, against the 0.9 uA of MNR1 at most} 400 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1600 0 0 {name=MSU W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 420 1570 0 0 {name=l217 lab=VDD}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l218 lab=EN}
C {devices/lab_pin.sym} 420 1630 0 0 {name=l219 lab=SENSE}
C {devices/lab_pin.sym} 420 1600 0 0 {name=l220 lab=VDD}
T {ENB in the ARMED gate: a third regular PMOS in series, and a pull-down beside MAN1 and MAN2} 600 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1600 0 0 {name=MAP0 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 620 1570 0 0 {name=l221 lab=VDD}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l222 lab=ENB}
C {devices/lab_pin.sym} 620 1630 0 0 {name=l223 lab=ARMEDT}
C {devices/lab_pin.sym} 620 1600 0 0 {name=l224 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1750 0 0 {name=MAN3 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 820 1720 0 0 {name=l225 lab=ARMED}
C {devices/lab_pin.sym} 780 1750 0 0 {name=l226 lab=ENB}
C {devices/lab_pin.sym} 820 1780 0 0 {name=l227 lab=VSS}
C {devices/lab_pin.sym} 820 1750 0 0 {name=l228 lab=VSS}
T {DUMP pull-up while EN is low, so READY's MRD is fully on; regular and small, its n-well on STORE as MDP's} 2400 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1400 0 0 {name=MDU W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1370 0 0 {name=l230 lab=STORE}
C {devices/lab_pin.sym} 2380 1400 0 0 {name=l231 lab=EN}
C {devices/lab_pin.sym} 2420 1430 0 0 {name=l232 lab=DUMP}
C {devices/lab_pin.sym} 2420 1400 0 0 {name=l233 lab=STORE}
