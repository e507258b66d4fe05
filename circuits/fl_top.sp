* fl_top
.subckt fl_top vdd vss clk en row0 row1 row2 row3 col0 col1 col2 trim0 trim1 trim2 trim3 trim4 trim5 q qb
* address decode
xrowdec row0 row1 row2 row3 en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss fl_rowdec
xcoldec col0 col1 col2 en cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 csb0 csb1 csb2 csb3 csb4 csb5 csb6 csb7 vdd vss fl_coldec

* cells and column mux
xarray vdd vss csb0 csb1 csb2 csb3 csb4 csb5 csb6 csb7
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 skewa skewb
+ bla0 bla1 bla2 bla3 bla4 bla5 bla6 bla7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 fl_array
xmux bla0 bla1 bla2 bla3 bla4 bla5 bla6 bla7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7
+ cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 ina inb vss fl_colmux

* trim ladder, string top on the supply
xladder vdd vdd vss en trim0 trim1 trim2 trim3 trim4 trim5 skewa skewb fl_ladder

* sense amplifier and its clocks
xphase clk en dis samp sampb se vdd vss fl_phase
* wires from the phase generator to the drawn amplifier, about 40 um of metal2 each
cwse se vss 5f
cwsamp samp vss 5f
cwsampb sampb vss 5f
cwdis dis vss 5f
xsa ina inb samp sampb se dis q qb vdd vss fl_sa
.ends fl_top
