* cellpair
.include ../circuits/fl_cell.sp
vdd vdd 0 {vdd}
vcol colb 0 0
vrow row 0 {vdd}
xa vdd colb row 0 bla 0 fl_cell
xb vdd colb row 0 blb 0 fl_cell
cla bla 0 50f
clb blb 0 50f
.control
op
let d = (v(bla)-v(blb))*1000
print d
.endc
.end
