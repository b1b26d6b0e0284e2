pawl-bridge ota_loop: balancing loop broken at NGATE, code 8
.include ../spice/pawl_bridge.spice
.include static.spice
xdut vdd 0 trim0 trim1 trim2 trim3 vref driver driven vref pawl_bridge_loops
cload vref 0 10p
vprobe driven driver dc 0 ac 0
iprobe 0 driver dc 0 ac 0
.include loopgain.spice
.end
