* fl_cell
.subckt fl_cell vdd colb row skewa skewb bla blb vss

* a cell
* header, 6 um keeps it near 0.6 kOhm at ss_cold
xha topa colb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1
* unit 1.1 x 22 um, 20 squares, small because its mismatch is the signal, large enough that the die's median
* pair leaves about 0.33 mV after trim (3.0 mV pair sigma)
* top leg, three units
xrta1 topa n1a vss rhigh w=1.1u l=22u
xrta2 n1a n2a vss rhigh w=1.1u l=22u
xrta3 n2a mida vss rhigh w=1.1u l=22u
* bottom leg, one unit
xrba mida bota vss rhigh w=1.1u l=22u
* footer to the skew rail
xfa bota row skewa vss sg13_lv_nmos w=3u l=0.13u ng=1
* access, long channel against leakage from floating neighbours
xaa mida row bla vss sg13_lv_nmos w=0.5u l=0.5u

* b cell, the a cell's mirror image in the tile
xhb topb colb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1
xrtb1 topb n1b vss rhigh w=1.1u l=22u
xrtb2 n1b n2b vss rhigh w=1.1u l=22u
xrtb3 n2b midb vss rhigh w=1.1u l=22u
xrbb midb botb vss rhigh w=1.1u l=22u
xfb botb row skewb vss sg13_lv_nmos w=3u l=0.13u ng=1
xab midb row blb vss sg13_lv_nmos w=0.5u l=0.5u
.ends fl_cell
