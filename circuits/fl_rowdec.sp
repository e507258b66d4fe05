* fl_rowdec
.subckt fl_rowdec a0 a1 a2 a3 en y0 y1 y2 y3 y4 y5 y6 y7 y8 y9 y10 y11 y12 y13 y14 y15 vdd vss
* input complements
xi0 a0b a0 vdd vss sg13g2_inv_1
xi1 a1b a1 vdd vss sg13g2_inv_1
xi2 a2b a2 vdd vss sg13g2_inv_1
xi3 a3b a3 vdd vss sg13g2_inv_1

* low predecode
xl0 p0 a1b a0b vdd vss sg13g2_and2_1
xl1 p1 a1b a0 vdd vss sg13g2_and2_1
xl2 p2 a1 a0b vdd vss sg13g2_and2_1
xl3 p3 a1 a0 vdd vss sg13g2_and2_1

* high predecode, gated by en
xh0 q0 en a3b a2b vdd vss sg13g2_and3_1
xh1 q1 en a3b a2 vdd vss sg13g2_and3_1
xh2 q2 en a3 a2b vdd vss sg13g2_and3_1
xh3 q3 en a3 a2 vdd vss sg13g2_and3_1

* word line drivers, about 120 fF of row line each
xy0 y0 p0 q0 vdd vss sg13g2_and2_2
xy1 y1 p1 q0 vdd vss sg13g2_and2_2
xy2 y2 p2 q0 vdd vss sg13g2_and2_2
xy3 y3 p3 q0 vdd vss sg13g2_and2_2
xy4 y4 p0 q1 vdd vss sg13g2_and2_2
xy5 y5 p1 q1 vdd vss sg13g2_and2_2
xy6 y6 p2 q1 vdd vss sg13g2_and2_2
xy7 y7 p3 q1 vdd vss sg13g2_and2_2
xy8 y8 p0 q2 vdd vss sg13g2_and2_2
xy9 y9 p1 q2 vdd vss sg13g2_and2_2
xy10 y10 p2 q2 vdd vss sg13g2_and2_2
xy11 y11 p3 q2 vdd vss sg13g2_and2_2
xy12 y12 p0 q3 vdd vss sg13g2_and2_2
xy13 y13 p1 q3 vdd vss sg13g2_and2_2
xy14 y14 p2 q3 vdd vss sg13g2_and2_2
xy15 y15 p3 q3 vdd vss sg13g2_and2_2

* predecode wires
cp0 p0 vss 8f
cp1 p1 vss 8f
cp2 p2 vss 8f
cp3 p3 vss 8f
cq0 q0 vss 8f
cq1 q1 vss 8f
cq2 q2 vss 8f
cq3 q3 vss 8f
.ends fl_rowdec
