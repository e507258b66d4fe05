* fl_colmux
.subckt fl_colmux bla0 bla1 bla2 bla3 bla4 bla5 bla6 bla7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7
+ col0 col1 col2 col3 col4 col5 col6 col7 ina inb vss
* 1/0.35 um: 4 kOhm at ss_cold near vdd/4, and low leakage from the seven idle columns at ff_hot
xa0 bla0 col0 ina vss sg13_lv_nmos w=1u l=0.35u
xa1 bla1 col1 ina vss sg13_lv_nmos w=1u l=0.35u
xa2 bla2 col2 ina vss sg13_lv_nmos w=1u l=0.35u
xa3 bla3 col3 ina vss sg13_lv_nmos w=1u l=0.35u
xa4 bla4 col4 ina vss sg13_lv_nmos w=1u l=0.35u
xa5 bla5 col5 ina vss sg13_lv_nmos w=1u l=0.35u
xa6 bla6 col6 ina vss sg13_lv_nmos w=1u l=0.35u
xa7 bla7 col7 ina vss sg13_lv_nmos w=1u l=0.35u
xb0 blb0 col0 inb vss sg13_lv_nmos w=1u l=0.35u
xb1 blb1 col1 inb vss sg13_lv_nmos w=1u l=0.35u
xb2 blb2 col2 inb vss sg13_lv_nmos w=1u l=0.35u
xb3 blb3 col3 inb vss sg13_lv_nmos w=1u l=0.35u
xb4 blb4 col4 inb vss sg13_lv_nmos w=1u l=0.35u
xb5 blb5 col5 inb vss sg13_lv_nmos w=1u l=0.35u
xb6 blb6 col6 inb vss sg13_lv_nmos w=1u l=0.35u
xb7 blb7 col7 inb vss sg13_lv_nmos w=1u l=0.35u
* output wires to the sense amplifier
cina ina vss 5f
cinb inb vss 5f
.ends fl_colmux
