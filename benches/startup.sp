pawl-bridge startup: power-up from zero and again after a 10 us dropout, code chosen at 27 C
.include ../spice/pawl_bridge.spice
.include ramp.spice
xdut vdd 0 trim0 trim1 trim2 trim3 en chop clk cdiv0 cdiv1 vref pawl_bridge
cload vref 0 10p

.control
set corner_temp = $temp
set search_temp = 27
.endc

* code nearest 1.00 V at 27 C, on the steady supply
.include code_search.spice

.control
let code_27c = best
print code_27c

option temp=$corner_temp
save v(vref) v(vdd)
tran 20n 220u
set wr_singlescale
set wr_vecnames
wrdata startup.data v(vref) v(vdd)

* what the released kick leaks into NGATE, on the steady supply
op
let kick_leak_na = abs(@m.xdut.xloops.xstartup.xmpk.msky130_fd_pr__pfet_01v8[id])*1e9
print kick_leak_na
.endc
.end
