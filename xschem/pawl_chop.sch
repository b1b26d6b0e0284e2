v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -800 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -800 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -800 -320 0 0 {name=p3 lab=PH}
C {devices/ipin.sym} -800 -280 0 0 {name=p4 lab=INP}
C {devices/ipin.sym} -800 -240 0 0 {name=p5 lab=INM}
C {devices/opin.sym} -800 -200 0 0 {name=p6 lab=GP}
C {devices/opin.sym} -800 -160 0 0 {name=p7 lab=GM}
C {devices/iopin.sym} -800 -120 0 0 {name=p8 lab=D1}
C {devices/iopin.sym} -800 -80 0 0 {name=p9 lab=D2}
C {devices/iopin.sym} -800 -40 0 0 {name=p10 lab=MIRROR}
C {devices/iopin.sym} -800 0 0 0 {name=p11 lab=FIRST}
T {input chopper, X and Y to the pair's gates} -400 -520 0 0 0.2 0.2 {}
T {lvt transmission gates, so both halves conduct from 0.61 to 0.83 v at 1.62 v} -400 -495 0 0 0.2 0.2 {}
T {nmos 4 / 0.15 and pmos 2 / 0.35 hold about equal gate charge} -400 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 -380 0 0 {name=MNINP0 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} -380 -410 0 1 {name=l1 lab=INP}
C {devices/lab_pin.sym} -380 -350 0 1 {name=l2 lab=GP}
C {devices/lab_pin.sym} -420 -380 0 0 {name=l3 lab=P0}
C {devices/lab_pin.sym} -380 -380 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -380 0 0 {name=MPINP0 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} -180 -350 0 1 {name=l5 lab=INP}
C {devices/lab_pin.sym} -180 -410 0 1 {name=l6 lab=GP}
C {devices/lab_pin.sym} -220 -380 0 0 {name=l7 lab=P0B}
C {devices/lab_pin.sym} -180 -380 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 50 -380 0 0 {name=MNINM0 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 70 -410 0 1 {name=l9 lab=INM}
C {devices/lab_pin.sym} 70 -350 0 1 {name=l10 lab=GM}
C {devices/lab_pin.sym} 30 -380 0 0 {name=l11 lab=P0}
C {devices/lab_pin.sym} 70 -380 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 -380 0 0 {name=MPINM0 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 270 -350 0 1 {name=l13 lab=INM}
C {devices/lab_pin.sym} 270 -410 0 1 {name=l14 lab=GM}
C {devices/lab_pin.sym} 230 -380 0 0 {name=l15 lab=P0B}
C {devices/lab_pin.sym} 270 -380 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 -240 0 0 {name=MNINP1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} -380 -270 0 1 {name=l17 lab=INP}
C {devices/lab_pin.sym} -380 -210 0 1 {name=l18 lab=GM}
C {devices/lab_pin.sym} -420 -240 0 0 {name=l19 lab=P1}
C {devices/lab_pin.sym} -380 -240 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -240 0 0 {name=MPINP1 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} -180 -210 0 1 {name=l21 lab=INP}
C {devices/lab_pin.sym} -180 -270 0 1 {name=l22 lab=GM}
C {devices/lab_pin.sym} -220 -240 0 0 {name=l23 lab=P1B}
C {devices/lab_pin.sym} -180 -240 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 50 -240 0 0 {name=MNINM1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 70 -270 0 1 {name=l25 lab=INM}
C {devices/lab_pin.sym} 70 -210 0 1 {name=l26 lab=GP}
C {devices/lab_pin.sym} 30 -240 0 0 {name=l27 lab=P1}
C {devices/lab_pin.sym} 70 -240 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 -240 0 0 {name=MPINM1 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 270 -210 0 1 {name=l29 lab=INM}
C {devices/lab_pin.sym} 270 -270 0 1 {name=l30 lab=GP}
C {devices/lab_pin.sym} 230 -240 0 0 {name=l31 lab=P1B}
C {devices/lab_pin.sym} 270 -240 0 1 {name=l32 lab=VDD}
T {output chopper, the pair's drains to the load mirror's gate and the first stage's output} -400 -80 0 0 0.2 0.2 {}
T {same gates and the same phases as the input chopper, so the injected charge matches} -400 -55 0 0 0.2 0.2 {}
T {the mirror is chopped too, and no dc current flows through a switch} -400 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 60 0 0 {name=MND10 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} -380 30 0 1 {name=l33 lab=D1}
C {devices/lab_pin.sym} -380 90 0 1 {name=l34 lab=MIRROR}
C {devices/lab_pin.sym} -420 60 0 0 {name=l35 lab=P0}
C {devices/lab_pin.sym} -380 60 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 60 0 0 {name=MPD10 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} -180 90 0 1 {name=l37 lab=D1}
C {devices/lab_pin.sym} -180 30 0 1 {name=l38 lab=MIRROR}
C {devices/lab_pin.sym} -220 60 0 0 {name=l39 lab=P0B}
C {devices/lab_pin.sym} -180 60 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 50 60 0 0 {name=MND20 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 70 30 0 1 {name=l41 lab=D2}
C {devices/lab_pin.sym} 70 90 0 1 {name=l42 lab=FIRST}
C {devices/lab_pin.sym} 30 60 0 0 {name=l43 lab=P0}
C {devices/lab_pin.sym} 70 60 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 60 0 0 {name=MPD20 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 270 90 0 1 {name=l45 lab=D2}
C {devices/lab_pin.sym} 270 30 0 1 {name=l46 lab=FIRST}
C {devices/lab_pin.sym} 230 60 0 0 {name=l47 lab=P0B}
C {devices/lab_pin.sym} 270 60 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 200 0 0 {name=MND11 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} -380 170 0 1 {name=l49 lab=D1}
C {devices/lab_pin.sym} -380 230 0 1 {name=l50 lab=FIRST}
C {devices/lab_pin.sym} -420 200 0 0 {name=l51 lab=P1}
C {devices/lab_pin.sym} -380 200 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 200 0 0 {name=MPD11 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} -180 230 0 1 {name=l53 lab=D1}
C {devices/lab_pin.sym} -180 170 0 1 {name=l54 lab=FIRST}
C {devices/lab_pin.sym} -220 200 0 0 {name=l55 lab=P1B}
C {devices/lab_pin.sym} -180 200 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 50 200 0 0 {name=MND21 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 70 170 0 1 {name=l57 lab=D2}
C {devices/lab_pin.sym} 70 230 0 1 {name=l58 lab=MIRROR}
C {devices/lab_pin.sym} 30 200 0 0 {name=l59 lab=P1}
C {devices/lab_pin.sym} 70 200 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 200 0 0 {name=MPD21 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 270 230 0 1 {name=l61 lab=D2}
C {devices/lab_pin.sym} 270 170 0 1 {name=l62 lab=MIRROR}
C {devices/lab_pin.sym} 230 200 0 0 {name=l63 lab=P1B}
C {devices/lab_pin.sym} 270 200 0 1 {name=l64 lab=VDD}
T {drivers: two phases that never overlap, made from PH alone} 900 -520 0 0 0.2 0.2 {}
T {PH low forces P1 low and then P0 high, so the choppers rest in phase 0} 900 -495 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -420 0 0 {name=MPPH W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 920 -390 0 1 {name=l65 lab=PHB}
C {devices/lab_pin.sym} 920 -450 0 1 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 880 -420 0 0 {name=l67 lab=PH}
C {devices/lab_pin.sym} 920 -420 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 -320 0 0 {name=MNPH W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 920 -350 0 1 {name=l69 lab=PHB}
C {devices/lab_pin.sym} 920 -290 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 880 -320 0 0 {name=l71 lab=PH}
C {devices/lab_pin.sym} 920 -320 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -220 0 0 {name=MPNOR0A W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 920 -190 0 1 {name=l73 lab=NOR0}
C {devices/lab_pin.sym} 920 -250 0 1 {name=l74 lab=VDD}
C {devices/lab_pin.sym} 880 -220 0 0 {name=l75 lab=PH}
C {devices/lab_pin.sym} 920 -220 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 -120 0 0 {name=MPNOR0B W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 920 -90 0 1 {name=l77 lab=A0}
C {devices/lab_pin.sym} 920 -150 0 1 {name=l78 lab=NOR0}
C {devices/lab_pin.sym} 880 -120 0 0 {name=l79 lab=P1}
C {devices/lab_pin.sym} 920 -120 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 -20 0 0 {name=MNNOR0A W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 920 -50 0 1 {name=l81 lab=A0}
C {devices/lab_pin.sym} 920 10 0 1 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 880 -20 0 0 {name=l83 lab=PH}
C {devices/lab_pin.sym} 920 -20 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -20 0 0 {name=MNNOR0B W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -50 0 1 {name=l85 lab=A0}
C {devices/lab_pin.sym} 1120 10 0 1 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 1080 -20 0 0 {name=l87 lab=P1}
C {devices/lab_pin.sym} 1120 -20 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -220 0 0 {name=MPDA0 W=0.84 L=1 nf=1 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -190 0 1 {name=l89 lab=B0}
C {devices/lab_pin.sym} 1320 -250 0 1 {name=l90 lab=VDD}
C {devices/lab_pin.sym} 1280 -220 0 0 {name=l91 lab=A0}
C {devices/lab_pin.sym} 1320 -220 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -120 0 0 {name=MNDA0 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -150 0 1 {name=l93 lab=B0}
C {devices/lab_pin.sym} 1320 -90 0 1 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 1280 -120 0 0 {name=l95 lab=A0}
C {devices/lab_pin.sym} 1320 -120 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -220 0 0 {name=MPDB0 W=0.84 L=1 nf=1 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -190 0 1 {name=l97 lab=C0}
C {devices/lab_pin.sym} 1520 -250 0 1 {name=l98 lab=VDD}
C {devices/lab_pin.sym} 1480 -220 0 0 {name=l99 lab=B0}
C {devices/lab_pin.sym} 1520 -220 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -120 0 0 {name=MNDB0 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -150 0 1 {name=l101 lab=C0}
C {devices/lab_pin.sym} 1520 -90 0 1 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 1480 -120 0 0 {name=l103 lab=B0}
C {devices/lab_pin.sym} 1520 -120 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -220 0 0 {name=MPDC0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -190 0 1 {name=l105 lab=P0B}
C {devices/lab_pin.sym} 1720 -250 0 1 {name=l106 lab=VDD}
C {devices/lab_pin.sym} 1680 -220 0 0 {name=l107 lab=C0}
C {devices/lab_pin.sym} 1720 -220 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -120 0 0 {name=MNDC0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -150 0 1 {name=l109 lab=P0B}
C {devices/lab_pin.sym} 1720 -90 0 1 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 1680 -120 0 0 {name=l111 lab=C0}
C {devices/lab_pin.sym} 1720 -120 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -220 0 0 {name=MPDD0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -190 0 1 {name=l113 lab=P0}
C {devices/lab_pin.sym} 1920 -250 0 1 {name=l114 lab=VDD}
C {devices/lab_pin.sym} 1880 -220 0 0 {name=l115 lab=P0B}
C {devices/lab_pin.sym} 1920 -220 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -120 0 0 {name=MNDD0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -150 0 1 {name=l117 lab=P0}
C {devices/lab_pin.sym} 1920 -90 0 1 {name=l118 lab=VSS}
C {devices/lab_pin.sym} 1880 -120 0 0 {name=l119 lab=P0B}
C {devices/lab_pin.sym} 1920 -120 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=MPNOR1A W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 920 330 0 1 {name=l121 lab=NOR1}
C {devices/lab_pin.sym} 920 270 0 1 {name=l122 lab=VDD}
C {devices/lab_pin.sym} 880 300 0 0 {name=l123 lab=PHB}
C {devices/lab_pin.sym} 920 300 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=MPNOR1B W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 920 430 0 1 {name=l125 lab=A1}
C {devices/lab_pin.sym} 920 370 0 1 {name=l126 lab=NOR1}
C {devices/lab_pin.sym} 880 400 0 0 {name=l127 lab=P0}
C {devices/lab_pin.sym} 920 400 0 1 {name=l128 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=MNNOR1A W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 920 470 0 1 {name=l129 lab=A1}
C {devices/lab_pin.sym} 920 530 0 1 {name=l130 lab=VSS}
C {devices/lab_pin.sym} 880 500 0 0 {name=l131 lab=PHB}
C {devices/lab_pin.sym} 920 500 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 500 0 0 {name=MNNOR1B W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1120 470 0 1 {name=l133 lab=A1}
C {devices/lab_pin.sym} 1120 530 0 1 {name=l134 lab=VSS}
C {devices/lab_pin.sym} 1080 500 0 0 {name=l135 lab=P0}
C {devices/lab_pin.sym} 1120 500 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 300 0 0 {name=MPDA1 W=0.84 L=1 nf=1 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1320 330 0 1 {name=l137 lab=B1}
C {devices/lab_pin.sym} 1320 270 0 1 {name=l138 lab=VDD}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l139 lab=A1}
C {devices/lab_pin.sym} 1320 300 0 1 {name=l140 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=MNDA1 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1320 370 0 1 {name=l141 lab=B1}
C {devices/lab_pin.sym} 1320 430 0 1 {name=l142 lab=VSS}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l143 lab=A1}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=MPDB1 W=0.84 L=1 nf=1 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l145 lab=C1}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l146 lab=VDD}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l147 lab=B1}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l148 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MNDB1 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l149 lab=C1}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l150 lab=VSS}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l151 lab=B1}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 300 0 0 {name=MPDC1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1720 330 0 1 {name=l153 lab=P1B}
C {devices/lab_pin.sym} 1720 270 0 1 {name=l154 lab=VDD}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l155 lab=C1}
C {devices/lab_pin.sym} 1720 300 0 1 {name=l156 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 400 0 0 {name=MNDC1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1720 370 0 1 {name=l157 lab=P1B}
C {devices/lab_pin.sym} 1720 430 0 1 {name=l158 lab=VSS}
C {devices/lab_pin.sym} 1680 400 0 0 {name=l159 lab=C1}
C {devices/lab_pin.sym} 1720 400 0 1 {name=l160 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 300 0 0 {name=MPDD1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1920 330 0 1 {name=l161 lab=P1}
C {devices/lab_pin.sym} 1920 270 0 1 {name=l162 lab=VDD}
C {devices/lab_pin.sym} 1880 300 0 0 {name=l163 lab=P1B}
C {devices/lab_pin.sym} 1920 300 0 1 {name=l164 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 400 0 0 {name=MNDD1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1920 370 0 1 {name=l165 lab=P1}
C {devices/lab_pin.sym} 1920 430 0 1 {name=l166 lab=VSS}
C {devices/lab_pin.sym} 1880 400 0 0 {name=l167 lab=P1B}
C {devices/lab_pin.sym} 1920 400 0 1 {name=l168 lab=VSS}
T {l 1 delay pairs set the gap between the phases, about 1 ns} 1300 -300 0 0 0.2 0.2 {}
T {the other side's NOR waits for P0 or P1 itself, after its inverse} 1300 -275 0 0 0.2 0.2 {}
