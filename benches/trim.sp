pawl-bridge trim: the code nearest 1.00 V at 27 C, and its tree path at the corner's temperature
.include ../spice/pawl_bridge.spice
.include static.spice
xdut vdd 0 trim0 trim1 trim2 trim3 en chop clk cdiv0 cdiv1 vref pawl_bridge
cload vref 0 10p

* a test current through the selected path of the tree, off while the code is chosen
itest 0 xdut.xloops.tap dc 0 ac 0

.control
* vectors made before the first analysis stay in the const plot, so later analyses keep them
let vout_v = 0
let tap_before = 0
let node_before = 0
let path_kohm = 0
set corner_temp = $temp
set search_temp = 27

* untrimmed level at the middle code, before the search
op
let vout_code8_v = v(vref)
print vout_code8_v
setplot const
.endc

.include code_search.spice

.control
op
let vout_v[0] = v(vref)
print best vout_v

* the path from the selected tap to TAP at the corner's own temperature, from the drop across it at 100 nA
option temp=$corner_temp
op
let tap_before[0] = v(xdut.xloops.tap)
let node_before[0] = v("xdut.xloops.xtrim.t[$&best]")
alter itest dc = 100n
op
let path_kohm[0] = ((v(xdut.xloops.tap) - tap_before) - (v("xdut.xloops.xtrim.t[$&best]") - node_before))/100n/1e3
print path_kohm

* TAP's filter pole, from the -3 dB point of its impedance with the loop closed
alter itest dc = 0
alter itest acmag = 1
ac dec 50 1k 10meg
let ztap = vdb(xdut.xloops.tap)
let zlow = ztap[0] - 3
meas ac tap_pole_hz when ztap = zlow fall=1
let tap_pole_khz = tap_pole_hz/1e3
print tap_pole_khz
.endc
.end
