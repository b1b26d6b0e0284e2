pawl-bridge ramps: supply ramps from zero of 1 us to 10 ms, 10 us dropouts to 1.2 V and 0.9 V, READY's trip points, code 8
.include ../spice/pawl_bridge.spice
.include code.spice
.include ../build/flow/pawl_chop_clock.spice
xdut vdd 0 trim0 trim1 trim2 trim3 en chop clk cdiv0 cdiv1 vref pawl_bridge
cload vref 0 10p

* one supply shape for every case: a ramp from zero, then a dropout to low and back
.param rise=10u drop=1 edge=1u gap=10u low=1.2
.param back='drop+2*edge+gap'
vsupply supply 0 pwl(0 0 {rise} {vdd} {drop} {vdd} {drop+edge} {low} {drop+edge+gap} {low} {back} {vdd})
vtrim0 drive0 0 pwl(0 0 {rise} {bit0*vdd} {drop} {bit0*vdd} {drop+edge} {bit0*low} {drop+edge+gap} {bit0*low} {back} {bit0*vdd})
vtrim1 drive1 0 pwl(0 0 {rise} {bit1*vdd} {drop} {bit1*vdd} {drop+edge} {bit1*low} {drop+edge+gap} {bit1*low} {back} {bit1*vdd})
vtrim2 drive2 0 pwl(0 0 {rise} {bit2*vdd} {drop} {bit2*vdd} {drop+edge} {bit2*low} {drop+edge+gap} {bit2*low} {back} {bit2*vdd})
vtrim3 drive3 0 pwl(0 0 {rise} {bit3*vdd} {drop} {bit3*vdd} {drop+edge} {bit3*low} {drop+edge+gap} {bit3*low} {back} {bit3*vdd})

* EN rises with the supply, no chopping and no clock
ven drive_en supply 0
vchop drive_chop 0 0
vclk drive_clk 0 0
vcdiv0 drive_cdiv0 0 0
vcdiv1 drive_cdiv1 0 0

* the trapezoidal rule rings on the buffer's release at 2 us steps (26% over final at slow_cold on the
* 10 ms ramp), so the bench integrates with gear and a tighter truncation check; the options stand on
* a dot line because every reset below reloads the deck and drops options set from .control
.option method=gear trtol=1

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(vdd) v(supply)

* ramps from zero
alterparam rise = 1u
reset
tran 10n 150u
wrdata ramps_ramp_1us.data v(vref) v(vdd) v(supply)
destroy all

alterparam rise = 100u
reset
tran 50n 250u
wrdata ramps_ramp_100us.data v(vref) v(vdd) v(supply)
destroy all

alterparam rise = 1m
reset
tran 100n 1.15m
wrdata ramps_ramp_1ms.data v(vref) v(vdd) v(supply)
destroy all

* under gear a 1 us bound on the step gives the overshoot of a 50 ns one within 0.02%
alterparam rise = 10m
reset
tran 1u 10.15m 0 1u
wrdata ramps_ramp_10ms.data v(vref) v(vdd) v(supply)
destroy all

* dropouts from the settled supply, 100 us after a 10 us ramp; the record starts at 90 us
alterparam rise = 10u
alterparam drop = 100u
alterparam low = 1.2
reset
tran 10n 230u 90u
wrdata ramps_drop_1v2.data v(vref) v(vdd) v(supply)
destroy all

alterparam low = 0.9
reset
tran 10n 230u 90u
wrdata ramps_drop_0v9.data v(vref) v(vdd) v(supply)
destroy all

* READY's trip points: up to the corner's supply in 1 ms, then down to 1.2 V in 1 ms
alterparam rise = 1m
alterparam drop = 1.1m
alterparam edge = 1m
alterparam gap = 1
alterparam low = 1.2
reset
save v(vdd) v(xdut.xloops.ready)
tran 1u 2.1m 0 2u
meas tran vdd_on_v find v(vdd) when v(xdut.xloops.ready)=0.7 rise=1
meas tran vdd_off_v find v(vdd) when v(xdut.xloops.ready)=0.7 fall=1
print vdd_on_v vdd_off_v
.endc
.end
