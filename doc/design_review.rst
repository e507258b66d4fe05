Design review
=============

The plan was reviewed before any circuit was drawn, and a second review of the plan followed. Each finding below
was shown with a failing case worked by hand. The table gives the fix now in the design and the bench or run that
covers it, or the row of signoff/pending that says it is not covered yet.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Trim sets the die's median flip code, so the residual keeps the median of 128 cell differences
       (0.111 sigma of one pair) plus rounding. At a 4 to 6 mV cell sigma only 83 to 94 % of dies land within
       1 mV, and a trim bench without mismatch hides it.
     - likely miss of trimmed_offset
     - Cell sigma of 3.0 to 3.5 mV (a 30 kOhm rhigh unit near 1 x 20 um). The trim bench reads a stand-in pair
       with 81 times the device area and its mismatch on. The trim bench then showed 3.27 mV to be too large
       (see Design failures), and the unit of 0.9 x 18 um gives 2.87 mV.
     - cellpair (cell_pair_sigma), trim (trimmed_offset)
   * - R2
     - The offset budget used per-device threshold figures and left out the length and width draws, which do
       not shrink with area. A 30-sample estimate then exceeds 4 mV in 5 to 14 % of corners.
     - likely miss of sa_offset_sigma
     - Latch PMOS at L of 0.35 um or more, area spent on the PMOS pair, a 3.0 mV ceiling at the worst corner.
     - saoffset (sa_offset_sigma); the 300-sample run at ss_cold and ff_hot is pending (``saoffset300``)
   * - R3
     - The selected cell's current flows through the tap switches, and a 2 kOhm switch with 4 % mismatch moves
       each step by most of a step on real dies.
     - likely miss of the ladder steps on silicon
     - A stack of a tap switch and a group switch on each rail in every code, 91 Ohm at ss_cold by the switch table, both rails
       alike.
     - ladder (ladder_step_low, ladder_step_high); the 30-sample ladder run is pending (``ladder_mismatch``)
   * - R4
     - 40 fF per latch node for kT/C noise takes 33 to 38 ns to settle from vss at ss_cold, past the sample
       phase.
     - margin
     - At least 40 fF per latch node, and a budget on the differential settling error, not the absolute.
     - read (``settle_error_mv`` printed at every corner); the .noise estimate is pending (``model``).
       See the settling study below.
   * - R5
     - Without mismatch every pair is alike, so a swapped row line or a wrong column decode reads correctly.
     - read_pattern blind
     - Every read probes the addressed midpoints, the rest of its row and column, and the sense inputs.
     - read (read_pattern_typical, read_pattern), fault swapped_rows
   * - R6
     - Ladder codes step 0.5 mV at 0.9 V, too coarse for 0.1 mV flip points, and flips beyond 31 codes never
       flip.
     - blocks the model rows
     - The string's top is its own port vtop, bisected at the bracketing code up to 1.25 vdd.
     - trim (bisection on vtop); model_flip_mean and model_flip_sigma are pending (``model``)
   * - R7
     - Q was valid only until the CLK edge at which the sequencer captures it, and collapses 0.2 to 0.4 ns after
       it at ff_hot.
     - margin, wrong flip codes
     - A set-reset latch holds each decision until the next one resolves (a NAND latch behind identical
       inverters since C1).
     - read (Q checked 5 ns after the next CLK rise, ``clk_to_q_change_ns`` printed)
   * - R8
     - Statistical benches on the whole path take hours per row and planted faults time out.
     - blocks every landing
     - The trim bench runs a reduced path in one ngspice session per sample. Only the read bench runs fl_top.
       Faults aim at short benches.
     - The check times of the first whole sign-off run and one ss_cold sample of each statistical bench, in
       Sign-off run times

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A NOR hold latch on the latch nodes gives them input capacitances that differ with the held bit, about
       1 to 2 mV of offset that reverses with the previous decision.
     - likely miss of the trimmed offset in use
     - Identical inverters buffer both latch nodes into a NAND latch. The offset and trim benches search from
       both previous decisions and report the worse.
     - saoffset (sa_offset_sigma), saresolve, trim (trimmed_offset)
   * - C2
     - The trim bench bisected the residual through the stand-in pair that set the code, so the stand-in's own
       difference cancelled and the row could not fail.
     - trimmed_offset unable to fail
     - The stand-in's difference at zero skew, read by .op, is subtracted. The code nearest the median flip
       point is chosen, and the residual budget is 0.5 mV rms.
     - trim (trimmed_offset), tests of the trim arithmetic
   * - C3
     - With the column buses reversed at the mux, the sense inputs sit on an unpowered pair's skew rails, which
       still follow the sign of TRIM, so every read passes.
     - read_pattern blind
     - Every read also requires ina and inb to match the addressed midpoints within 2 mV.
     - read (read_pattern_typical, read_pattern)
   * - C4
     - A bit whose flip point lies beyond code 31 reads the same at every code, and the sequencer has no result
       for it.
     - wrong class for the strongest bits
     - The unused code minus zero means no flip in range, with the bit read at code 0 stored beside it. Both
       polarities are checked in the sequencer bench.
     - pending (``sequencer``, ``seqbench``)

Review of the remaining plan
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - The first whole run took 247 CPU-min, and the model, the extraction and the flow would bring it near
       360 CPU-min, 180 min on two cores against CI's 120-min stop.
     - blocks every landing on 2 cores
     - Decisions start from the operating point in the sample phase and stop 14 ns after CLK falls. Searches
       aim each reading with the latch split and close with two decisions 0.1 mV apart. The read drops
       the interp option and steps up to 1 ns. cellpair and ladder run on the reduced path that trim uses.
     - Sign-off run times, from the final clean-clone run
   * - R10
     - An offset taken from a second fl_sa, or a bench source left on ina, spreads or scales the model's
       error far past 0.5 mV.
     - blocks the model rows
     - One reduced path and one fl_sa per sample in one session. O is searched through a kit NMOS like a
       mux leg on each input, gated through 1 kOhm with every column select low, and that leg is off for the
       path search. Both flip points are read as the input difference that they reached, so D cancels from
       the error. The bench prints D, O and both flip points per sample.
     - model bench (model_flip_mean, model_flip_sigma): errors within 0.019 mV in mean and 0.058 mV in sigma
       at every corner, 0.14 mV at most in 100 samples (clean-clone run of commit bb508b7); the transistors'
       flip sigma against the root sum of D's and O's, 4.27 against 4.42 mV at tt (datasheet); unit tests of
       the model with an offset of each sign
   * - R11
     - At ss_cold one femtofarad more on la than on lb costs 1.65 mV and 0.65 fF takes se_to_valid past
       5 ns, and a single-row common-centroid pair cannot be balanced by mirroring.
     - likely miss of se_to_valid, extracted
     - Two-row cross-quads for both latch pairs, la and lb crossing the axis on two tracks of equal length
       between vss shields, no shared la or lb drain strip. The extraction puts la and lb within
       0.0005 fF in total and within 0.00002 fF in each coupling to se, samp, sampb and dis.
     - sa_drawn_flip and the balance rows (sign-off configuration of the drawn cell), se_to_valid
       extracted, sadelay's rising and falling delays
   * - R12
     - A matching slip in the layout still resolves 10 mV, and a connectivity slip voids the benches'
       initial conditions, so a layout fault would test nothing.
     - margin
     - la, lb, hq and hqb are labelled on metal in the top cell. The planted fault leaves out one vss shield
       of the crossing channel, which puts 1.17 fF more on la and moves the flip point to 1.7 to 3.0 mV.
     - fault channel_shield_left_out on sa_drawn_flip; the unpatched cell flips at 0.047 mV

   * - R13
     - D and the ladder's skew scale with vdd and O does not, so with the trim set at tt a die whose O is one
       sigma keeps only 85 to 90 % of its bits across the corners, and the ladder's steps cannot come from
       another bench.
     - stretch row bit_stability likely missed
     - The stability bench simulates 128 pairs, the amplifier, the ladder and .noise at all five corners
       itself, from the corner table of the locked limits, and prints abs(O) and the unstable share beside
       the kept share. O also moves between corners by up to 2 mV on one die, which the finding did not
       count, and the kept share follows abs(O) only loosely.
     - stability bench (0.844 for die seed 1 in the run of commit bb508b7), ``make identity20`` (median
       0.855, 7 of 20 dies at 0.9 or more), recorded in the datasheet; pending as ``stability_stretch``; the
       helper data (R14) keeps the bits that a static trim loses

Review of the helper data
-------------------------

A third review read the plan's sections on the helper data and on the drawn tile, array and ladder against the
built project, with a short draw of 16 synthetic dies. Its finding on the drawn blocks (R16) is covered by the
drawn tile, array and ladder.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - Near the median the ones count rises by 8 to 11 a code and spreads by 2 to 2.5 counts from noise, so a
       balance ends a code off in about a quarter of passes, and one code toward the worst kept bit takes M = 4,
       N = 9 from 6e-10 to 1.3e-4.
     - likely miss of the 1e-6 target
     - A probe whose count lies within 8 of 64 is read again with every bit N times and its majorities
       decide. The model enrolls and balances with the count's noise and the rounding to a code (16 seeded
       enrollments and 16 seeded balances at each of nine conditions) before a setting is recommended.
     - stability bench (identity_changed_bits 0, identity_worst_error 6.1e-17 on die 1); ``make identity20``
       (M = 3, N = 31, worst 5.0e-10 over 20 dies); seqbench's die with its median 0.2 of a code from a
       boundary, with noise, T exact
   * - R15
     - A balance that ends on the lowest code with 64 ones lies 0 to 1 step above the median, while the trim
       bench rounds to the nearest code, and 2 to 3 % of dies would leave the 1 mV window.
     - margin on trimmed_offset
     - The balance ends on the code of its last bracket whose count is nearer 64, a tie going to the smaller
       magnitude.
     - seqbench's dies with the median at 0.4 and 0.6 of a step. The die at 0.4 ends on the nearest code. On
       the die at 4.60 codes the counts are 58 and 72, so the rule ends on code 4, not 5, because the flip
       points are not spread evenly within the code. The bench prints it as ``nearest_misses`` (1), and
       signoff/pending lists it as ``balance_nearest_code``.
   * - R16
     - Capacitance-only extraction cannot see the ladder's tap-path resistance, and a single-row tile cannot
       mirror.
     - likely miss of the ladder steps on silicon
     - The tile is a two-row cross-quad (A A B B over B B A A) whose left half is drawn once and mirrored.
       Every code's tap path in the ladder is drawn alike (one drawing of each tap switch with its straps and
       vias, moved by the pitch, each group switch in the middle of its node, wide rails), and
       tools/tap_paths.py sums each path's squares, contacts and vias on the GDS with the kit's values.
     - ladder_tap_path (0.486 Ohm against 2 Ohm), the planted fault tap_path_extra_via (10.9 Ohm), the tile's
       rows cell_tile_difference and cell_tile_balance (signoff/cell.toml), and the locked ladder rows on the
       extracted ladder, in the clean-clone run of Sign-off run times
   * - R17
     - T moves by half a code per mV of offset drift, so a window wide enough for one die accepts most others,
       and one flipped mask bit keeps a bit that errs half the time.
     - likely miss in the SoC's use
     - T only flags a balance at the ladder's end, the helper data sits under the memory's error correction
       and a CRC, a mask with fewer than 63 kept bits is refused, and the die is recognised by its identity.
     - the datasheet's Helper data section, with the model's T movement of -2 to +3 codes over nine
       conditions and an enrolled T of -5 to +5 over 20 dies
   * - R18
     - The built design took 140 to 173 CPU-min against 150, and an S-curve at every condition would add about
       28 CPU-min.
     - blocks the CPU budget
     - CI runs a short S-curve at tt (1.5 CPU-min), the full one at every corner is ``make scurve``, and the
       stability bench's nine conditions add about 0.5 CPU-min.
     - Sign-off run times, from the final clean-clone run

Settling against leakage
------------------------

The read bench prints the differential error at the gate opening, (la - lb) less the addressed pair's midpoint
difference, and gave 0.131 mV at ff_hot against the plan's 0.05 mV settling budget. Changed copies of the read
bench, made outside the project from the circuits of that run, told the parts apart. Each figure below comes
from one ``signoff sim`` run of such a copy at ff_hot:

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Variant
     - Error at the gate opening
     - Error before the gate edge
   * - as built
     - 0.131 mV
     - 0.119 mV
   * - sample phase of 80 ns in a 120 ns period
     - 0.128 mV
     - 0.116 mV
   * - idle cells' access devices at 0.3 / 1 um
     - 0.125 mV
     - 0.117 mV
   * - idle mux legs' gates held 0.3 V below vss
     - 0.010 mV
     - -0.003 mV

A longer sample phase removes only 3 uV, and turning the idle mux legs fully off removes 92 % of the error, so
at ff_hot the error is leakage of the idle mux legs, and settling is 15 to 19 uV, within the budget. The idle
bitlines rest on their own side's skew rail, so the leakage differs between the sides by the trim code, and the
error follows the sign of TRIM (130 uV that follows it against 0.4 uV common to both signs at code 24). It is
therefore a gain of about 0.6 % on the skew, which the ladder bench's operating points already include, and no
offset for the trim to cancel. At ss_cold the printed -0.079 mV is the gate edge's charge, read at samp =
vdd/2 in the middle of the edge, and the error before the edge is 8 uV. The same comparison on the drawn and
extracted fl_sa with the enlarged cell unit gave 0.156 mV as built, 0.143 mV with the longer sample phase and
0.034 mV with the idle mux legs held off, again leakage.

Crossings and layout
--------------------

The crossings of the ranges (fast and hot at 0.9 V with both passive corners, slow and cold at 0.9 V with
bcs passives) met every row that their benches print, as the Corner crossings document records. The sf
process at 0.9 V and -20 C, where the offset bench once stopped, is kept as the project's rows
sa_offset_sigma_sf_cold and trimmed_offset_sf_cold.

.. list-table::
   :header-rows: 1
   :widths: 35 15 30 20

   * - Layout finding
     - Severity
     - Fix or reason for none
     - Covered by
   * - Shared NMOS drain strips gave one latch device the whole junction area and the other none, so the
       extracted cell flipped at +0.3 to +0.4 mV.
     - likely miss of sa_drawn_flip
     - No la or lb strip is shared.
     - sa_drawn_flip
   * - la and lb cannot cross the axis as mirror images.
     - margin
     - Two Metal2 tracks of equal length between vss shields, with the same neighbours.
     - the balance rows
   * - The wiring adds 18.8 fF to each latch node, and SE to valid at ss_cold rises from 3.64 to 4.15 ns.
     - margin
     - None; 0.85 ns remain against 5 ns.
     - se_to_valid, extracted
   * - fl_sa has no TopMetal2, so the TopMetal2 spacing rule has nothing to measure in it.
     - none
     - The rule is measured on the kit-rule script's own test layouts only.
     - tests of the kit-rule script
