* fl_phase
.subckt fl_phase clk en dis samp sampb se vdd vss

* input buffers
xclkb clkb clk vdd vss sg13g2_inv_1
xclki clki clkb vdd vss sg13g2_inv_2
xenb enb en vdd vss sg13g2_inv_1

* rising-edge delay for the discharge pulse
* an rppd and cmim time constant holds the pulse within 3 to 6 ns, where gate delays spread threefold over the corners
xrd clki rc vss rppd w=0.5u l=185u
xcd rc vss cap_cmim w=5u l=5u
xrcb rcb rc vdd vss sg13g2_inv_1
xrcd rcd rcb vdd vss sg13g2_inv_1

* discharge, from the clock's rise until the delayed clock rises, and whenever en is low
* dis rises before se has fallen and holds the low latch node, which the falling se would otherwise
* pull below vss through the latch pmos gates
xdisn disn clki rcb vdd vss sg13g2_nand2_1
xdis dis disn en vdd vss sg13g2_nand2_2
xdisb disb dis vdd vss sg13g2_inv_1

* gates close after dis has fallen and open as clk falls
xsampn sampn clki rcd disb en vdd vss sg13g2_nand4_1
xsamp samp sampn vdd vss sg13g2_inv_2
xsampb sampb samp vdd vss sg13g2_inv_1

* se rises 0.5 to 1.8 ns after the gates open, the delay cell alone gives under 0.5 ns at ff_hot
xsampd sampe samp vdd vss sg13g2_dlygate4sd3_1
xsampe1 sampf sampe vdd vss sg13g2_inv_1
xsampe2 sampd sampf vdd vss sg13g2_inv_1
xsen sen clki sampd enb vdd vss sg13g2_nor3_1

* se driver, the rise as strong as a buf_8 for regeneration
* the weak, long pulldown stretches the fall to 1 to 2 ns, so that dis can hold the low latch node
xseb seb sen vdd vss sg13g2_inv_4
xseup se seb vdd vdd sg13_lv_pmos w=8.96u l=0.13u ng=8
xsedown se seb vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
.ends fl_phase
