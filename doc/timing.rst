Sign-off run times
==================

The whole sign-off, ``signoff run signoff/ferlatch.toml``, runs every bench at its corners on 8 cores. The
first whole run took 42 min 50 s of wall time and 247 min of CPU time, and every time below comes from it.
In that run 49 of the 150 trim samples stopped early (see Design failures). The second whole run, in which
every trim sample ran to the end, took 42 min 47 s, with 1944 s in spec and 621 s in faults.

Checks
------

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Check
     - Wall time
     - Contents
   * - lock
     - 0 s
     - comparison of the locked limits
   * - spec
     - 1911 s
     - every bench below, at its corners and samples
   * - faults
     - 658 s
     - swapped_rows, the read bench at tt on the patched array
   * - logic, liberty, arcs, reference, rebuilt, goals
     - 0 s
     - not applicable to this configuration

Benches
-------

The span runs from the first run's start to the last run's end, with up to eight runs at once. The ss_cold
time is the median wall time of one ss_cold run, taken under the same load.

.. list-table::
   :header-rows: 1
   :widths: 16 12 14 16 42

   * - Bench
     - Runs
     - Span
     - One ss_cold run
     - Notes
   * - read
     - 5
     - 11.0 min
     - 600 s
     - whole path, 16 reads, one ngspice run per corner
   * - trim
     - 150
     - 13.7 min
     - 36 s
     - reduced path, 11 to 23 reads and operating points per sample
   * - saoffset
     - 150
     - 10.6 min
     - 21 s
     - 17 or 18 decisions per sample
   * - cellpair
     - 150
     - 5.1 min
     - 7.5 s
     - one operating point of the array
   * - ladder
     - 5
     - 2.9 min
     - 172 s
     - 63 codes by a DC sweep of the array and the ladder
   * - saresolve
     - 150
     - 0.9 min
     - 2.1 s
     - two reads
   * - sadelay, saenergy
     - 1 each
     - under 0.1 min
     - 2.1 s
     - one corner each
