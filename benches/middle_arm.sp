pawl-bridge middle_arm: current in RMA and RMB, and the levels of A, B and P, at 27 C and at both ends of the range, code 8
.include ../spice/pawl_bridge.spice
.include static.spice
xdut vdd 0 trim0 trim1 trim2 trim3 en chop clk cdiv0 cdiv1 vref pawl_bridge
cload vref 0 10p

* one res_high_po unit of the core at 1 uA, so a string's current is its drop over its units' drop
iunit 0 unit 1u
xunit unit 0 0 sky130_fd_pr__res_high_po W=1.41 L=44.75 mult=1 m=1

* positive from A towards B; the unit counts are the widths of RMA and RMB in xschem/pawl_bridge_core.sch
.control
let rma_units = 10
let rmb_units = 122
foreach celsius -40 27 85
  option temp=$celsius
  op
  let rma_na = (v(xdut.xloops.a) - v(xdut.xloops.p)) / (rma_units * v(unit)) * 1e3
  let rmb_na = (v(xdut.xloops.p) - v(xdut.xloops.b)) / (rmb_units * v(unit)) * 1e3
  if $celsius < 0
    let rma_cold_na = rma_na
    let rmb_cold_na = rmb_na
    let a_cold_v = v(xdut.xloops.a)
    let b_cold_v = v(xdut.xloops.b)
    let p_cold_v = v(xdut.xloops.p)
    print rma_cold_na rmb_cold_na a_cold_v b_cold_v p_cold_v
  end
  if $celsius = 27
    let rma_27c_na = rma_na
    let rmb_27c_na = rmb_na
    let a_27c_v = v(xdut.xloops.a)
    let b_27c_v = v(xdut.xloops.b)
    let p_27c_v = v(xdut.xloops.p)
    print rma_27c_na rmb_27c_na a_27c_v b_27c_v p_27c_v
  end
  if $celsius > 50
    let rma_hot_na = rma_na
    let rmb_hot_na = rmb_na
    let a_hot_v = v(xdut.xloops.a)
    let b_hot_v = v(xdut.xloops.b)
    let p_hot_v = v(xdut.xloops.p)
    print rma_hot_na rmb_hot_na a_hot_v b_hot_v p_hot_v
  end
end
.endc
.end
