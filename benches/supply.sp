pawl-bridge supply: quiescent supply current after power-up, code 8
.include ../spice/pawl_bridge.spice
.include ramp.spice
xdut vdd 0 trim0 trim1 trim2 trim3 en chop clk cdiv0 cdiv1 vref pawl_bridge
cload vref 0 10p

.control
save i(vsupply) v(vref)
tran 20n 90u
meas tran idd_avg avg i(vsupply) from=70u to=90u
let idd_ua = -idd_avg*1e6
print idd_ua
.endc
.end
