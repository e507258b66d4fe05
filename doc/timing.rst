Sign-off run times
==================

The whole sign-off runs ``signoff run`` on signoff/ferlatch.toml and on signoff/sa.toml, each bench at its
corners and samples on 8 cores. Its CPU time must stay within 150 min, so that a machine of 2 cores finishes
well inside CI's 120 min.

Final run
---------

@@FINAL@@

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
     - bit errors 0 and 0, supply current 74.59 and 74.30 uA, CLK to Q change 51.543 and 51.544 ns,
       settle_error_mv 0.027 mV in every read both times. Trapezoidal steps took 252 s, but two reads gave
       0.005 mV where the others gave 0.023 mV, so gear stays.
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

Trapezoidal steps moved saoffset's flip points by under 0.02 mV from gear at reltol 1e-4 on four ss_cold
seeds, while reltol 1e-3 moved them by up to 0.25 mV. In 3 of 300 trim samples at ss_cold the trapezoidal
step collapsed just as the latch resolved, so a decision that fails so is read again with gear steps, and the
benches print how often (``retried``).
