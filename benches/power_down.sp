pawl-bridge power_down: EN low for 100 us and for 200 ns on a steady supply, and EN rising part-way up a 100 us supply ramp, code 8
.include ../spice/pawl_bridge.spice
.include code.spice
.include ../build/flow/pawl_chop_clock.spice
xdut vdd 0 trim0 trim1 trim2 trim3 en chop clk cdiv0 cdiv1 vref pawl_bridge
cload vref 0 10p

* supply and code pins ramp from zero in rise
.param rise=10u
vsupply supply 0 pwl(0 0 {rise} {vdd})
vtrim0 drive0 0 pwl(0 0 {rise} {bit0*vdd})
vtrim1 drive1 0 pwl(0 0 {rise} {bit1*vdd})
vtrim2 drive2 0 pwl(0 0 {rise} {bit2*vdd})
vtrim3 drive3 0 pwl(0 0 {rise} {bit3*vdd})

* EN is the supply gated by a 0/1 pattern with 20 ns edges, so it stays at CMOS levels on the ramp:
* high from the start, low from fall1 to rise1 and from fall2 to rise2; with on_v set, rise1 is where
* the ramp passes on_v
.param edge=20n start=1 fall1=80u rise1=180u fall2=260u rise2=260.2u on_v=0
.param first_rise='on_v > 0 ? on_v/vdd*rise : rise1'
vgate gate 0 pwl(0 {start} {fall1} {start} {fall1+edge} 0 {first_rise} 0 {first_rise+edge} 1 {fall2} 1 {fall2+edge} 0 {rise2} 0 {rise2+edge} 1)
ben drive_en 0 v=v(supply)*v(gate)
vchop drive_chop 0 0
vclk drive_clk 0 0
vcdiv0 drive_cdiv0 0 0
vcdiv1 drive_cdiv1 0 0

* as in the ramps bench: gear, since the trapezoidal rule rings on the buffer's release
.option method=gear trtol=1

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(en) v(supply) i(vsupply)

* on a steady supply: off for 100 us, on, a 200 ns pulse, on
tran 10n 340u 0 20n
wrdata power_down_steady.data v(vref) v(en) v(supply) i(vsupply)
destroy all

* EN tied to a ramping supply is the ramps bench's case; here EN is low from zero, so the power-down
* holds come up with the supply, and EN rises as the 100 us ramp passes 1.0 V; later edges lie past the record
alterparam rise = 100u
alterparam start = 0
alterparam fall1 = 1u
alterparam on_v = 1.0
alterparam fall2 = 1
alterparam rise2 = 2
reset
tran 10n 200u 0 20n
wrdata power_down_ramp.data v(vref) v(en) v(supply) i(vsupply)
.endc
.end
