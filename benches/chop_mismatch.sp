pawl-bridge chop_mismatch: untrimmed VREF at code 8 chopped at 10 MHz / 4, one sample a run
.include ../spice/pawl_bridge.spice
.include ../spice/pawl_chop_clock_cosim.spice
.include code.spice
xdut vdd 0 trim0 trim1 trim2 trim3 en chop clk cdiv0 cdiv1 vref pawl_bridge
cload vref 0 10p

* steady supply, on and chopped; a 10 MHz clock divided by 4 gives 2.5 MHz with few clock edges to follow
vsupply supply 0 {vdd}
vtrim0 drive0 0 {bit0*vdd}
vtrim1 drive1 0 {bit1*vdd}
vtrim2 drive2 0 {bit2*vdd}
vtrim3 drive3 0 {bit3*vdd}
ven drive_en 0 {vdd}
* CHOP rises after the operating point, since the logic has no reset but CHOP or EN low and its
* registers would stay unknown with both high from the start
vchop drive_chop 0 pwl(0 0 0.1u 0 0.2u {vdd})
vclk drive_clk 0 pulse(0 {vdd} 4n 4n 4n 46n 100n)
vcdiv0 drive_cdiv0 0 0
vcdiv1 drive_cdiv1 0 0

* the clock logic runs once a process, so the tran is the only analysis
.control
save v(vref) v(xdut.xloops.ph)
tran 5n 50u
set wr_singlescale
set wr_vecnames
wrdata chop_mismatch.data v(vref) v(xdut.xloops.ph)
.endc
.end
