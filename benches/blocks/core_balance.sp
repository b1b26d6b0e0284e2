pawl-bridge core_balance: bridge core alone, equal currents into the four arms
xdut x y a b p 0 pawl_bridge_core

* one current into X, Y, A and B, swept as the mirror's sources would carry it
vset set 0 4
bx 0 x i = 1u * v(set)
by 0 y i = 1u * v(set)
ba 0 a i = 1u * v(set)
bb 0 b i = 1u * v(set)

.control
dc vset 1 8 0.01
meas dc ptat_ua when v(x)=v(y)
alter vset dc = $&ptat_ua
op
let a_v = v(a)
let b_v = v(b)
let p_v = v(p)
print a_v b_v p_v
.endc
.end
