Long statistical runs
=====================

The sign-off draws 30 fixed-seed samples at each corner. These runs draw more at the corners where a row has
the least margin, and give each share with its 95 % interval (Wilson's score interval) and each sigma with its
95 % interval for a normal population. They run outside CI with ``make longruns`` (or one at a time, such as
``make trim300``), which calls tools/longruns.py. The script writes a configuration of its own that takes the
project's rows, less the two kept at the sf crossing (which ``--corner`` would otherwise run a second time), and
adds the ladder's rows with 30 samples, because the sign-off judges the ladder without mismatch. Each line below
comes from one ``signoff sim`` command of that script:

.. code-block:: sh

   signoff sim build/longruns/longruns.toml BENCH --corner CORNER --out build/longruns/runs/BENCH.CORNER --samples 300

Every figure comes from the drawn fl_sa, extracted, with the other blocks on their schematics and estimated
wires, on the circuits of the commit that records this document.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 14 12 10 34 30

   * - Bench
     - Corner
     - Samples
     - Result
     - Hand budget or limit
   * - saoffset
     - ss_cold
     - 300
     - offset sigma 1.377 mV (1.275 to 1.497), 300 of 300 resolve +-10 mV (0.987 to 1), shift with the
       previous decision -0.025 to 0.100 mV
     - under 2.5 mV, ceiling 3.0 mV, limit 4 mV
   * - saoffset
     - ff_hot
     - 300
     - offset sigma 2.005 mV (1.856 to 2.180), 300 of 300 resolve +-10 mV (0.987 to 1), shift -0.025 to
       0.100 mV
     - under 2.5 mV, ceiling 3.0 mV, limit 4 mV
   * - trim
     - ss_cold
     - 300
     - 300 of 300 within 1 mV (0.987 to 1), residual sigma 0.359 mV (0.332 to 0.390), 9.1 simulations per
       sample, 3 decisions read again with gear steps
     - residual 0.5 mV rms, within 1 mV in at least 95 %
   * - trim
     - fs_cold
     - 300
     - 298 of 300 within 1 mV (0.976 to 0.998), residual sigma 0.374 mV (0.346 to 0.406); samples 83 and 156
       left -1.087 and +1.029 mV
     - residual 0.5 mV rms, within 1 mV in at least 95 %
   * - cellpair
     - ss_cold
     - 300
     - pair difference sigma 3.021 mV (2.797 to 3.284)
     - 3.0 to 3.5 mV, limit at least 2 mV
   * - ladder
     - ss_cold
     - 30
     - every sample within 0.75 to 1.25 (0.886 to 1), smallest step 0.928 of vdd/1800
     - within 15 %, limit 25 %
   * - ladder
     - ff_hot
     - 30
     - every sample within 0.75 to 1.25 (0.886 to 1), largest step 1.164 of vdd/1800, past the budget by
       1.4 %
     - within 15 %, limit 25 %

Misses
------

The first saoffset run at ss_cold, before the offset fixture was solved with KLU (see Design failures), lost
samples 64, 172 and 244 to a failed operating point and gave a sigma of 1.374 mV over the other 297. The run
above is the one with KLU. At fs_cold two trim samples of 300 lie just outside 1 mV, which leaves the share at
0.993, over the 0.95 of the specification and the 0.99 aimed at.
