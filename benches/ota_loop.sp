pawl-bridge ota_loop: balancing loop broken at NGATE, code 8
.include ../spice/pawl_bridge.spice
.include static.spice
xdut vdd 0 trim0 trim1 trim2 trim3 vref driver driven vref pawl_bridge_loops
cload vref 0 10p
vprobe driven driver dc 0 ac 0
iprobe 0 driver dc 0 ac 0

* headroom of the OTA tail: its VSD less its VDsat
.control
op
let tail_margin_v = v(vdd) - v(xdut.xota.tail) - @m.xdut.xota.xstages.xm1.msky130_fd_pr__pfet_01v8[vdsat]
print tail_margin_v
.endc

.include loopgain.spice
.end
