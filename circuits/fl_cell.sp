* fl_cell
.subckt fl_cell vdd colb row skew bl vss
* header, 6 um keeps it near 0.6 kOhm at ss_cold
xh top colb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
* unit 1.1 x 22 um, 20 squares, small because its mismatch is the signal, large enough that the die's median
* pair leaves about 0.33 mV after trim (3.0 mV pair sigma)
* top leg, three units
xrt1 top n1 vss rhigh w=1.1u l=22u
xrt2 n1 n2 vss rhigh w=1.1u l=22u
xrt3 n2 mid vss rhigh w=1.1u l=22u
* bottom leg, one unit
xrb mid bot vss rhigh w=1.1u l=22u
* footer to the skew rail
xf bot row skew vss sg13_lv_nmos w=3u l=0.13u ng=2
* access, long channel against leakage from floating neighbours
xa mid row bl vss sg13_lv_nmos w=0.5u l=0.5u
* wire, midpoint to access and strap
cmid mid vss 1f
.ends fl_cell
