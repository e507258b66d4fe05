Sign-off run times
==================

The whole sign-off runs ``signoff run`` on signoff/ferlatch.toml and on signoff/sa.toml, each bench at its
corners and samples on 8 cores. Its CPU time must stay within 150 min, so that a machine of 2 cores finishes
well inside CI's 120 min.

Final run
---------

The final run was ``.ci/run`` on a clean clone of commit c7de28a, with an empty HOME and ``/usr/bin/time -v``,
on 8 cores. It took 20 min 26 s of wall time and 122.9 min of CPU time (7313 s user, 63 s system), and ended
SIGNOFF OPEN for the read path and SIGNOFF PASS for the drawn sense amplifier. The set-up, the drawing of fl_sa
and the 274 unit tests took under a minute. A second clean-clone run on commit 5600dfc, which changed only the
documents and the order of the two configurations, took 20 min 48 s and 125.8 min of CPU time and gave the same
spec table. A third on commit 4af97e3, the last change to code, took 19 min 25 s and 116.6 min of CPU time,
exit 0, with the same spec table again. The tables below come from the first run.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Check
     - Wall time
     - Contents
   * - spec, read path
     - 902 s
     - every bench below at its corners and samples
   * - faults, read path
     - 304 s
     - swapped_rows, the read bench at tt on the patched array
   * - drc, lvs, pex, spec and faults, drawn sense amplifier
     - 18 s
     - KLayout's DRC, Magic and Netgen, saflip at three corners, sabalance, channel_shield_left_out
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
     - 26.4 min
     - 5.5 min
     - 35 min
     - one whole-path run per corner, 5.3 min each
   * - trim
     - 180
     - 71.1 min
     - 9.6 min
     - 25 min
     - 24 s a sample, 9 to 10 decisions and one or two operating points; the sf crossing adds 30 samples
   * - saoffset
     - 180
     - 11.1 min
     - 12.5 min
     - 15 min
     - 3.7 s a sample, 6 to 13 decisions; the sf crossing adds 30 samples
   * - cellpair
     - 150
     - 2.8 min
     - 1.0 min
     - 5 min
     - one operating point of the reduced path
   * - ladder
     - 5
     - 1.4 min
     - 0.6 min
     - 5 min
     - 63 codes by a DC sweep of the reduced path
   * - saresolve, sadelay, saenergy
     - 152
     - 5.4 min
     - 1.4 min
     - 5 min
     - two reads a sample
   * - kitrules
     - 1
     - under 0.1 min
     - under 0.1 min
     -
     - the project's LU.b and wide-metal measurement on the GDS
   * - drawn fl_sa
     - 4
     - 0.3 min
     - 0.3 min
     - 5 min
     - DRC, LVS, extraction, saflip and sabalance
   * - faults
     - 2
     - about 5 min
     - 5.1 min
     - 10 min
     - the read at tt on the patched array, and saflip on the patched layout

The CPU times are the summed run times of each bench's folders (tools/runtimes.py), whose total of 118 min plus the
faults' 5 min matches the 122.9 min that ``time`` gave. trim misses its budget of 25 min by 46 min, and the
three short sense amplifier benches miss theirs by 0.4 min. trim takes most of what the other benches leave
unused (28 min), so the run as a whole keeps 27 min of the 150 min for the
model and the sequencer, against the 45 min that the plan gives them. This stands in signoff/pending as
``ci_budget_trim``.

On 2 cores the spec check's 118 CPU-min would take about 59 min, and the faults check 5 min more, so the whole
run would end near 65 min, against CI's stop at 120 min.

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

Trapezoidal steps moved saoffset's flip points by under 0.02 mV from gear at reltol 1e-4 on four ss_cold
seeds, while reltol 1e-3 moved them by up to 0.25 mV. In 3 of 300 trim samples at ss_cold the trapezoidal
step collapsed just as the latch resolved, so a decision that fails so is read again with gear steps, and the
benches print how often (``retried``).
