rc format check
v1 in 0 dc 1 ac 1
r1 in out 1k
c1 out 0 1n
.control
set wr_singlescale
set wr_vecnames
ac dec 2 1k 1meg
wrdata ac.txt v(out) v(in)
tran 1u 3u
wrdata tran.txt v(out) v(in)
dc temp -40 85 62.5
wrdata dc.txt v(out)
op
wrdata op.txt v(out)
.endc
.end
