Sign-off run times
==================

The whole sign-off runs ``signoff run`` on signoff/sa.toml, signoff/cell.toml, signoff/ladder.toml and
signoff/ferlatch.toml, each bench at its corners and samples on 8 cores. Its CPU time must stay within 150 min, so that a machine of 2 cores finishes
well inside CI's 120 min.

Final run
---------

The final run was ``.ci/run`` on a fresh clone of commit 7cf23b4 in a new temporary folder, with a read-only copy
of the shared folder beside it, an empty HOME and ``/usr/bin/time -v``, on 8 cores with nothing else running. It
ran ``signoff run`` on signoff/ferlatch.toml and, beside it, on signoff/sa.toml, signoff/cell.toml and
signoff/ladder.toml, with the tile, the array's line loads and the ladder drawn and extracted. It took 25 min 42 s
of wall time and 165.5 min of CPU time (9810 s user, 122 s system), exit 0, and every configuration ended SIGNOFF
PASS, with 42 of 42 spec items and 4 of 4 faults on the read path and every figure equal to the last digit to
those of the run of commit 64014f3. The CPU time is 15.5 min over the budget, so the budget stays in
signoff/pending as ``ci_cpu_budget``. On 2 cores the run would take about 90 min, inside CI's 120 min.

The run of commit 00d2d15, with the ladder's earlier decoder and no node shunt, took 30 min 0 s and 185.7 min and
failed two runs (the model at fs_cold, sample 4, and the read at ff_hot). The run of commit 3f21952 failed the
fault tap_path_extra_via, whose build collided with another fault's in the kit's PCell library, and took 29 min
59 s and 182.5 min (see Design failures).

Clean-clone runs of this project on this machine:

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Commit
     - Wall time
     - CPU time
     - Conditions
   * - 18534ca
     - 24 min 56 s
     - 161.0 min
     - other simulations shared the machine for part of the run
   * - 7787e28
     - 21 min 14 s
     - 140.6 min
     - nothing else running
   * - a5f2db4
     - 28 min 5 s
     - 167.2 min
     - nothing else running
   * - a5f2db4, again
     - 28 min 22 s
     - 173.2 min
     - nothing else running, a second fresh clone
   * - bb508b7
     - 23 min 56 s
     - 151.8 min
     - nothing else running; adds the S-curve, the stability bench's nine conditions and the larger sequencer
   * - a41e9c0
     - 22 min 49 s
     - 143.1 min
     - nothing else running, the same benches as bb508b7 (trim 56.1, model 37.0, read 20.3 min of runs)
   * - 00d2d15
     - 30 min 0 s
     - 185.7 min
     - nothing else running; the tile and the ladder drawn and extracted, two runs failed (SIGNOFF FAIL)
   * - 64014f3
     - 28 min 29 s
     - 166.6 min
     - nothing else running; the ladder's leaner decoder and the node shunt
   * - 3f21952
     - 29 min 59 s
     - 182.5 min
     - nothing else running, the same benches as 64014f3; one fault's build failed (SIGNOFF FAIL)
   * - 7cf23b4
     - 25 min 42 s
     - 165.5 min
     - nothing else running, the same benches; the drawn blocks' configurations beside the read path's and the
       S-curve queued first

Between 7787e28 and a5f2db4 every bench took about 20 to 30 % more CPU time, deck benches that no change
touched as well (cellpair 3.0 and 4.0 min, read 21.6 and 27.3 min), so the spread is the machine's and not the
code's. saoffset, which the drawn tile and ladder do not touch, took 8.6 min in the run of bb508b7 and 11.3 min
in the run of 7cf23b4, about 4 % of that from the node shunt (46.3 against 44.3 s for the same 12 runs at
ss_cold). The tables below come from the run of commit 7cf23b4.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Check
     - Wall time
     - Contents
   * - build and unit tests
     - about 1 min
     - the four GDS files, the array's LVS reference and 668 unit tests (30 s)
   * - drawn sense amplifier (signoff/sa.toml), beside the spec check
     - 33 s
     - KLayout's DRC, Magic and Netgen, saflip at three corners, sabalance, channel_shield_left_out
   * - drawn tile and array (signoff/cell.toml), beside the spec check
     - 52 s
     - DRC (23 s), LVS and extraction of the tile and the 16 x 8 array (14 s each), celltile, cellbalance
   * - drawn ladder (signoff/ladder.toml), beside the spec check
     - 44 s
     - DRC (15 s), LVS and extraction (6 to 7 s each), ladderstep at tt (16 s)
   * - spec, read path
     - 1183 s
     - every bench below at its corners and samples
   * - faults, read path
     - 317 s
     - swapped_rows (the read at tt, 316 s), wide_cell_units (make gds, the tile's extraction and cellpair at
       every corner, 100 s), tap_path_extra_via (make gds and tappaths, 9 s), negative_sweep_decrements
       (seqbench, 4 s)
   * - lock and the checks that do not apply
     - 0 s
     -

.. list-table::
   :header-rows: 1
   :widths: 14 8 14 14 12 38

   * - Bench
     - Runs
     - CPU
     - Span
     - Budget
     - Notes
   * - read
     - 5
     - 28.0 min
     - 6.0 min
     - 35 min
     - one whole-path run per corner, about 5.6 min each (4.2 min before the tile was extracted)
   * - trim
     - 180
     - 61.8 min
     - 13.7 min
     - 25 min
     - 21 s a sample; the sf crossing adds 30 samples
   * - model
     - 100
     - 36.4 min
     - 5.0 min
     - 30 min
     - 22 s a sample
   * - saoffset
     - 180
     - 11.3 min
     - 16.5 min
     - 15 min
     - 3.9 s a sample; the sf crossing adds 30 samples
   * - cellpair
     - 150
     - 3.5 min
     - 1.2 min
     - 5 min
     - one operating point of the reduced path
   * - ladder
     - 5
     - 1.7 min
     - 0.5 min
     - 5 min
     - 63 codes by a DC sweep of the reduced path
   * - saresolve, sadelay, saenergy
     - 156
     - 6.2 min
     - 7.1 min
     - 5 min
     - two reads a sample, sadelay at every corner
   * - stability, scurve, seqbench, seqreset, seqflow
     - 5
     - 5.8 min
     - 2.1 min
     - 15 min
     - the stability bench at nine conditions (1.8 min), the S-curve at tt (1.9 min) and the flow (2.1 min)
   * - kitrules on four GDS files, tappaths
     - 5
     - 0.2 min
     - 0.1 min
     -
     - the project's LU.b, wide-metal and tap-path measurements on the GDS
   * - drawn blocks' own configurations
     - 8
     - about 1.3 min
     - 1.3 min
     - 5 min
     - DRC, LVS, extraction and the blocks' own rows in signoff/sa.toml, cell.toml and ladder.toml
   * - faults
     - 4
     - about 8 min
     - 5.3 min
     - 10 min
     - the read at tt, cellpair at every corner and seqbench, each on its patched copy

The CPU times of the read path's benches are the summed run times of each bench's folders
(tools/runtimes.py), 155.2 min in all. trim misses its budget of 25 min by 37 min and the model its 30 min by
6 min, while the other benches leave about 25 min of theirs unused.

Extraction and its cost
-----------------------

The drawn tile and ladder run as their extractions in every bench that holds them. Against the schematics the
read path then pays for the extracted capacitors, for the eight floating resistor bodies that Magic leaves in
each tile, and for every device that the extraction holds beyond the schematic. A PSP transistor costs about
4.3 us an evaluation and an r3_cmc resistor about 0.8 us (500 of each in a 10 ns transient, ``rusage``), and
matrix load is 83 % of a decision's analysis time, so the transistor count sets the cost.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Step
     - Transistors
     - CPU, from the runs named
   * - tile and ladder as first drawn, multi-finger devices split by Magic
     - tile 10, ladder 820
     - read 95 s for 400 ns at tt against 61 s on the schematics; ladderstep 23 to 28 s against 6.7 s
   * - single-finger headers, footers and switches in schematic and layout
     - tile 6, ladder 289
     - read 77 s for the same 400 ns (the tile's fingers merged on a copy); commit 00d2d15's clean-clone run
       185.7 min
   * - the ladder's decoder as four groups of eight taps
     - ladder 201, reduced path 457
     - commit 64014f3's clean-clone run 166.6 min (trim 70.0 to 60.2 min, model 50.2 to 38.3 min)
   * - the tile's floating resistor bodies and their capacitors left out, a trial on a copy
     - unchanged
     - read 67 s against 77 s for 400 ns at tt; not taken, because the netlist is signoff's extraction

With the node shunt in place the operating points still take 215 Newton iterations each (a plain Newton attempt
first: 345), so the shunt changes no convergence count, and source stepping in place of gmin stepping fails
(timestep too small at a row line). The deck's setup takes 2.6 s a trim sample, of which 0.4 s is the
extracted capacitors.

Changes and their figures
-------------------------

Each change was compared on the same seeds at one corner before and after, with ``signoff sim`` on a copy of
the configuration. A run of a bench is one ngspice process, so its CPU time is the time from its folder's first
file to its last (tools/runtimes.py).

.. list-table::
   :header-rows: 1
   :widths: 12 30 18 40

   * - Bench
     - Change
     - CPU per run, before and after
     - Figures before and after
   * - read
     - 1 ns step limit in place of 0.1 ns, without the interp option (gear, reltol 1e-4 kept)
     - 564 s, 315 s (tt)
     - bit errors 0 and 0, supply current 74.59 and 74.30 uA, CLK to Q change 51.543 and 51.544 ns, the
       error at the gate opening 0.019 to 0.028 mV and 0.028 mV in each read, with the sign of TRIM both
       times. Trapezoidal steps took 252 s, but two reads gave 0.005 mV where the others gave 0.023 mV, so
       gear stays.
   * - saoffset
     - decisions from the operating point in the sample phase, 14 ns each, trapezoidal steps at reltol
       1e-4, searches aimed by the latch split
     - 17.7 s, 4.6 s (ss_cold, 30 samples, schematic)
     - offset sigma 1.61 and 1.58 mV; per seed the new offset is 0.011 mV lower on average (0.085 mV rms,
       0.21 mV at most), decisions 17 to 18 and 6 to 10, shift with the previous decision 0.025 to 0.15 and
       0 to 0.1 mV
   * - trim
     - the same decision, trapezoidal steps, searches aimed by the latch split, the code chosen from the
       codes on either side of the mean flip
     - 47.6 s and 29.4 s, 27.9 s and 27.0 s (ss_cold, seeds 1 and 2, old cell, machine shared)
     - residual 0.290 and 0.311 mV at code 8, 0.161 and 0.198 mV at code -2; 21 and 16 simulations, 11 and 10
   * - cellpair
     - the reduced path in place of the whole array and its decoders
     - 10.2 s, 2.8 s (ss_cold, 300 samples, machine shared)
     - sigma of 300 samples 3.62 and 3.73 mV (old cell), each seed drawing anew because the netlists differ
   * - ladder
     - the reduced path in place of the whole array and its decoders
     - 172 s, 17 s
     - smallest step 0.946 and 0.949 at ss_cold, largest 1.147 and 1.140 at ff_hot
   * - model, trim, saoffset
     - the latch split also read at 0.25 ns after SE, walks bounded to half the first step and then twice the
       last, a step after a reading at the split's zero that leaves more than half the bracket
     - model at ff_hot, seeds 3, 4, 7 and 12: 15, 14, 16 and 16 readings before, 10, 8, 10 and 9 after
     - flip errors -0.070, 0.000, -0.083 and 0.001 mV before, -0.068, 0.000, 0.068 and 0.001 mV after
   * - saoffset, trim, model
     - trtol 15 in place of 7
     - 14.2 s and 12.6 s for four seeds together (saoffset, ss_cold, machine shared)
     - offsets moved by at most 0.026 mV, within the bisection's 0.1 mV
   * - trim, model, saoffset
     - at the operating points no plain Newton attempt (noopiter) and gmin steps ten times larger
       (gminfactor 100)
     - 15.7 s and 18.2 s, 14.0 s and 17.6 s (trim, tt, seeds 3 and 4, each alone)
     - the same residuals (0.5554 and -0.1808 mV), codes and simulations on both seeds; saoffset on six seeds
       at each of ss_cold, ff_hot, fs_cold and sf at 0.9 V and -20 C converged in every decision
   * - read
     - trtol 15 in place of 7
     - 317 s in the whole run before, 264 s alone (tt)
     - bits read wrong 0 and 0, supply current 76.045 and 75.997 uA, CLK to Q change 51.597 and 51.578 ns

Trapezoidal steps moved saoffset's flip points by under 0.02 mV from gear at reltol 1e-4 on four ss_cold
seeds, while reltol 1e-3 moved them by up to 0.25 mV. In 3 of 300 trim samples at ss_cold the trapezoidal
step collapsed just as the latch resolved, so a decision that fails so is read again with gear steps, and the
benches print how often (``retried``).

Faster operating points in the trim bench
-----------------------------------------

One trim sample at tt, 0.9 V takes about 16.4 s of CPU for nine simulations (``signoff sim`` of 8 samples at tt
and at ss_cold, 16.4 and 18.6 s a sample): about 1.1 s to read the deck, 0.8 s for the reset when the held
decision switches to 0, 0.4 to 0.5 s for each of three operating points and 1.4 to 1.7 s for each of seven
decisions, of which 0.56 s is the decision's own operating point. Matrix load takes 86 % of an operating point's
time. Every operating point is found by gmin stepping from zero, and about 190 of its 216 Newton iterations go
to the first steps. The trials below, each on one operating point or decision of the same sample, gave no
saving that keeps the figures within 0.02 mV, so the bench is unchanged.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Trial, tt, one operating point or decision
     - Newton iterations
     - CPU
   * - operating point as run (noopiter, gminfactor 100)
     - 216
     - 0.4 to 0.6 s
   * - gminfactor 30, 300 or 500
     - 242, 218, 311
     - no gain
   * - gminsteps 2, 3 or 5 with noopiter, or gminfactor 1000
     - gmin stepping fails (singular matrix)
     -
   * - itl2 15, 25 or 100
     - 352, 221, 209
     - no gain
   * - reltol 1e-3, or vntol 1e-5
     - 213, 214
     - no gain
   * - gshunt 1e-12, with and without noopiter
     - 316, 215
     - no gain
   * - optran (10 ps to 1 ns, 100 ps to 10 ns, 1 ns to 1 us)
     - fails (singular matrix on ladder resistor nodes)
     -
   * - optran 100 ps to 10 ns, or 1 ns to 1 us, with gshunt 1e-12
     - 346
     - 1.0 s
   * - nodesets on every node from a solved point, same setting
     - 5
     - 0.05 s
   * - the same nodesets at another code, the moved nodes left out
     - 320
     - 1.2 s
   * - decision ending at 6, 8, 10 or 15 ns
     - 666, 680, 684, 699
     - under 5 % saving

Nodesets would help only at the setting they were taken at. At another code the ladder's decoder and trim-pin
nodes move by up to the supply, and the first Newton attempt fails even with those nodes left out. Nodesets can
be changed only through a reset, which costs more (0.8 s) than an operating point, and KLU refuses them on the
thermal nodes of the r3_cmc resistors and on nodes that join resistors only. A decision's time points lie where
the clock, the phase generator and the latch switch, so a shorter window saves little. The remaining levers
change the search and with it the final bracket, which moves a residual by up to 0.05 mV.
