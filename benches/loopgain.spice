* double injection across the probe (Tian): the probe's source runs from the driving node DRIVER
* to the driven node DRIVEN, and the current is injected into DRIVER; ac1 holds the voltage run
.control
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 40 10 100meg
let tv = -v(driver)/v(driven)

alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 10 100meg
let ix = -i(vprobe)
let ti = (1 - ix)/ix
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
meas ac ugf_hz when loop_db = 0 fall = 1
meas ac phase_deg find loop_deg at = ugf_hz
meas ac dc_gain_db find loop_db at = 10
let pm_deg = 180 + phase_deg
print pm_deg
.endc
