pawl-bridge pair_bias: input pair alone at the OTA's tail current, both inputs at the core's level
xdut inp inm d1 d2 tail pawl_ota_pair
vsupply vdd 0 {vdd}

* tail 8 uA at 27 C, proportional to absolute temperature as the core current is
btail vdd tail i = 8u * (temper + 273.15) / 300.15

* inputs at Vbe of a 4 uA unit, through about the core's resistance at X and Y
bcm cm 0 v = 0.71 - 1.7m * (temper - 27)
rinp cm inp 20k
rinm cm inm 20k

* drains near the mirror load's gate level
vd1 d1 0 0.45
vd2 d2 0 0.45

.control
op
let vsg_v = v(tail) - v(cm)
let tail_room_v = v(vdd) - v(tail)
print vsg_v tail_room_v
.endc
.end
