Ferlatch datasheet
==================

Ferlatch is the 128-bit device-identity read path of a radio SoC on IHP SG13G2, built from sg13_lv devices for
0.9 to 1.32 V and -20 to 85 C. Each bit is the sign of the random mismatch between two small rhigh dividers of
a 16 x 8 array of cell pairs. A column mux passes the addressed pair to one voltage-latch sense amplifier, and a
6-bit rppd ladder skews one side of the pair. In use the ladder holds the die's median flip code, which cancels
the amplifier's offset. In test a sequencer sweeps it to find each bit's flip point.

The plots in this document are drawn by tools/plots.py (``make plots``) from the folders of the sign-off run
named beside each figure and from the 20-die table of ``make stability20``.

Block diagram
-------------

.. code-block:: text

    ROW[3:0] -> fl_rowdec -> row[15:0] ----------------+
    COL[2:0] -> fl_coldec -> col[7:0], colb[7:0] --+   |
    EN ---------+                                  v   v
                |        skewa  +------------------------------+ bla[7:0]  +-----------+ ina  +-------+ Q, QB
    TRIM[5:0] -> fl_ladder ---->| fl_array, 16 x 8 fl_cell     |---------->| fl_colmux |----->| fl_sa |------>
    (sign, 5 bits)      skewb -->| pairs (A cell, B cell)       |---------->|  (NMOS)   |----->|       |
                                 +------------------------------+ blb[7:0]  +-----------+ inb  +-------+
    CLK -> fl_phase -> dis, samp, sampb, se ---------------------------------------------------------^

    fl_seq (test): START, Q -> EN, ROW, COL, TRIM; BIT, VALUE, UNSTABLE, FLIP, VALID, DONE

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 0.9 to 1.32 V
   * - clk
     - input
     - one read per period, 10 MHz, high for sampling
   * - en
     - input
     - enables the decoders, the ladder and the clock phases
   * - row[3:0], col[2:0]
     - input
     - address of the pair, bit = row x 8 + col, changed within 5 ns after CLK rises
   * - trim[5:0]
     - input
     - ladder code in sign and magnitude, trim[5] high skews the B side, static in use
   * - q, qb
     - output
     - the decision, q high when the A side's input is above the B side's, 10 fF each, held until the next
       decision resolves

Operation
---------

A read takes one CLK period of 100 ns. ROW, COL and TRIM change just after CLK rises, and a DIS pulse of 3 to
6 ns clears both latch nodes. The input gates then conduct for the rest of the high phase, so that each latch
node follows its bitline through the column mux. When CLK falls the gates turn off and SE rises 0.5 to 1.8 ns
later. The cross-coupled pair takes its supply from SE and regenerates from the low common mode, first through
its PMOS. Two identical inverters pass the decision to a NAND latch of kit cells, which holds Q and QB until the
next decision resolves, about 50 ns after the next CLK rise.

The selected cell's header and footer conduct only while its column and row are addressed, so only one pair
draws current. The skew rails carry the ladder's tap voltages to the cells' footers. A positive code raises the
A side's input by about vdd/1800 per code at the bitlines.

.. figure:: plots/waveform.png

   Two reads of the read bench at tt, 1.2 V and 27 C, clean-clone CI run of commit 18534ca.

Timing
~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 45 20 35

   * - Parameter
     - Value
     - Condition
   * - read period
     - 100 ns
     - 10 MHz bit rate
   * - ROW, COL, TRIM settle after CLK rises
     - within 5 ns
     - set by the sequencer's output constraint
   * - SE after CLK falls
     - 0.5 to 1.8 ns
     - every corner
   * - SE to valid Q
     - see the electrical table
     - 1 mV at the inputs
   * - Q held after the next CLK rise
     - 51.2 ns (ff_hot)
     - read bench, worst corner

Electrical characteristics
--------------------------

Every figure is the worst over the corners named, from the clean-clone CI run of commit 18534ca (``signoff run`` on
both configurations), unless the row names another run. Supply and temperature are the corner's own unless the
condition names them. The corners are tt (1.2 V, 27 C), ss_cold (0.9 V, -20 C, wcs passives), ff_hot (1.32 V, 85 C,
bcs passives), fs_cold (0.9 V, -20 C) and sf_hot (1.32 V, 85 C). "Extracted" means the drawn fl_sa, extracted with
capacitance only, with every other block on its schematic and estimated wire loads. Schematic figures of the drawn
cell come from ``signoff sim --schematic`` of the same circuits before this landing's search changes.

.. list-table::
   :header-rows: 1
   :widths: 24 20 12 11 10 11 12

   * - Parameter
     - Condition
     - Limit
     - Worst
     - At
     - From
     - Schematic
   * - bits read wrong, every row and column
     - whole path, 16 reads
     - 0
     - 0
     - all five
     - transistors
     -
   * - average supply current
     - 1.2 V, tt, 10 MHz
     - at most 100 uA
     - 76.0 uA
     - tt
     - transistors
     -
   * - cell-pair difference sigma
     - 0.9 V, 30 samples
     - at least 2 mV
     - 2.79 mV
     - ff_hot
     - transistors
     -
   * - untrimmed offset sigma
     - 0.9 V, 30 samples
     - at most 4 mV
     - 1.94 mV
     - ff_hot
     - extracted
     - 2.32 mV
   * - share resolving +10 and -10 mV
     - 0.9 V, untrimmed, 30 samples
     - at least 0.95
     - 1
     - every corner
     - extracted
     -
   * - share within 1 mV after trim
     - 0.9 V, code found at the corner, 30 samples
     - at least 0.95
     - 0.967
     - ff_hot, sf_hot
     - extracted
     - 1 (ss_cold)
   * - SE to valid Q
     - 0.9 V, ss, -20 C, 1 mV input
     - at most 5 ns
     - 4.15 ns
     - ss_cold
     - extracted
     - 3.64 ns
   * - SE to valid Q, every corner
     - 1 mV input
     - at most 5 ns
     - 4.15 ns (0.94 ns at ff_hot)
     - ss_cold
     - extracted
     -
   * - energy per bit (stretch)
     - 1.2 V, tt, sense amplifier, gates, SE driver, discharge, buffers
     - at most 400 fJ
     - 863 fJ, missed
     - tt
     - extracted
     - 810 fJ
   * - smallest ladder step
     - 63 codes, share of vdd/1800 at the bitlines
     - at least 0.75
     - 0.949
     - ss_cold
     - transistors
     -
   * - largest ladder step
     - 63 codes, share of vdd/1800 at the bitlines
     - at most 1.25
     - 1.140
     - ff_hot
     - transistors
     -
   * - mean of model minus transistor flip point
     - 20 samples, bisected to 0.1 mV
     - within 0.5 mV
     - 0.024 mV
     - sf_hot
     - model, extracted
     -
   * - sigma of model minus transistor flip point
     - 20 samples
     - at most 0.5 mV
     - 0.039 mV
     - tt
     - model, extracted
     -
   * - bits kept across corners (stretch)
     - die seed 1, trim set at tt
     - at least 0.9
     - 0.898, missed
     - all five
     - model
     -
   * - flip-point shift with the previous decision
     - 0.9 V, every sample
     - within 0.3 mV
     - 0.15 mV
     - fs_cold
     - extracted
     -
   * - offset sigma and share within 1 mV after trim at sf, 0.9 V, -20 C
     - 30 samples
     - at most 4 mV, at least 0.95
     - 1.56 mV, 1
     - sf, 0.9 V, -20 C
     - extracted
     -
   * - flip point of the drawn cell without mismatch
     - tt, ss_cold, ff_hot
     - within 0.3 mV
     - 0.047 mV
     - all three
     - extracted
     - 0 mV
   * - la against lb, wiring capacitance
     - total, and coupling to se, samp, sampb, dis
     - 0.2 fF, 0.02 fF
     - 0.0005 fF, 0.00002 fF
     - extraction
     - extracted
     -

The supply current is set at tt. The same bench prints 106 uA at ff_hot (1.32 V, 85 C), where no limit
applies. The sequencer's rows are under Test mode.

.. figure:: plots/ladder.png

   The ladder's 62 steps over the 63 codes at each corner, as a share of vdd/1800, clean-clone CI run of
   commit 18534ca.

.. figure:: plots/se_to_valid.png

   SE to valid Q at each corner, extracted fl_sa, clean-clone CI run of commit 18534ca.

Model
-----

The model gives each bit's flip point from block figures. Voltages are at the bitlines, and Q reads high where
D + O + skew > 0.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Quantity
     - Equation
     - Source at each corner
   * - flip point of bit i
     - F = -(D + O)
     - D by .op of the pair with the gates conducting, O from the path's own fl_sa
   * - flip code
     - k = F / s, s = g vdd / 1800
     - s from the ladder's skew at codes +8 and -8
   * - trim code
     - T = median of round(F / s) over the die
     -
   * - residual after trim
     - r = T s + O
     -
   * - read error in use
     - P = Q(abs(F - T s) / sigma_n), unstable above 1e-3
     - sigma_n from .noise and the latch's estimate
   * - bit kept across corners
     - sign(D + O + T s) equal at every corner, T set at tt
     - the same cell seed at every corner

The agreement bench (benches/agreement.py) runs one ngspice session per sample on the reduced path. It takes D
by .op, then O from the path's own fl_sa, reached through one kit NMOS like a mux leg with every column off,
then the transistors' flip point of the same pair through the ladder with that leg off. Both flip points are
bisected to 0.1 mV and read at the latch split's zero inside the last bracket. The searches aim at the
input difference that they reached, not at a code, so D cancels from the error and the error is what the model
leaves out: kickback into the cell's source impedance, charge injection and leakage.

.. list-table::
   :header-rows: 1
   :widths: 12 11 11 12 12 14 14 14

   * - Corner
     - sigma D
     - sigma O
     - root sum
     - flip sigma, transistors
     - error mean
     - error sigma
     - largest error
   * - tt
     - 4.06 mV
     - 2.20 mV
     - 4.62 mV
     - 4.48 mV
     - 0.004 mV
     - 0.039 mV
     - 0.100 mV
   * - ss_cold
     - 3.03 mV
     - 1.81 mV
     - 3.53 mV
     - 3.30 mV
     - 0.006 mV
     - 0.026 mV
     - 0.100 mV
   * - ff_hot
     - 4.45 mV
     - 2.46 mV
     - 5.08 mV
     - 4.95 mV
     - 0.001 mV
     - 0.038 mV
     - 0.090 mV
   * - fs_cold
     - 3.03 mV
     - 2.02 mV
     - 3.65 mV
     - 3.51 mV
     - 0.000 mV
     - 0.009 mV
     - 0.019 mV
   * - sf_hot
     - 4.47 mV
     - 2.29 mV
     - 5.02 mV
     - 4.87 mV
     - 0.024 mV
     - 0.032 mV
     - 0.101 mV

The model bench runs at each corner's own supply, 20 samples each, in the clean-clone CI run of commit 18534ca. The
transistors' flip sigma lies 3 to 7 % under the root sum of the sigmas of D and O in every corner. Because F = -(D
+ O) holds within the error, the difference is the sample correlation of D and O over 20 samples. The per-sample
error, which is what the rows judge, stays within 0.11 mV.

.. figure:: plots/flips.png

   Transistor flip points at each corner, with the model's curve N(mean of F, root sum of the sigmas of D and O),
   clean-clone CI run of commit 18534ca.

.. figure:: plots/offset.png

   Untrimmed offset from the offset bench at 0.9 V (its figure is -O), with the model's curve from O of the
   agreement bench at the corner's own supply, clean-clone CI run of commit 18534ca.

Noise
~~~~~

The noise is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so
the stability bench integrates the sampling network's noise (cells, mux, gates and capacitors) at the latch
nodes by .noise from 1 kHz to 100 GHz in the sample phase, without KLU. The latch's own noise is estimated as
sqrt(2 gamma k T / C) with gamma = 1 and C = 41 fF, the thermal noise of the cross-coupled pair referred to the
two latch nodes, which errs high. A kit rhigh and a kit rppd, each alone with 41 fF in the same deck, give 0.98
of sqrt(kT/C) at every corner, so both resistor models make noise in .noise.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - network, .noise
     - latch, estimate
     - total
     - rhigh, rppd against kT/C
   * - tt
     - 0.272 mV
     - 0.450 mV
     - 0.526 mV
     - 0.985, 0.980
   * - ss_cold
     - 0.246 mV
     - 0.413 mV
     - 0.481 mV
     - 0.986, 0.980
   * - ff_hot
     - 0.304 mV
     - 0.491 mV
     - 0.578 mV
     - 0.985, 0.979
   * - fs_cold
     - 0.250 mV
     - 0.413 mV
     - 0.483 mV
     - 0.986, 0.980
   * - sf_hot
     - 0.298 mV
     - 0.491 mV
     - 0.575 mV
     - 0.985, 0.980

The figures are rms at the latch nodes, differential, from the stability bench for die seed 1 in the clean-clone CI
run of commit 18534ca. The network figure is near sqrt(2 kT / C) of the latch node with its bitline and wires,
about 110 fF a side. With 0.53 mV at tt, a bit whose flip point lies within 1.6 mV of the trim skew has a read
error above 1e-3, which is 33 % of the bits of that die. These bits are the ones that the later helper-data scheme
must handle.

Bit stability
~~~~~~~~~~~~~

The stability bench simulates 128 cell pairs, the amplifier and the ladder at each of the five corners with the
same seed, from the corner table of the locked limits, and sets T at tt. D and the ladder's skew scale with vdd
while O does not, and O also moves between corners by up to about 2 mV on one die, so bits near their flip
point change value. ``make stability20`` runs it over 20 dies.

.. list-table::
   :header-rows: 1
   :widths: 12 18 18 18 18

   * - Die seed
     - abs(O) at tt
     - trim code
     - unstable share at tt
     - kept share
   * - 1
     - 1.86 mV
     - -4
     - 0.328
     - 0.898
   * - 2
     - 2.57 mV
     - +4
     - 0.328
     - 0.805
   * - 3
     - 1.90 mV
     - +2
     - 0.320
     - 0.883
   * - 4
     - 4.91 mV
     - -7
     - 0.336
     - 0.719
   * - 5
     - 2.04 mV
     - +3
     - 0.328
     - 0.867
   * - 6
     - 1.27 mV
     - +3
     - 0.336
     - 0.906
   * - 7
     - 2.33 mV
     - -5
     - 0.352
     - 0.711
   * - 8
     - 1.00 mV
     - -2
     - 0.336
     - 0.820
   * - 9
     - 3.09 mV
     - +6
     - 0.352
     - 0.812
   * - 10
     - 0.80 mV
     - -2
     - 0.375
     - 0.742
   * - 11
     - 2.40 mV
     - +4
     - 0.391
     - 0.852
   * - 12
     - 0.66 mV
     - +1
     - 0.297
     - 0.984
   * - 13
     - 3.05 mV
     - -5
     - 0.344
     - 0.734
   * - 14
     - 0.70 mV
     - +0
     - 0.305
     - 0.922
   * - 15
     - 0.47 mV
     - +0
     - 0.383
     - 0.664
   * - 16
     - 1.29 mV
     - -2
     - 0.398
     - 0.867
   * - 17
     - 0.29 mV
     - +0
     - 0.273
     - 0.789
   * - 18
     - 1.44 mV
     - -3
     - 0.312
     - 0.922
   * - 19
     - 2.88 mV
     - +4
     - 0.273
     - 0.875
   * - 20
     - 0.87 mV
     - +1
     - 0.344
     - 0.625

The 20 dies come from ``make stability20`` on commit 18534ca, which runs the stability bench once through
signoff for its netlist (the extracted fl_sa and the schematics of the other blocks) and then once for each
die seed. The kept share has a median of 0.836 and ranges from 0.625 to 0.984, and 4 of the 20 dies keep 0.9 or
more, so the stretch row bit_stability is missed. The sampled noise comes out at 0.526 mV at tt for every die, so
the mismatch draw does not move it at the printed precision.

.. figure:: plots/stability.png

   Share of bits kept across the five corners against abs(O) at tt, 20 dies of ``make stability20`` on commit
   18534ca.

Test mode and sequencer
-----------------------

fl_seq (logic/fl_seq.sv) runs the tester's margin sweep on fl_top's pins, one read per CLK period. Each rising
edge captures Q from the read set up one period earlier and sets ROW, COL and TRIM for the next. Each bit is read
at code 0, then at +1 to +31 and at -1 to -31, each polarity ending at the first code where Q differs from its
code-0 value. A full sweep takes at most 128 x 63 reads, 0.81 ms at 10 MHz.

.. list-table::
   :header-rows: 1
   :widths: 15 12 10 63

   * - Port
     - Direction
     - Width
     - Function
   * - clk, rst_n
     - input
     - 1
     - the read clock, asynchronous reset to idle with every output low
   * - start
     - input
     - 1
     - starts a sweep of all 128 bits at the first rising edge that finds it high while idle, ignored during a
       sweep, must be 0 or 1 once reset is released
   * - q
     - input
     - 1
     - fl_top's decision
   * - en, row, col, trim
     - output
     - 1, 4, 3, 6
     - fl_top's pins, en high from the accepted start to the capture of the last read
   * - bit
     - output
     - 7
     - address of the result, row x 8 + col
   * - value
     - output
     - 1
     - the bit at code 0
   * - unstable
     - output
     - 1
     - the bit changed on both sides
   * - flip
     - output
     - 6
     - first changed code in sign and magnitude, the side that the code-0 value points to where both changed,
       minus zero (100000) where neither did
   * - valid
     - output
     - 1
     - high for one period from the edge that captures the bit's last read, with bit, value, unstable and flip
   * - done
     - output
     - 1
     - rises with bit 127's valid and stays high until the next start or reset

A stable 0 flips only on the positive side and a stable 1 only on the negative side, so a flip of the other sign
on one side only points to a noisy read.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Row
     - Figure
     - Run
   * - failed checks of the self-checking bench (sequencer_bench)
     - 0
     - seqbench in Icarus, dies from the model for seeds 1 to 4 and hand-made edge cases
   * - outputs unknown after reset (sequencer_reset)
     - 0
     - seqreset in Icarus
   * - worst setup slack, slow corner, 5 % derate
     - 4.29 ns
     - seqflow, the kit's stock OpenROAD flow
   * - worst hold slack, fast corner, 5 % derate
     - 0.119 ns
     - seqflow, reset removal to unstable
   * - detailed-route violations
     - 0
     - seqflow

The self-checking bench drives fl_seq against a path model whose flip points come from the Python model, and
checks every recorded code against model.equations, including flips at +1, -1, +31 and -31, bits that flip on
neither side or on both, bits exactly at a code boundary and a reset in the middle of a sweep. The flow
constrains Q with an input delay of 50 ns minimum and 57 ns maximum against the clock, from the read bench's
hold (51.2 ns at ff_hot) and the decision at ss_cold, and the fl_top pins to settle within 5 ns of the rising
edge. All figures come from the clean-clone CI run of commit 18534ca.

Layout
------

fl_sa is drawn by layout/fl_sa.py from the kit's PCells and standard cells, 14.46 x 37.99 um (549 um2). The la
half is drawn once and mirrored. Both latch pairs are two-row cross-quads with off dummies at the row ends, and
la and lb cross the axis on two Metal2 tracks of equal length between vss shields. A substrate-tie ring surrounds
the cell. The other blocks are schematics with estimated wire loads.

.. figure:: fl_sa_layout.png

   fl_sa, drawn and extracted.

The drawn cell has no DRC error in the kit's deck and matches its schematic in LVS (29 devices, 10 ports). The
project's own script measures 3.35 um as the largest distance from N+ outside NWell to a substrate tie (LU.b,
at most 20 um) and no short space beside wide metal. Its extracted wiring adds 18.8 fF to each latch node, and
la and lb agree within 0.0005 fF in total.

Not verified
------------

- Only fl_sa is drawn. Every other block is a schematic with estimated wire loads, and fl_seq is routed by
  the stock flow but not simulated with its extracted parasitics.
- The whole path reads on transistors at every corner, but only 16 reads a corner and at one die of mismatch.
  ``make die`` reads all 128 bits of one die at tt only.
- Noise is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so
  no decision was simulated with noise, and the latch's share is a formula.
- The ladder is judged without mismatch in sign-off, and with 30 samples at ss_cold and ff_hot in the long runs.
- Bit stability is on the model, and the sequencer's bench uses a path model, not the transistors.
- The energy per bit misses its stretch row of 400 fJ (863 fJ), and bit stability misses its stretch row.
- The TopMetal2 spacing rule has nothing to measure on fl_sa, which has no TopMetal2.
