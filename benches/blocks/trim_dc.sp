pawl_trim block bench: tap ratio of every code, path resistance at slow_cold, tap pole
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/pawl_trim.spice

* middle arm behind P
vsupply vdd 0 1.8
vbridge pin 0 dc 1.05 ac 1
rbridge pin p 130k

* code pins from cmos levels
vcode0 c0 0 0
vcode1 c1 0 0
vcode2 c2 0 0
vcode3 c3 0 0
rcode0 c0 trim0 1k
rcode1 c1 trim1 1k
rcode2 c2 trim2 1k
rcode3 c3 trim3 1k

xtrim vdd 0 p trim0 trim1 trim2 trim3 tap pawl_trim

* buffer input pair
cbuffer tap 0 100f

.control
set supply = 1.8
let taps = vector(16)
let worst = vector(3)
let ratios = vector(16)
let code = 0
while code < 16
  let rest = code
  let level = 0
  while level < 4
    let bit = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    let drive = bit*$supply
    alter vcode$&level dc = $&drive
    let level = level + 1
  end
  op
  let taps[code] = v(tap)
  let ratios[code] = v(tap)/v(p)
  let ratio = ratios[code]
  echo "ratio_$&code = $&ratio"
  let code = code + 1
end

* steps in % of the output at code 8
let steps = (taps[1,15] - taps[0,14])/taps[8]*100
let step_max = maximum(steps)
let step_min = minimum(steps)
echo "step_max_pct = $&step_max"
echo "step_min_pct = $&step_min"
let string_ua = (1.05 - v(p))/130k*1e6
echo "string_ua = $&string_ua"

* tap pole at code 8
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = $supply
ac dec 40 1k 10meg
let gain = mag(v(tap))
let corner = gain[0]/sqrt(2)
meas ac pole_hz when vm(tap)=$&corner fall=1
let pole_khz = pole_hz/1000
echo "pole_khz = $&pole_khz"

* slow_cold: ss, 1.62 v, -40 c, with a 10 na test current out of the tap
* circbyline lowercases the pdk path, so the second deck is written to the run folder and sourced
set deck = slow_cold.cir
echo "pawl_trim at slow_cold" > $deck
echo ".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss" >> $deck
echo ".include $inputdir/../../build/xschem/pawl_trim.spice" >> $deck
echo ".temp -40" >> $deck
echo "vsupply vdd 0 1.62" >> $deck
echo "vbridge pin 0 dc 1.05 ac 1" >> $deck
echo "rbridge pin p 130k" >> $deck
echo "vcode0 c0 0 0" >> $deck
echo "vcode1 c1 0 0" >> $deck
echo "vcode2 c2 0 0" >> $deck
echo "vcode3 c3 0 0" >> $deck
echo "rcode0 c0 trim0 1k" >> $deck
echo "rcode1 c1 trim1 1k" >> $deck
echo "rcode2 c2 trim2 1k" >> $deck
echo "rcode3 c3 trim3 1k" >> $deck
echo "xtrim vdd 0 p trim0 trim1 trim2 trim3 tap pawl_trim" >> $deck
echo "cbuffer tap 0 100f" >> $deck
echo "itest tap 0 10n" >> $deck
echo ".end" >> $deck
source $deck

set supply = 1.62
let code = 0
while code < 16
  let rest = code
  let level = 0
  while level < 4
    let bit = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    let drive = bit*$supply
    alter vcode$&level dc = $&drive
    let level = level + 1
  end
  op
  if abs(v(vdd) - $supply) > 1m
    echo "error: the slow_cold deck did not load" >&2
    quit 1
  end

  * nodes along the selected path, tap to output
  let n1 = floor(code/2)
  let n2 = floor(code/4)
  let n3 = floor(code/8)
  let path = vector(5)
  let path[0] = v(xtrim.t$&code)
  let path[1] = v(xtrim.n1_$&n1)
  let path[2] = v(xtrim.n2_$&n2)
  let path[3] = v(xtrim.n3_$&n3)
  let path[4] = v(tap)
  let drops = (path[0,3] - path[1,4])/10n/1000
  let total = (path[0] - path[4])/10n/1000
  if total > worst[0]
    let worst[0] = total
    let worst[1] = code
  end
  if maximum(drops) > worst[2]
    let worst[2] = maximum(drops)
  end
  let code = code + 1
end
let path_kohm = worst[0]
let path_code = worst[1]
let gate_kohm_max = worst[2]
echo "path_kohm = $&path_kohm"
echo "path_code = $&path_code"
echo "gate_kohm_max = $&gate_kohm_max"

* tap pole at code 8, slow path
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = $supply
ac dec 40 1k 10meg
let gain = mag(v(tap))
let corner = gain[0]/sqrt(2)
meas ac pole_slow_hz when vm(tap)=$&corner fall=1
let pole_slow_cold_khz = pole_slow_hz/1000
echo "pole_slow_cold_khz = $&pole_slow_cold_khz"
.endc

.end
