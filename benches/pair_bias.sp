pawl-bridge pair_bias: input pair alone with the OTA's tail, loads and the core's input level, all from kit devices
xdut inp inm d1 d2 tail 0 pawl_ota_pair
vsupply vdd 0 {vdd}

* bias: a PBIAS2 unit of the mirror as a diode, about 2 uA through 525 kOhm of res_high_po
xmb pb pb vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xrb pb 0 0 sky130_fd_pr__res_high_po W=0.35 L=535 mult=1 m=1

* tail: four units, as the OTA's M1
xmt1 tail pb vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmt2 tail pb vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmt3 tail pb vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmt4 tail pb vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* input level: Vbe of a pnp_05v5 unit at two units' current, as at X, reached through 21 kOhm a side
xmc1 cm pb vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmc2 cm pb vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xq 0 0 cm sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
xrinp cm inp 0 sky130_fd_pr__res_high_po W=1.41 L=90 mult=1 m=1
xrinm cm inm 0 sky130_fd_pr__res_high_po W=1.41 L=90 mult=1 m=1

* loads: the OTA's mirror load, W 32 L 4, four a side, each side as a diode
xml1 d1 d1 0 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=32 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=4 m=4
xml2 d2 d2 0 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=32 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=4 m=4

.control
op
let vsg_v = v(tail) - v(cm)
let tail_room_v = v(vdd) - v(tail)
print vsg_v tail_room_v
.endc
.end
