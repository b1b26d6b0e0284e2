* code pins through 1 kohm each
.param code=8
.param bit0='code-2*floor(code/2)' bit1='floor(code/2)-2*floor(code/4)'
.param bit2='floor(code/4)-2*floor(code/8)' bit3='floor(code/8)-2*floor(code/16)'
rtrim0 drive0 trim0 1k
rtrim1 drive1 trim1 1k
rtrim2 drive2 trim2 1k
rtrim3 drive3 trim3 1k

* mode pins: EN, CHOP and CDIV through 1 kohm, CLK through 50 ohm
ren drive_en en 1k
rchop drive_chop chop 1k
rclk drive_clk clk 50
rcdiv0 drive_cdiv0 cdiv0 1k
rcdiv1 drive_cdiv1 cdiv1 1k
rsupply supply vdd 2
