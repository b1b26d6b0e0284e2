pawl-bridge psrr: VREF over a 1 V ripple on the supply, 10 pF load, code 8
.include ../spice/pawl_bridge.spice
.include static.spice
xdut vdd 0 trim0 trim1 trim2 trim3 en chop clk cdiv0 cdiv1 vref pawl_bridge
cload vref 0 10p

.control
* made before the first analysis, so the const plot keeps it for the line regulation
let vref_low = 0
save v(vref)
alter vsupply acmag = 1
ac dec 20 100 10meg
set wr_singlescale
set wr_vecnames
wrdata psrr.data v(vref)

* DC line regulation over the supply range, code 8
alter vsupply dc = 1.62
op
let vref_low[0] = v(vref)
alter vsupply dc = 1.98
op
let line_reg_mv_per_v = (v(vref) - vref_low) / 0.36 * 1e3
print line_reg_mv_per_v
.endc
.end
