* fl_ladder
.subckt fl_ladder vdd vtop vss en trim0 trim1 trim2 trim3 trim4 trim5 skewa skewb

* string enable, body on vtop because a bench may lift vtop above vdd
xpen vtop enb head vtop sg13_lv_pmos w=10u l=0.13u ng=2

* upper string
* the unloaded tap step is below vtop/1350 because the selected cell's current also flows down the
* string below its tap and adds about a quarter of a step at every corner's mean
xru1 head u1 vss rppd w=1u l=31.4u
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
xr1 tap1 vss vss rppd w=20u l=1.22u

* input buffers
xien enb en vdd vss sg13g2_inv_1
xit0 t0b trim0 vdd vss sg13g2_inv_1
xit1 t1b trim1 vdd vss sg13g2_inv_1
xit2 t2b trim2 vdd vss sg13g2_inv_1
xit3 t3b trim3 vdd vss sg13g2_inv_1
xit4 t4b trim4 vdd vss sg13g2_inv_1
xit5 t5b trim5 vdd vss sg13g2_inv_1

* predecode, two low bits
xlo0 lo0 trim0 trim1 vdd vss sg13g2_nor2_1
xlo1 lo1 t0b trim1 vdd vss sg13g2_nor2_1
xlo2 lo2 trim0 t1b vdd vss sg13g2_nor2_1
xlo3 lo3 t0b t1b vdd vss sg13g2_nor2_1

* predecode, three high bits
xhi0 hi0 trim2 trim3 trim4 vdd vss sg13g2_nor3_1
xhi1 hi1 t2b trim3 trim4 vdd vss sg13g2_nor3_1
xhi2 hi2 trim2 t3b trim4 vdd vss sg13g2_nor3_1
xhi3 hi3 t2b t3b trim4 vdd vss sg13g2_nor3_1
xhi4 hi4 trim2 trim3 t4b vdd vss sg13g2_nor3_1
xhi5 hi5 t2b trim3 t4b vdd vss sg13g2_nor3_1
xhi6 hi6 trim2 t3b t4b vdd vss sg13g2_nor3_1
xhi7 hi7 t2b t3b t4b vdd vss sg13g2_nor3_1

* sign
xsna sidea en t5b vdd vss sg13g2_and2_2
xsnb sideb en trim5 vdd vss sg13g2_and2_2

* tap 0 is on whenever its rail is not on a tap above, and both rails sit on it while en is low
xzero zerob lo0 hi0 vdd vss sg13g2_nand2_1
xga0 ga0 sidea zerob vdd vss sg13g2_nand2_1
xgb0 gb0 sideb zerob vdd vss sg13g2_nand2_1

* rail a tap selects
xga1 ga1 lo1 hi0 sidea vdd vss sg13g2_and3_1
xga2 ga2 lo2 hi0 sidea vdd vss sg13g2_and3_1
xga3 ga3 lo3 hi0 sidea vdd vss sg13g2_and3_1
xga4 ga4 lo0 hi1 sidea vdd vss sg13g2_and3_1
xga5 ga5 lo1 hi1 sidea vdd vss sg13g2_and3_1
xga6 ga6 lo2 hi1 sidea vdd vss sg13g2_and3_1
xga7 ga7 lo3 hi1 sidea vdd vss sg13g2_and3_1
xga8 ga8 lo0 hi2 sidea vdd vss sg13g2_and3_1
xga9 ga9 lo1 hi2 sidea vdd vss sg13g2_and3_1
xga10 ga10 lo2 hi2 sidea vdd vss sg13g2_and3_1
xga11 ga11 lo3 hi2 sidea vdd vss sg13g2_and3_1
xga12 ga12 lo0 hi3 sidea vdd vss sg13g2_and3_1
xga13 ga13 lo1 hi3 sidea vdd vss sg13g2_and3_1
xga14 ga14 lo2 hi3 sidea vdd vss sg13g2_and3_1
xga15 ga15 lo3 hi3 sidea vdd vss sg13g2_and3_1
xga16 ga16 lo0 hi4 sidea vdd vss sg13g2_and3_1
xga17 ga17 lo1 hi4 sidea vdd vss sg13g2_and3_1
xga18 ga18 lo2 hi4 sidea vdd vss sg13g2_and3_1
xga19 ga19 lo3 hi4 sidea vdd vss sg13g2_and3_1
xga20 ga20 lo0 hi5 sidea vdd vss sg13g2_and3_1
xga21 ga21 lo1 hi5 sidea vdd vss sg13g2_and3_1
xga22 ga22 lo2 hi5 sidea vdd vss sg13g2_and3_1
xga23 ga23 lo3 hi5 sidea vdd vss sg13g2_and3_1
xga24 ga24 lo0 hi6 sidea vdd vss sg13g2_and3_1
xga25 ga25 lo1 hi6 sidea vdd vss sg13g2_and3_1
xga26 ga26 lo2 hi6 sidea vdd vss sg13g2_and3_1
xga27 ga27 lo3 hi6 sidea vdd vss sg13g2_and3_1
xga28 ga28 lo0 hi7 sidea vdd vss sg13g2_and3_1
xga29 ga29 lo1 hi7 sidea vdd vss sg13g2_and3_1
xga30 ga30 lo2 hi7 sidea vdd vss sg13g2_and3_1
xga31 ga31 lo3 hi7 sidea vdd vss sg13g2_and3_1

* rail b tap selects
xgb1 gb1 lo1 hi0 sideb vdd vss sg13g2_and3_1
xgb2 gb2 lo2 hi0 sideb vdd vss sg13g2_and3_1
xgb3 gb3 lo3 hi0 sideb vdd vss sg13g2_and3_1
xgb4 gb4 lo0 hi1 sideb vdd vss sg13g2_and3_1
xgb5 gb5 lo1 hi1 sideb vdd vss sg13g2_and3_1
xgb6 gb6 lo2 hi1 sideb vdd vss sg13g2_and3_1
xgb7 gb7 lo3 hi1 sideb vdd vss sg13g2_and3_1
xgb8 gb8 lo0 hi2 sideb vdd vss sg13g2_and3_1
xgb9 gb9 lo1 hi2 sideb vdd vss sg13g2_and3_1
xgb10 gb10 lo2 hi2 sideb vdd vss sg13g2_and3_1
xgb11 gb11 lo3 hi2 sideb vdd vss sg13g2_and3_1
xgb12 gb12 lo0 hi3 sideb vdd vss sg13g2_and3_1
xgb13 gb13 lo1 hi3 sideb vdd vss sg13g2_and3_1
xgb14 gb14 lo2 hi3 sideb vdd vss sg13g2_and3_1
xgb15 gb15 lo3 hi3 sideb vdd vss sg13g2_and3_1
xgb16 gb16 lo0 hi4 sideb vdd vss sg13g2_and3_1
xgb17 gb17 lo1 hi4 sideb vdd vss sg13g2_and3_1
xgb18 gb18 lo2 hi4 sideb vdd vss sg13g2_and3_1
xgb19 gb19 lo3 hi4 sideb vdd vss sg13g2_and3_1
xgb20 gb20 lo0 hi5 sideb vdd vss sg13g2_and3_1
xgb21 gb21 lo1 hi5 sideb vdd vss sg13g2_and3_1
xgb22 gb22 lo2 hi5 sideb vdd vss sg13g2_and3_1
xgb23 gb23 lo3 hi5 sideb vdd vss sg13g2_and3_1
xgb24 gb24 lo0 hi6 sideb vdd vss sg13g2_and3_1
xgb25 gb25 lo1 hi6 sideb vdd vss sg13g2_and3_1
xgb26 gb26 lo2 hi6 sideb vdd vss sg13g2_and3_1
xgb27 gb27 lo3 hi6 sideb vdd vss sg13g2_and3_1
xgb28 gb28 lo0 hi7 sideb vdd vss sg13g2_and3_1
xgb29 gb29 lo1 hi7 sideb vdd vss sg13g2_and3_1
xgb30 gb30 lo2 hi7 sideb vdd vss sg13g2_and3_1
xgb31 gb31 lo3 hi7 sideb vdd vss sg13g2_and3_1

* rail a switches
* one device per rail in every code, 16 um for about 90 Ohm at ss_cold, so the cell current drops under 1 mV
xsa0 skewa ga0 vss vss sg13_lv_nmos w=16u l=0.13u ng=4
xsa1 skewa ga1 tap1 vss sg13_lv_nmos w=16u l=0.13u ng=4
xsa2 skewa ga2 tap2 vss sg13_lv_nmos w=16u l=0.13u ng=4
xsa3 skewa ga3 tap3 vss sg13_lv_nmos w=16u l=0.13u ng=4
xsa4 skewa ga4 tap4 vss sg13_lv_nmos w=16u l=0.13u ng=4
xsa5 skewa ga5 tap5 vss sg13_lv_nmos w=16u l=0.13u ng=4
xsa6 skewa ga6 tap6 vss sg13_lv_nmos w=16u l=0.13u ng=4
xsa7 skewa ga7 tap7 vss sg13_lv_nmos w=16u l=0.13u ng=4
xsa8 skewa ga8 tap8 vss sg13_lv_nmos w=16u l=0.13u ng=4
xsa9 skewa ga9 tap9 vss sg13_lv_nmos w=16u l=0.13u ng=4
xsa10 skewa ga10 tap10 vss sg13_lv_nmos w=16u l=0.13u ng=4
xsa11 skewa ga11 tap11 vss sg13_lv_nmos w=16u l=0.13u ng=4
xsa12 skewa ga12 tap12 vss sg13_lv_nmos w=16u l=0.13u ng=4
xsa13 skewa ga13 tap13 vss sg13_lv_nmos w=16u l=0.13u ng=4
xsa14 skewa ga14 tap14 vss sg13_lv_nmos w=16u l=0.13u ng=4
xsa15 skewa ga15 tap15 vss sg13_lv_nmos w=16u l=0.13u ng=4
xsa16 skewa ga16 tap16 vss sg13_lv_nmos w=16u l=0.13u ng=4
xsa17 skewa ga17 tap17 vss sg13_lv_nmos w=16u l=0.13u ng=4
xsa18 skewa ga18 tap18 vss sg13_lv_nmos w=16u l=0.13u ng=4
xsa19 skewa ga19 tap19 vss sg13_lv_nmos w=16u l=0.13u ng=4
xsa20 skewa ga20 tap20 vss sg13_lv_nmos w=16u l=0.13u ng=4
xsa21 skewa ga21 tap21 vss sg13_lv_nmos w=16u l=0.13u ng=4
xsa22 skewa ga22 tap22 vss sg13_lv_nmos w=16u l=0.13u ng=4
xsa23 skewa ga23 tap23 vss sg13_lv_nmos w=16u l=0.13u ng=4
xsa24 skewa ga24 tap24 vss sg13_lv_nmos w=16u l=0.13u ng=4
xsa25 skewa ga25 tap25 vss sg13_lv_nmos w=16u l=0.13u ng=4
xsa26 skewa ga26 tap26 vss sg13_lv_nmos w=16u l=0.13u ng=4
xsa27 skewa ga27 tap27 vss sg13_lv_nmos w=16u l=0.13u ng=4
xsa28 skewa ga28 tap28 vss sg13_lv_nmos w=16u l=0.13u ng=4
xsa29 skewa ga29 tap29 vss sg13_lv_nmos w=16u l=0.13u ng=4
xsa30 skewa ga30 tap30 vss sg13_lv_nmos w=16u l=0.13u ng=4
xsa31 skewa ga31 tap31 vss sg13_lv_nmos w=16u l=0.13u ng=4

* rail b switches
xsb0 skewb gb0 vss vss sg13_lv_nmos w=16u l=0.13u ng=4
xsb1 skewb gb1 tap1 vss sg13_lv_nmos w=16u l=0.13u ng=4
xsb2 skewb gb2 tap2 vss sg13_lv_nmos w=16u l=0.13u ng=4
xsb3 skewb gb3 tap3 vss sg13_lv_nmos w=16u l=0.13u ng=4
xsb4 skewb gb4 tap4 vss sg13_lv_nmos w=16u l=0.13u ng=4
xsb5 skewb gb5 tap5 vss sg13_lv_nmos w=16u l=0.13u ng=4
xsb6 skewb gb6 tap6 vss sg13_lv_nmos w=16u l=0.13u ng=4
xsb7 skewb gb7 tap7 vss sg13_lv_nmos w=16u l=0.13u ng=4
xsb8 skewb gb8 tap8 vss sg13_lv_nmos w=16u l=0.13u ng=4
xsb9 skewb gb9 tap9 vss sg13_lv_nmos w=16u l=0.13u ng=4
xsb10 skewb gb10 tap10 vss sg13_lv_nmos w=16u l=0.13u ng=4
xsb11 skewb gb11 tap11 vss sg13_lv_nmos w=16u l=0.13u ng=4
xsb12 skewb gb12 tap12 vss sg13_lv_nmos w=16u l=0.13u ng=4
xsb13 skewb gb13 tap13 vss sg13_lv_nmos w=16u l=0.13u ng=4
xsb14 skewb gb14 tap14 vss sg13_lv_nmos w=16u l=0.13u ng=4
xsb15 skewb gb15 tap15 vss sg13_lv_nmos w=16u l=0.13u ng=4
xsb16 skewb gb16 tap16 vss sg13_lv_nmos w=16u l=0.13u ng=4
xsb17 skewb gb17 tap17 vss sg13_lv_nmos w=16u l=0.13u ng=4
xsb18 skewb gb18 tap18 vss sg13_lv_nmos w=16u l=0.13u ng=4
xsb19 skewb gb19 tap19 vss sg13_lv_nmos w=16u l=0.13u ng=4
xsb20 skewb gb20 tap20 vss sg13_lv_nmos w=16u l=0.13u ng=4
xsb21 skewb gb21 tap21 vss sg13_lv_nmos w=16u l=0.13u ng=4
xsb22 skewb gb22 tap22 vss sg13_lv_nmos w=16u l=0.13u ng=4
xsb23 skewb gb23 tap23 vss sg13_lv_nmos w=16u l=0.13u ng=4
xsb24 skewb gb24 tap24 vss sg13_lv_nmos w=16u l=0.13u ng=4
xsb25 skewb gb25 tap25 vss sg13_lv_nmos w=16u l=0.13u ng=4
xsb26 skewb gb26 tap26 vss sg13_lv_nmos w=16u l=0.13u ng=4
xsb27 skewb gb27 tap27 vss sg13_lv_nmos w=16u l=0.13u ng=4
xsb28 skewb gb28 tap28 vss sg13_lv_nmos w=16u l=0.13u ng=4
xsb29 skewb gb29 tap29 vss sg13_lv_nmos w=16u l=0.13u ng=4
xsb30 skewb gb30 tap30 vss sg13_lv_nmos w=16u l=0.13u ng=4
xsb31 skewb gb31 tap31 vss sg13_lv_nmos w=16u l=0.13u ng=4
.ends fl_ladder
