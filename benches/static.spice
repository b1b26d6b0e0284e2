* a steady supply through its source resistance, code pins at CMOS levels
.include code.spice
* the clock logic as routed, made by make logic
.include ../build/flow/pawl_chop_clock.spice
vsupply supply 0 {vdd}
vtrim0 drive0 0 {bit0*vdd}
vtrim1 drive1 0 {bit1*vdd}
vtrim2 drive2 0 {bit2*vdd}
vtrim3 drive3 0 {bit3*vdd}

* on, not chopped, no clock
ven drive_en 0 {vdd}
vchop drive_chop 0 0
vclk drive_clk 0 0
vcdiv0 drive_cdiv0 0 0
vcdiv1 drive_cdiv1 0 0
