pawl-bridge drift: VREF over -40 to 85 C at code 8
.include ../spice/pawl_bridge.spice
.include static.spice
xdut vdd 0 trim0 trim1 trim2 trim3 en chop clk cdiv0 cdiv1 vref pawl_bridge
cload vref 0 10p

.control
save v(vref)
dc temp -40 85 2.5
set wr_singlescale
set wr_vecnames
wrdata drift.data v(vref)
.endc
.end
