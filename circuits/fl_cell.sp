* fl_cell
.subckt fl_cell vdd colb row skew bl vss
* header, 6 um keeps it near 0.6 kOhm at ss_cold
xh top colb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
* unit 0.9 x 18 um, 20 squares, small because its mismatch is the signal, large enough that the die's median
* pair leaves under 0.4 mV after trim (2.9 mV pair sigma)
* top leg, three units
xrt1 top n1 vss rhigh w=0.9u l=18u
xrt2 n1 n2 vss rhigh w=0.9u l=18u
xrt3 n2 mid vss rhigh w=0.9u l=18u
* bottom leg, one unit
xrb mid bot vss rhigh w=0.9u l=18u
* footer to the skew rail
xf bot row skew vss sg13_lv_nmos w=3u l=0.13u ng=2
* access, long channel against leakage from floating neighbours
xa mid row bl vss sg13_lv_nmos w=0.5u l=0.5u
* wire, midpoint to access and strap
cmid mid vss 1f
.ends fl_cell
