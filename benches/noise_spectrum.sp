pawl-bridge noise_spectrum: output noise spectrum of VREF from 1 kHz to 1 MHz, code 8
.include ../spice/pawl_bridge.spice
.include static.spice
xdut vdd 0 trim0 trim1 trim2 trim3 en chop clk cdiv0 cdiv1 vref pawl_bridge
cload vref 0 10p

* the sweep leaves the integrated noise as the current plot, so the spectrum is one plot back;
* meas reads no noise plot, so the printed spot is a noise command of its own, as in the noise bench
.control
alter vsupply acmag = 1
noise v(vref) vsupply dec 10 1e3 1e6
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise_spectrum.data onoise_spectrum
noise v(vref) vsupply lin 1 1e5 1e5
let vn_100k_nv = onoise_spectrum*1e9
print vn_100k_nv
.endc
.end
