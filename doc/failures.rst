Design failures
===============

Each failure met while designing, with its cause and fix. Unless a row says otherwise, its figures come
from transients of fl_phase and fl_sa behind fl_colmux (the sense amplifier fixture of benches/gen_sa.py)
at tt, ss_cold and ff_hot, with inputs of +1 and -1 mV and no mismatch.

.. list-table::
   :header-rows: 1
   :widths: 18 32 30 20

   * - Block
     - Failure
     - Cause
     - Fix
   * - fl_sa
     - SE to Q took 4.6 to 5.0 ns at ss_cold with 1 mV at the input, against the 5 ns limit and the 3.5 ns
       target.
     - The cross-coupled PMOS (8/0.5 um) regenerate from a source-gate drive of only about 0.7 V at 0.9 V, and
       each latch node carries 41 fF of cmim plus their gates.
     - PMOS pair at 16/0.35 um (four fingers), which gives 3.5 to 3.9 ns at ss_cold and 0.2 to 1.5 ns at
       tt and ff_hot.
   * - fl_phase
     - The DIS pulse lasted 10.3 ns at ss_cold and 6.5 ns at tt, eating the sample phase.
     - An rppd of 300 um with 5 x 5 um cmim, followed by an inverter whose threshold moves with the corner.
     - rppd of 185 um, for 3.0 ns at ff_hot, 3.7 ns at tt and 6.0 ns at ss_cold.
   * - fl_phase
     - SE rose 0.27 ns after the gates opened at ff_hot, under the 0.5 ns non-overlap of the plan.
     - The single delay cell (dlygate4sd1) is hardly slower than the gate path at the fast corner.
     - dlygate4sd3 followed by two inverters, for 0.53 ns at ff_hot, 0.68 ns at tt and 1.75 ns at ss_cold.
   * - fl_cell
     - The pair difference sigma was 2.56 mV at ss_cold (cellpair, 30 samples), under the 3.0 to 3.5 mV target
       that the trimmed offset is budgeted on.
     - The 1 x 20 um rhigh unit is larger than the kit's sheet mismatch needs for that sigma.
     - A 0.8 x 16 um unit of the same 20 squares, for 3.28 mV at ss_cold (cellpair, 30 samples).
   * - fl_ladder
     - One read of the reduced path took 21 s at ss_cold, so the trim bench would have needed over three
       minutes per sample.
     - The tap decode used an and3 cell for each of the 64 tap switches, about 450 of the path's 780
       transistors.
     - A two-level tree on each rail: a tap switch on one of four shared low-bit lines and a group switch on
       one of eight side-gated lines, 24 and 48 um wide so that the stack stays at 91 Ohm at ss_cold by the switch table. The
       inactive rail reaches tap 0 through a stack of the same two sizes.
   * - fl_ladder
     - Bisecting the string top at code 5 gave 0.17 mV at a top of 0.45 V and 1.52 mV at 0.675 V at ss_cold,
       far from proportional, and some reads stopped with a time step too small.
     - The string enable was a PMOS between vtop and the string, which turns off as the top falls towards its
       threshold.
     - The enable is an NMOS at the string's foot. Both rails take tap 0 from the foot, so its drop is common
       to them, and the string stays linear in vtop down to zero.
   * - trim and cellpair benches
     - The operating point of the reduced path failed in five of sixteen samples at ss_cold, and that of the
       cellpair bench ran for over ten minutes per sample at fs_cold.
     - The fifteen unselected cells of the selected column have their header on and their footer and access
       off, so their dividers float up to vdd, and SPARSE loses the Newton iteration from a zero start.
     - Both benches solve with KLU, which took 6 s for a stalled fs_cold sample of cellpair. The read bench and the die read use KLU as well, which cut the analysis of
       the first 2 ns of the whole path at tt from 17.4 s to 10.6 s.
   * - read bench
     - The operating point of the whole path failed at tt after ten minutes of gmin and source stepping.
     - With CLK low at the start, SE powers the latch, whose DC solution is undecided. The NAND hold latch
       is bistable as well.
     - The read starts with the latch holding a 0, set by initial conditions on both latch nodes and both
       hold-latch nodes.
   * - fl_sa
     - The untrimmed flip point moved by 0.43 to 0.55 mV between a previous decision of 1 and of 0 at ff_hot
       (saoffset, 30 samples in the first whole sign-off run), against 0.3 mV in sa_previous_decision.
     - The sense inverters had a weak PMOS, so their threshold lay near the vdd/4 common mode at ff_hot. There
       they had gain, and their Miller capacitance on the latch nodes followed the state of the hold latch.
     - A weak, long NMOS (0.3/0.5 um) and a short PMOS (1/0.13 um) put the threshold well above the common
       mode. The shift is -0.05 to 0.25 mV over the five corners in the second whole run, and SE to valid
       fell from 3.85 to 3.64 ns at ss_cold.
   * - trim bench
     - 49 of 150 samples stopped in the first whole sign-off run, with no flip found between the string top
       that gives the inner code's difference and vdd.
     - The selected cell's current through the taps does not scale with the string top, so scaling the top
       by the ratio of the codes lands short of the inner code's difference.
     - The bottom of the bisection range moves down, by the width of the range each time and below zero for
       a flip between code 0 and the first tap, until the decision differs.
   * - fl_cell
     - trimmed_offset reached 0.933 at fs_cold in the second whole sign-off run, two samples of 30 outside
       1 mV, against 0.95. The residual's spread was 0.48 mV rms at tt (trim, 30 samples).
     - The die's median pair, which the stand-in represents, spread 0.42 mV with a pair sigma of 3.27 mV. With
       the rounding to the nearest code and up to 0.25 mV between the two previous decisions, one sample in 30
       already lay near 1 mV.
     - A 0.9 x 18 um unit of the same 20 squares, for a pair sigma of 2.87 mV at ss_cold and fs_cold
       (cellpair, 30 samples), which still clears the 2 mV of cell_pair_sigma.

   * - saoffset bench
     - At sf, 0.9 V and -20 C, two of 30 samples stopped with 'Transient op failed, timestep too small',
       after gmin and source stepping had both failed at the selected bitline. With decisions that start in
       the sample phase, 3 of 300 samples at ss_cold still stopped so.
     - The fixture's operating point was solved with SPARSE, which needed source stepping in every sample at
       ss_cold. Each decision also ran a whole clock period from an operating point taken with CLK low, where
       SE powers the latch and its DC solution is undecided.
     - Every decision starts from the operating point in the sample phase, where the latch is unpowered and
       the gates are on, and the fixture is solved with KLU, which converges by dynamic gmin stepping alone.
       The three ss_cold samples then finish, seeds 1 and 2 give the same offsets to 0.1 uV, and the
       project's rows sa_offset_sigma_sf_cold and trimmed_offset_sf_cold keep the crossing.
   * - read bench
     - A step limit of 1 ns halved the read's run time but put samp at 23 kV in reads 5 and 6.
     - The output, not the solution, was broken: the interp option resamples the raw data onto the print
       step, which fails once the step limit is larger than the print step.
     - The read drops interp and keeps linearize, with a 1 ns step limit. At tt it took 315 s against 564 s
       with the same figures (below).
   * - fl_cell
     - cell_pair_sigma read 2.87 mV at ss_cold with 30 samples, but 3.62 mV with 300 samples of the same
       deck and 3.73 mV with 300 samples of the reduced path. The trimmed offset had been budgeted on 2.9 mV.
     - The first 30 seeds happened to give a low estimate, about two standard errors under the mean.
     - A 1.1 x 22 um unit of the same 20 squares, for 3.02 mV at ss_cold (300 samples), which puts the die
       median term near 0.33 mV rms.
   * - trim bench
     - At sf_hot and 0.9 V one sample stopped after 30 readings without closing its bracket.
     - The string top was scaled from the nominal step, which ignores the cell current through the taps, so
       the same setting was read again and again 0.12 mV away from the one asked for.
     - The top is aimed along the line through the readings already taken at that code, or from the last
       one along the nominal slope.
   * - trim bench
     - In the first 300-sample run at ss_cold, samples 52, 72 and 150 stopped with 'Timestep too small'
       6.7 to 6.8 ns into a decision, naming the trim pin t0, and four more found no string top.
     - The trapezoidal step collapsed just as the latch resolved, with or without 50 fF on the trim pins, and
       went through with gear steps. The string top was aimed along a line fitted to two readings too close
       together.
     - A decision whose step collapses is read again with gear steps, and the benches print how often
       (three times in the 300 samples at ss_cold that followed). A fitted slope more than a factor of two off
       the nominal is not used, and a top past the supply moves the reading to the next code.
   * - saoffset and trim searches
     - Searches aimed by the latch split 0.5 ns after SE took 16 readings for one ss_cold sample.
     - There the split's zero lay 2 mV from the flip, because the NMOS pair and the sense inverters act
       later. Two nanoseconds later the zero lies within 0.1 mV, but at sf_hot the split has saturated by
       then.
     - Each reading keeps the split at 0.5, 1, 2 and 3 ns after SE, and a search aims with the latest one
       that is under 100 mV in both readings it uses. The decisions alone bound the result.
   * - agreement bench
     - Every sample at tt printed a flip error of exactly 0.0000 mV (the bench run alone at seeds 3 to 5, with
       ``signoff sim``'s netlist and a header of the same corner).
     - The path search started at the model's flip point with readings 0.09 mV apart, so its bracket fell on
       the amplifier search's bracket whenever the error was under 0.05 mV, and both printed the middles.
     - Each flip point is read at the latch split's zero inside its last bracket, which gave errors of 0.001
       to 0.06 mV on the same samples.
   * - agreement bench
     - 4 of 20 samples at ff_hot stopped with no closing bracket after 30 readings (whole sign-off run of
       commit 98bc6a7 on this machine).
     - The latch split at 0.5 ns after SE had saturated for 2 mV inputs at ff_hot, so the walk stepped blindly,
       and each reading at the split's zero landed just short of the flip, closing in on it from below.
     - The split is also kept at 0.25 ns after SE, a walk moves at most half the first step and then twice
       the last, and a reading at the zero that leaves more than half the bracket is followed by a step. The
       same seeds, run alone, then closed in 8 to 10 readings, and the whole run of commit 7787e28 had no such
       stop.
   * - stability bench
     - The sampled-noise deck stopped at ss_cold with the extracted fl_sa (timestep too small at the
       operating point), in the first ``make stability20``.
     - .noise runs without KLU, and without it the operating point of the extracted netlist failed with the
       default steps (a plain Newton attempt, then gmin stepping).
     - The deck skips the plain Newton attempt (noopiter), after which gmin stepping converges at every corner.
   * - fl_phase
     - At every CLK rise the low latch node fell to -0.44 V at tt, -0.48 V at ff_hot and sf_hot and -0.30 V
       at ss_cold for about half a nanosecond (the energy fixture of benches/gen_sa.py with the extracted
       fl_sa, four reads), which forward-biases the NMOS drain junctions on that node.
     - SE fell in about 0.3 ns through the buf_8 driver while the low node floated, because DIS waited for SE
       to be low. The node couples to SE through the gate of the conducting latch PMOS, about 40 fF against
       its own 55 fF.
     - DIS now rises with the clock, and SE is driven by an inverter with the buf_8's PMOS and a 0.5/0.5 um
       pulldown, so it falls over 1 to 2 ns while DIS holds the node. The same fixture then gave -0.11 V at
       tt, -0.13 V at ff_hot, -0.12 V at sf_hot and -0.07 V at ss_cold and fs_cold, 841 fJ per bit at tt (863 before)
       and an SE to valid delay of 4.14 ns at ss_cold (4.15 before). DIS with the clock alone, on the old
       driver, left -0.30 to -0.38 V.
   * - die read
     - After the SE driver changed, ``make die`` stopped at the operating point of pair (8, 4) of seed 7 (gmin
       stepping, source stepping and the transient operating point all failed, ``trouble with node clk``).
     - The die read's deck kept the plain Newton attempt and small gmin steps, which the other benches had
       dropped. With the new fl_phase that attempt led the solver away at this address, while the old
       fl_phase converged in 269 iterations.
     - The die read skips the plain attempt and takes gmin steps of 100 (noopiter, gminfactor=100), as the
       decision benches do. The same operating point then converged in 317 iterations, to the difference that
       the old fl_phase gave within 0.05 uV.
   * - fl_seq flow
     - With the balance, mask and identify passes the sequencer no longer fitted the 110 um core of the sweep
       alone (149 % utilisation after synthesis, 92 flip-flops and about 640 logic cells).
     - The passes tripled the logic, and the default mapping aims at speed that the 100 ns period does not
       need.
     - Area mapping (ABC_AREA) and a 150 um core on a 190 um die, for 976 cells at 57.5 % with 4.39 ns of setup
       and 0.141 ns of hold slack.
   * - S-curve bench
     - The noise sources put about 2 mV on the latch inputs before a decision began, in the bench's one
       ngspice session.
     - A trrandom source keeps its last value into the next transient's operating point, so each decision
       started from an input offset by the previous run's last noise value.
     - The sources are gated by time and act only from the clock's fall, and every decision reseeds with
       setseed, because an option seed typed into a running session does not reseed.
   * - fl_sa layout
     - The extracted cell flipped at +0.3 to +0.4 mV where the schematic flips at 0.
     - The first NMOS rows shared la and lb drain strips between devices. The extraction gave a shared
       strip's area to one device and none to the other, whose junction area the model then made up.
     - No la or lb strip is shared, and the dummies sit on the tail net. No la or lb terminal of the
       extraction has a zero area.
   * - fl_cell layout
     - DRC M2.d (Metal2 area at least 0.144 um2) on the access device's source, where Via1 and Via2 land.
     - Two 0.29 um landings make only 0.084 um2 of Metal2.
     - A 0.4 x 0.4 um Metal2 landing.
   * - fl_array layout
     - The project's wide-metal measurement found 15 Metal1 spaces under 0.22 um in the array and none in the
       tile.
     - Each tile's 0.5 um vdd rail lay 0.2 um from the next tile's 0.6 um vss rail, which is wider than
       0.3 um.
     - The tile 0.05 um taller, for a space of 0.25 um.
   * - fl_cell, fl_ladder
     - The extracted tile had ten transistors where the schematic has six, and the extracted ladder 820
       where the schematic has 273, so the whole-path read took 95 s instead of 77 s for 400 ns at tt and the
       ladder's own bench 23 to 28 s instead of 6.7 s.
     - Magic extracts every finger of a multi-finger device as its own transistor, while a schematic device
       with ng fingers is one PSP instance.
     - The headers, footers, tap and group switches and the string enable are single fingers of the same
       width and length in the schematics and the layouts. The extracted ladder then has 289 transistors
       (16 more from the kit's nor2_2 decoder cells) and its bench takes 7.4 to 7.7 s.
   * - read path, extracted
     - With the tile and the ladder extracted, one operating point of the model bench at fs_cold (sample 4,
       code -1, string top 0.65 V) returned NaN in source stepping, and the whole-path read at ff_hot
       stopped at 1.203 us with its time step collapsed at the clock node (clean-clone run of commit 00d2d15).
     - Magic leaves every drawn resistor's body as a floating node tied to ground through 1e15 Ohm, eight
       in each tile, and the idle cells' dividers float behind their off switches.
     - Every node gets 1e12 Ohm to ground (rshunt, about 1 pA at 1 V) in the configurations of the drawn
       blocks. The failing operating point then converged, and the same input difference came out within
       2 nV of a netlist without the floating nodes; the read at ff_hot ran to its end.
   * - fl_ladder
     - With the drawn blocks extracted the clean-clone run of commit 00d2d15 took 185.7 CPU-min and 30 min
       of wall time, against 150 and 30, with trim at 70.0, the model at 50.2 and the read at 25.4 CPU-min.
     - A PSP transistor costs about 4.3 us an evaluation against 0.8 us for an r3_cmc resistor, and the
       ladder held 289 of the 545 transistors of the reduced path, most of them its decoder (eight groups of
       four taps on each rail, with an and2 for every group line), all static during a decision.
     - Four groups of eight taps on each rail: eight nor3 low-bit lines, and four nor3 group lines on each
       rail that take the side's zero line as their third input. The ladder has 201 transistors, the same
       switch stack and string.
   * - fl_ladder layout
     - DRC Slt.c.M4 on the Metal4 rail over the tap band.
     - The rail was 38 um wide, and Metal4 wider than 30 um needs slits.
     - The rail is held to 29.5 um and doubled on Metal5.
   * - fl_ladder layout
     - DRC V2.a (Via2 width) on the trim0 track of the redrawn decoder.
     - Two Via2 cuts of one net, one from each cell row facing the channel, sat 12 nm apart and merged into one
       oversized cut.
     - Pins of one net that close share a single cut.
   * - planted faults' builds
     - In the clean-clone run of commit 3f21952 the fault tap_path_extra_via failed to build its patched copy
       (``make gds``), which is no catch, so the read path ended SIGNOFF FAIL.
     - The kit's PCell library writes and deletes a file of a fixed name in the temporary folder while it
       loads, and two faults' builds drew their layouts at the same time, so one deleted the other's file.
     - Each drawing loads the library in a temporary folder of its own (layout/fl_sa.py, whose helpers the
       other drawings import); three drawings started together then all finished, and so did every fault's
       build in the clean-clone run of commit 7cf23b4.
   * - sign-off wall time
     - The same run took 29 min 59 s of wall time, against the 30 min aim, where the run of commit 64014f3
       took 28 min 29 s, and 182.5 against 166.6 CPU-min on the same benches.
     - The machine's speed varies by about 10 % between runs, and the S-curve, queued behind the trim bench's
       sf crossing, ran alone for the last 107 s of the spec check, after the drawn blocks' own configurations
       had run one after another for about 80 s.
     - The drawn blocks' configurations run beside the read path's, and the S-curve's row is the read path's
       first own row, so that it is queued before the trim bench's crossing. The clean-clone run of commit
       7cf23b4 then took 25 min 42 s, with the S-curve done 36 s before the spec check ended.
   * - array line loads
     - tools/array_wires.py refused the column lines: 151.5 fF in the array against 156.5 fF for its 16 tiles
       extracted alone.
     - A tile alone sees about 1 fF more of its column line to vss than in the array, where the neighbouring
       tiles shield it and the line couples to the row lines instead. The tool allowed 0.5 fF of that.
     - A line whose tiles alone exceed the array's total by up to a tenth of it gets no load of its own, and
       the table keeps both totals; more than that is refused as a broken net.
   * - tap-path measurement
     - Every rail-a path came out alike wherever its group switch sat along the rail.
     - The rail's top edge was also the block's edge, and the measurement took every block edge of the rail
       as its port.
     - The port is taken only on the block edge nearest the rail's label.
   * - tap-path measurement
     - klayout.pex's tesselation at 1 um2 gave equal resistances along a group node and 0.12 Ohm between
       mirror-image paths.
     - The mesh's cells did not follow the straps.
     - Square counting on the straps, which is exact there and gives mirror images equal values.
   * - tap-path measurement
     - The measurement of the single-finger ladder took 3 min 20 s and its tests 6.5 min.
     - A dense elimination is cubic in the nodes, and the wider rail made about 5,000 of them.
     - Nodes are eliminated in an order that keeps the fill small, updating only each pivot's neighbours
       (about 7 s, the same results to three decimals).

Extraction
----------

The extracted fl_sa (capacitance only) replaced the schematic in every bench that holds it. The table compares
the two on the same fixture, with the same estimated wires from fl_phase, from ``signoff sim`` runs of
sadelay and saenergy, saoffset with 30 samples, and the drawn cell's own flip-point bench. The extracted
netlist names and splits the devices differently, so each seed draws its mismatch anew and only the
statistics compare.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Schematic
     - Extracted
     - Change
   * - flip point without mismatch, tt, ss_cold and ff_hot (saflip)
     - 0.047 mV
     - 0.047 mV
     - none within the 0.1 mV bisection
   * - offset sigma, ss_cold, 30 samples (saoffset)
     - 1.58 mV
     - 1.49 mV
     - -0.09 mV
   * - SE to valid, ss_cold (sadelay)
     - 3.64 ns
     - 4.15 ns
     - +0.51 ns
   * - SE to valid, tt (sadelay)
     - 1.08 ns
     - 1.15 ns
     - +0.07 ns
   * - energy per bit, tt (saenergy)
     - 810 fJ
     - 863 fJ
     - +53 fJ

SE to valid rises with the wiring on the latch nodes (18.8 fF each), which is balanced within 0.001 fF, so the
rising and falling delays agree within 1 ps.
