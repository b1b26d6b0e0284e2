pawl-bridge ota_loop: balancing loop broken at NGATE, code 8
.include ../spice/pawl_bridge.spice
.include static.spice
xdut vdd 0 trim0 trim1 trim2 trim3 en chop clk cdiv0 cdiv1 vref driver driven vref pawl_bridge_loops
cload vref 0 10p
vprobe driven driver dc 0 ac 0
iprobe 0 driver dc 0 ac 0

* one finger of the input pair, held at the pair's bias through followers outside the IP, so that its
* VDsat can be read also when the pair is extracted and its devices renumbered
epair_gate pair_gate 0 xdut.x 0 1
epair_source pair_source 0 xdut.xota.tail 0 1
epair_drain pair_drain 0 xdut.xota.d2 0 1
xpair_finger pair_drain pair_gate pair_source pair_source sky130_fd_pr__pfet_01v8_lvt L=0.5 W=10 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1

* headroom of the OTA tail and of the input pair: VSD less VDsat
.control
op
let tail_margin_v = v(vdd) - v(xdut.xota.tail) - @m.xdut.xota.xstages.xm1.msky130_fd_pr__pfet_01v8[vdsat]
let pair_vsd = min(v(xdut.xota.tail) - v(xdut.xota.d1), v(xdut.xota.tail) - v(xdut.xota.d2))
let pair_margin_v = pair_vsd - @m.xpair_finger.msky130_fd_pr__pfet_01v8_lvt[vdsat]
print tail_margin_v pair_margin_v
.endc

.include loopgain.spice
.end
