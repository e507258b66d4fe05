* fl_coldec
.subckt fl_coldec a0 a1 a2 en y0 y1 y2 y3 y4 y5 y6 y7 yb0 yb1 yb2 yb3 yb4 yb5 yb6 yb7 vdd vss
* input complements
xi0 a0b a0 vdd vss sg13g2_inv_1
xi1 a1b a1 vdd vss sg13g2_inv_1
xi2 a2b a2 vdd vss sg13g2_inv_1

* column select, active high for the mux
xy0 y0 en a2b a1b a0b vdd vss sg13g2_and4_1
xy1 y1 en a2b a1b a0 vdd vss sg13g2_and4_1
xy2 y2 en a2b a1 a0b vdd vss sg13g2_and4_1
xy3 y3 en a2b a1 a0 vdd vss sg13g2_and4_1
xy4 y4 en a2 a1b a0b vdd vss sg13g2_and4_1
xy5 y5 en a2 a1b a0 vdd vss sg13g2_and4_1
xy6 y6 en a2 a1 a0b vdd vss sg13g2_and4_1
xy7 y7 en a2 a1 a0 vdd vss sg13g2_and4_1

* header drivers, active low, 32 headers of 6 um and the column line, about 300 fF
xb0 yb0 y0 vdd vss sg13g2_inv_4
xb1 yb1 y1 vdd vss sg13g2_inv_4
xb2 yb2 y2 vdd vss sg13g2_inv_4
xb3 yb3 y3 vdd vss sg13g2_inv_4
xb4 yb4 y4 vdd vss sg13g2_inv_4
xb5 yb5 y5 vdd vss sg13g2_inv_4
xb6 yb6 y6 vdd vss sg13g2_inv_4
xb7 yb7 y7 vdd vss sg13g2_inv_4
.ends fl_coldec
