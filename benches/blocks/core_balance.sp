pawl-bridge core_balance: bridge core alone, fed by four copies of the mirror's arm source
xdut x y a b p 0 pawl_bridge_core
vsupply vdd 0 {vdd}

* the four sources are the mirror's unit (pfet_01v8_lvt W 64 L 8, two of them a source) on one gate,
* whose VSG is swept; the current into X is read through a 0 V source in series
vsg vdd g dc 0.5
vix vdd sx dc 0
xmx1 x g sx vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=64 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmx2 x g sx vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=64 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmy1 y g vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=64 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmy2 y g vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=64 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xma1 a g vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=64 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xma2 a g vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=64 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmb1 b g vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=64 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmb2 b g vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=64 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

.control
dc vsg 0.2 0.9 0.002
meas dc vsg_bal when v(x)=v(y)
alter vsg dc = $&vsg_bal
op
let ptat_ua = i(vix) * 1e6
let a_v = v(a)
let b_v = v(b)
let p_v = v(p)
print ptat_ua a_v b_v p_v
.endc
.end
