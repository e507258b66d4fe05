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

* low bits pick one tap in every group of four, for both rails
* x2 cells, each line drives sixteen tap switches
xlo0 lo0 trim0 trim1 vdd vss sg13g2_nor2_2
xlo1 lo1 t0b trim1 vdd vss sg13g2_nor2_2
xlo2 lo2 trim0 t1b vdd vss sg13g2_nor2_2
xlo3 lo3 t0b t1b vdd vss sg13g2_nor2_2

* high bits pick the group
xhi0 hi0 trim2 trim3 trim4 vdd vss sg13g2_nor3_1
xhi1 hi1 t2b trim3 trim4 vdd vss sg13g2_nor3_1
xhi2 hi2 trim2 t3b trim4 vdd vss sg13g2_nor3_1
xhi3 hi3 t2b t3b trim4 vdd vss sg13g2_nor3_1
xhi4 hi4 trim2 trim3 t4b vdd vss sg13g2_nor3_1
xhi5 hi5 t2b trim3 t4b vdd vss sg13g2_nor3_1
xhi6 hi6 trim2 t3b t4b vdd vss sg13g2_nor3_1
xhi7 hi7 t2b t3b t4b vdd vss sg13g2_nor3_1

* sign
xsna sidea en t5b vdd vss sg13g2_and2_1
xsnb sideb en trim5 vdd vss sg13g2_and2_1
xzna zeroa sidea vdd vss sg13g2_inv_1
xznb zerob sideb vdd vss sg13g2_inv_1

* rail a group selects
xha0 ha0 hi0 sidea vdd vss sg13g2_and2_1
xha1 ha1 hi1 sidea vdd vss sg13g2_and2_1
xha2 ha2 hi2 sidea vdd vss sg13g2_and2_1
xha3 ha3 hi3 sidea vdd vss sg13g2_and2_1
xha4 ha4 hi4 sidea vdd vss sg13g2_and2_1
xha5 ha5 hi5 sidea vdd vss sg13g2_and2_1
xha6 ha6 hi6 sidea vdd vss sg13g2_and2_1
xha7 ha7 hi7 sidea vdd vss sg13g2_and2_1

* rail b group selects
xhb0 hb0 hi0 sideb vdd vss sg13g2_and2_1
xhb1 hb1 hi1 sideb vdd vss sg13g2_and2_1
xhb2 hb2 hi2 sideb vdd vss sg13g2_and2_1
xhb3 hb3 hi3 sideb vdd vss sg13g2_and2_1
xhb4 hb4 hi4 sideb vdd vss sg13g2_and2_1
xhb5 hb5 hi5 sideb vdd vss sg13g2_and2_1
xhb6 hb6 hi6 sideb vdd vss sg13g2_and2_1
xhb7 hb7 hi7 sideb vdd vss sg13g2_and2_1

* switch stacks, a tap switch and a group switch in series, 91 Ohm at ss_cold
* the group switch is twice as wide because there are a quarter as many
* every switch, like the enable, is a single finger so that the extracted ladder has one device for each
* rail a taps
xta0 ga0 lo0 foot vss sg13_lv_nmos w=24u l=0.13u ng=1
xta1 ga0 lo1 tap1 vss sg13_lv_nmos w=24u l=0.13u ng=1
xta2 ga0 lo2 tap2 vss sg13_lv_nmos w=24u l=0.13u ng=1
xta3 ga0 lo3 tap3 vss sg13_lv_nmos w=24u l=0.13u ng=1
xta4 ga1 lo0 tap4 vss sg13_lv_nmos w=24u l=0.13u ng=1
xta5 ga1 lo1 tap5 vss sg13_lv_nmos w=24u l=0.13u ng=1
xta6 ga1 lo2 tap6 vss sg13_lv_nmos w=24u l=0.13u ng=1
xta7 ga1 lo3 tap7 vss sg13_lv_nmos w=24u l=0.13u ng=1
xta8 ga2 lo0 tap8 vss sg13_lv_nmos w=24u l=0.13u ng=1
xta9 ga2 lo1 tap9 vss sg13_lv_nmos w=24u l=0.13u ng=1
xta10 ga2 lo2 tap10 vss sg13_lv_nmos w=24u l=0.13u ng=1
xta11 ga2 lo3 tap11 vss sg13_lv_nmos w=24u l=0.13u ng=1
xta12 ga3 lo0 tap12 vss sg13_lv_nmos w=24u l=0.13u ng=1
xta13 ga3 lo1 tap13 vss sg13_lv_nmos w=24u l=0.13u ng=1
xta14 ga3 lo2 tap14 vss sg13_lv_nmos w=24u l=0.13u ng=1
xta15 ga3 lo3 tap15 vss sg13_lv_nmos w=24u l=0.13u ng=1
xta16 ga4 lo0 tap16 vss sg13_lv_nmos w=24u l=0.13u ng=1
xta17 ga4 lo1 tap17 vss sg13_lv_nmos w=24u l=0.13u ng=1
xta18 ga4 lo2 tap18 vss sg13_lv_nmos w=24u l=0.13u ng=1
xta19 ga4 lo3 tap19 vss sg13_lv_nmos w=24u l=0.13u ng=1
xta20 ga5 lo0 tap20 vss sg13_lv_nmos w=24u l=0.13u ng=1
xta21 ga5 lo1 tap21 vss sg13_lv_nmos w=24u l=0.13u ng=1
xta22 ga5 lo2 tap22 vss sg13_lv_nmos w=24u l=0.13u ng=1
xta23 ga5 lo3 tap23 vss sg13_lv_nmos w=24u l=0.13u ng=1
xta24 ga6 lo0 tap24 vss sg13_lv_nmos w=24u l=0.13u ng=1
xta25 ga6 lo1 tap25 vss sg13_lv_nmos w=24u l=0.13u ng=1
xta26 ga6 lo2 tap26 vss sg13_lv_nmos w=24u l=0.13u ng=1
xta27 ga6 lo3 tap27 vss sg13_lv_nmos w=24u l=0.13u ng=1
xta28 ga7 lo0 tap28 vss sg13_lv_nmos w=24u l=0.13u ng=1
xta29 ga7 lo1 tap29 vss sg13_lv_nmos w=24u l=0.13u ng=1
xta30 ga7 lo2 tap30 vss sg13_lv_nmos w=24u l=0.13u ng=1
xta31 ga7 lo3 tap31 vss sg13_lv_nmos w=24u l=0.13u ng=1
* rail a groups
xga0 skewa ha0 ga0 vss sg13_lv_nmos w=48u l=0.13u ng=1
xga1 skewa ha1 ga1 vss sg13_lv_nmos w=48u l=0.13u ng=1
xga2 skewa ha2 ga2 vss sg13_lv_nmos w=48u l=0.13u ng=1
xga3 skewa ha3 ga3 vss sg13_lv_nmos w=48u l=0.13u ng=1
xga4 skewa ha4 ga4 vss sg13_lv_nmos w=48u l=0.13u ng=1
xga5 skewa ha5 ga5 vss sg13_lv_nmos w=48u l=0.13u ng=1
xga6 skewa ha6 ga6 vss sg13_lv_nmos w=48u l=0.13u ng=1
xga7 skewa ha7 ga7 vss sg13_lv_nmos w=48u l=0.13u ng=1
* rail a to tap 0 while the other side is trimmed or en is low, a stack like the others
xza1 skewa zeroa za vss sg13_lv_nmos w=48u l=0.13u ng=1
xza0 za zeroa foot vss sg13_lv_nmos w=24u l=0.13u ng=1

* rail b taps
xtb0 gb0 lo0 foot vss sg13_lv_nmos w=24u l=0.13u ng=1
xtb1 gb0 lo1 tap1 vss sg13_lv_nmos w=24u l=0.13u ng=1
xtb2 gb0 lo2 tap2 vss sg13_lv_nmos w=24u l=0.13u ng=1
xtb3 gb0 lo3 tap3 vss sg13_lv_nmos w=24u l=0.13u ng=1
xtb4 gb1 lo0 tap4 vss sg13_lv_nmos w=24u l=0.13u ng=1
xtb5 gb1 lo1 tap5 vss sg13_lv_nmos w=24u l=0.13u ng=1
xtb6 gb1 lo2 tap6 vss sg13_lv_nmos w=24u l=0.13u ng=1
xtb7 gb1 lo3 tap7 vss sg13_lv_nmos w=24u l=0.13u ng=1
xtb8 gb2 lo0 tap8 vss sg13_lv_nmos w=24u l=0.13u ng=1
xtb9 gb2 lo1 tap9 vss sg13_lv_nmos w=24u l=0.13u ng=1
xtb10 gb2 lo2 tap10 vss sg13_lv_nmos w=24u l=0.13u ng=1
xtb11 gb2 lo3 tap11 vss sg13_lv_nmos w=24u l=0.13u ng=1
xtb12 gb3 lo0 tap12 vss sg13_lv_nmos w=24u l=0.13u ng=1
xtb13 gb3 lo1 tap13 vss sg13_lv_nmos w=24u l=0.13u ng=1
xtb14 gb3 lo2 tap14 vss sg13_lv_nmos w=24u l=0.13u ng=1
xtb15 gb3 lo3 tap15 vss sg13_lv_nmos w=24u l=0.13u ng=1
xtb16 gb4 lo0 tap16 vss sg13_lv_nmos w=24u l=0.13u ng=1
xtb17 gb4 lo1 tap17 vss sg13_lv_nmos w=24u l=0.13u ng=1
xtb18 gb4 lo2 tap18 vss sg13_lv_nmos w=24u l=0.13u ng=1
xtb19 gb4 lo3 tap19 vss sg13_lv_nmos w=24u l=0.13u ng=1
xtb20 gb5 lo0 tap20 vss sg13_lv_nmos w=24u l=0.13u ng=1
xtb21 gb5 lo1 tap21 vss sg13_lv_nmos w=24u l=0.13u ng=1
xtb22 gb5 lo2 tap22 vss sg13_lv_nmos w=24u l=0.13u ng=1
xtb23 gb5 lo3 tap23 vss sg13_lv_nmos w=24u l=0.13u ng=1
xtb24 gb6 lo0 tap24 vss sg13_lv_nmos w=24u l=0.13u ng=1
xtb25 gb6 lo1 tap25 vss sg13_lv_nmos w=24u l=0.13u ng=1
xtb26 gb6 lo2 tap26 vss sg13_lv_nmos w=24u l=0.13u ng=1
xtb27 gb6 lo3 tap27 vss sg13_lv_nmos w=24u l=0.13u ng=1
xtb28 gb7 lo0 tap28 vss sg13_lv_nmos w=24u l=0.13u ng=1
xtb29 gb7 lo1 tap29 vss sg13_lv_nmos w=24u l=0.13u ng=1
xtb30 gb7 lo2 tap30 vss sg13_lv_nmos w=24u l=0.13u ng=1
xtb31 gb7 lo3 tap31 vss sg13_lv_nmos w=24u l=0.13u ng=1
* rail b groups
xgb0 skewb hb0 gb0 vss sg13_lv_nmos w=48u l=0.13u ng=1
xgb1 skewb hb1 gb1 vss sg13_lv_nmos w=48u l=0.13u ng=1
xgb2 skewb hb2 gb2 vss sg13_lv_nmos w=48u l=0.13u ng=1
xgb3 skewb hb3 gb3 vss sg13_lv_nmos w=48u l=0.13u ng=1
xgb4 skewb hb4 gb4 vss sg13_lv_nmos w=48u l=0.13u ng=1
xgb5 skewb hb5 gb5 vss sg13_lv_nmos w=48u l=0.13u ng=1
xgb6 skewb hb6 gb6 vss sg13_lv_nmos w=48u l=0.13u ng=1
xgb7 skewb hb7 gb7 vss sg13_lv_nmos w=48u l=0.13u ng=1
* rail b to tap 0 while the other side is trimmed or en is low, a stack like the others
xzb1 skewb zerob zb vss sg13_lv_nmos w=48u l=0.13u ng=1
xzb0 zb zerob foot vss sg13_lv_nmos w=24u l=0.13u ng=1
.ends fl_ladder
