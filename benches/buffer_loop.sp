pawl-bridge buffer_loop: output buffer broken at its feedback, 10 pF on VREF, code 8
.include ../spice/pawl_bridge.spice
.include static.spice
xdut vdd 0 trim0 trim1 trim2 trim3 en chop clk cdiv0 cdiv1 driver ngate ngate driven pawl_bridge_loops
cload driver 0 10p
vprobe driven driver dc 0 ac 0
iprobe 0 driver dc 0 ac 0
.include loopgain.spice
.end
