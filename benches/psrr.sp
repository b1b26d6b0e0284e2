pawl-bridge psrr: VREF over a 1 V ripple on the supply, 10 pF load, code 8
.include ../spice/pawl_bridge.spice
.include static.spice
xdut vdd 0 trim0 trim1 trim2 trim3 vref pawl_bridge
cload vref 0 10p

.control
save v(vref)
alter vsupply acmag = 1
ac dec 20 100 10meg
set wr_singlescale
set wr_vecnames
wrdata psrr.data v(vref)
.endc
.end
