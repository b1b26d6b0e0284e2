pawl-bridge mismatch: untrimmed VREF at code 8, one sample a run
.include ../spice/pawl_bridge.spice
.include static.spice
xdut vdd 0 trim0 trim1 trim2 trim3 en chop clk cdiv0 cdiv1 vref pawl_bridge
cload vref 0 10p

.control
op
let vout_v = v(vref)
print vout_v
.endc
.end
