* cellpair
.include ../circuits/fl_cell.sp
.include ../circuits/fl_array.sp
.include ../circuits/fl_colmux.sp
.include ../circuits/fl_rowdec.sp
.include ../circuits/fl_coldec.sp
.include ../circuits/fl_ladder.sp
.param vdd=1.2

vdd vdd 0 {vdd}

* address row 5, column 3, trim code 0, through the pins' source resistance
ven en_s 0 {vdd}
vr0 r0_s 0 {vdd}
vr1 r1_s 0 0
vr2 r2_s 0 {vdd}
vr3 r3_s 0 0
vc0 c0_s 0 {vdd}
vc1 c1_s 0 {vdd}
vc2 c2_s 0 0
rsen en_s en 1k
rsr0 r0_s r0 1k
rsr1 r1_s r1 1k
rsr2 r2_s r2 1k
rsr3 r3_s r3 1k
rsc0 c0_s c0 1k
rsc1 c1_s c1 1k
rsc2 c2_s c2 1k
rst0 0 t0 1k
rst1 0 t1 1k
rst2 0 t2 1k
rst3 0 t3 1k
rst4 0 t4 1k
rst5 0 t5 1k

xrowdec r0 r1 r2 r3 en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 fl_rowdec
xcoldec c0 c1 c2 en cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 csb0 csb1 csb2 csb3 csb4 csb5 csb6 csb7 vdd 0 fl_coldec
xarray vdd 0 csb0 csb1 csb2 csb3 csb4 csb5 csb6 csb7
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 skewa skewb
+ bla0 bla1 bla2 bla3 bla4 bla5 bla6 bla7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 fl_array
xmux bla0 bla1 bla2 bla3 bla4 bla5 bla6 bla7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7
+ cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 ina inb 0 fl_colmux
xladder vdd vdd 0 en t0 t1 t2 t3 t4 t5 skewa skewb fl_ladder

* sense amplifier inputs, gates closed, estimated
csa_a ina 0 50f
csa_b inb 0 50f

* KLU finds the operating point of the idle cells' floating dividers at fs_cold, where SPARSE stalls
.option klu

.control
op
let diff_mv = (v(ina) - v(inb)) * 1000
let mid_a = v(xarray.xa5_3.mid)
let mid_b = v(xarray.xb5_3.mid)
let through_mux_mv = (v(ina) - v(inb) - mid_a + mid_b) * 1000
print diff_mv mid_a mid_b through_mux_mv
.endc
.end
