* ladder
.include ../circuits/fl_cell.sp
.include ../circuits/fl_array.sp
.include ../circuits/fl_colmux.sp
.include ../circuits/fl_rowdec.sp
.include ../circuits/fl_coldec.sp
.include ../circuits/fl_ladder.sp
.param vdd=1.2

vdd vdd 0 {vdd}

* address row 5, column 3, through the pins' source resistance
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

* trim pins follow one swept code, sign on trim5, so that each point of the sweep starts from the last
vcode code 0 0
bt0 t0_s 0 v = {vdd} * (floor(abs(v(code)) + 0.5) - 2 * floor(abs(v(code)) / 2 + 0.25))
bt1 t1_s 0 v = {vdd} * (floor(abs(v(code)) / 2 + 0.25) - 2 * floor(abs(v(code)) / 4 + 0.125))
bt2 t2_s 0 v = {vdd} * (floor(abs(v(code)) / 4 + 0.125) - 2 * floor(abs(v(code)) / 8 + 0.0625))
bt3 t3_s 0 v = {vdd} * (floor(abs(v(code)) / 8 + 0.0625) - 2 * floor(abs(v(code)) / 16 + 0.03125))
bt4 t4_s 0 v = {vdd} * (floor(abs(v(code)) / 16 + 0.03125) - 2 * floor(abs(v(code)) / 32 + 0.015625))
bt5 t5_s 0 v = v(code) < -0.5 ? {vdd} : 0
rst0 t0_s t0 1k
rst1 t1_s t1 1k
rst2 t2_s t2 1k
rst3 t3_s t3 1k
rst4 t4_s t4 1k
rst5 t5_s t5 1k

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

.csparam high={vdd}

.option klu

.control
dc vcode -31 31 1
let unit = high / 1800
let skew = v(ina) - v(inb)
let skew = skew - skew[31]
let supply_ua = -1e6 * i(vdd)[31]

* steps between neighbouring codes, bitline-referred
let steps = (skew[1,62] - skew[0,61]) / unit
let step_min_ratio = vecmin(steps)
let step_max_ratio = vecmax(steps)
let span_mv = 1000 * (skew[62] - skew[0])
print step_min_ratio step_max_ratio span_mv supply_ua
.endc
.end
