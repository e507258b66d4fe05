# Ferlatch

Ferlatch is the 128-bit device-identity read path of a radio SoC on IHP SG13G2, built from sg13_lv devices
for 0.9 to 1.32 V and -20 to 85 C. Each bit is the sign of the random mismatch between two small rhigh
dividers. A column mux passes the selected pair to one voltage-latch sense amplifier, and an rppd ladder
skews one side of the pair to trim the amplifier's offset and to find each bit's flip point in test.

```
 ROW[3:0] -> fl_rowdec -> row[15:0] ----------------+
 COL[2:0] -> fl_coldec -> col[7:0], colb[7:0] --+   |
 EN ---------+                                  v   v
             |        skewa  +------------------------------+ bla[7:0]  +-----------+ ina  +-------+ Q, QB
 TRIM[5:0] -> fl_ladder ---->| fl_array, 16 x 8 fl_cell     |---------->| fl_colmux |----->| fl_sa |------>
 (sign, 5 bits)      skewb -->| pairs (A cell, B cell)       |---------->|  (NMOS)   |----->|       |
                              +------------------------------+ blb[7:0]  +-----------+ inb  +-------+
 CLK -> fl_phase -> dis, samp, sampb, se ---------------------------------------------------------^
```

## Operation

A read takes one CLK period of 100 ns. ROW, COL and TRIM change just after CLK rises. A DIS pulse of 3 to
6 ns first clears both latch nodes, then the input gates conduct for the rest of the high phase, and each latch
node follows its bitline through the column mux. When CLK falls the gates turn off, and SE rises 0.5 to 1.8 ns
later. The cross-coupled pair regenerates from SE, and identical inverters pass the decision to a NAND latch,
which holds Q and QB until the next decision resolves, 50 to 55 ns after the next CLK rise.
The DIS and SE timings come from transients of fl_phase and fl_sa on the sense amplifier fixture at tt,
ss_cold and ff_hot (see Design failures), and the hold time from the read bench in the CI run below.

TRIM adds a skew of about vdd/1800 per code at the bitline to the A side (trim[5] low) or the B side
(trim[5] high). In use it is static and set to the die's median flip code, which cancels the amplifier's
offset. In test the sweep of TRIM finds each bit's flip point.

The path has no feedback amplifier and no self-biased block. The bias reference and the clock come from the
bench, so no stability or start-up row applies.

## Drawn sense amplifier

fl_sa is drawn by layout/fl_sa.py from the kit's PCells and standard cells, 14.46 x 37.99 um. The la half is
drawn once and mirrored. Both latch pairs are two-row cross-quads with off dummies at the row ends, and la and
lb cross the axis on two Metal2 tracks of equal length between vss shields. A substrate-tie ring surrounds the
cell. Every port and the inner nets la, lb, hq and hqb are labelled on metal in the top cell. `make gds`
writes build/gds/fl_sa.gds, and `make picture` draws doc/fl_sa_layout.png from it.

![fl_sa layout](doc/fl_sa_layout.png)

The extracted netlist (capacitance only) replaces the schematic in every bench that holds fl_sa. The nets
from fl_phase to fl_sa stay schematic and carry 5 fF each in fl_top and in the benches' fixtures.

## Verification

| Bench | Kind | Rows |
|---|---|---|
| read | deck on fl_top, 16 reads over every row and column at TRIM of +-24 | read_pattern_typical, read_pattern, read_current |
| cellpair | deck, one pair through the column mux on the reduced path | cell_pair_sigma |
| saoffset | command, fl_sa behind fl_colmux, searched after a 1 and after a 0 | sa_offset_sigma, sa_previous_decision, sa_offset_sigma_sf_cold |
| saresolve, sadelay, saenergy | decks on the same fixture | sa_resolve_10mv, se_to_valid, sa_energy |
| ladder | deck, 63 codes by DC sweep through a selected pair on the reduced path | ladder_step_low, ladder_step_high |
| trim | command on the reduced path with a stand-in pair of 81 times the device area | trimmed_offset, trimmed_offset_sf_cold |
| kitrules | command, tools/kit_rules.py on the drawn fl_sa | lu_b_distance, m1_wide_space, m2_m5_wide_space, wide10_space |
| saflip | command, the extracted fl_sa driven at its own pins (signoff/sa.toml) | sa_drawn_flip |
| sabalance | command, la against lb in the extracted netlist (signoff/sa.toml) | sa_balance_total, sa_balance_se, sa_balance_samp, sa_balance_sampb, sa_balance_dis |

The reduced path (benches/gen_path.py) holds the addressed pair with the other cells of its column and its row,
fl_colmux and fl_ladder, with the row and column lines driven through 1 kOhm. The offset and trim benches read
each decision by a transient that starts from the operating point in the sample phase and ends 14 ns after CLK
falls. Their searches aim each reading with the latch split soon after SE and close on two decisions at most
0.1 mV apart. The sf process at 0.9 V and -20 C, a crossing of the ranges that no locked corner has, is kept
as the rows sa_offset_sigma_sf_cold and trimmed_offset_sf_cold.

The planted fault swapped_rows (tests/faults) crosses two row lines of fl_array, and read_pattern_typical
must catch it. The planted fault channel_shield_left_out leaves out one vss shield beside the la track, and
sa_drawn_flip must catch it. The unit tests (`make unit`) cover the measurement code of the benches and
tools.

## Results

The figures are the worst over the five corners (tt, ss_cold, ff_hot, fs_cold, sf_hot) in signoff's spec table of
the whole `signoff run signoff/ferlatch.toml` and `signoff run signoff/sa.toml` in `.ci/run` on a clean clone of
commit c7de28a with an empty HOME, on 25 December 2026. Rows that the specification marks extracted come from the
drawn fl_sa, extracted, with every other block on its schematic and estimated wire loads. The schematic figure
beside them comes from `signoff sim --schematic` of the same benches on the same commit (saoffset at all five
corners, trim at ss_cold only, sadelay at ss_cold and saenergy at tt). Statistical rows use 30 fixed mismatch
seeds at each corner.

| Row | Figure | Limit | Worst | At | From | Schematic | Status |
|---|---|---|---|---|---|---|---|
| read_pattern_typical | bits read wrong, tt | at most 0 | 0 | tt | transistors | | met |
| read_pattern | bits read wrong, every corner | at most 0 | 0 | all five | transistors | | met |
| read_current | average supply current, 1.2 V, 10 MHz | at most 100 uA | 76.0 uA | tt | transistors | | met |
| cell_pair_sigma | cell-pair difference sigma, 0.9 V | at least 2 mV | 2.79 mV | ff_hot | transistors | | met |
| sa_offset_sigma | untrimmed offset sigma, 0.9 V | at most 4 mV | 1.93 mV | ff_hot | extracted | 2.32 mV (ff_hot) | met |
| sa_resolve_10mv | share resolving +-10 mV, 0.9 V | at least 0.95 | 1 | every corner | extracted | | met |
| trimmed_offset | share within 1 mV after trim, 0.9 V | at least 0.95 | 0.967 | ff_hot | extracted | 1 (ss_cold) | met |
| se_to_valid | SE to valid output, ss_cold | at most 5 ns | 4.15 ns | ss_cold | extracted | 3.64 ns | met |
| sa_energy | energy per bit, 1.2 V (stretch) | at most 400 fJ | 863 fJ | tt | extracted | 810 fJ | missed |
| ladder_step_low | smallest step / (vdd/1800) | at least 0.75 | 0.949 | ss_cold | transistors | | met |
| ladder_step_high | largest step / (vdd/1800) | at most 1.25 | 1.140 | ff_hot | transistors | | met |
| model_flip_mean, model_flip_sigma | model against transistor flip points | within 0.5 mV | | | | | not built |
| bit_stability | bits stable across corners (stretch) | at least 0.9 | | | | | not built |
| sequencer rows | sequencer bench, reset, slack, routing | | | | | | not built |

The project's own rows, in the same runs:

| Row | Figure | Limit | Worst | At | Status |
|---|---|---|---|---|---|
| sa_previous_decision | flip-point shift, previous 1 against 0, every sample | within +-0.3 mV | 0.14 mV | fs_cold | met |
| sa_offset_sigma_sf_cold | offset sigma at sf, 0.9 V, -20 C | at most 4 mV | 1.56 mV | sf, 0.9 V, -20 C | met |
| trimmed_offset_sf_cold | share within 1 mV after trim at sf, 0.9 V, -20 C | at least 0.95 | 1 | sf, 0.9 V, -20 C | met |
| lu_b_distance | N+ area outside NWell to a substrate tie, fl_sa | at most 20 um | 3.35 um | layout | met |
| m1_wide_space, m2_m5_wide_space, wide10_space | short spaces beside wide metal, fl_sa | none | 0 | layout | met |
| sa_drawn_flip | flip point of the extracted fl_sa without mismatch | within +-0.3 mV | 0.047 mV | tt, ss_cold, ff_hot | met |
| sa_balance_total | la against lb, total wiring capacitance | within +-0.2 fF | 0.0005 fF | extraction | met |
| sa_balance_se, _samp, _sampb, _dis | la against lb, coupling to each clock | within +-0.02 fF | 0.00002 fF | extraction | met |

fl_sa is 549 um2 with 53 fF of extracted wiring, and passes the kit's DRC and LVS. fl_sa has no TopMetal2, so
the TopMetal2 spacing rule has nothing to measure there. The planted faults swapped_rows and
channel_shield_left_out were both caught. The clean-clone run took 20 min 26 s of wall time and 123 min of CPU
time on 8 cores, a second one on commit 5600dfc took 20 min 48 s and 126 min, and a third on commit 4af97e3 took 19 min 25 s
and 117 min, each with the same spec table (Sign-off run times).

## Use

Two commands set up and run everything from a clone:

| Command | What it does |
|---|---|
| `make die` | reads the identity bits of one sample die (mismatch seed 7, row 0) through fl_top on the schematics at the typical corner and prints them, in about 70 s (`SEED=`, `ROWS=0,1` choose others) |
| `make test` | draws fl_sa, runs the unit tests, then `signoff run` whole on signoff/sa.toml and signoff/ferlatch.toml, the read path last |

`.ci/run` installs what the project uses and runs `make test`. Python packages come from
requirements.txt into build/venv.

Longer runs stay outside CI, and their results are recorded in the documents named beside them:

| Command | What it does | Record |
|---|---|---|
| `make crossings` | each block's shortest bench at the crossings of the ranges | Corner crossings |
| `make longruns` | saoffset and trim with 300 samples, cellpair with 300 and the ladder with 30 (also one at a time: `make saoffset300` and so on) | Long statistical runs |
| `make picture` | the layout picture from the GDS | this page |

The project needs ngspice, the IHP SG13G2 PDK under `$PDK_ROOT` and the sign-off command `signoff`,
which judges every row of the specification at its corners. Its last line is the verdict. Only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list
(signoff/pending), which also names the parts not built yet.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 0.9 to 1.32 V |
| clk | input | one read per period, 10 MHz, high for sampling |
| en | input | enables the decoders, the ladder and the clock phases |
| row[3:0], col[2:0] | input | address of the pair, changed after CLK rises |
| trim[5:0] | input | ladder code, trim[5] the sign (1 skews the B side), static in use |
| q, qb | output | the decision, q high when the A cell's midpoint is above the B cell's, held until the next decision resolves |

## Files

| Folder | Contents |
|---|---|
| circuits | one SPICE subcircuit per block, and the generator of fl_array |
| benches | ngspice decks and command benches, with their generators and post scripts |
| tools | sizing sweep, ngspice helpers, searches and the die read |
| layout | the gdstk script that draws fl_sa, and the script of its picture |
| tables | gm/ID, switch and delay tables of the sg13_lv devices, written by tools/gmid.py |
| signoff | the sign-off configurations of the read path and of the drawn sense amplifier, the locked limits and the pending list |
| doc | design review, design failures, sign-off run times, corner crossings, long statistical runs, the layout picture |
| tests | unit tests, planted faults and test cases |
