pawl-bridge buffer_loads: output buffer broken at its feedback over its loads, code 8
.include ../spice/pawl_bridge.spice
.include static.spice
xdut vdd 0 trim0 trim1 trim2 trim3 en chop clk cdiv0 cdiv1 driver ngate ngate driven pawl_bridge_loops
* outside load, set by alter below
cload driver 0 0
vprobe driven driver dc 0 ac 0
iprobe 0 driver dc 0 ac 0

* load currents standing for the user's load: ISINK pushes current into VREF for the buffer to sink
* (negative: the buffer sources it), ISTEP draws a 0 to 50 uA step out of VREF with 100 ns edges
isink 0 driver dc 0
istep driver 0 dc 0 pulse(0 50u 5u 100n 100n 30u 60u)

.control
set wr_singlescale
set wr_vecnames
save v(driver) v(driven) i(vprobe)

* loop gain by double injection at each load: outside capacitance, then the current sunk
let loads_pf = vector(5)
let loads_pf[0] = 0
let loads_pf[1] = 10
let loads_pf[2] = 50
let loads_pf[3] = 100
let loads_pf[4] = 1000
let sunk_ua = vector(3)
let sunk_ua[0] = 10
let sunk_ua[1] = 0
let sunk_ua[2] = -100
let c_index = 0
while c_index < 5
  let cload_f = loads_pf[c_index]*1e-12
  alter cload = cload_f
  let i_index = 0
  while i_index < 3
    let isink_a = sunk_ua[i_index]*1e-6
    alter isink dc = isink_a
    set case = "{$&c_index}_{$&i_index}"

    alter vprobe acmag = 1
    alter iprobe acmag = 0
    ac dec 40 10 200meg
    wrdata loop_v_{$case}.data v(driver) v(driven)

    alter vprobe acmag = 0
    alter iprobe acmag = 1
    ac dec 40 10 200meg
    wrdata loop_i_{$case}.data i(vprobe)
    destroy all
    let i_index = i_index + 1
  end
  let c_index = c_index + 1
end

* closed loop at DC over the load current, and the output device's share
alter cload = 10p
save v(driver) @m.xdut.xbuffer.xm6.msky130_fd_pr__pfet_01v8_lvt[id]
dc isink -100u 100u 0.5u
wrdata loads_dc.data v(driver) @m.xdut.xbuffer.xm6.msky130_fd_pr__pfet_01v8_lvt[id]
destroy all

* 0 to 50 uA load step with 10 pF
alter isink dc = 0
save v(driver)
tran 2n 35u
wrdata loads_step.data v(driver)
.endc
.end
