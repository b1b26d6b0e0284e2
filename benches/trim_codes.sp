pawl-bridge trim_codes: VREF at 27 C for every code 0 to 15, and the step between codes
* run at each corner with --at temp=27, as the trim bench is by its row's at = {temp = 27}
.include ../spice/pawl_bridge.spice
.include static.spice
xdut vdd 0 trim0 trim1 trim2 trim3 en chop clk cdiv0 cdiv1 vref pawl_bridge
cload vref 0 10p

* vectors made before the first analysis stay in the const plot, so later analyses keep them;
* reset brings back the deck's own .temp, so the temperature is set again after each one
.control
let vref_by_code = vector(16)
let n = 0
while n < 16
  alterparam code = $&n
  reset
  option temp=27
  op
  let vref_by_code[n] = v(vref)
  let n = n + 1
end

* the codes as a scale of a plot of their own, for wrdata
setplot new
let code = vector(16)
let vref_v = const.vref_by_code
setscale code
set wr_singlescale
set wr_vecnames
wrdata trim_codes.data vref_v

let steps_mv = (vref_v[1,15] - vref_v[0,14])*1e3
let step_mv = mean(steps_mv)
let step_min_mv = vecmin(steps_mv)
let step_max_mv = vecmax(steps_mv)
let vref_code0_v = vref_v[0]
let vref_code15_v = vref_v[15]
print step_mv step_min_mv step_max_mv vref_code0_v vref_code15_v
.endc
.end
