* body of the two ota_open decks
.param ptat='(tempc+273.15)/300.15'
.temp {tempc}

vdd vdd 0 {supply}
vss vss 0 0
vddo vdd vddo 0

* pbias2 unit on an ideal ptat sink
xbias pbias2 pbias2 vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
ibias pbias2 0 {2u*ptat}

* x and y at the common mode through their source resistances
* the sources are noiseless, so inoise is the ota's own noise
vx xsrc 0 {vcm} ac 1
rx xsrc inp 6.5k noisy=0
ry ysrc inm 21k noisy=0

* dc loop through a 1 gohm, 1 f filter, open at every analysed frequency
* it sets inm so that mn0 carries its ptat 4 ua, as the closed bridge loop would
bloop yloop 0 v = {vcm} + (i(vmn0) - {4u*ptat})*100k
rloop yloop ysrc 1g noisy=0
cloop ysrc 0 1

xot vddo vss pbias2 inp inm out vss pawl_ota

* ngate load: mn0 over its 100 kohm degeneration, into the pbias diode (two lvt w 32, l 8 units)
xrs ns vss vss sky130_fd_pr__res_high_po W=1 L=308 mult=1 m=1
xmn0 ngd out ns vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vmn0 pbias ngd 0
xpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=32 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=2 m=2

.save v(vdd) v(out) v(inp) v(inm) v(pbias) v(xot.tail) v(xot.d1) v(xot.d2) i(vddo) i(vmn0)

.control
op
let idd_ua = i(vddo)*1e6
let offset_uv = (v(inp)-v(inm))*1e6
let out_v = v(out)
let pbias_drop_v = v(vdd)-v(pbias)
let vsd_pair_v = v(xot.tail)-v(xot.d2)
let vsd_tail = v(vdd)-v(xot.tail)
let vdsat_tail = @m.xot.xstages.xm1.msky130_fd_pr__pfet_01v8[vdsat]
let tail_margin_v = vsd_tail - vdsat_tail
echo "idd_ua = $&idd_ua"
echo "offset_uv = $&offset_uv"
echo "out_v = $&out_v"
echo "pbias_drop_v = $&pbias_drop_v"
echo "vsd_pair_v = $&vsd_pair_v"
echo "tail_vdsat_v = $&vdsat_tail"
echo "tail_margin_v = $&tail_margin_v"

ac dec 20 1 100meg
let gdb = db(v(out))
let ph = 180/pi*cph(v(out))
meas ac gain_1hz find gdb at=1
meas ac unity_hz when gdb=0
meas ac ph_unity find ph when gdb=0
let gain_db = gain_1hz
let ugf_hz = unity_hz
let pm_deg = 180 + ph_unity
echo "gain_db = $&gain_db"
echo "ugf_hz = $&ugf_hz"
echo "pm_deg = $&pm_deg"

* points fall exactly on 1k, 10k and 100k
save inoise_spectrum onoise_spectrum inoise_total onoise_total
noise v(out) vx dec 10 1k 100k
setplot noise1
let vn_1k_nv = inoise_spectrum[0]*1e9
let vn_10k_nv = inoise_spectrum[10]*1e9
let vn_100k_nv = inoise_spectrum[20]*1e9
echo "vn_100k_nv = $&vn_100k_nv"
echo "vn_10k_nv = $&vn_10k_nv"
echo "vn_1k_nv = $&vn_1k_nv"
.endc
.end
