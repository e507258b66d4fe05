* fl_ladder
.subckt fl_ladder vdd vtop vss en trim0 trim1 trim2 trim3 trim4 trim5 skewa skewb

* upper string
* the unloaded tap step is below vtop/1350 because the selected cell's current also flows down the
* string below its tap and adds about a quarter of a step at every corner's mean
xru1 vtop u1 vss rppd w=1u l=31.4u
xru2 u1 u2 vss rppd w=1u l=31.4u
xru3 u2 u3 vss rppd w=1u l=31.4u
xru4 u3 tap31 vss rppd w=1u l=31.4u

* tap segments, wide so that the contact heads stay a small share of each step
xr31 tap31 tap30 vss rppd w=20u l=1.22u
xr30 tap30 tap29 vss rppd w=20u l=1.22u
xr29 tap29 tap28 vss rppd w=20u l=1.22u
xr28 tap28 tap27 vss rppd w=20u l=1.22u
xr27 tap27 tap26 vss rppd w=20u l=1.22u
xr26 tap26 tap25 vss rppd w=20u l=1.22u
xr25 tap25 tap24 vss rppd w=20u l=1.22u
xr24 tap24 tap23 vss rppd w=20u l=1.22u
xr23 tap23 tap22 vss rppd w=20u l=1.22u
xr22 tap22 tap21 vss rppd w=20u l=1.22u
xr21 tap21 tap20 vss rppd w=20u l=1.22u
xr20 tap20 tap19 vss rppd w=20u l=1.22u
xr19 tap19 tap18 vss rppd w=20u l=1.22u
xr18 tap18 tap17 vss rppd w=20u l=1.22u
xr17 tap17 tap16 vss rppd w=20u l=1.22u
xr16 tap16 tap15 vss rppd w=20u l=1.22u
xr15 tap15 tap14 vss rppd w=20u l=1.22u
xr14 tap14 tap13 vss rppd w=20u l=1.22u
xr13 tap13 tap12 vss rppd w=20u l=1.22u
xr12 tap12 tap11 vss rppd w=20u l=1.22u
xr11 tap11 tap10 vss rppd w=20u l=1.22u
xr10 tap10 tap9 vss rppd w=20u l=1.22u
xr9 tap9 tap8 vss rppd w=20u l=1.22u
xr8 tap8 tap7 vss rppd w=20u l=1.22u
xr7 tap7 tap6 vss rppd w=20u l=1.22u
xr6 tap6 tap5 vss rppd w=20u l=1.22u
xr5 tap5 tap4 vss rppd w=20u l=1.22u
xr4 tap4 tap3 vss rppd w=20u l=1.22u
xr3 tap3 tap2 vss rppd w=20u l=1.22u
xr2 tap2 tap1 vss rppd w=20u l=1.22u
xr1 tap1 foot vss rppd w=20u l=1.22u

* string enable at the foot, which both rails share as tap 0, so its drop is common to them
* and the string stays linear in vtop down to zero
xen foot en vss vss sg13_lv_nmos w=20u l=0.13u ng=1

* input buffers
xit0 t0b trim0 vdd vss sg13g2_inv_1
xit1 t1b trim1 vdd vss sg13g2_inv_1
xit2 t2b trim2 vdd vss sg13g2_inv_1
xit3 t3b trim3 vdd vss sg13g2_inv_1
xit4 t4b trim4 vdd vss sg13g2_inv_1
xit5 t5b trim5 vdd vss sg13g2_inv_1

* low bits pick one tap in every group of eight, for both rails, each line on eight tap switches
xlo0 lo0 trim0 trim1 trim2 vdd vss sg13g2_nor3_1
xlo1 lo1 t0b trim1 trim2 vdd vss sg13g2_nor3_1
xlo2 lo2 trim0 t1b trim2 vdd vss sg13g2_nor3_1
xlo3 lo3 t0b t1b trim2 vdd vss sg13g2_nor3_1
xlo4 lo4 trim0 trim1 t2b vdd vss sg13g2_nor3_1
xlo5 lo5 t0b trim1 t2b vdd vss sg13g2_nor3_1
xlo6 lo6 trim0 t1b t2b vdd vss sg13g2_nor3_1
xlo7 lo7 t0b t1b t2b vdd vss sg13g2_nor3_1

* sign
xsna sidea en t5b vdd vss sg13g2_and2_1
xsnb sideb en trim5 vdd vss sg13g2_and2_1
xzna zeroa sidea vdd vss sg13g2_inv_1
xznb zerob sideb vdd vss sg13g2_inv_1

* high bits pick the group, and only on the rail that is trimmed
xha0 ha0 trim3 trim4 zeroa vdd vss sg13g2_nor3_1
xha1 ha1 t3b trim4 zeroa vdd vss sg13g2_nor3_1
xha2 ha2 trim3 t4b zeroa vdd vss sg13g2_nor3_1
xha3 ha3 t3b t4b zeroa vdd vss sg13g2_nor3_1
xhb0 hb0 trim3 trim4 zerob vdd vss sg13g2_nor3_1
xhb1 hb1 t3b trim4 zerob vdd vss sg13g2_nor3_1
xhb2 hb2 trim3 t4b zerob vdd vss sg13g2_nor3_1
xhb3 hb3 t3b t4b zerob vdd vss sg13g2_nor3_1

* switch stacks, a tap switch and a group switch in series, 91 Ohm at ss_cold
* the group switch is twice as wide, for a stack near 91 Ohm with an eighth as many switches
* every switch, like the enable, is a single finger so that the extracted ladder has one device for each
* rail a taps
xta0 ga0 lo0 foot vss sg13_lv_nmos w=24u l=0.13u ng=1
xta1 ga0 lo1 tap1 vss sg13_lv_nmos w=24u l=0.13u ng=1
xta2 ga0 lo2 tap2 vss sg13_lv_nmos w=24u l=0.13u ng=1
xta3 ga0 lo3 tap3 vss sg13_lv_nmos w=24u l=0.13u ng=1
xta4 ga0 lo4 tap4 vss sg13_lv_nmos w=24u l=0.13u ng=1
xta5 ga0 lo5 tap5 vss sg13_lv_nmos w=24u l=0.13u ng=1
xta6 ga0 lo6 tap6 vss sg13_lv_nmos w=24u l=0.13u ng=1
xta7 ga0 lo7 tap7 vss sg13_lv_nmos w=24u l=0.13u ng=1
xta8 ga1 lo0 tap8 vss sg13_lv_nmos w=24u l=0.13u ng=1
xta9 ga1 lo1 tap9 vss sg13_lv_nmos w=24u l=0.13u ng=1
xta10 ga1 lo2 tap10 vss sg13_lv_nmos w=24u l=0.13u ng=1
xta11 ga1 lo3 tap11 vss sg13_lv_nmos w=24u l=0.13u ng=1
xta12 ga1 lo4 tap12 vss sg13_lv_nmos w=24u l=0.13u ng=1
xta13 ga1 lo5 tap13 vss sg13_lv_nmos w=24u l=0.13u ng=1
xta14 ga1 lo6 tap14 vss sg13_lv_nmos w=24u l=0.13u ng=1
xta15 ga1 lo7 tap15 vss sg13_lv_nmos w=24u l=0.13u ng=1
xta16 ga2 lo0 tap16 vss sg13_lv_nmos w=24u l=0.13u ng=1
xta17 ga2 lo1 tap17 vss sg13_lv_nmos w=24u l=0.13u ng=1
xta18 ga2 lo2 tap18 vss sg13_lv_nmos w=24u l=0.13u ng=1
xta19 ga2 lo3 tap19 vss sg13_lv_nmos w=24u l=0.13u ng=1
xta20 ga2 lo4 tap20 vss sg13_lv_nmos w=24u l=0.13u ng=1
xta21 ga2 lo5 tap21 vss sg13_lv_nmos w=24u l=0.13u ng=1
xta22 ga2 lo6 tap22 vss sg13_lv_nmos w=24u l=0.13u ng=1
xta23 ga2 lo7 tap23 vss sg13_lv_nmos w=24u l=0.13u ng=1
xta24 ga3 lo0 tap24 vss sg13_lv_nmos w=24u l=0.13u ng=1
xta25 ga3 lo1 tap25 vss sg13_lv_nmos w=24u l=0.13u ng=1
xta26 ga3 lo2 tap26 vss sg13_lv_nmos w=24u l=0.13u ng=1
xta27 ga3 lo3 tap27 vss sg13_lv_nmos w=24u l=0.13u ng=1
xta28 ga3 lo4 tap28 vss sg13_lv_nmos w=24u l=0.13u ng=1
xta29 ga3 lo5 tap29 vss sg13_lv_nmos w=24u l=0.13u ng=1
xta30 ga3 lo6 tap30 vss sg13_lv_nmos w=24u l=0.13u ng=1
xta31 ga3 lo7 tap31 vss sg13_lv_nmos w=24u l=0.13u ng=1
* rail a groups
xga0 skewa ha0 ga0 vss sg13_lv_nmos w=48u l=0.13u ng=1
xga1 skewa ha1 ga1 vss sg13_lv_nmos w=48u l=0.13u ng=1
xga2 skewa ha2 ga2 vss sg13_lv_nmos w=48u l=0.13u ng=1
xga3 skewa ha3 ga3 vss sg13_lv_nmos w=48u l=0.13u ng=1
* rail a to tap 0 while the other side is trimmed or en is low, a stack like the others
xza1 skewa zeroa za vss sg13_lv_nmos w=48u l=0.13u ng=1
xza0 za zeroa foot vss sg13_lv_nmos w=24u l=0.13u ng=1

* rail b taps
xtb0 gb0 lo0 foot vss sg13_lv_nmos w=24u l=0.13u ng=1
xtb1 gb0 lo1 tap1 vss sg13_lv_nmos w=24u l=0.13u ng=1
xtb2 gb0 lo2 tap2 vss sg13_lv_nmos w=24u l=0.13u ng=1
xtb3 gb0 lo3 tap3 vss sg13_lv_nmos w=24u l=0.13u ng=1
xtb4 gb0 lo4 tap4 vss sg13_lv_nmos w=24u l=0.13u ng=1
xtb5 gb0 lo5 tap5 vss sg13_lv_nmos w=24u l=0.13u ng=1
xtb6 gb0 lo6 tap6 vss sg13_lv_nmos w=24u l=0.13u ng=1
xtb7 gb0 lo7 tap7 vss sg13_lv_nmos w=24u l=0.13u ng=1
xtb8 gb1 lo0 tap8 vss sg13_lv_nmos w=24u l=0.13u ng=1
xtb9 gb1 lo1 tap9 vss sg13_lv_nmos w=24u l=0.13u ng=1
xtb10 gb1 lo2 tap10 vss sg13_lv_nmos w=24u l=0.13u ng=1
xtb11 gb1 lo3 tap11 vss sg13_lv_nmos w=24u l=0.13u ng=1
xtb12 gb1 lo4 tap12 vss sg13_lv_nmos w=24u l=0.13u ng=1
xtb13 gb1 lo5 tap13 vss sg13_lv_nmos w=24u l=0.13u ng=1
xtb14 gb1 lo6 tap14 vss sg13_lv_nmos w=24u l=0.13u ng=1
xtb15 gb1 lo7 tap15 vss sg13_lv_nmos w=24u l=0.13u ng=1
xtb16 gb2 lo0 tap16 vss sg13_lv_nmos w=24u l=0.13u ng=1
xtb17 gb2 lo1 tap17 vss sg13_lv_nmos w=24u l=0.13u ng=1
xtb18 gb2 lo2 tap18 vss sg13_lv_nmos w=24u l=0.13u ng=1
xtb19 gb2 lo3 tap19 vss sg13_lv_nmos w=24u l=0.13u ng=1
xtb20 gb2 lo4 tap20 vss sg13_lv_nmos w=24u l=0.13u ng=1
xtb21 gb2 lo5 tap21 vss sg13_lv_nmos w=24u l=0.13u ng=1
xtb22 gb2 lo6 tap22 vss sg13_lv_nmos w=24u l=0.13u ng=1
xtb23 gb2 lo7 tap23 vss sg13_lv_nmos w=24u l=0.13u ng=1
xtb24 gb3 lo0 tap24 vss sg13_lv_nmos w=24u l=0.13u ng=1
xtb25 gb3 lo1 tap25 vss sg13_lv_nmos w=24u l=0.13u ng=1
xtb26 gb3 lo2 tap26 vss sg13_lv_nmos w=24u l=0.13u ng=1
xtb27 gb3 lo3 tap27 vss sg13_lv_nmos w=24u l=0.13u ng=1
xtb28 gb3 lo4 tap28 vss sg13_lv_nmos w=24u l=0.13u ng=1
xtb29 gb3 lo5 tap29 vss sg13_lv_nmos w=24u l=0.13u ng=1
xtb30 gb3 lo6 tap30 vss sg13_lv_nmos w=24u l=0.13u ng=1
xtb31 gb3 lo7 tap31 vss sg13_lv_nmos w=24u l=0.13u ng=1
* rail b groups
xgb0 skewb hb0 gb0 vss sg13_lv_nmos w=48u l=0.13u ng=1
xgb1 skewb hb1 gb1 vss sg13_lv_nmos w=48u l=0.13u ng=1
xgb2 skewb hb2 gb2 vss sg13_lv_nmos w=48u l=0.13u ng=1
xgb3 skewb hb3 gb3 vss sg13_lv_nmos w=48u l=0.13u ng=1
* rail b to tap 0 while the other side is trimmed or en is low, a stack like the others
xzb1 skewb zerob zb vss sg13_lv_nmos w=48u l=0.13u ng=1
xzb0 zb zerob foot vss sg13_lv_nmos w=24u l=0.13u ng=1
.ends fl_ladder
