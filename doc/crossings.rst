Corner crossings
================

Apart from tt, the locked corners pair the low supply with the cold end and the high supply with the hot
end. The specification's ranges also allow the low supply at the hot end, and the passives of either corner
with either process. Three such crossings are run once, each with the shortest bench of every block, so that
a block that only fails between the locked corners is seen before silicon. They are not rows of the
specification and gate nothing. The sf process at 0.9 V and -20 C is a further crossing, which has rows of
its own in the project's configuration (sa_offset_sigma_sf_cold, trimmed_offset_sf_cold) and is not
repeated here.

.. list-table::
   :header-rows: 1
   :widths: 22 12 10 10 16

   * - Crossing
     - Process
     - vdd
     - Temperature
     - res, cap, hbt
   * - ff_low_hot_bcs
     - ff
     - 0.9 V
     - 85 C
     - bcs
   * - ss_low_cold_bcs
     - ss
     - 0.9 V
     - -20 C
     - bcs
   * - ff_low_hot_wcs
     - ff
     - 0.9 V
     - 85 C
     - wcs

Runs
----

``make crossings`` runs ``tools/crossings.py`` in the project's venv. The script writes
``build/work/crossings/crossings.toml``, which includes the project's configuration and adds the three
corners, and then runs signoff's design command once for each crossing, with the corner in place of every
row's own:

.. code-block:: sh

   signoff sim build/work/crossings/crossings.toml cellpair ladder saresolve sadelay --corner ff_low_hot_bcs -j 2 --out build/work/crossings/ff_low_hot_bcs
   signoff sim build/work/crossings/crossings.toml cellpair ladder saresolve sadelay --corner ss_low_cold_bcs -j 2 --out build/work/crossings/ss_low_cold_bcs
   signoff sim build/work/crossings/crossings.toml cellpair ladder saresolve sadelay --corner ff_low_hot_wcs -j 2 --out build/work/crossings/ff_low_hot_wcs
   signoff sim build/work/crossings/crossings.toml read --corner ff_low_hot_bcs -j 1 --out build/work/crossings/ff_low_hot_bcs.read

The read runs beside the short benches, so the script never uses more than three cores. cellpair and
saresolve run their 30 fixed-seed samples, and the statistical rows are held at 0.9 V as in the
specification. se_to_valid is set at ss_cold only, and is judged here against the same limit at every
crossing. The read bench takes about 10 CPU-min and is run at ff_low_hot_bcs only.

The script prints one line per row and crossing with signoff's figure, limit and status, and writes the
same to ``build/work/crossings/crossings.csv``. Each run's printout is kept beside its folder as
``build/work/crossings/NAME.log``. The script exits non-zero when a simulation could not run or a row
printed no figure. A missed row is printed as missed, and does not change the exit status.

Results
-------

Every figure below comes from the runs above, with the drawn fl_sa extracted and the other blocks on their
schematics with estimated wire loads. The last column is the worst of ss_cold and ff_hot on the same circuits,
from a run of the same configuration at the locked corners:

.. code-block:: sh

   signoff sim build/work/crossings/crossings.toml ladder sadelay --corner ss_cold,ff_hot -j 1 --out build/work/crossings/locked_reference

Every row holds at every crossing that was run.

.. list-table::
   :header-rows: 1
   :widths: 13 25 13 13 13 13 10

   * - Bench
     - Row (figure)
     - Limit
     - ff_low_hot_bcs
     - ss_low_cold_bcs
     - ff_low_hot_wcs
     - Locked corners
   * - cellpair
     - cell_pair_sigma (sigma of 30 samples)
     - at least 2 mV
     - 2.792 mV
     - 2.783 mV
     - 2.822 mV
     - not run
   * - ladder
     - ladder_step_low
     - at least 0.75
     - 1.097
     - 1.049
     - 0.996
     - 0.949 (ss_cold)
   * - ladder
     - ladder_step_high
     - at most 1.25
     - 1.141
     - 1.066
     - 1.035
     - 1.140 (ff_hot)
   * - saresolve
     - sa_resolve_10mv (share of 30 samples)
     - at least 0.95
     - 1
     - 1
     - 1
     - not run
   * - sadelay
     - se_to_valid
     - at most 5 ns
     - 1.689 ns
     - 4.053 ns
     - 1.743 ns
     - 4.148 ns (ss_cold)
   * - read
     - read_pattern (bits read wrong)
     - at most 0
     - 0
     - not run
     - not run
     - not run

No crossing is worse than the locked corners by more than 0.001 in any figure that both runs have.
ladder_step_high at ff_low_hot_bcs (1.1411) is level with ff_hot (1.1402), and the two corners differ only in
the supply.

The read at ff_low_hot_bcs also printed a supply current of 69.2 uA, a Q change 52.3 ns after the CLK rise,
and a settle_error_mv of 0.133 mV. The last is the worst of the 16 reads and has no row.
