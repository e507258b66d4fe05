* celltile
.include ../circuits/fl_cell.sp
.param vdd=1.2

vdd vdd 0 {vdd}

* selected through the decoders' source resistance
vsel sel_s 0 {vdd}
rrow sel_s row 1k
rcolb 0 colb 1k

* both rails on the ladder's foot through a stack like the ladder's
rska skewa foot 91
rskb skewb foot 91
rfoot foot 0 10

* bitlines into closed mux legs
cbla bla 0 20f
cblb blb 0 20f

xdut vdd colb row skewa skewb bla blb 0 fl_cell

.control
op
let mid_diff_mv = 1000 * (v(xdut.mida) - v(xdut.midb))
let bitline_diff_mv = 1000 * (v(bla) - v(blb))
let mid_a = v(xdut.mida)
let mid_b = v(xdut.midb)
print mid_diff_mv bitline_diff_mv mid_a mid_b
.endc
.end
