Ferlatch datasheet
==================

Ferlatch is the 128-bit device-identity read path of a radio SoC on IHP SG13G2, built from sg13_lv devices for
0.9 to 1.32 V and -20 to 85 C. Each bit is the sign of the random mismatch between two small rhigh dividers of
a 16 x 8 array of cell pairs. A column mux passes the addressed pair to one voltage-latch sense amplifier, and a
6-bit rppd ladder skews one side of the pair. In use the ladder holds the die's median flip code, which cancels
the amplifier's offset. In test a sequencer sweeps it to find each bit's flip point.

The plots in this document are drawn by tools/plots.py (``make plots``) from the folders of the sign-off run
named beside each figure and from the 20-die tables of ``make identity20``.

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

    fl_seq (test and use): START, MODE, MARGIN, VOTES, STATIC_TRIM, TRIM_IN, Q -> EN, ROW, COL, TRIM;
                           BIT, VALUE, UNSTABLE, FLIP, DARK, RANGE, VALID, DONE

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
6 ns clears both latch nodes. DIS rises with the clock while SE falls over 1 to 2 ns, so that the low latch
node, which would otherwise be pulled below vss through the latch PMOS gates, is held near it. The input gates then conduct for the rest of the high phase, so that each latch
node follows its bitline through the column mux. When CLK falls the gates turn off and SE rises 0.5 to 1.8 ns
later. The cross-coupled pair takes its supply from SE and regenerates from the low common mode, first through
its PMOS. Two identical inverters pass the decision to a NAND latch of kit cells, which holds Q and QB until the
next decision resolves, about 50 ns after the next CLK rise.

The selected cell's header and footer conduct only while its column and row are addressed, so only one pair
draws current. The skew rails carry the ladder's tap voltages to the cells' footers. A positive code raises the
A side's input by about vdd/1800 per code at the bitlines.

.. figure:: plots/waveform.png

   Two reads of the read bench at tt, 1.2 V and 27 C, clean-clone CI run of commit 64014f3.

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
   * - SE below 50 mV after CLK rises, DIS high before it
     - 1.3 to 2.4 ns
     - every corner, the sense amplifier fixture with the extracted fl_sa
   * - SE to valid Q
     - see the electrical table
     - 1 mV at the inputs
   * - Q held after the next CLK rise
     - 51.2 ns (ff_hot)
     - read bench, worst corner

Electrical characteristics
--------------------------

Every figure is the worst over the corners named, from the clean-clone CI run of commit 64014f3 (``signoff run`` on
the four configurations), which the final run on commit 7cf23b4 repeated to the last digit, unless the row names
another run. Supply and temperature are the corner's own unless the
condition names them. The corners are tt (1.2 V, 27 C), ss_cold (0.9 V, -20 C, wcs passives), ff_hot (1.32 V, 85 C,
bcs passives), fs_cold (0.9 V, -20 C) and sf_hot (1.32 V, 85 C). "Extracted" names the drawn blocks that run as
their extractions (capacitance only) in the row's bench. fl_colmux, fl_phase and the decoders are schematics
with estimated wire loads, and fl_array carries the drawn array's line loads beyond its tiles. The column
"Schematic" gives the same bench on the same commit with the tile and the ladder on their schematics and fl_sa
extracted (``signoff sim`` of the cellpair, ladder, read, trim, model and stability benches on a copy of
signoff/ferlatch.toml without those two layouts). Rows marked (fl_sa) give instead the sense amplifier on its
schematic, from ``signoff sim --schematic`` of earlier versions, kept only as a comparison. The extracted
netlists order their devices differently, so each seed draws its mismatch anew and only the statistics compare.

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
     - extracted tile, ladder, fl_sa
     - 0

   * - average supply current
     - 1.2 V, tt, 10 MHz
     - at most 100 uA
     - 78.7 uA
     - tt
     - extracted tile, ladder, fl_sa
     - 76.1 uA

   * - cell-pair difference sigma
     - 0.9 V, 30 samples
     - at least 2 mV
     - 3.01 mV
     - fs_cold
     - extracted tile
     - 2.51 mV

   * - untrimmed offset sigma
     - 0.9 V, 30 samples
     - at most 4 mV
     - 1.80 mV
     - ff_hot
     - extracted fl_sa
     - 2.32 mV (fl_sa)

   * - share resolving +10 and -10 mV
     - 0.9 V, untrimmed, 30 samples
     - at least 0.95
     - 1
     - every corner
     - extracted fl_sa
     -

   * - share within 1 mV after trim
     - 0.9 V, code found at the corner, 30 samples
     - at least 0.95
     - 1
     - every corner
     - extracted tile, ladder, fl_sa
     - 1

   * - SE to valid Q
     - 0.9 V, ss, -20 C, 1 mV input
     - at most 5 ns
     - 4.14 ns
     - ss_cold
     - extracted fl_sa
     - 3.64 ns (fl_sa)

   * - SE to valid Q, every corner
     - 1 mV input
     - at most 5 ns
     - 4.14 ns (0.93 ns at ff_hot)
     - ss_cold
     - extracted fl_sa
     -

   * - energy per bit (stretch)
     - 1.2 V, tt, sense amplifier, gates, SE driver, discharge, buffers
     - at most 400 fJ
     - 841 fJ, missed
     - tt
     - extracted fl_sa
     - 810 fJ (fl_sa)

   * - smallest ladder step
     - 63 codes, share of vdd/1800 at the bitlines
     - at least 0.75
     - 0.948
     - ss_cold
     - extracted tile, ladder
     - 0.948

   * - largest ladder step
     - 63 codes, share of vdd/1800 at the bitlines
     - at most 1.25
     - 1.137
     - ff_hot
     - extracted tile, ladder
     - 1.137

   * - mean of model minus transistor flip point
     - 20 samples, bisected to 0.1 mV
     - within 0.5 mV
     - 0.045 mV
     - ff_hot
     - model, extracted
     - -0.007 mV

   * - sigma of model minus transistor flip point
     - 20 samples
     - at most 0.5 mV
     - 0.065 mV
     - ff_hot
     - model, extracted
     - 0.044 mV

   * - bits kept across corners (stretch)
     - die seed 1, trim set at tt
     - at least 0.9
     - 0.820, missed
     - all five
     - model, extracted
     - 0.836

   * - flip-point shift with the previous decision
     - 0.9 V, every sample
     - within 0.3 mV
     - 0.15 mV
     - ff_hot
     - extracted fl_sa
     -

   * - offset sigma and share within 1 mV after trim at sf, 0.9 V, -20 C
     - 30 samples
     - at most 4 mV, at least 0.95
     - 1.53 mV, 1
     - sf, 0.9 V, -20 C
     - extracted
     - 1 (share)

   * - lowest latch-node voltage
     - whole path, 16 reads
     - at least -0.2 V
     - -0.127 V
     - ff_hot
     - extracted
     - -0.127 V

   * - flip point of the drawn sense amplifier without mismatch
     - tt, ss_cold, ff_hot
     - within 0.3 mV
     - 0.047 mV
     - all three
     - extracted fl_sa
     - 0 mV (fl_sa)

   * - la against lb, wiring capacitance
     - total, and coupling to se, samp, sampb, dis
     - 0.2 fF, 0.02 fF
     - 0.0005 fF, 0.00002 fF
     - extraction
     - extracted fl_sa
     -

   * - A midpoint minus B midpoint of the tile without mismatch
     - selected, tt
     - within 0.1 mV
     - 9e-12 mV
     - tt
     - extracted tile
     -

   * - mida against midb, wiring capacitance
     - total
     - 0.02 fF
     - 0 fF
     - extraction
     - extracted tile
     -

   * - largest departure of a rail step from the mean
     - the ladder alone with one selected pair, tt
     - at most 0.05
     - 0.0088
     - tt
     - extracted ladder
     - 0.0088

   * - largest change of Ra - Rb between adjacent codes
     - tap paths summed on the GDS
     - at most 2 Ohm
     - 0.486 Ohm
     - codes -1 and 0
     - drawn ladder
     -

The supply current is set at tt. The same bench prints 108 uA at ff_hot (1.32 V, 85 C), where no limit
applies. The lowest latch-node voltage is -0.105 V at tt, -0.066 V at ss_cold, -0.075 V at fs_cold and -0.117 V
at sf_hot. DIS rises with the clock and SE falls over 1 to 2 ns, so the low latch node stays near vss while SE
falls. The sequencer's rows are under Test mode.

.. figure:: plots/ladder.png

   The ladder's 62 steps over the 63 codes at each corner, as a share of vdd/1800, extracted tile and ladder,
   clean-clone CI run of commit 64014f3.

.. figure:: plots/se_to_valid.png

   SE to valid Q at each corner, extracted fl_sa, clean-clone CI run of commit 64014f3.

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
     - 4.22 mV
     - 2.32 mV
     - 4.82 mV
     - 4.87 mV
     - -0.006 mV
     - 0.031 mV
     - -0.075 mV
   * - ss_cold
     - 3.17 mV
     - 1.86 mV
     - 3.67 mV
     - 3.57 mV
     - -0.001 mV
     - 0.026 mV
     - -0.096 mV
   * - ff_hot
     - 4.63 mV
     - 2.40 mV
     - 5.21 mV
     - 5.28 mV
     - 0.045 mV
     - 0.065 mV
     - 0.189 mV
   * - fs_cold
     - 3.16 mV
     - 2.30 mV
     - 3.91 mV
     - 4.01 mV
     - -0.001 mV
     - 0.024 mV
     - 0.057 mV
   * - sf_hot
     - 4.64 mV
     - 2.24 mV
     - 5.16 mV
     - 5.10 mV
     - -0.003 mV
     - 0.035 mV
     - 0.068 mV

The model bench runs at each corner's own supply, 20 samples each, in the clean-clone CI run of commit 64014f3, with
the tile, the ladder and fl_sa extracted. The transistors' flip sigma lies within 3 % of the root sum of the sigmas
of D and O in every corner. Because F = -(D + O) holds within the error, the difference is the sample correlation
of D and O over 20 samples. The per-sample error, which is what the rows judge, stays within 0.19 mV.

.. figure:: plots/flips.png

   Transistor flip points at each corner, with the model's curve N(mean of F, root sum of the sigmas of D and O),
   clean-clone CI run of commit 64014f3.

.. figure:: plots/offset.png

   Untrimmed offset from the offset bench at 0.9 V (its figure is -O), with the model's curve from O of the
   agreement bench at the corner's own supply, clean-clone CI run of commit 64014f3.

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
run of commit 64014f3, the same to the last digit as in the run of commit bb508b7. The noise deck now holds the
extracted pair with the 15 idle pairs of its column and the drawn array's bitline load, where it held one pair and
an estimated 40 fF a bitline. The network figure is near sqrt(2 kT / C) of the latch node with its bitline and
wires, about 110 fF a side, so the bitline's own share hardly matters. With 0.53 mV at tt, a bit whose flip point lies within 1.6 mV of the trim skew has a read
error above 1e-3, which is 32 % of the bits of that die. The helper data masks these bits or reads them by a
vote (see Helper data).

The latch's share is measured by a transient S-curve (benches/scurve.py) on the extracted fl_sa behind
fl_colmux. Seeded trrandom current sources sit across the drain and source of each latch device (xla, xlb,
xma, xmb), each sized from the device's drain-current noise density by .noise at its present gate drive,
so that a device that is off adds nothing. The sources hold a new Gaussian value every 25 ps, and regeneration
grows the latch split by e every 135 ps at ff_hot and 600 ps at ss_cold. The input gates get no source, so the
sampling network's share stays out of the measurement, and the tail's own noise, common to both sides, is left
out. Decisions at four inputs around the noise-free flip point, each with its own seed, are fitted to a Gaussian
by maximum likelihood.

.. list-table::
   :header-rows: 1
   :widths: 16 18 24 18 12 12

   * - Corner
     - measured
     - 95 % interval
     - estimate
     - ratio
     - decisions
   * - tt
     - 0.414 mV
     - 0.339 to 0.525 mV
     - 0.450 mV
     - 0.92
     - 252
   * - ss_cold
     - 0.337 mV
     - 0.280 to 0.420 mV
     - 0.413 mV
     - 0.82
     - 252
   * - ff_hot
     - 0.451 mV
     - 0.369 to 0.574 mV
     - 0.491 mV
     - 0.92
     - 252
   * - fs_cold
     - 0.375 mV
     - 0.308 to 0.475 mV
     - 0.413 mV
     - 0.91
     - 252
   * - sf_hot
     - 0.428 mV
     - 0.352 to 0.539 mV
     - 0.491 mV
     - 0.87
     - 252

The figures come from ``make scurve`` on commit 0e2fe37 (25.6 CPU-min). The measured noise lies under the
estimate at every corner, so gamma stays at 1 and the helper data's figures, which use the estimate, err high.
The upper ends of the intervals reach 1.02 to 1.17 of the estimate, so 252 decisions a corner do not prove the
bound at 95 % at any one corner. CI runs 100 decisions at tt as the row latch_noise_under_estimate.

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
     - 0.08 mV
     - -1
     - 0.320
     - 0.844
   * - 2
     - 0.19 mV
     - +0
     - 0.328
     - 0.781
   * - 3
     - 0.34 mV
     - -1
     - 0.367
     - 0.969
   * - 4
     - 1.13 mV
     - +2
     - 0.344
     - 0.781
   * - 5
     - 3.37 mV
     - -5
     - 0.320
     - 0.766
   * - 6
     - 1.65 mV
     - +4
     - 0.336
     - 0.898
   * - 7
     - 2.13 mV
     - -5
     - 0.336
     - 0.883
   * - 8
     - 0.80 mV
     - +1
     - 0.328
     - 0.945
   * - 9
     - 1.07 mV
     - -1
     - 0.375
     - 0.969
   * - 10
     - 1.52 mV
     - +2
     - 0.391
     - 0.820
   * - 11
     - 2.04 mV
     - -3
     - 0.359
     - 0.906
   * - 12
     - 0.11 mV
     - +0
     - 0.305
     - 0.781
   * - 13
     - 1.40 mV
     - -3
     - 0.336
     - 0.844
   * - 14
     - 0.64 mV
     - -2
     - 0.305
     - 0.906
   * - 15
     - 0.78 mV
     - -2
     - 0.367
     - 0.797
   * - 16
     - 3.40 mV
     - +5
     - 0.398
     - 0.812
   * - 17
     - 0.35 mV
     - +0
     - 0.297
     - 0.844
   * - 18
     - 3.06 mV
     - +4
     - 0.312
     - 0.867
   * - 19
     - 0.21 mV
     - +1
     - 0.258
     - 0.953
   * - 20
     - 0.40 mV
     - -1
     - 0.344
     - 0.938

The 20 dies come from ``make identity20`` on commit 41f14ac, which runs the stability bench once through signoff
for its netlist (the extracted fl_sa and the schematics of the other blocks) and then once for each die seed. The
kept share has a median of 0.855 and ranges from 0.766 to 0.969, and 7 of the 20 dies keep 0.9 or
more, so the stretch row bit_stability is missed. The sampled noise comes out at 0.526 mV at tt for every die, so
the mismatch draw does not move it at the printed precision. The dies differ from those of earlier runs with the
same seeds, because the SE driver's new devices in fl_phase changed the order in which the mismatch is drawn.
In CI, die 1 keeps 0.820 of its bits with the tile, the ladder and fl_sa extracted (clean-clone run of commit
64014f3) and 0.836 with the tile and the ladder on their schematics (the comparison run of the Electrical
characteristics), where it kept 0.844 in the run of commit bb508b7. The pair tile and its extraction draw the
mismatch in another order, so die 1 is another die in each, and the 20 dies above have not been run again.

.. figure:: plots/stability.png

   Share of bits kept across the five corners against abs(O) at tt, 20 dies of ``make identity20`` on commit
   41f14ac.

Test mode and sequencer
-----------------------

fl_seq (logic/fl_seq.sv) runs four passes on fl_top's pins, one read per CLK period: the tester's margin
sweep, and the balance, mask and identify passes of the helper data (see Helper data). Each rising edge captures
Q from the read set up one period earlier and sets ROW, COL and TRIM for the next, with no idle period between
reads. In the sweep, each bit is read at code 0, then at +1 to +31 and at -1 to -31, each polarity ending at
the first code where Q differs from its code-0 value. A full sweep takes at most 128 x 63 reads, 0.81 ms at
10 MHz.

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
     - starts the pass that mode selects at the first rising edge that finds it high while idle, ignored during
       a pass, must be 0 or 1 once reset is released
   * - mode
     - input
     - 2
     - 0 sweep, 1 balance, 2 mask, 3 identify, sampled with start
   * - margin
     - input
     - 4
     - M, the mask's codes on each side of T, 1 to 15, held for the whole pass
   * - votes
     - input
     - 5
     - N, reads per majority, odd from 1 to 31, held for the whole pass (an even setting reads one more, and 0
       reads once)
   * - static_trim
     - input
     - 1
     - identify reads at trim_in without a balance, sampled with start
   * - trim_in
     - input
     - 6
     - the static trim in sign and magnitude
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
     - the bit at code 0 (sweep), its majority at T (identify), or its common majority at T+M and T-M (mask, 0
       for a dark bit)
   * - unstable
     - output
     - 1
     - the bit changed on both sides (sweep)
   * - flip
     - output
     - 6
     - first changed code in sign and magnitude, the side that the code-0 value points to where both changed,
       minus zero (100000) where neither did (sweep); T after a balance, held through the pass that follows
   * - dark
     - output
     - 1
     - the bit's majorities at T+M and T-M differ, or one of the codes was held at the ladder's end (mask)
   * - range
     - output
     - 1
     - the balance ended at either end of the ladder, or a mask code was held there
   * - valid
     - output
     - 1
     - high for one period with each result, and once with T at the end of a balance
   * - done
     - output
     - 1
     - rises with the last result and stays high until the next start or reset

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
     - seqbench in Icarus, every pass, dies from the model and hand-made edge cases
   * - the balance's T against the nearest code of the median (listed miss, not a row)
     - 1 die of 2
     - seqbench, dies with the median at 0.4 and 0.6 of a step
   * - outputs unknown after reset (sequencer_reset)
     - 0
     - seqreset in Icarus, a reset inside each pass
   * - worst setup slack, slow corner, 5 % derate
     - 4.39 ns
     - seqflow, the kit's stock OpenROAD flow
   * - worst hold slack, fast corner, 5 % derate
     - 0.141 ns
     - seqflow
   * - detailed-route violations
     - 0
     - seqflow
   * - cells, core utilisation
     - 976, 57.5 %
     - seqflow (217 and 32.2 % for the sweep alone), 150 um core

The self-checking bench drives fl_seq against a path model whose flip points come from the Python model. Each
read's noise is drawn from a seeded Gaussian stream (0.5 mV) that the testbench looks up by read number, and the
bench replays every pass read for read through model.helper, so every read and result must match exactly. It
also compares each pass with the noise-free model, where a bit within 5 sigma of a code it was read at may go
either way and T may be one code off, except on the die whose median sits 0.2 of a code from a boundary, where T
must be exact. Its cases are the sweep's (flips at +1, -1, +31 and -31, bits that flip on neither side or on
both, bits exactly at a code boundary), a noise-free die, dies with the median at 0.2, 0.4 and 0.6 of a step,
medians beyond +31 and -31, T+M past the ladder's end, M of 1 and 15, N of 1 and 31, two dies whose last two
codes tie, a reset in the middle of each pass and a mode change between passes. On the die with its median at
4.60 codes the balance ends on code 4 (58 and 72 ones) and not on the nearest code 5, because the flip points are
not spread evenly within the code, and the bench prints this as nearest_misses. The flow constrains Q with an
input delay of 50 ns minimum and 57 ns maximum against the clock, from the read bench's hold (51.2 ns at ff_hot)
and the decision at ss_cold, the settings pins as start, and the fl_top pins to settle within 5 ns of the rising
edge. The synthesis maps for area (ABC_AREA), on a 190 um die. All figures come from the clean-clone CI run of
commit bb508b7.

Helper data
-----------

A bit is only as steady as its distance from the threshold at which it is read. The pair differences keep their
order over supply and temperature, while the amplifier's offset moves between conditions and every read carries
sampled noise. The helper data therefore masks the bits whose flip points lie near the die's median, once at
enrollment, and the identity is read by a majority of N reads at a threshold that a balance finds at the present
condition. The helper data is the dark mask (128 bits) and the enrolled T (6 bits). It says which bits are weak,
not their values.

fl_seq runs three passes for it, selected by mode:

- Balance. A binary search over the 63 codes for the two adjacent codes that bracket 64 ones among the 128 bits.
  The bracket starts one past each end of the ladder, so six probes settle it. Each probe reads every bit once
  and counts the ones, and a probe whose count lies within 8 of 64 is read again with every bit read N times,
  its count of majorities then deciding. The pass ends on whichever code of the last bracket has its count
  nearer 64, a tie going to the code of smaller magnitude, so T is the die's median flip code rounded to a code.
  T leaves on flip with one strobe. A bracket that never leaves an end of the ladder raises range with T held at
  that end, because the offset then lies beyond the ladder.
- Mask (enrollment, once, on the tester at 1.2 V and room temperature). A balance, then every bit is read N times
  at T+M and N times at T-M. A bit whose two majorities differ is dark, with value 0. A code past the ladder's end
  is held there, and the bit is dark and range is raised, so the mask never claims a margin that was not read.
- Identify (use). A balance, then N reads of every bit at T, whose majority is the bit's value. With static_trim
  set, the reads use trim_in and no balance is run.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Pass at 10 MHz
     - Reads
     - Time at N = 31 (N = 9)
   * - sweep
     - up to 128 x 63
     - up to 807 us
   * - balance
     - 6 x 128, plus N x 128 for each probe within 8 of 64 (two assumed here)
     - 870 us (307 us)
   * - mask
     - balance, then 2 x N x 128
     - 1664 us (538 us)
   * - identify
     - balance, then N x 128
     - 1267 us (422 us)

Each pass takes one more period for its start. A die whose pairs spread thinly near the median can have more than
two probes within 8 of 64, up to 768 + 6 x N x 128 reads for the balance. The seqbench case of a die with two bits
per code had five.

Recommended setting
~~~~~~~~~~~~~~~~~~~

``make identity20`` runs the stability bench over die seeds 1 to 20. For each die it simulates the 128 pairs, the
amplifier's offset, the ladder's step and the sampled noise at nine conditions: the five corners and the tt process
at 0.9 and 1.32 V, each at -20 and 85 C. On these figures the model enrolls the die at tt 16 times with seeded
noise (a noisy balance, then the mask), runs 16 seeded noisy balances at every condition, and takes each kept
bit's majority error at every T that a balance reached, from Q(margin / sigma_n) per read and the binomial majority
of N. The sweep over M from 1 to 15 and odd N from 1 to 31 then picks the setting that keeps the most bits while
every kept bit of every die and enrollment stays under 1e-6 at every condition.

.. list-table::
   :header-rows: 1
   :widths: 12 12 22 22 32

   * - N
     - least M
     - kept, median of 20 dies
     - kept, least die
     - worst majority error of a kept bit
   * - 1
     - 9
     - 0.121
     - 0.055
     - 1.6e-7
   * - 5
     - 6
     - 0.277
     - 0.227
     - 9.3e-10
   * - 9
     - 5
     - 0.367
     - 0.297
     - 2.0e-12
   * - 11
     - 4
     - 0.469
     - 0.383
     - 3.2e-8
   * - 15
     - 4
     - 0.469
     - 0.391
     - 1.8e-10
   * - 31
     - 3
     - 0.586
     - 0.523
     - 5.0e-10

The recommended setting is M = 3 and N = 31, which keeps a median of 58.6 % of the bits (52.3 % on the least die)
with a worst majority error of 5.0e-10 (die 14 at 0.9 V and 85 C). It holds by a narrow margin. About 1 % of the
enrollments end their balance a code low, and die 19 then keeps a bit near T+3 whose single read at 0.9 V and 85 C
errs with a chance of 0.15, so at N = 29 that enrollment reaches 5.0e-6. A system that can spend fewer bits should
use M = 4 with N of 15 or more (46.9 % kept, 39.1 % on the least die, 1.8e-10), which no enrollment of the 20 dies
brings near the target.

.. figure:: plots/identity.png

   Share of bits kept (median and least die) and worst majority error of a kept bit against M for N of 1, 5, 9, 15
   and 31, 20 dies of ``make identity20`` on commit 41f14ac, nine conditions, 16 enrollments each.

At M = 3 and N = 31, over the 20 dies and nine conditions:

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - kept bits, median (least die, least of its 16 enrollments)
     - 58.6 % (52.3 %, 49.2 %)
   * - kept bits whose majority at any condition differs from the enrolled value
     - none on any die
   * - worst majority error of a kept bit
     - 5.0e-10
   * - ones share of the kept identity
     - 0.502 mean, 0.408 to 0.595
   * - inter-die Hamming distance of the kept identities, 190 pairs, over bits kept on both dies
     - 0.496 mean, 0.289 to 0.700
   * - T in use against T enrolled, over every noisy balance
     - -2 to +3 codes
   * - T enrolled over the dies
     - -5 to +5

The intra-die Hamming distance against the enrolled identity, mean over the 20 dies with the worst die in
parentheses, compares the voted read at the balanced T with a single read of all 128 bits at a static T set at tt:

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Condition
     - with helper data, expected
     - single read at static T
   * - tt
     - 5e-34 (9e-33)
     - 0.067 (0.090)
   * - ss_cold
     - 5e-25 (1e-23)
     - 0.104 (0.172)
   * - ff_hot
     - 8e-33 (2e-31)
     - 0.078 (0.105)
   * - fs_cold
     - 9e-24 (2e-22)
     - 0.090 (0.151)
   * - sf_hot
     - 1e-33 (2e-32)
     - 0.073 (0.097)
   * - tt, 0.9 V, -20 C
     - 1e-23 (2e-22)
     - 0.089 (0.148)
   * - tt, 0.9 V, 85 C
     - 6e-19 (1e-17)
     - 0.089 (0.142)
   * - tt, 1.32 V, -20 C
     - 3e-48 (5e-47)
     - 0.063 (0.088)
   * - tt, 1.32 V, 85 C
     - 3e-35 (6e-34)
     - 0.071 (0.093)

The figures are the model's, with the sampled noise of the Noise section and the latch estimate that the
measured S-curve stays under. They come from ``make identity20`` on commit 41f14ac. In CI the stability bench
runs die 1 at the same setting, and its rows are identity_changed_bits (0 of 128, at most 0), identity_worst_error
(4.5e-22, at most 1e-6) and the stretch row identity_kept_share (0.563, at least 0.5), in the clean-clone run of
commit 64014f3 with the tile, the ladder and fl_sa extracted (6.1e-17 and 0.617 in the run of commit bb508b7, with
the single cell on its schematic).

Use in the SoC
~~~~~~~~~~~~~~

- Enroll once on the tester at 1.2 V and room temperature with mode 2, M = 3 and N = 31, and store the dark mask
  and T in the SoC's non-volatile memory under that memory's error correction and a CRC. One flipped mask bit turns
  a dark bit into a kept bit whose read errs with a chance near one half.
- Refuse a mask that keeps fewer than 63 bits (49.2 % of 128, the least of the model's 320 enrollments).
- In use, run mode 3 with static_trim low and drop the dark bits. The kept bits are the identity, and the die is
  recognised by it.
- Use T only to notice a balance at the ladder's end (range high). T does not identify the die. The offset does
  not scale with vdd, so T moves with supply and temperature, by -2 to +3 codes against the enrolled T on the
  model's dies, and the enrolled T of different dies ranges over -5 to +5.
- identify with static_trim set reads at trim_in, the static trim of the specification, and is meant for test.
  A static T loses bits where the offset drifts most between conditions.

Layout
------

Four blocks are drawn, each by one script in layout/ from the kit's PCells and, for logic, the kit's standard
cells read from its GDS. Every port and every net that a bench sets or probes is labelled on metal in the top
cell, and each block has its own configuration in which it passes the kit's DRC deck, matches its schematic in
LVS, and is extracted with capacitance only. The other blocks (fl_colmux, fl_phase and the decoders) are
schematics with estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 14 18 14 54

   * - Block
     - Size
     - Area
     - Matching
   * - fl_sa
     - 14.46 x 37.99 um
     - 549 um2
     - la half drawn once and mirrored; both latch pairs two-row cross-quads with off dummies at the row ends;
       la and lb cross the axis on two Metal2 tracks of equal length between vss shields
   * - fl_cell (pair tile)
     - 105.08 x 9.48 um
     - 997 um2
     - eight rhigh units along x in a two-row cross-quad (A A B B over B B A A), common-centroid; the left
       half is drawn once and mirrored, so each A unit, device and wire maps onto its B twin; the chains cross
       the axis on two Metal2 tracks of equal length
   * - fl_array
     - 898.48 x 162.59 um
     - 0.146 mm2
     - 16 x 8 tiles inside a ring of 132 dummy units with both ends on vss
   * - fl_ladder
     - 175.05 x 99.10 um
     - 0.017 mm2
     - 31 equal rppd segments along x with a dummy at each end, rail a's switches above the string and rail
       b's the mirror image below, each tap switch at its own tap, every tap path drawn alike

The drawn blocks and the array take about 0.163 mm2 of the macro before fl_colmux, fl_phase, the decoders
and the wiring between blocks are drawn.

The tile's units lie along x, so the tile is wide and short and the 16-tile bitlines stay near 150 um. Its
headers and footers are single fingers turned along x, because Magic extracts every finger as its own
transistor, and two-finger devices would have added 512 transistors to the whole-path read. The ladder's 77
switches are single fingers for the same reason (the tap switches stand beside their taps, the 48 um group
switches lie along x in two rows over them). Their source and drain strips are doubled on Metal2 and
Metal3, so that the current along a long finger drops alike in every code. Each rail has four groups of eight
taps, selected by eight nor3 low-bit lines shared by both rails and four nor3 group lines a rail that take the
side's zero line as their third input, so the ladder has 201 transistors. Eight groups of four had needed an
and2 on every group line and 289 transistors, half of every device evaluation in the trim and model benches.

.. figure:: fl_sa_layout.png

   fl_sa, drawn and extracted.

.. figure:: fl_cell_layout.png

   fl_cell, the pair tile (A units top left and bottom right).

.. figure:: fl_array_layout.png

   fl_array, 16 x 8 tiles in their dummy ring.

.. figure:: fl_ladder_layout.png

   fl_ladder, the string in the middle, rail a's stacks above and rail b's below, the decoder at the right.

Figures of the drawn blocks from their extractions and from the project's measurements on the GDS:

.. list-table::
   :header-rows: 1
   :widths: 46 18 36

   * - Figure
     - Value
     - Source
   * - fl_sa: wiring on each latch node, la against lb
     - 18.8 fF, 0.0005 fF apart
     - sabalance
   * - fl_cell: wiring on each midpoint, mida against midb
     - 0.750 fF, 0.000 fF apart
     - cellbalance
   * - fl_cell: A midpoint minus B midpoint without mismatch, tt
     - 1.6e-11 mV
     - celltile
   * - fl_array: wiring on each bitline (all 16 alike), of which the tiles carry
     - 15.61 fF, 15.45 fF
     - tools/array_wires.py
   * - fl_array: column line, row line, skew rails a and b
     - 149.7 fF, 105.1 fF, 527.6 and 522.7 fF
     - tools/array_wires.py
   * - fl_ladder: tap path, rail a and b, codes 0 to 31
     - 3.39 to 4.29 Ohm, zero stacks 3.90 Ohm
     - tap_paths
   * - fl_ladder: largest change of Ra - Rb between adjacent codes
     - 0.486 Ohm (codes -1 and 0)
     - tap_paths (ladder_tap_path, at most 2 Ohm)
   * - fl_ladder: largest departure of a rail step from the mean, tt
     - 0.0089
     - ladderstep (ladder_drawn_step, at most 0.05)
   * - LU.b, largest distance to a substrate tie: fl_sa, fl_cell, fl_array, fl_ladder
     - 3.35, 1.63, 1.63, 8.66 um
     - kitrules (at most 20 um)
   * - short spaces beside wide metal, every block
     - 0
     - kitrules

The tap path's resistance sums the squares of every strap and the contacts and vias from the rail's port
through the group switch and the tap switch to the string's tap, with the typical values of the kit's extraction
deck (Metal1 0.110 Ohm/sq, Metal2 to Metal5 0.088 Ohm/sq, contact 17 Ohm, via 9 Ohm). At ff_hot 1 Ohm between
adjacent codes' paths moves a step by about 1.9 %, so the drawn ladder's 0.49 Ohm moves it by under 1 %. The
planted extra via gives 10.9 Ohm. Square counting is exact on straps but not across the wide rail, where it
overstates how much a group switch's position along the rail costs (0.46 to 0.85 Ohm where a finite-difference
model of the rail sheet, run outside the project while drawing, gave 0.03 to 0.22 Ohm), so the figure errs
high.

Not verified
------------

- fl_sa, the pair tile, the array and the ladder are drawn. fl_colmux, fl_phase and the decoders are
  schematics with estimated wire loads, the wires between blocks are estimates, and the macro is not drawn.
  fl_seq is routed by the stock flow but not simulated with its extracted parasitics.
- Extraction is capacitance only. The ladder's tap-path resistance is summed from the drawn squares,
  contacts and vias by the project's own script. The resistance of the long switch fingers' strips and of
  the skew rails in the array (about 22 Ohm of Metal3 from row 0 to the strap, by hand from the drawn
  widths, alike for both rails) is not simulated.
- The whole path reads on transistors at every corner, but only 16 reads a corner and at one die of mismatch.
  ``make die`` reads all 128 bits of one die at tt only.
- The sampled noise of the network is an estimate from .noise, because ngspice has no periodic noise analysis
  and its devices are silent in transient. The latch's share is measured by the S-curve, but with sources sized
  from small-signal densities and 252 decisions a corner, whose intervals do not exclude a noise up to 1.17 times
  the estimate.
- The ladder is judged without mismatch in sign-off, and with 30 samples at ss_cold and ff_hot in the long runs.
- Bit stability and the helper data are on the model. The sequencer's bench uses a path model whose reads have
  Gaussian noise, not the transistors, and no pass was run through fl_top.
- The balance ends on the code whose count is nearer 64, which on one bench die with its median at 4.60 codes is
  code 4 and not the nearest code 5 (a listed miss of the bench).
- The energy per bit misses its stretch row of 400 fJ, and bit stability misses its stretch row.
- The TopMetal2 spacing rule has nothing to measure on fl_sa, which has no TopMetal2.
