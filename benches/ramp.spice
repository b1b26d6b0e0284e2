* supply and code pins ramp from zero in 10 us, drop out for 10 us at 100 us, and ramp again at 111 us
.include code.spice
* the clock logic as routed, made by make logic
.include ../build/flow/pawl_chop_clock.spice
.param ramp=10u drop=100u fall=1u gap=10u
.param again='drop+fall+gap'
vsupply supply 0 dc {vdd} pwl(0 0 {ramp} {vdd} {drop} {vdd} {drop+fall} 0 {again} 0 {again+ramp} {vdd})
vtrim0 drive0 0 dc {bit0*vdd} pwl(0 0 {ramp} {bit0*vdd} {drop} {bit0*vdd} {drop+fall} 0 {again} 0 {again+ramp} {bit0*vdd})
vtrim1 drive1 0 dc {bit1*vdd} pwl(0 0 {ramp} {bit1*vdd} {drop} {bit1*vdd} {drop+fall} 0 {again} 0 {again+ramp} {bit1*vdd})
vtrim2 drive2 0 dc {bit2*vdd} pwl(0 0 {ramp} {bit2*vdd} {drop} {bit2*vdd} {drop+fall} 0 {again} 0 {again+ramp} {bit2*vdd})
vtrim3 drive3 0 dc {bit3*vdd} pwl(0 0 {ramp} {bit3*vdd} {drop} {bit3*vdd} {drop+fall} 0 {again} 0 {again+ramp} {bit3*vdd})

* EN rises with the supply, no chopping and no clock
ven drive_en supply 0
vchop drive_chop 0 0
vclk drive_clk 0 0
vcdiv0 drive_cdiv0 0 0
vcdiv1 drive_cdiv1 0 0
