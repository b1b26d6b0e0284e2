pawl_buffer loop gain, noise, supply rejection and offset
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/pawl_buffer.spice

.param vsup=1.8 vtap=1.0
.temp 27

* bias units, ptat 2 uA at 27 C
VBIAS VBIAS 0 {vsup}
BUNIT1 VBIAS NBIAS1 I = 2u*(temper+273.15)/300.15
XMU1 NBIAS1 NBIAS1 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
BUNIT2 VBIAS NBIAS2 I = 2u*(temper+273.15)/300.15
XMU2 NBIAS2 NBIAS2 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
VTAP TAP 0 {vtap}

* open loop, broken at INM
* the tap resistor is silenced so that the noise figure is the buffer's own
VDD1 VDD1 0 {vsup}
RTAP1 TAP INP1 1.1Meg noisy=0
CTAP1 INP1 0 2p
X1 VDD1 0 NBIAS1 INP1 INM1 OUT1 VDD1 pawl_buffer
CLOAD1 OUT1 0 10p
LBREAK OUT1 INM1 1e9
CBREAK INM1 INJ 1
VINJ INJ 0 dc 0 ac 1

* closed loop, ripple on its own supply
VDD2 VDD2 0 {vsup} ac 1
RTAP2 TAP INP2 1.1Meg
CTAP2 INP2 0 2p
X2 VDD2 0 NBIAS2 INP2 OUT2 OUT2 VDD2 pawl_buffer
CLOAD2 OUT2 0 10p

.control
noise v(out1) VINJ lin 1 100k 100k 1
setplot noise1
let vn = 1e9*inoise_spectrum

save v(out1) v(inm1) v(out2) v(inp2) i(vdd2)
+ @m.x2.xm5.msky130_fd_pr__nfet_01v8[vds] @m.x2.xm5.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.x2.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.x2.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.x2.xm4.msky130_fd_pr__pfet_01v8_lvt[vds] @m.x2.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
op
let offset = 1e3*(v(out2)-v(inp2))
let idd = -1e6*i(vdd2)
let tail_margin = 1e3*(@m.x2.xm5.msky130_fd_pr__nfet_01v8[vds]-@m.x2.xm5.msky130_fd_pr__nfet_01v8[vdsat])
let pair_margin = 1e3*(@m.x2.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]-@m.x2.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let load_margin = 1e3*(abs(@m.x2.xm4.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.x2.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]))

ac dec 20 1 100meg
let loop = -v(out1)/v(inm1)
let loop_mag = mag(loop)
let loop_phase = 180+cph(loop)*180/pi
let rejection = -db(v(out2))
meas ac gbw when loop_mag=1 fall=1
meas ac pm find loop_phase at=gbw
meas ac gain find vdb(out1) at=1
meas ac psrr find rejection at=10k

echo "gbw_hz = $&ac1.gbw"
echo "pm_deg = $&ac1.pm"
echo "gain_db = $&ac1.gain"
echo "vn_100k_nv = $&noise1.vn"
echo "psrr_10k_db = $&ac1.psrr"
echo "offset_mv = $&op1.offset"
echo "idd_ua = $&op1.idd"
echo "tail_margin_mv = $&op1.tail_margin"
echo "pair_margin_mv = $&op1.pair_margin"
echo "load_margin_mv = $&op1.load_margin"
.endc
.end
