* fl_sa
.subckt fl_sa ina inb samp sampb se dis q qb vdd vss

* input gates
* the nmos carries the vdd/4 input, the small pmos only balances the charge it injects
xna ina samp la vss sg13_lv_nmos w=1u l=0.13u ng=1
xnb inb samp lb vss sg13_lv_nmos w=1u l=0.13u ng=1
xpa ina sampb la vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xpb inb sampb lb vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* sampling capacitors, 41 fF each against kT/C noise
xca la vss cap_cmim w=5.2u l=5.2u
xcb lb vss cap_cmim w=5.2u l=5.2u

* cross-coupled pmos on se, they regenerate first from the low common mode
* long and wide because their threshold and length mismatch is the offset
xla la lb se vdd sg13_lv_pmos w=16u l=0.35u ng=4
xlb lb la se vdd sg13_lv_pmos w=16u l=0.35u ng=4

* cross-coupled nmos and their se tail
xma la lb tail vss sg13_lv_nmos w=2u l=0.5u ng=1
xmb lb la tail vss sg13_lv_nmos w=2u l=0.5u ng=1
xtail tail se vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* discharge
xda la dis vss vss sg13_lv_nmos w=0.5u l=0.2u ng=1
xdb lb dis vss vss sg13_lv_nmos w=0.5u l=0.2u ng=1

* decision sensing
* identical inverters load both latch nodes alike whatever is held. A weak nmos puts their threshold well
* above the common mode, so they stay off and without gain until the nodes part. Near vdd/4 at ff_hot their
* gain made the flip point follow the held bit.
xsa_n sa_n la vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xsa_p sa_n la vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xsb_n sb_n lb vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xsb_p sb_n lb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* hold latch, set by la and reset by lb, both active low
xhq hq sa_n hqb vdd vss sg13g2_nand2_1
xhqb hqb sb_n hq vdd vss sg13g2_nand2_1

* output buffers, 10 fF each
xq q hqb vdd vss sg13g2_inv_2
xqb qb hq vdd vss sg13g2_inv_2
.ends fl_sa
