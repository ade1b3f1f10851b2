=====================
navolt design review
=====================

1 Scope
=======

The plan of navolt was reviewed before design work against the statement of work. The
findings of that review, the cases of a second reading of the plan, and the faults that
later work found in the architecture are kept here, each with its failing case, its
severity, the fix or the reason for none, and the test or run that covers it. A part that
is not built yet names the part that will carry the case and stands in signoff/pending.

2 Findings of the first review
==============================

The table below holds the twelve findings of the first review.

.. list-table::
   :header-rows: 1
   :widths: 4 24 6 30 24

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - ``@m[cgd]`` of nfet W=0.65 at Vgs=Vds=1.8 V is 9e-20 F while the ac gate current gives
       0.162 fF, because BSIM4 stamps overlap and fringe apart.
     - high
     - ngspice 45 reports the bias-dependent overlap (``cgso``, ``cgdo``, ``cgbo``) at each
       operating point, so it is taken inside the three-dimensional sweep and added to the
       intrinsic matrix before that is moved to the terminals (row N1). The one-dimensional
       overlap tables of the plan are not needed. The reference of check-devices is the ac
       terminal current, which holds overlap, fringe and junction.
     - ``navolt check-devices`` (every per-terminal capacitance against ac terminal
       currents); tests/test_solver.py inverter and nor3_4 against ngspice. The nor3_4 A to Y
       fall at 100 ps and 10 fF and buf_8 at 0.5 fF come with the stage bench
       (pending ``bench:stage``).
   * - 2
     - ``abc -liberty`` stops with "ABC failed with status B" on a library of the six cells.
     - high
     - sky130_fd_sc_hd__inv_1 and nand2_1 are extracted and tabulated with the six, and inv_1
       is characterised. nand2_1 follows with the other cells.
     - the mapping test with an equivalence proof (pending ``map:yosys``).
   * - 3
     - fa_1 A to SUM with B = CIN = 0 keeps COUT low, so a solve waiting for every output
       never ends.
     - high
     - each member of a batch names the edge of every output, or none where the output must
       hold its rail. A held output must stay within 10 % of its rail, its peak is
       reported, and a 50 % crossing fails by name.
     - tests/test_solver.py ``test_full_adder_sum_with_static_carry_ends`` (ends in under
       1,000 steps, COUT within 10 %) and ``test_static_output_that_switches_fails_by_name``.
       The comparison of that case with ngspice comes with the stage bench.
   * - 4
     - cap_units leaves no load that reaches a 1.5 ns slew, and a literal rise and fall swap
       of the kit's 50 % thresholds changes nothing, so both faults would stop the build or
       go unseen.
     - high
     - indices are committed in cells/grids and read, never searched. The threshold patch
       swaps the ordered slew pairs. cap_units has check-devices as a second entry. Row N7
       gives what the first cap_units entry still does.
     - ``signoff run``, faults check, and row N7.
   * - 5
     - after a 1 ns flat lead-in the step reaches its maximum, and the retry at a 5 ps edge
       with the old factors diverges.
     - high
     - the chord factors are renewed whenever the step or the formula changes and after
       every rejected step, the step changes by factors of two, and an iterate leaving the
       tables is a failed iteration.
     - tests/test_solver.py ``test_a_rejected_step_is_refactorised_at_the_new_step``. The
       lead-in case against ngspice comes with the stage bench.
   * - 6
     - pfet_01v8_hvt W=1.0 at Vsg 0.545 V, Vsd 0.020 V: ngspice gives -cgd = 0.087 fF, a 0.05 V
       grid gives 0.151 fF. The floor was derived from 17 ps instead of 8.3 ps.
     - high
     - Vgs steps of 12.5 mV from 0.2 V to 1.4 V. Vds steps of 2.5 mV up to 12.5 mV, of
       12.5 mV up to 0.1 V and of 25 mV up to 0.3 V, because the charge partition turns
       within a few Vt of Vds = 0. The floor is computed from the fastest committed slew and
       the header (0.0046 fF at 5 ps).
     - ``navolt check-devices`` with the threshold-band map; tests/test_checkdev.py (0.005 fF
       fails and 0.004 fF passes at a near-zero capacitance).
   * - 7
     - ECSM stored up to 95 % leaves a played-back input 90 mV short of the rail.
     - high
     - not built yet. The ECSM writer stores 13 levels from 1 % to 99 % and playback
       continues the last segment to the rail.
     - the playback case buf_8 X into a221oi_1 C1 (pending ``ecsm:waveforms``,
       ``bench:playback``).
   * - 8
     - nor3_4 cell_fall of the kit misses a bilinear midpoint by 6 %, and signoff samples one
       point between grid points.
     - high
     - ``navolt refine-grid`` solves the midpoints of every interval along both axes and
       every cell centre, and splits the interval whose midpoints miss 2 % or 0.4 ps. The
       refined indices are committed.
     - the refine-grid rounds written into cells/grids/CELL.toml; signoff arcs between
       points.
   * - 9
     - numpy costs of 1.5 to 2 ms a step made characterisation 9 to 16 minutes on two cores.
     - medium
     - every timing group of a cell at one slew and edge is one batch over all loads, all
       devices of a stage are read from one stacked table in one pass, the step follows the
       truncation error up to 1.28 ns, and OPENBLAS_NUM_THREADS=1.
     - ``make bench`` and the step times of .ci/run.
   * - 10
     - an arc that is skipped because signoff/pending names it is never measured again.
     - medium
     - every arc is written to build/lib/full/tt on every run. Only build/lib/tt leaves out
       what signoff/pending names as ``arc:CELL:LABEL``. Renewing the listed figures and
       failing on a stale or missing row is not built yet.
     - pending ``arcs:renewal``, with a planted pending row for an arc that passes.
   * - 11
     - ngspice runs at 27 C unless a deck sets it.
     - medium
     - every deck sets ``.temp`` from nom_temperature of the kit header.
     - tests/test_decks.py (four deck builders at the kit's 25 C and at -40 C).
   * - 12
     - gate-row values at both terminals miss 5 % on inv_1, nand2_1 and nor3_4 (worst 6.8 %).
     - high
     - each capacitance is held at both of its terminals from that terminal's row and
       stamped non-reciprocally. Row N3 adds the drain-source transcapacitance.
     - tests/test_solver.py inverter at 1, 10 and 50 fF and nor3_4 A to Y, against ngspice.

3 Cases of the second reading
=============================

The second reading of the plan gave the case below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 18

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - playback covers about 40 of 12,800 waveforms and none from o2bb2ai_1, the last cell of
       the chain, so a wrong waveform there ships with every row passing.
     - high
     - not built yet. Every cell gets a receiver, a release run plays back every written
       waveform, and CI plays a fixed sample holding every timing group and edge.
     - pending ``bench:playback``, which holds this rule.

4 Findings of later work
========================

The rows below were found while building the device tables and the solver, and each
changed the architecture.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 18

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - N1
     - BSIM4 in the kit uses rdsmod 1, so its reported capacitances sit at the inner drain
       and source nodes, behind about 125 to 260 ohm. For nfet W=0.42 at Vgs 2.383 V,
       Vds 0.0388 V, Vbs -0.832 V the ac drain self-capacitance is 0.457 fF, while the
       intrinsic, overlap and junction terms add up to 0.545 fF. With reported values,
       check-devices missed 683 of 1,640 Cdb points, worst 16.8 times the allowance.
     - high
     - the 4 by 4 matrix C at the inner nodes is moved to the terminals as
       (1 + GZ)^-1 C (1 + ZG)^-1, G the channel conductances and Z the series resistances
       taken from the drop between outer and inner voltages. Junctions are read at the inner
       voltage.
     - ``navolt check-devices``.
   * - N2
     - inv_1 at a 5 ps edge into 0.5 fF reaches 2.156 V and -0.371 V in ngspice, beyond the
       0.3 V margin of the plan, so the solve left the tables.
     - high
     - the tables cover every node 0.5 V past either rail (Vgs to 2.8 V either way, Vds to
       2.8 V, Vbs from -2.3 V to 0.5 V). A 0.6 V margin was tried first. It puts source
       junctions 0.6 V into forward bias, where the terminal capacitances missed the check
       (pfet W=0.42 at Vsg 2.78 V, Vsd 11 mV, Vbs 0.57 V, Cgs at the gate 6 % low).
     - characterisation of inv_1 at 5 ps and 0.5 fF; ``navolt check-devices`` in the last
       interval of every axis.
   * - N3
     - with the drain-source transcapacitance folded into Cdb and Csb, nor3_4 A falling at
       100 ps into 1 fF is 6.24 % early against ngspice, A rising 4.24 % early and C falling
       4.60 % late. The inverter, whose sources are on the rails, stays within 1 %.
     - high
     - the drain-source transcapacitance is kept at both terminals as a sixth element, so
       the model has one current source, the five capacitances of the thesis and Cds. The
       same cases are then within 0.5 %. The folded set stays available as
       ``Stage(folded=True)`` for the comparison of the stage bench.
     - tests/test_solver.py ``test_stacked_nor_against_ngspice``; the folded comparison on
       nor3_4, a221oi_1 and o2bb2ai_1 comes with the stage bench.
   * - N4
     - nor3_4 with A = 1 and B = C = 0: ngspice puts the pfet stack nodes at 0.519 V and
       0.496 V, where ngspice's gmin of 1e-12 S across every junction balances channel
       currents of a few pA. A gmin to ground and a linear current table gave 0.224 V and
       0.003 V, and A falling came out 5.4 % late.
     - high
     - junction currents with ngspice's gmin are tabulated from the junction sweep and stamped
       between each drain or source and its bulk. The channel current is interpolated as
       asinh(I / (1 - exp(-Vds/Vt)) / 1e-16 A), which is close to linear in subthreshold.
     - tests/test_solver.py ``test_leakage_held_nodes_settle_where_ngspice_puts_them``.
   * - N5
     - at exactly Vds = 0 BSIM4 may take either orientation, and its charge partition flips
       with it (pfet W=1 at Vsg 0.6 V, Vsb -1 V: Cgs at the gate 0.208 fF at 0 V, 0.041 fF at
       1 mV).
     - low
     - the Vds = 0 row is taken at 1 uV, and its current is set to zero.
     - ``navolt check-devices`` in the first Vds interval.
   * - N6
     - the kit's tt Liberty was made with a faster hvt pfet than the present models. At 10 ps
       and 9.52 fF inv_1's output rise is 72.8 ps in the kit table, 86.4 ps in ngspice on the
       kit's schematic netlist and 93.4 ps on the Magic extraction.
     - medium
     - none in navolt, which follows ngspice and is not tuned towards the kit. The median
       against the kit stays under 10 % because the fall tables agree within a few percent
       while the rise tables run 17 % to 60 % long, so its margin is thin as cells are added.
     - signoff reference on every run.
   * - N7
     - cap_units makes every device capacitance 1000 times too large. With the mid-step
       capacitance refresh of the first solver the patched nor3_4 build stopped at 6 ps
       without convergence. With the refresh removed, a 5 ps edge still pushes Y past the
       rail by Miller coupling, beyond the tables (Y held at 2.3 V), so characterise refuses
       the patched tables instead of writing wrong values. Tables reaching 0.9 V past the
       rails let that build finish, but forward-biased source junctions then made
       check-devices miss 935 of 3,656 points.
     - medium
     - the tables keep a 0.5 V margin. The step follows the truncation error up to 1.28 ns,
       so that a slow circuit takes no more steps than a fast one, and the mid-step
       capacitances come from the predictor. The cap_units entry that rebuilds nor3_4 is a
       command entry, which must fail and say that a node is held at the table edge.
       check-devices catches the same fault by value as the second entry.
     - ``signoff run``, faults check (three entries).
