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
6 ns first clears both latch nodes. It rises with the clock, before SE has fallen, and SE falls over 1 to 2 ns,
so that the low latch node is held near vss and is not pulled below it through the latch PMOS. The input gates
then conduct for the rest of the high phase, and each latch node follows its bitline through the column mux. When CLK falls the gates turn off, and SE rises 0.5 to 1.8 ns
later. The cross-coupled pair regenerates from SE, and identical inverters pass the decision to a NAND latch,
which holds Q and QB until the next decision resolves, 50 to 55 ns after the next CLK rise.
The DIS and SE timings come from transients of fl_phase and fl_sa on the sense amplifier fixture at tt,
ss_cold and ff_hot (see Design failures), and the hold time from the read bench in the CI run below.

TRIM adds a skew of about vdd/1800 per code at the bitline to the A side (trim[5] low) or the B side
(trim[5] high). In use it is static and set to the die's median flip code, which cancels the amplifier's
offset. In test the sweep of TRIM finds each bit's flip point.

The path has no feedback amplifier and no self-biased block. The bias reference and the clock come from the
bench, so no stability or start-up row applies.

## Drawn blocks

The sense amplifier, the pair tile, the array and the trim ladder are drawn, each by one short Python script in
layout/ from the kit's PCells (made one at a time through the klayout module) and, where logic is needed, the
kit's standard cells read from its GDS. No router is used. Every port, and every inner net that a bench sets or
probes, is labelled on metal in the top cell. `make gds` writes build/gds/, and `make picture` draws the
pictures in doc/.

| Block | Script | Size | Matching |
|---|---|---|---|
| fl_sa | layout/fl_sa.py | 14.46 x 37.99 um | la half drawn once and mirrored, both latch pairs two-row cross-quads with off dummies, la and lb across the axis on two equal Metal2 tracks between vss shields, a substrate-tie ring |
| fl_cell | layout/fl_cell.py | 105.08 x 9.48 um | the pair tile: eight rhigh units along x as a two-row cross-quad (A A B B over B B A A), left half drawn once and mirrored, so every A unit, device and wire maps onto its B twin; the two chains cross the axis on two Metal2 tracks of equal length |
| fl_array | layout/fl_cell.py | 898.48 x 162.59 um | 16 x 8 tiles at their own pitch inside a ring of 132 dummy units whose ends sit on vss; bitlines and column lines leave at the bottom, row lines at the left, the skew rails on two straps at the left |
| fl_ladder | layout/fl_ladder.py | 175.05 x 99.10 um | one rppd string of 31 equal segments along x with a dummy at each end, rail a's switches above it and rail b's the mirror image below, each tap switch at its own tap, every tap path drawn alike |

Magic extracts every finger of a multi-finger device as its own transistor, so the tile's headers and
footers and the ladder's switches are single fingers in the schematics and the layouts, and the extracted
blocks simulate with as many devices as their schematics.

![fl_sa layout](doc/fl_sa_layout.png)

![fl_cell layout](doc/fl_cell_layout.png)

![fl_ladder layout](doc/fl_ladder_layout.png)

The extracted netlists (capacitance only) replace the schematics in every bench that holds the blocks. The
trim bench's stand-in pair, whose every device has 81 times the area, stays a schematic. fl_array keeps the
array's line loads beyond its tiles' own, taken from the drawn array's extraction by tools/array_wires.py into
circuits/fl_array_wires.csv (`make wires`), which circuits/gen_array.py reads. The nets from fl_phase to fl_sa
stay schematic and carry 5 fF each in fl_top and in the benches' fixtures.

The selected cell's current flows through the ladder's tap path, which capacitance-only extraction cannot see.
tools/tap_paths.py therefore sums each code's path on the GDS (squares of every strap, contacts and vias, with
the typical sheet and cut resistances of the kit's extraction deck), from the rail's port through the group
switch and the tap switch to the string's tap, and prints the largest change of Ra - Rb between adjacent codes.

## Model

The Python model (model/) gives each bit's flip point as F = -(D + O), the skew at which its value changes, with
D the pair's difference at the bitlines and O the amplifier's offset in the same sense. The ladder's step s
turns skew into codes, the trim code is the median of round(F / s) over the die, and the residual after trim is
T s + O. The read error of a bit in use is Q(abs(F - T s) / sigma_n), where sigma_n is an estimate from .noise
of the sampling network plus the latch's own share. The model takes every parameter from simulations of the
same corner and sample in the bench that uses it, and the datasheet gives its equations and figures.

## Sequencer and helper data

fl_seq (logic/fl_seq.sv) runs four passes on fl_top's pins, one read per CLK period, chosen by its mode pins.
The margin sweep reads each bit at code 0, then steps outward on each polarity (+1 to +31, then -1 to -31) to the
first code whose read differs, and reports the bit's value, its flip code in sign and magnitude (minus zero for
none in range) and whether it flipped on both sides, through a narrow port with a valid strobe.

The other three passes make the identity one that a SoC can trust, because on the model a single read at a
static trim differs from the tt read in 8 to 13 of 128 bits on average over the nine conditions of 20 dies, and in
up to 22 on the worst die. The balance finds the
die's median flip code T by a binary search for 64 ones, reading a probe again N times per bit where its count
lies within 8 of 64. The mask, run once at enrollment, reads every bit N times at T+M and at T-M and marks it
dark where the two majorities differ. Identify balances at the present condition and returns each bit's
majority of N reads at T. The SoC stores the dark mask and T, drops the dark bits and recognises the die by the
kept ones. At the recommended M = 3 and N = 31 the model keeps 58.6 % of the bits (52.3 % on the least of 20
dies) with every kept bit's majority error under 5e-10 at nine conditions, and identify takes at most 1.27 ms
at 10 MHz. The datasheet gives the ports, the timing and the application note.

## Verification

| Bench | Kind | Rows |
|---|---|---|
| read | deck on fl_top, 16 reads over every row and column at TRIM of +-24 | read_pattern_typical, read_pattern, read_current, latch_node_low |
| cellpair | deck, one pair through the column mux on the reduced path | cell_pair_sigma |
| saoffset | command, fl_sa behind fl_colmux, searched after a 1 and after a 0 | sa_offset_sigma, sa_previous_decision, sa_offset_sigma_sf_cold |
| saresolve, sadelay, saenergy | decks on the same fixture | sa_resolve_10mv, se_to_valid, sa_energy |
| ladder | deck, 63 codes by DC sweep through a selected pair on the reduced path | ladder_step_low, ladder_step_high |
| trim | command on the reduced path with a stand-in pair of 81 times the device area | trimmed_offset, trimmed_offset_sf_cold |
| kitrules, kitrules_cell, kitrules_array, kitrules_ladder | command, tools/kit_rules.py on each drawn GDS | lu_b_distance, m1_wide_space, m2_m5_wide_space, wide10_space, each with _cell, _array and _ladder for the other blocks |
| tappaths | command, tools/tap_paths.py on the drawn fl_ladder | ladder_tap_path |
| model | command, agreement of the model with the transistors on the reduced path, one session a sample | model_flip_mean, model_flip_sigma |
| stability | command, 128 pairs, the amplifier, the ladder and .noise at nine conditions in one run, the helper data on the model | bit_stability, identity_changed_bits, identity_worst_error, identity_kept_share |
| scurve | command, 100 decisions of the extracted fl_sa with seeded noise sources at its latch devices, fitted to a Gaussian | latch_noise_under_estimate |
| seqbench | command, every pass of fl_seq in Icarus against a path model whose flip points come from the Python model, with seeded read noise | sequencer_bench |
| seqreset | command, fl_seq in Icarus, every output after reset | sequencer_reset |
| seqflow | command, fl_seq through the kit's stock OpenROAD flow, slow and fast corners, 5 % derate, with its cell count and utilisation | sequencer_setup_slack, sequencer_hold_slack, sequencer_route_violations |
| saflip | command, the extracted fl_sa driven at its own pins (signoff/sa.toml) | sa_drawn_flip |
| sabalance | command, benches/balance.py, la against lb in the extracted netlist (signoff/sa.toml) | sa_balance_total, sa_balance_se, sa_balance_samp, sa_balance_sampb, sa_balance_dis |
| celltile | deck, the extracted tile alone, selected, without mismatch (signoff/cell.toml) | cell_tile_difference |
| cellbalance | command, benches/balance.py, mida against midb in the extracted tile (signoff/cell.toml) | cell_tile_balance |
| ladderstep | deck, the extracted fl_ladder alone with one selected pair on its rails, 63 codes by DC sweep (signoff/ladder.toml) | ladder_drawn_step |

The reduced path (benches/gen_path.py) holds the addressed pair with the other pairs of its column and its row,
fl_colmux, fl_ladder and the drawn array's loads on the addressed lines and the skew rails, with the row and
column lines driven through 1 kOhm. The offset and trim benches read
each decision by a transient that starts from the operating point in the sample phase and ends 14 ns after CLK
falls. Their searches aim each reading with the latch split soon after SE and close on two decisions at most
0.1 mV apart. The sf process at 0.9 V and -20 C, a crossing of the ranges that no locked corner has, is kept
as the rows sa_offset_sigma_sf_cold and trimmed_offset_sf_cold.

The planted faults (tests/faults) are patches applied to a copy of the project:

| Fault | Slip | Caught by |
|---|---|---|
| swapped_rows | two row lines of fl_array crossed | read_pattern_typical |
| wide_cell_units | the tile's rhigh units drawn four times wider in the layout and the schematic alike, which halves the pair sigma and with it the model's D | cell_pair_sigma |
| channel_shield_left_out | one vss shield beside the la track left out of the layout | sa_drawn_flip |
| tap_path_extra_via | one tap path of the ladder leaves its tap's plate through a lone Via1 | ladder_tap_path |
| negative_sweep_decrements | fl_seq's negative sweep steps the trim word down instead of raising its magnitude | sequencer_bench |

The unit tests (`make unit`) cover the model's equations and the measurement code of the benches and tools.

## Results

The figures are the worst over the five corners (tt, ss_cold, ff_hot, fs_cold, sf_hot) in signoff's spec tables of
the whole `signoff run` on signoff/sa.toml, signoff/cell.toml, signoff/ladder.toml and signoff/ferlatch.toml in
`.ci/run` on a clean clone of commit 64014f3 with an empty HOME, on 26 December 2026, which the final run on
commit 7cf23b4 repeated to the last digit. All four ended SIGNOFF PASS, with 42 of 42 spec items and 4 of 4 faults
on the read path. Every block that is drawn (fl_sa, the pair
tile, the ladder) runs as its extraction, and fl_array carries the drawn array's line loads beyond its tiles.
fl_colmux, fl_phase and the decoders are schematics with estimated wire loads. Statistical rows use 30 fixed
mismatch seeds at each corner, the model rows 20.

The column "Tile and ladder schematic" comes from `signoff sim` of the cellpair, ladder, read, trim, model and
stability benches on a copy of signoff/ferlatch.toml without the layouts of fl_cell and fl_ladder, on the
circuits and benches of the same commit, so fl_sa is extracted there too and the tile carries no wiring of its
own. The extracted netlists name and order their devices differently, so each seed draws its mismatch anew and
only the statistics compare. The fl_sa schematic figures come from `signoff sim --schematic` runs of earlier
versions and are kept only as a comparison.

| Row | Figure | Limit | Worst | At | From | Tile and ladder schematic | Status |
|---|---|---|---|---|---|---|---|
| read_pattern_typical | bits read wrong, tt | at most 0 | 0 | tt | extracted tile, ladder and fl_sa | 0 | met |
| read_pattern | bits read wrong, every corner | at most 0 | 0 | all five | extracted tile, ladder and fl_sa | 0 | met |
| read_current | average supply current, 1.2 V, 10 MHz | at most 100 uA | 78.7 uA | tt | extracted tile, ladder and fl_sa | 76.1 uA | met |
| cell_pair_sigma | cell-pair difference sigma, 0.9 V | at least 2 mV | 3.01 mV | fs_cold | extracted tile | 2.51 mV (fs_cold) | met |
| sa_offset_sigma | untrimmed offset sigma, 0.9 V | at most 4 mV | 1.80 mV | ff_hot | extracted fl_sa | 2.32 mV (ff_hot, fl_sa schematic) | met |
| sa_resolve_10mv | share resolving +-10 mV, 0.9 V | at least 0.95 | 1 | every corner | extracted fl_sa | | met |
| trimmed_offset | share within 1 mV after trim, 0.9 V | at least 0.95 | 1 | every corner | extracted tile, ladder and fl_sa | 1 | met |
| se_to_valid | SE to valid output, ss_cold | at most 5 ns | 4.14 ns | ss_cold | extracted fl_sa | 3.64 ns (fl_sa schematic) | met |
| sa_energy | energy per bit, 1.2 V (stretch) | at most 400 fJ | 841 fJ | tt | extracted fl_sa | 810 fJ (fl_sa schematic) | missed |
| ladder_step_low | smallest step / (vdd/1800) | at least 0.75 | 0.948 | ss_cold | extracted tile and ladder | 0.948 | met |
| ladder_step_high | largest step / (vdd/1800) | at most 1.25 | 1.137 | ff_hot | extracted tile and ladder | 1.137 | met |
| model_flip_mean | mean of model minus transistor flip point | within +-0.5 mV | 0.045 mV | ff_hot | model against extracted tile, ladder and fl_sa | -0.007 mV (fs_cold) | met |
| model_flip_sigma | sigma of model minus transistor flip point | at most 0.5 mV | 0.065 mV | ff_hot | model against extracted tile, ladder and fl_sa | 0.044 mV (ff_hot) | met |
| bit_stability | bits kept across corners, die seed 1 (stretch) | at least 0.9 | 0.820 | tt, all five | model of the extracted path | 0.836 | missed |
| sequencer_bench | failed checks of the self-checking bench | at most 0 | 0 | | logic | | met |
| sequencer_reset | outputs unknown after reset in Icarus | at most 0 | 0 | | logic | | met |
| sequencer_setup_slack | worst setup slack, routed, slow and fast, 5 % derate | at least 0 ns | 4.39 ns | slow | layout | | met |
| sequencer_hold_slack | worst hold slack, routed, slow and fast, 5 % derate | at least 0 ns | 0.141 ns | fast | layout | | met |
| sequencer_route_violations | detailed-route violations | at most 0 | 0 | | layout | | met |

The project's own rows, in the same runs:

| Row | Figure | Limit | Worst | At | Tile and ladder schematic | Status |
|---|---|---|---|---|---|---|
| sa_previous_decision | flip-point shift, previous 1 against 0, every sample | within +-0.3 mV | 0.15 mV | ff_hot | | met |
| sa_offset_sigma_sf_cold | offset sigma at sf, 0.9 V, -20 C | at most 4 mV | 1.53 mV | sf, 0.9 V, -20 C | | met |
| trimmed_offset_sf_cold | share within 1 mV after trim at sf, 0.9 V, -20 C | at least 0.95 | 1 | sf, 0.9 V, -20 C | 1 | met |
| se_to_valid_every_corner | SE to valid output at every corner | at most 5 ns | 4.14 ns | ss_cold | | met |
| latch_node_low | lowest latch-node voltage over the whole-path read, every corner | at least -0.2 V | -0.127 V | ff_hot | -0.127 V | met |
| identity_changed_bits | kept bits whose voted read differs from the enrolled value, nine conditions, die 1 | at most 0 | 0 | model | 0 | met |
| identity_worst_error | worst majority error of a kept bit, nine conditions, die 1 | at most 1e-6 | 4.5e-22 | model | 6.5e-21 | met |
| identity_kept_share | share of bits kept by the mask, die 1 (stretch) | at least 0.5 | 0.563 | tt | 0.617 | met |
| latch_noise_under_estimate | S-curve latch noise over the model's estimate, 100 decisions | at most 1 | 0.775 | tt | | met |
| lu_b_distance, _cell, _array, _ladder | N+ area outside NWell to a substrate tie, each drawn block | at most 20 um | 3.35, 1.63, 1.63, 8.66 um | layout | | met |
| m1_wide_space, m2_m5_wide_space, wide10_space, each with _cell, _array, _ladder | short spaces beside wide metal, each drawn block | none | 0 | layout | | met |
| ladder_tap_path | largest change of Ra - Rb between adjacent codes' tap paths, drawn ladder | at most 2 Ohm | 0.486 Ohm | codes -1 and 0 | | met |
| sa_drawn_flip | flip point of the extracted fl_sa without mismatch | within +-0.3 mV | 0.047 mV | tt, ss_cold, ff_hot | | met |
| sa_balance_total | la against lb, total wiring capacitance | within +-0.2 fF | 0.0005 fF | extraction | | met |
| sa_balance_se, _samp, _sampb, _dis | la against lb, coupling to each clock | within +-0.02 fF | 0.00002 fF | extraction | | met |
| cell_tile_difference | A midpoint minus B midpoint of the extracted tile without mismatch, tt | within +-0.1 mV | 9e-12 mV | tt | | met |
| cell_tile_balance | mida against midb, total wiring capacitance | within +-0.02 fF | 0 fF | extraction | | met |
| ladder_drawn_step | largest departure of a rail step from the mean, extracted ladder alone, tt | at most 0.05 | 0.0088 | tt | 0.0088 | met |

The identity rows run the helper data at M = 3 and N = 31 on the model of die 1, whose figures the stability
bench simulates at nine conditions. The latch node's lowest voltage is -0.105 V at tt, -0.066 V at ss_cold,
-0.075 V at fs_cold and -0.117 V at sf_hot. The model's flip points agree with the transistors' within 0.19 mV in
every one of the 100 samples. Extraction adds only capacitance, which the operating points
behind the pair sigma and the ladder steps do not see, so the pair sigma's 3.01 against 2.51 mV is a new draw of
the same seeds (a 30-sample sigma spreads by about 13 %), and the ladder steps agree to the third digit. The
supply current rises by 2.6 uA with the drawn array's column and row lines (150 and 105 fF against the estimated
19 and 56 fF). Over the 20 dies of `make identity20` (on the schematics
of commit 41f14ac) the share of bits kept across the corners with a static trim has a median of 0.855 and
reaches 0.9 in 7 of 20, so the stretch row bit_stability stays missed, while the helper data keeps a median of
58.6 % of the bits with no kept bit's majority error above 5e-10 at any of nine conditions. The five planted
faults (four on the read path, one in signoff/sa.toml) were all caught. The run took 28 min 29 s of wall time and
166.6 min of CPU time on 8 cores, and the final run of commit 7cf23b4, with the drawn blocks' configurations
beside the read path's, 25 min 42 s and 165.5 min, 15.5 min over the 150 min that the plan allows, so the
budget stays pending (Sign-off run times).

The datasheet (doc/datasheet.rst) gives every row with its conditions, the model, the helper data, the
sequencer's interface and the main curves.

## Use

Two commands set up and run everything from a clone:

| Command | What it does |
|---|---|
| `make die` | reads all 128 identity bits of one sample die (mismatch seed 7) through fl_top on the schematics at the typical corner, with TRIM at the code that the balance finds on the model from D and O measured on the same netlist and seed, and prints the identity in hex, the share of ones, each bit's margin and read error, and the die's helper data at the recommended M and N (T, the dark mask and the kept identity), in 26 min of wall time and 45 CPU-min with 3 workers, most of it the 128 operating points of the one measuring session (`SEED=`, `JOBS=` and `ROWS=` choose others) |
| `make test` | draws fl_sa, the tile, the array and the ladder, runs the unit tests, then `signoff run` whole on signoff/ferlatch.toml and, beside it, on signoff/sa.toml, signoff/cell.toml and signoff/ladder.toml, whose logs follow the read path's |

Seed 7 (`make die` on commit 75ced48, not run again since the tile became a pair, whose netlist draws the mismatch in another order, 25 min 58 s of wall time and 45.2 CPU-min with 3 workers) measures O of
+1.408 mV and a step of 0.672 mV, balances at T = -1 and reads the identity c71243e99cddeae322eb3cbc9d841faf
(bit row x 8 + col of weight 2^bit), 0.547 of the bits ones. The sampled noise is the model's, 0.538 mV rms
from .noise of the sampling network and the latch's estimate. Two bits read against the model's sign(D + O + T
s), both within 0.05 mV of the threshold, where a single read errs with a chance near one half. At M = 3 and N
= 31 the helper data is T = -1 with the dark mask b0a1b60008c0839682e02a432ca95810, and the kept identity is
471241e9941d6861200b14bc910407af (dark bits 0), 85 of 128 bits kept, every kept bit read at its enrolled value,
the worst kept bit's majority error 2.3e-60.

`.ci/run` installs what the project uses, runs `make test` and prints signoff/pending at its end, whether the
run passes or not. Python packages come from requirements.txt into build/venv.

Longer runs stay outside CI, and their results are recorded in the documents named beside them:

| Command | What it does | Record |
|---|---|---|
| `make crossings` | each block's shortest bench at the crossings of the ranges | Corner crossings |
| `make longruns` | saoffset and trim with 300 samples, cellpair with 300 and the ladder with 30 (also one at a time: `make saoffset300` and so on) | Long statistical runs |
| `make stability20` | the stability bench over 20 dies, bit stability only | the datasheet (earlier runs) |
| `make identity20` | the stability bench over 20 dies, then the helper data's sweep of M and N and the recommended setting | the datasheet |
| `make scurve` | the latch-noise S-curve with 252 decisions at each of the five corners | the datasheet |
| `make plots` | the datasheet's plots from the last sign-off run and the 20 dies of `make identity20` | the datasheet |
| `make picture` | the layout pictures from the GDS | this page and the datasheet |
| `make wires` | fl_array's line loads from the extracted array and tile (circuits/fl_array_wires.csv), then fl_array | this page |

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
| tools | sizing sweep, ngspice helpers, searches, the die read, the flow script and the datasheet's plots |
| model | the Python model of flip points, trim, noise and stability |
| logic | fl_seq, the margin-sweep sequencer |
| flow | the OpenROAD flow settings and constraints of fl_seq |
| layout | the scripts that draw fl_sa, the pair tile with the array, and the ladder, and the script of their pictures |
| tables | gm/ID, switch and delay tables of the sg13_lv devices, written by tools/gmid.py |
| signoff | the sign-off configurations of the read path and of the drawn sense amplifier, tile with array, and ladder, the locked limits and the pending list |
| doc | datasheet, design review, design failures, sign-off run times, corner crossings, long statistical runs, the layout picture and plots |
| tests | unit tests, planted faults and test cases |
