pawl-bridge noise: spot noise on VREF at 100 kHz, code 8
.include ../spice/pawl_bridge.spice
.include static.spice
xdut vdd 0 trim0 trim1 trim2 trim3 en chop clk cdiv0 cdiv1 vref pawl_bridge
cload vref 0 10p

* one frequency a run: meas reads no noise plot, so each spot is taken from its own point
.control
alter vsupply acmag = 1
noise v(vref) vsupply lin 1 1e5 1e5
let vn_100k_nv = onoise_spectrum*1e9
print vn_100k_nv
noise v(vref) vsupply lin 1 1e4 1e4
let vn_10k_nv = onoise_spectrum*1e9
print vn_10k_nv
.endc
.end
