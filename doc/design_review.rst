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
       currents); tests/test_solver.py inverter and nor3_4 against ngspice; the stage bench
       cases nor3_4 A rising at 100 ps into 10 fF and buf_8 at 0.5 fF (its two lead-in
       cases and eight fast, light cases).
   * - 2
     - ``abc -liberty`` stops with "ABC failed with status B" on a library of the six cells.
     - high
     - sky130_fd_sc_hd__inv_1 and nand2_1 are extracted, tabulated and characterised with
       the six. ABC also needs a buffer, so buf_8 stays in the library (row T4).
     - ``make map`` in CI: the adder of tests/cases/map mapped onto 43 cells and proven equal
       to its source; tests/test_mapping.py, with the fault tests/faults/map_cout_gate.patch
       failing the proof.
   * - 3
     - fa_1 A to SUM with B = CIN = 0 keeps COUT low, so a solve waiting for every output
       never ends.
     - high
     - each member of a batch names the edge of every output, or none where the output must
       hold its rail. A held output must stay within 10 % of its rail, its peak is
       reported, and a 50 % crossing fails by name.
     - tests/test_solver.py ``test_full_adder_sum_with_static_carry_ends`` (ends in under
       1,000 steps, COUT within 10 %) and ``test_static_output_that_switches_fails_by_name``.
       The stage bench holds a held output and checks in ngspice that it does not cross
       50 %. Its 82 fa_1 cases include A to SUM with B = CIN = 0 on both edges, and every held
       output of the eight cells stayed within 58.5 mV of its rail in the stage bench of
       commit 4339f92.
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
     - tests/test_solver.py ``test_a_rejected_step_is_refactorised_at_the_new_step``; the
       stage bench's lead-in cases, both edges of every characterised cell.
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
     - the ECSM writer stores 13 levels from 1 % to 99 %, and playback continues the last
       segment to the rail. In the study of commit 312425e the old level set put a221oi_1's
       output slew 7.20 % long (1.30 times the bound) and its delay 2.48 % long, where the
       finding had estimated 6.6 % on the delay. The 13 levels gave +0.12 % and +0.73 %.
     - ``navolt playback --study``, buf_8 X into a221oi_1 C1 with both level sets against the
       transistor-driven run (results, section 13).
   * - 8
     - nor3_4 cell_fall of the kit misses a bilinear midpoint by 6 %, and signoff samples one
       point between grid points.
     - high
     - ``navolt refine-grid`` solves the midpoints of every interval along both axes and
       every cell centre, and splits the interval whose midpoints miss 2 % or 0.4 ps. The
       refined indices are committed.
     - the refine-grid rounds written into cells/grids/CELL.toml (results, section 5), the
       last round of each of the eight cells splitting nothing; signoff arcs between points;
       tests/test_refine.py (estimates and split decisions worked by hand).
   * - 9
     - numpy costs of 1.5 to 2 ms a step made characterisation 9 to 16 minutes on two cores.
     - medium
     - every timing group of a cell at every slew of one edge is one batch over all loads,
       each member on its own steps (section 8), all devices of a stage are read from one
       stacked table in one pass with arithmetic indices, the step follows the truncation
       error up to 1.28 ns, and OPENBLAS_NUM_THREADS=1.
     - ``make bench`` and the step times of .ci/run (results, sections 6 and 9).
   * - 10
     - an arc that is skipped because signoff/pending names it is never measured again.
     - medium
     - every arc is written to build/lib/full/tt on every run. Only build/lib/tt leaves out
       what signoff/pending names as ``arc:CELL:LABEL``. ``make renew-arcs`` runs signoff's
       arcs check on the full files, and ``navolt renew-arcs`` renews every row whose reason
       starts with ``signoff`` from that report and fails on a stale or missing row. The
       stage bench renews its own rows.
     - tests/test_renewal.py (a planted row for an arc that passes and a failing arc with no
       row each fail by name); ``make renew-arcs`` in ``make test`` (CI of commit 55b7b92).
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
     - tests/test_solver.py inverter at 1, 10 and 50 fF and nor3_4 A to Y, against ngspice;
       the stage bench on the stacked devices of nor3_4, a221oi_1 and o2bb2ai_1 (row N3).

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
     - every cell has a receiver in cells/receivers.toml, and CI plays a fixed sample of 128
       cases holding both output edges of every timing group. The release run of every
       written waveform is not built yet.
     - ``make playback``; pending ``release:playback``.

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
     - tests/test_solver.py ``test_stacked_nor_against_ngspice``; the stage bench with
       ``--folded`` on nor3_4, a221oi_1 and o2bb2ai_1, where the folded set misses and the kept
       set passes (results, section 11), and the listed miss
       ``test_folded_drain_source_capacitance_on_the_nor3_4_stack``.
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

5 Findings of the review of the first cells
===========================================

The review of the first landing measured the rows R1 to R6 on a fresh clone of commit
763431e. Rows R7 to R9 were found while the repairs were built, and each changed the
architecture. The table below gives each with its fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 18

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - on a busy machine ``make bench`` printed an ngspice time of -0.2782 s a point and a
       ratio of -0.21, because the ngspice figure was one session's wall time less a model
       load timed in another session.
     - medium
     - ngspice's cost is its own account of the transient analysis (``rusage trantime``) in
       the bench session, so the model load is not in it. That account is a wall time (6.5 s
       with a busy loop on the same core against 2.9 s without), so navolt's solve is timed on
       the wall clock too, around ``solve`` alone. A missing, garbled, zero or negative figure
       fails the bench by name.
     - tests/test_bench.py; ``make bench`` on a busy and on an idle machine (doc/results.rst,
       section 6).
   * - R2
     - two one-token changes passed every test and SIGNOFF PASS: backward Euler's truncation
       error taken from the least node and member (``np.min``), and the ascii branch of the raw
       reader cutting a plot one byte short.
     - high
     - a batch test in which one member has a far lighter load, against its own single solve
       and in both member orders, and an RC batch with 10 ps and 10 ns time constants against
       ln 2 RC. No navolt deck writes ascii, so the ascii branch is removed and an ascii file
       fails by name.
     - tests/test_solver.py ``test_a_light_member_keeps_its_single_solve_in_either_order`` and
       ``test_members_of_unlike_time_constants_match_the_rc_response`` (both failed with
       ``np.min`` and with the error of member 0 or of the last member alone when the members
       shared one step; the ``np.min`` change failed these 2 of 278 tests and nothing else,
       and the same 2 of 459 on commit a5902d8); tests/test_spice.py
       ``test_an_ascii_raw_file_fails_by_name``. Section 8 gives each member its own step.
   * - R3
     - a user with a PWL input and an RC load had no command that returns the output waveform.
     - medium
     - ``navolt solve CELL --drive PIN=PWL --load PIN=LOAD`` writes every port's waveform as CSV
       and prints each output edge at the header's thresholds. Each bad pin, PWL, unit, value
       past the tables, load and cell fails by name and writes no file.
     - tests/test_command.py (inv_1 at 10 fF against the stage solver's own crossings within
       1 fs, every bad input, CSV form).
   * - R4
     - inv_1 rise_power at 141 fF dropped to 0.71 to 0.82 of the load before it (8.35 fJ, then
       6.81 fJ), because the leakage subtracted over the whole batch was the mean of the start
       current and an end current that still charged the top load.
     - medium
     - leakage comes from DC operating points of the start and end input states, the supply
       charge is taken to each member's settled point, and the charge still owed to a rising
       output is added. With the bulk rows of R7 as well, the last column of inv_1's
       rise_power lies within 0.996 to 1.013 of the one before it (first row 7.442 fJ, then
       7.444 fJ), and nor3_4's within 0.990 to 1.011.
     - ``navolt check-energy`` (rows R7 and R10); tests/test_energy.py (a light member's
       energy with and without a heavier member beside it within 1 %, the top load against a
       solve settled to 1e-5, a rising output by hand).
   * - R5
     - leakage was taken at ngspice's default gmin of 1e-12 S across every junction: nor3_4
       with A&!B&!C read 50.32 pW, where the devices leak 0.4445 pW.
     - medium
     - the leakage deck sets gmin to 1e-15 S, and to 1e-18 S after row R13. The cell's
       leakage stays the mean of its states.
     - tests/test_decks.py (the generated deck holds the option); doc/results.rst, section 7,
       the figures for every state of nor3_4.
   * - R6
     - eighteen modules side by side, with about ten more to come, and nothing said which use
       case a module serves or what it may import.
     - low
     - the four sub-packages of the plan's layout, in a commit of its own that changed no
       behaviour (the tables and the written libraries of inv_1 and nor3_4 were byte-identical).
     - tests/test_layout.py (the import rule of the layers, with an upward import that it must
       find).
   * - R7
     - with R4 built, check-energy missed 7 of 8 points (inv_1 fall at 141 fF: navolt -1.272 fJ,
       ngspice -0.343 fJ), because the stage stamped no bulk row, so the charge that junction
       and gate-bulk capacitances exchange with VPB was lost (ngspice 0.467 fC on that edge).
       The charge moves between the edges, so signoff's rise-plus-fall sum could not see it.
     - high
     - each device's bulk row is the negative sum of its gate, drain and source rows. The bulk
       is a supply in every cell, so delays and slews are unchanged (tables identical), and
       every point of check-energy lay within 0.81 %.
     - tests/test_solver.py ``test_every_column_of_the_capacitance_matrix_balances``;
       ``navolt check-energy`` in ``make test``.
   * - R8
     - in ``navolt solve`` a pulse on buf_8 (A up over 0 to 20 ps, down over 40 to 60 ps, 50 fF)
       ended at 61.4 ps, when the output dip came back inside the settle band while the first
       stage was still moving. X peaked at 6.6 mV, against 70.7 mV with the drive held longer.
     - medium
     - an output whose level is the same at the first and last input values is free. A solve
       with a free output ends only when no unknown node moves faster than the settle band in
       100 ps.
     - tests/test_command.py ``test_free_output_is_not_cut_short``.
   * - R9
     - inv_1 with a 2.5 ns ramp into 0.5 fF: Y falls through 0.9 V 22.3 ps before A does, so
       pairing an output edge with the last input crossing before it left the delay blank, and
       with more input edges would pair it with an earlier edge.
     - low
     - an output edge is paired with the input edge that crossed its first slew threshold last
       before the output's delay crossing, so a negative delay is reported.
     - tests/test_command.py ``test_negative_delay_is_reported`` and the pairing cases in both
       orders.

6 Findings of the review of the repairs
=======================================

One reviewer who had no part in the repairs read the statement of work, the plan and the
changed code, worked cases through them with navolt and ngspice runs, and reported the four
faults below (R10 to R13). The reviewer found no fault in the bulk rows of R7 or in the
bench of R1.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 18

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - R10
     - the charge was counted until the outputs had settled, while the pfet stack of nor3_4
       was still moving. nor3_4 A rising at 5 ps into 0.5 fF: fall_power 8.73 fJ against
       13.39 fJ drawn in ngspice within 1 us, and the table's rise plus fall 6.4 % below a full
       ngspice cycle with 1 us holds. fall_power grew by up to 8 % over the heaviest loads,
       whose outputs settle later.
     - high
     - a batch ends, and its charge is read, where every output has settled and no node has
       moved by more than the settle band (1.8 mV) in the last 100 ps. check-energy saves every
       node in ngspice and stops its count by the same rule. fall_power of nor3_4 at 5 ps is
       now flat over the loads (10.84 to 10.85 fJ). The sub-threshold tail after that point is
       left out and stated with its size: 9.06 fJ in the table against 11.64 fJ within 1 us
       at 212.1 ps and 180 fF, and a full cycle 3.3 % above the table's sum.
     - tests/test_solver.py ``test_a_quiet_watch_waits_for_a_slow_inner_node`` and
       ``test_movement_over_the_span_before_each_sample``; tests/test_energy.py
       ``test_an_inner_node_still_moving_holds_the_settled_point``; ``navolt check-energy``;
       doc/results.rst, section 8.
   * - R11
     - ``navolt solve`` paired an output edge with the input edge that started last, whatever
       its direction. fa_1 with a 150 ps pulse on A (B high, CIN low): COUT rise was given
       23.8 ps from A's fall instead of 173.8 ps from A's rise. nor3_4 with B rising 20 ps
       after A credited B with 5.5 ps. inv_1 with a shoulder at 1.4 V gave -436.4 ps from A's
       fall instead of 62.2 ps from A's rise.
     - medium
     - an input edge is a cause only if its change, with the other inputs held (an input on its
       own edge at the level that edge reaches), takes the output's DC level across its delay
       threshold in the direction of the output edge. Of those, the one that started last
       before the output's delay crossing is taken. All 272 points of the a221oi_1 skew
       families then pick their deciding input. A hazard has no DC cause, so the fa_1 SUM dip
       after A's fall is still credited to A's rise (listed miss).
     - tests/test_command.py ``test_full_adder_cout_is_paired_with_the_rise_of_a``,
       ``test_nor3_4_credits_the_input_that_moved_y``, ``test_inv_1_shoulder_credits_the_rise``
       and the synthetic pairing cases in both orders; the strict xfail
       ``test_full_adder_sum_hazard_is_credited_to_the_fall_of_a``.
   * - R12
     - an output that crossed its delay threshold but turned back before its last slew
       threshold stopped ``navolt solve`` without a CSV. inv_1 with A up over 0 to 10 ps and
       down over 60 to 70 ps into 10 fF reaches 0.510 V in ngspice and 0.508 V in navolt.
     - medium
     - such an edge is a row marked runt, with its delay crossing and delay and no slew, and
       the CSV is written.
     - tests/test_command.py ``test_runt_pulse_writes_its_csv`` and
       ``test_full_adder_sum_runt_writes_its_csv``.
   * - R13
     - at gmin 1e-15 S nor3_4 with A&!B&!C reads 0.4445 pW, against 0.3964 pW at 1e-19 S
       (12 % high), and !A&B&!C and A&B&!C 6 % high. Only the cell mean had been checked.
     - low
     - the leakage deck takes every state at 1e-18 S and again at 1e-19 S, and characterise
       fails when any state moves by more than 1 % between them. nor3_4's states now agree
       within 0.12 %.
     - tests/test_decks.py (a state 1 % apart passes and just past it fails, in both
       directions, a missing state and a garbled line fail); every run of characterise.

7 Findings of the stage bench
=============================

Rows B1 and B2 were found while the stage bench was built. Rows B3 to B7 come from a review
of the built bench by a reviewer who had no part in it and read the statement of work, the
plan, the issue and the code, and who showed each fault with a run. Each changed the bench.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 18

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - one ngspice session a case spent 9 to 16 s on each inv_1 case, of which the transient
       took under 1 s, because loading the kit's model library takes about 7 s.
     - medium
     - the cases of one cell run in sets of up to 16 in one session. Before each transient
       the deck alters the PWL of every input and the pi load of every output. A lumped load
       is a pi of 1 ohm to a far node without capacitance, which carries no current.
     - tests/test_stage_bench.py (closed form through a set of two members, two sets of one
       cell, the alter lines of a set deck, a member without its raw file).
   * - B2
     - the case generator wrote the side inputs' logic values as volts, so a221oi_1 held A2
       at 1.0 V. Y then rests at 2.98 mV, outside the 1.8 mV settle band, and the solve ran to
       its 50,000-step limit at 64 us, which took 186 s.
     - medium
     - held inputs are written in volts, and the case reader accepts only 0 V or VDD. A solve
       that takes 200 steps at the largest step after the last input corner without ending
       fails and names its outputs' levels.
     - tests/test_stage_bench.py (hold of 1 V and 1.9 V fail); tests/test_solver.py
       ``test_a_stage_at_rest_off_its_rail_fails_by_count``.
   * - B3
     - the hand check took its expected crossings from the bench's own measuring code, so
       with swap_edge_thresholds.patch applied the unit tests and the bench still passed
       (buf_8 X rise slew -110.10 ps against -109.75 ps in ngspice, a pass).
     - high
     - the hand check reads the closed-form response at 0.9 V, 0.36 V and 1.44 V written as
       numbers, for each edge, with a positive slew. The bench fails any output whose levels
       are crossed out of order or whose slew is not positive.
     - ``test_bench_against_the_closed_form_of_a_linear_driver`` and
       ``test_swapped_slew_thresholds_fail_the_case``; the fault entry
       swap_edge_thresholds_stage_bench.
   * - B4
     - every ``arc:CELL:LABEL`` row waived a stage bench miss, so a row written for another
       check hid the buf_8 fault, and a row written for a signoff miss was called stale when
       the arc passed the bench.
     - medium
     - only a row whose reason begins with ``stage-bench`` waives a miss of this bench or is
       judged stale by it.
     - ``test_only_rows_of_this_bench_waive_a_miss``.
   * - B5
     - an inv_1 input with a runt pulse before its edge passed, because each mark was the
       first crossing of its own level, mixing the runt and the edge.
     - medium
     - the reader rejects an input that crosses mid-rail more than once. A switching output
       must cross each of its three levels once, in its own direction, on both sides.
     - ``test_an_output_that_crosses_a_level_twice_fails`` and the garbled-case tests.
   * - B6
     - two case files with the same case names, or two runs at once, shared an ngspice folder,
       and one read the other's waveforms (inv_1-001 at -92.8 %).
     - medium
     - every run gets a folder of its own, and a set's folder is named by its file's place in
       the run, its cell and its set number. The folder is removed when the bench passes.
     - ``test_two_sets_of_one_cell_keep_their_own_ngspice_runs``.
   * - B7
     - the reader accepted two loads on one output (navolt stamped both, ngspice kept one) and
       a case that drove an output and watched an input.
     - low
     - one load an output, the driven and held pins must be inputs and the watched ones
       outputs, and the arc label must name the switching pin, a switching output and the
       held values.
     - ``test_a_case_that_drives_an_output_fails`` and the garbled-case tests.


8 Findings of the characterisation speed work
==============================================

Rows S1 to S8 were found while every slew of an edge was put into one solve. Each changed
the solver, the tables or a test. Rows S9 to S14 come from a review of commit fac6b76 by a
reviewer who had no part in the change and who showed each finding with a run. It compared
every member of whole-edge batches of inv_1, nor3_4, a221oi_1 and buf_8 with its single
solve (worst 1e-13 relative), the currents, Jacobian and capacitances with the code of commit
2172c24 on 200 random voltage sets, and the interval search with searchsorted, and found them
sound, then tried one-token changes of the new code against the unit tests. The figures of the shared step and of the old look-ups come
from the code of commit 2172c24, the others from commit 94958bd with the bound in question
switched off where a row says so, each on one thread.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 18

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - with one step for the whole batch, every timing group of nor3_4 at all 15 slews of
       the falling edge (720 members) took 774 steps against about 220 for one slew, because
       every member landed on the corners of every other. It cost 191 ms a point against
       85 ms for the batches of one slew.
     - high
     - members are independent circuits, so each takes its own steps from its own
       truncation error and lands on its own corners only. A pass solves the members that
       have not ended, and a member leaves the chord iteration once it has converged. The
       same batch now takes 168 passes and 112 steps a member.
     - ``test_members_with_their_own_corners_keep_their_single_solves`` (three ramps and
       loads in both orders against their single solves); ``make bench``.
   * - S2
     - on its own steps, inv_1 with A falling over 0.87 ns into 8.4 fF gave a Y slew of
       246.1 ps against 242.2 ps with steps 100 times tighter (1.6 %). A step of 80 ps spanned
       the 20 % crossing, which is read by a straight line between samples. The shared step
       had hidden this.
     - high
     - a step is also refused when the error of a straight line across it at an output,
       a quarter of the step squared times the second divided difference, passes 1 mV.
     - ``test_the_line_bound_holds_between_samples_of_a_slow_edge``;
       ``navolt compare-libraries`` against main (results, section 12).
   * - S3
     - on its own steps, nor3_4 with B rising over 1.29 ns into 180 fF gave 3.196 fJ of fall
       energy against 2.887 fJ with steps 100 times tighter (11 %), because the truncation
       error was taken of node voltages only and the supply charge is integrated over the
       same steps.
     - medium
     - the truncation error of the charge each supply and input has delivered is bounded
       too, at 10 aC a step.
     - ``test_the_charge_bound_keeps_the_energy_of_a_slow_heavy_point``; ``navolt
       check-energy``.
   * - S4
     - the junction look-up took 7.2 ms a call for 34,560 terminals (23 % of a solve),
       because it gathered three capacitance and three current parts with their slopes and
       summed them by geometry at every call.
     - medium
     - each distinct terminal geometry of a cell has one capacitance and one current table
       with the geometry summed in when the stage is built. A look-up reads one value and its
       rise from the stacked tables.
     - tests/test_stm.py ``test_tables_load_in_si_units``; ``navolt check-devices``; the
       solver tests against ngspice.
   * - S5
     - ``searchsorted`` on the three table axes took 18 % of a solve with the Kuhn simplex.
     - medium
     - an axis is cut into bins as wide as its narrowest interval, each naming the interval
       that holds its start, and one comparison each way settles the edges. np.where, which
       costs several times a plain arithmetic step, is replaced by sums of comparisons in the
       simplex.
     - ``test_arithmetic_index_equals_searchsorted`` on every device table axis and on
       uneven axes, at grid points, inside each end, in the last interval and at random;
       ``test_a_value_just_outside_an_axis_fails_by_name``.
   * - S6
     - the capacitance table of four devices holds 29 columns on 407,385 points, 378 MB
       read at random, and expanding its rows back to 29 columns took a fifth of the
       capacitance evaluation.
     - low
     - the six columns that are zero in every model are dropped, the table is held in single
       precision in fF (2 fF reads back exactly), and the terms are taken from the kept
       columns directly.
     - ``test_tables_load_in_si_units``; ``navolt check-devices``; ``navolt
       compare-libraries`` against main.
   * - S7
     - every stage stacked the device tables again, 2.3 s each and three times in one
       characterisation.
     - low
     - one bank is kept for each set of device models, the last two at most because a bank
       of the full tables holds about 200 MB.
     - the step times of .ci/run.
   * - S8
     - tests/test_command.py pinned the fa_1 SUM runt crossing to navolt's own earlier figure,
       453.669 ps within 1 ps. With the bounds of S2 and S3 it reads 452.522 ps, and 449.790 ps
       with steps 100 times tighter, so the pinned figure was neither converged nor
       independent.
     - low
     - the test now checks that the table's crossing is the crossing of the waveform written
       to the CSV.
     - ``test_full_adder_sum_runt_writes_its_csv``.
   * - S9
     - the turn of a reversed device to its physical drain and source was untested: taking
       the drain-side junction table for both sides of a reversed device, and leaving Cds
       unswapped, passed every unit test.
     - medium
     - a test assembles the node currents and capacitance matrix of nor3_4, a221oi_1 and fa_1
       one device at a time in its own polarity, from the table's own columns in double
       precision, at 120 voltage sets reaching 0.4 V past the rails so that every device
       meets both orientations, and checks the Jacobian against central differences.
     - ``test_stage_matches_a_loop_over_its_devices`` (fails with either change).
   * - S10
     - the drain-side junction shift was untested: reading the source side's shift for the
       drain junction passed every unit test, though the two differ by up to 0.22 V.
     - medium
     - the bank's capacitances are checked against the table columns with unlike drain and
       source geometry.
     - ``test_bank_capacitances_match_the_table_columns_with_unlike_sides`` and S9's test.
   * - S11
     - the restart after an input corner was unpinned: keeping two points of history at a
       landing, taking the larger of the old and the start level after it, and growing the
       step with only a quarter of the line bound's room each passed every unit test.
     - medium
     - the acceptance and growth of a step are one function of the three figures. No error
       estimate may reach back across a corner, and the first step after a landing must be
       at the start level at most.
     - ``test_a_step_just_past_each_bound_is_refused``, ``test_a_step_grows_only_with_room_in_every_bound``,
       ``test_the_error_estimates_read_only_the_points_they_are_given``,
       ``test_the_first_step_after_every_corner_starts_small``.
   * - S12
     - the fa_1 runt test of row S8 no longer held its failing pin, against the rule that a
       failing case stays in.
     - low
     - the pin stands as a listed miss with its figures (452.522 ps against 453.669 ps within
       1 ps), and the runt crossing is compared with ngspice within the stage bench's bound
       (445.096 ps).
     - ``test_full_adder_sum_runt_keeps_its_pinned_crossing`` (strict xfail);
       ``test_full_adder_sum_runt_against_ngspice``.
   * - S13
     - ``navolt compare-libraries`` passed two libraries whose table indices differed.
     - low
     - a table whose indices differ fails, and so does one whose values do not fill them.
     - ``test_a_table_on_other_indices_fails``.
   * - S14
     - a member driven past the tables failed its batch in the name of another device and no
       member, and the exception paths of the chord iteration reset every member still
       iterating.
     - low
     - after a failed evaluation, each member is tried alone. Only the members outside the
       tables fail their step or are set back, and the message names the member, the device
       and the node.
     - ``test_rows_outside_the_tables_are_found_one_at_a_time``;
       ``test_a_member_driven_past_the_tables_fails_by_member_and_device``.

9 Findings of the later reviews of the plan
===========================================

The plan was reviewed twice more after the first cells were built: once on the path, the
multiple-input switching and the next release (findings 13 to 17), and once on playback, the
cause of a path stage, the eight-cell budget and the table margin (findings 18 to 28). The
table below holds every finding of those reviews. A part that is not built yet names the
pending row that carries it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 18

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 13
     - an inv_1 victim with 13.8 fF to an inv_4 aggressor is driven to -0.83 V, past the
       tables, and its first crossing jumps by 222 ps between offsets 10 ps apart.
     - high
     - not built yet. The coupling is at most half of the victim's capacitance, an excursion
       past the tables fails by name, and the delay is taken at the last crossing.
     - pending ``next:crosstalk``.
   * - 14
     - a current-factor variable counts the threshold spread twice, and differences taken
       about zero move the centre of the hvt pfet.
     - high
     - not built yet. One threshold variable per device, differences about the nominal
       delvto.
     - pending ``next:sensitivity``.
   * - 15
     - a series-stack skew point measured from the earlier input reads 283 ps, with a bound
       3.4 times that of the gate delay.
     - medium
     - every point is measured from the input that decides the output, the later one in the
       series and both-needed families and the earlier one in the either and different-stacks
       families, found from the two crossings whatever their order. The skew line of the
       budget counts 272 points.
     - ``test_deciding_input_in_either_order``, ``test_point_figures_from_hand_ramps``;
       ``make skew``.
   * - 16
     - report_checks prints "No paths found" on the unclocked chain.
     - medium
     - sta/path.tcl runs ``report_checks -unconstrained`` for each input edge, and navolt's
       report reader fails on that line.
     - ``test_no_paths_found_fails`` on a captured report; ``make path``.
   * - 17
     - 300 um of met1 gives under 10 ps of Elmore delay.
     - low
     - routing on met1 and met2 only, u5 and u6 placed 540 um apart, and the far-end Elmore
       delay of the longest net with its receiving pin read from the committed SPEF, which
       must be at least 10 ps. n5 gives 17.34 ps.
     - ``make path``, which fails below 10 ps; ``test_long_net_of_the_pair``.
   * - 18
     - inv_1 into nor3_4 A came out 9.7 % late in OpenSTA, because the pin capacitance is
       the charge over the whole swing.
     - medium
     - a third rerun replaces the receiving cell by its pin capacitance in the written
       library and names the receiver model where it removes most of the difference. On the
       chain it names a221oi_1 (u2) at both slews of the rising input.
     - ``test_cause_names_the_receiver_where_only_the_receiver_differs``; ``make path``.
   * - 19
     - a playback reference that makes up the grid load would need -1.75 fF at buf_8's
       lightest point.
     - high
     - the reference driver is loaded by the grid capacitor alone.
     - ``make playback``, whose sample holds the lightest grid load of every cell (128 of 128
       cases within the bound on commit 312425e, worst 0.29 of it).
   * - 20
     - inv_1 Y into nor3_4 A loaded directly misses the playback by 6.0 %, from the
       receiver's Miller charge.
     - high
     - the reference output is copied to the receiver by a unity voltage-controlled source.
       Loaded directly, a221oi_1 C1 moved buf_8's own delay by 5.24 % in the study of commit
       312425e.
     - every case of ``make playback``; the directly loaded figure of ``navolt playback
       --study`` (results, section 13).
   * - 21
     - a waveform written at the wrong place in time gives the same downstream delay.
     - medium
     - playback also compares the driver's own delay.
     - ``test_waveform_shifted_in_time_fails_on_the_driver_delay``; the planted fault of
       row E6.
   * - 22
     - the measured steps of the budget ran two at a time, and a line scaled by timing
       groups would alone pass the limit.
     - high
     - each line is measured with eight cells: the CI run of commit 4339f92 on two cores gives
       every step's own time against its line (results, section 9). check-energy runs its
       128 cases in sets of up to 16 a session, and the stage bench its 361 cases likewise.
     - the step times of .ci/run in results, section 9.
   * - 23
     - fa_1's whole-edge batch stopped at 6.7 ps with a_1091_413# held at the table edge of
       2.300 V. In ngspice that node reaches 2.393 V, and a_1091_47# -0.568 V.
     - high
     - the tables reach 0.65 V past each rail on every terminal, and the stage solver's node
       range is the same margin. check-devices passes over the widened range (results,
       section 2), once row T1 was fixed. fa_1 is characterised on its own grid.
     - ``navolt check-devices``; ``test_the_device_tables_reach_the_margin_on_every_terminal``;
       ``test_a_node_past_the_tables_fails_by_name_with_its_voltage``; the fa_1 peak cases of
       the stage bench (navolt 2.3920 V against 2.3923 V on a_1091_413#, -0.5672 V against
       -0.5676 V on a_1091_47#, at 5 ps).
   * - 24
     - one deck of 400 nor3_4 copies ran 49 core-minutes and 9.6 GB without finishing.
     - high
     - not built yet. The copies run in sets of 50, and CI runs inv_1 afresh with committed
       references for the larger cells.
     - pending ``next:sensitivity``.
   * - 25
     - a 0.6 V margin leaves fa_1's peak 7 mV of room, and an allowed capacitance error moves
       that peak by about 34 mV.
     - high
     - the margin is 0.65 V (row 23). The stage bench compares navolt's peak on the two
       floating nodes with ngspice's, within 5 % of ngspice's excursion past the rail. That
       bound guards the margin only: a uniform 5 % capacitance error moves the peak by about
       0.4 mV (review of commit 4339f92), so small capacitance errors are left to the device
       check and the timing figures.
     - the four fa_1 peak cases of the stage bench (worst share 0.01 of the bound);
       tests/test_stage_bench.py peak tests.
   * - 26
     - one fixed seed draws the same mismatch in every set of Monte Carlo copies.
     - high
     - not built yet. Each set has its own seed.
     - pending ``next:sensitivity``.
   * - 27
     - the Monte Carlo bound holds two sampling errors.
     - medium
     - not built yet. The drawn delvto of every copy is read back and used by navolt.
     - pending ``next:sensitivity``.
   * - 28
     - the sensitivity sweep would triple the device tables' time.
     - medium
     - not built yet. The sensitivity tables use a coarser grid.
     - pending ``next:sensitivity``.

10 Findings of the eight-cell work
==================================

Rows T1 to T4 were found while the margin was widened and the five cells were added. Rows T5
to T7 come from a review of commit 4339f92 by a reviewer who had no part in the change and
who showed each finding with a run, and from a reading of the tests. The reviewer also found
sound: no node of the eight cells passes 0.65 V at 5 ps and 0.5 fF on any input, side vector
and edge (worst fa_1 2.3923 V and -0.5677 V, then nor3_4 2.3840 V), and with every
capacitance pushed to the edge of the device check fa_1's peak rises by 27.2 mV, which leaves
30.5 mV; the sweep junction of row T1 against 150 forward-biased and 90 ordinary points with
fa_1's own geometries; the resistances of row T2 against ngspice's drop within 0.012 % for
all four sizes; the four fa_1 peaks; and check-energy with 128 cases in 14 sessions.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 18

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - with the 0.65 V margin, check-devices missed 77 points, all at Vbs above 0.58 V, by up
       to 8.5 times the allowance, and by as much at the tables' own grid points. The swept
       devices had no AD, AS, PD or PS, so ngspice gave the kit's subcircuit a default
       junction that passes 4.8 uA at 0.65 V of forward bias (pfet_01v8_hvt W=0.42, against
       64 nA with a cell's own geometry). Its conductance, 1.5e-4 S, coupled the bulk to the
       inner source through the 783 ohm series resistance, and the table's gate-bulk
       capacitance at (2.9 V, 0.0125 V, 0.65 V) came out 0.065 fF, where an AC run with the
       cell's geometry gives 0.013 fF.
     - high
     - the swept devices carry a negligible junction (1e-6 um2 and 1e-6 um). The junctions
       are tabulated apart per geometry, as before.
     - ``navolt check-devices`` over the widened range (results, section 2).
   * - T2
     - the series resistances were estimated at every grid point from the drop across them,
       dividing by the channel current less the junction currents, which cancel near Vds = 0
       in forward bias.
     - medium
     - under rdsmod 0 the resistance is the diffusion sheet resistance times its squares
       (783 ohm for pfet_01v8_hvt W=0.42, 125 ohm for nfet_01v8 W=0.65), so each device takes
       the median of the drops where the channel carries at least 10 uA and no junction is
       forward biased.
     - tests/test_tables.py (resistances unswapped, forward-biased points without effect, a
       point just under 10 uA left out, a sweep without a clean point failing).
   * - T3
     - the table cache was keyed by the deck, the model library and ngspice's version only,
       so a change to the post-processing in tables.py loaded stale tables. The review of this
       change then raised sw_vth0 of nfet_01v8 by 0.1 V in a copy of the kit, which cut the
       current at Vgs = Vds = 1.8 V by 38 %, and the key did not change, because
       combined/sky130.lib.spice holds little but .include lines.
     - medium
     - the key holds the source of tables.py and every model file that the library includes
       or loads a section of, however deep (194 files, 3.5 MB), and the Makefile rebuilds the
       tables when any of them changes.
     - tests/test_tables.py (a change two includes deep changes the key, a section header is
       not a file, a missing include fails by name).
   * - T4
     - ABC maps nothing onto inv_1 and nand2_1 alone ("Library with only 2 cell classes")
       nor onto inv_1, nand2_1 and nor3_4 (status B, no buffer found).
     - medium
     - the library keeps buf_8 beside inv_1 and nand2_1, and ``navolt map`` names the three
       kinds ABC needs when it fails.
     - ``make map`` in CI.
   * - T5
     - at the threshold-band cell centres of Vbs 0.375 V, 0.544 V and 0.644 V, 134 of 10,368
       points of the four devices miss the device check's bound, the worst by 4.61 times
       (pfet_01v8_hvt Cds at the drain at 0.581 V, 0.031 V, 0.644 V). With the 0.05 V Vbs step,
       pfet_01v8_hvt W=1 at 0.755 V, 0.064 V, 0.566 V missed by 2.46 times (-0.1555 fF against
       -0.1385 fF), and check-devices' own points, which hold one point in that band, did not
       see it. ngspice's own Cds there jumps by 0.025 fF between Vbs 0.555 V and 0.5575 V, so
       no grid line spacing removes the miss next to that jump.
     - medium
     - not met. Vbs is swept in 12.5 mV steps above 0.5 V, which brings the review's point to
       0.25 of its allowance and leaves the eight cells' tables unchanged. The remaining misses
       need finer Vgs and Vds steps near threshold at forward bias, where only fa_1's floating
       nodes go (0.59 V past the rail for a few picoseconds, with peaks within 0.4 mV of
       ngspice).
     - listed miss ``test_the_forward_biased_threshold_band_is_within_the_bounds``;
       ``test_pfet_w1_at_a_forward_biased_point_near_threshold``.
   * - T6
     - Section 4.1 of the plan says the kit runs rdsmod 1 with 125 to 260 ohm, and its grid
       table starts Vbs at -2.45 V. Every bin of both models has rdsmod 0, pfet_01v8_hvt
       W=0.42 has 782.8 ohm a side, and the code starts Vbs at -2.5 V. Section 11 counts about
       220 stage cases and eight energy sessions, against 361 and 14.
     - low
     - the README and row T2 give the kit's figures, and results, section 9, the measured
       counts and times. The plan itself is read-only to this project.
     - results, sections 2 and 9.
   * - T7
     - ``pytest.approx(x, rel=...)`` keeps pytest's absolute tolerance of 1e-12, so a value in
       seconds was held only to about 1 ps and one in farads or joules not at all (116 calls in
       13 test files, for example the device check's floor of 4.63e-18 F).
     - medium
     - every approx without an absolute tolerance takes abs=0, and keeps pytest's relative
       tolerance of 1e-6 where it gave none. Every test passed on the stricter tolerances.
     - the unit tests in CI.

11 Findings of the ECSM and playback work
=========================================

Rows E1 to E6 were found while the ECSM groups, the playback bench and the renewal of
left-out arcs were built, and while CI was repaired after the run of commit cbf6674 failed.
Rows R1 to R3 come from a review of commits bff39a3 to 7d42b1d by a reviewer who had no part
in them and who showed each finding with a run. The reviewer also found sound: the 50 % level
time of every written waveform of the 64 groups against cell_rise and cell_fall (within
2e-16 ns) and the 20 % to 80 % times against the transition tables (within 1e-5 ns, print
rounding); the reference's ramp, side inputs, other outputs' loads and copy source against
characterisation; 112 further cases at the four grid corners of two groups of every cell,
none failing and none stopped by ngspice; a swapped edge and a load index one off, each
caught; and the memory fix, since the stage bench is the only pool that forks after the
device tables are loaded. The reviewer found no ECSM format text against which to check the
time origin and level order, so that part was not checked.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 18

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - E1
     - CI of commit cbf6674 ran ``make -j$(nproc) test`` on a machine of more than two cores,
       and the kernel killed the unit tests (exit 137) and a stage-bench worker of signoff's
       fault runs. ``make -j8 test`` here used 23.8 GB of 24 GB. Every stage-bench worker
       stacked its own device bank, so the bench alone peaked at 10.4 GB on eight workers.
     - high
     - the bank is stacked before the workers fork, so they share its pages. The bench then
       peaked at 2.1 GB, and ``make -j8 test`` at 13.9 GB with playback and the full arcs run
       added. A fresh build on every core still reached 19.0 GB for a few seconds while
       several steps loaded the tables at once, each process peaking at 2.2 GB as it stacked
       its capacitances in double precision. Each model is now cast to single precision on
       its own, which brings that peak to 1.3 GB with the same values.
     - ``test_the_bank_is_stacked_before_the_workers_fork``; ``make -j8 test`` on commit
       1eaee71 (6.5 min, 851 unit tests passed); .ci/run on every core of commits 7f890d8
       and 17cadac (17.4 GB and 19.0 GB at the most) and of the commit that casts each
       model on its own.
   * - E2
     - buf_8 A to X rising at 5 ps into 0.5 fF passes the 1 % level at 1.62 ps, falls back
       through it at 5.76 ps, and rises at 44.89 ps, because the fast input couples to X. A
       rule of one pass a level failed the build of buf_8.
     - medium
     - the first level alone may be passed and passed back before the edge, and its last
       pass is written. Every other level must be passed exactly once, in the edge's
       direction.
     - ``test_a_bump_past_the_first_level_keeps_its_last_pass`` and
       ``test_a_bump_past_the_second_level_fails``; the playback case buf_8-000 (5 ps,
       0.5 fF).
   * - E3
     - the first whole playback run failed mux2i_2-005 and mux2i_2-007, because ngspice
       stopped before fa_1 SUM switched, and fa_1 is slow from CIN.
     - medium
     - each run lasts until the receiver's own written waveform at the driver's slew has
       passed its last level, with a margin.
     - ``make playback``.
   * - E4
     - fa_1 CIN to SUM with A = B = 1, rising at 1.5 ns into 140.9 fF, outside the CI sample:
       with a 1 ps maximum step ngspice stopped at 4.46733 ns, a corner of the played PWL,
       with "Timestep too small". The corners carry the six digits of the Liberty times, a
       10 fs lattice that a 1 ps step can meet within rounding.
     - medium
     - playback steps at most 0.9961827 ps, off that lattice.
     - ``test_slow_full_adder_edge_runs_past_its_late_corner``, on two-point libraries of fa_1
       and nor3_4 committed in tests/cases/playback.
   * - E5
     - the full-library arcs run and the whole signoff run both wrote build/signoff/navolt,
       which signoff empties at the start of a run, and they run side by side under
       ``make -j``. A name taken from the library variable cannot hold the slash of full/tt.
     - medium
     - the full-library run writes to build/signoff/navolt-full with signoff's ``--out``.
     - ``make renew-arcs`` in ``make test``.
   * - E6
     - the playback gate had no planted fault. ECSM times written from the start of the input
       ramp instead of its delay threshold leave every NLDM table as it is, so signoff's arcs
       check cannot see them.
     - medium
     - a [[fault]] entry plants that bug and runs ``navolt playback buf_8``, which fails on the
       driver delay (buf_8 A to X falling, 392.26 ps against 215.52 ps, 16.4 times the
       bound).
     - signoff's faults check (7 of 7 caught in the run of commit 3cf70d2).
   * - R1
     - every time of the 128 sampled waveforms squeezed by 15 % about its 50 % crossing makes
       each slew three times the bound short, yet inv_1 and buf_8 passed whole (worst 0.99 and
       0.51 of the bound) and 6 of the 12 groups of o2bb2ai_1 and all of mux2i_2 passed,
       because their receivers hardly answer to the input slew.
     - medium
     - a fourth figure, the driver's slew, compares the played waveform's 20 % to 80 % time
       with the reference driver output's, within the same bound. Its worst case in the sample
       is 0.08 of the bound.
     - ``test_waveform_squeezed_in_time_fails_on_the_driver_slew`` (13.3 % of a 15 ps slew,
       both ways); ``make playback``.
   * - R2
     - an arc that misses both signoff's arcs check and a bench could stand only once, and a
       row of the bench's reason made renew-arcs pass while signoff's miss had no row.
     - medium
     - an arc stands once for each gate it misses, and renew-arcs requires a row whose reason
       starts with signoff for every arc that misses signoff's items, whatever other rows the
       arc has.
     - ``test_a_bench_row_does_not_stand_for_a_signoff_miss`` and
       ``test_an_arc_may_stand_once_for_each_gate``.
   * - R3
     - a bump before the edge that passes the 1 % level and returns is dropped without a word
       up to just under 5 % of VDD (88 mV in a synthetic rising output).
     - low
     - not changed. The bump is bounded by the 5 % level, past which the build fails. Its
       height is not reported.
     - ``test_a_bump_past_the_second_level_fails``.

12 Findings of the path work
============================

Rows P1 to P9 were found while the path of use case 4 was built: the routed chain, the SPEF
reader, navolt's ngspice deck of the path, OpenSTA's runs with the SPEF and the SDF, and the
second route through OpenSTA's write_path_spice. Each was shown by a run of the tool named in
it. Rows V1 to V6 come from a review of commits e311e8a to 7aef36d by a reviewer who had no
part in them and who showed each finding with a run. Row V2 adds a fourth rerun to the three
of the architecture's Section 7.4. The reviewer also found sound: the layout run again (no
violation, files the same but for the ``*DATE`` line), the chain's arcs, side inputs and senses
against the architecture's Section 7.1, the stage model (driver, tree, receiver with its own
net's total, fa_1's COUT loaded), the time origin of the three timers, the waveform thinning
(0.5 mV moves the path end by 0.46 ps against no thinning), the cause rule against Section
7.4, the independence of the second route, and the planted SPEF fault. It did not run .ci/run,
the second route at 400 ps, or a chain with coupling between two switching nets, which the
committed layout does not have.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 18

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - OpenSTA's write_path_spice reads its subcircuit file itself and takes the last word of
       each of Magic's capacitor lines (0.00239f) for a subcircuit it cannot find.
     - medium
     - OpenSTA is given a stub of each cell, its .subckt line in the extracted port order and
       .ends, and navolt puts the extracted netlists in place of the stubs in the deck it
       writes.
     - ``test_stub_text_holds_only_subckt_lines_in_extracted_order``,
       ``test_rewrite_puts_the_extracted_cells_in_place_of_the_stubs``; ``make path``.
   * - P2
     - the deck of write_path_spice leaves out the set_load of the output port, so the
       chain's path arrival through it came out 4.8 % (rising input) and 4.5 % (falling)
       short of navolt's deck, for a reason that has nothing to do with the wiring.
     - medium
     - navolt adds the case's 10 fF on the output port to OpenSTA's deck.
     - ``test_rewrite_adds_the_output_load``; ``make path`` (both edges within 0.01 %).
   * - P3
     - on the SDF-annotated chain the worst path from ``in`` ended at fa_1's unloaded
       u4/COUT and not at ``out``.
     - medium
     - sta/path.tcl reports the path from the input to the output port.
     - ``make path``, whose SDF figures read the arrival at ``out``.
   * - P4
     - report_dcalc prints every when group of an arc without its condition, so the enabled
       group cannot be told from its text.
     - medium
     - sta/path.tcl writes report_edges, with the conditions and disabled flags, before
       report_dcalc in the same file, and the reader pairs the two lists by their delays and
       takes the one enabled group.
     - ``test_dcalc_picks_the_enabled_when_group`` and the tests beside it.
   * - P5
     - report_net with four digits in pF steps by 0.1 fF, which is 3 % of n1's 3 fF, too
       coarse for the 1 % net capacitance gate.
     - low
     - report_net is run with six digits.
     - ``test_net_with_parasitics_hand_read``; ``make path``.
   * - P6
     - ngspice folds case, so a pin node written u2_A1 would be the port u2_a1.
     - medium
     - SPEF nodes are written instance.pin and net.index in ngspice, and a deck fails by name
       where two nodes would share a name.
     - ``tests/test_path_deck.py``.
   * - P7
     - OpenRCX writes every coupling capacitor in both of its nets, five of them with a value
       of exactly 0.
     - low
     - the reader accepts a zero capacitor, and navolt's deck writes each pair once and fails
       where the two listings differ. In navolt's solve a coupling is grounded in the net
       that lists it.
     - ``tests/test_path_deck.py``; ``test_switching_couplings_once_each``.
   * - P8
     - two runs of ``make path-layout`` write SPEF files that differ in the ``*DATE`` line, which
       OpenROAD stamps with the time of the run.
     - low
     - not changed, because the files are never edited after they are written. The rest of
       the SPEF and the whole DEF are the same from run to run.
     - tests/cases/path/README.
   * - P9
     - the path gates had no planted fault. A SPEF capacitance unit misread by navolt's
       reader moves navolt and its own ngspice deck alike, so the two still agree.
     - medium
     - a [[fault]] entry plants that bug (PF read as FF) and runs ``navolt path --check``.
       The net capacitance gate (n5 at 2.43 fF against 48.91 fF), OpenSTA's path arrivals
       against ngspice (up to 30.7 %) and the long net's Elmore floor fail.
     - signoff's faults check.
   * - V1
     - the SDF gate compared only the arrival at ``out``. With u1's IOPATH dropped OpenSTA fell
       back to the library and moved ``out`` by 0.4 ps, and with n5's INTERCONNECT delay moved
       into u5's IOPATH the arrival was unchanged, so both passed.
     - high
     - every timed arc, with its COND, and every chain net must be in OpenSTA's
       report_annotated_delay list, and the annotated arrival at every pin of the path must be
       navolt's within 1 ps.
     - ``test_sdf_with_a_net_delay_moved_into_the_cell_fails_at_the_pin``,
       ``test_sdf_with_a_missing_iopath_fails_by_name``,
       ``test_unannotated_names_each_missing_entry``; ``make path``.
   * - V2
     - u6 at the rising 20 ps input (navolt 202.90 ps, OpenSTA 191.80 ps) was put down to the
       input waveform's shape, since a ramp of navolt's own slew gave 196.91 ps. But OpenSTA's
       slew at u6:A1_N is 78.2 ps against 89.6 ps in navolt and 89.8 ps in ngspice, and a ramp
       of OpenSTA's slew gave 191.62 ps, so OpenSTA's slew at the far end of n5 is the cause.
     - medium
     - a fourth rerun drives the stage with a ramp of OpenSTA's slew at its input and the same
       delay-threshold crossing, and names the input slew from the stage before. The cause
       table prints both input slews. On the chain it now names that cause for u6.
     - ``test_cause_names_the_upstream_slew_where_only_the_input_slew_differs``; ``make path``.
   * - V3
     - at commit 7aef36d signoff/pending still held ``path:chain`` and
       ``read:spef-sdf``, rows 16 to 18 above still said not built, and doc/ held no table of
       the path.
     - medium
     - the rows were removed, rows 16 to 18 name their tests and runs, and the results'
       section 14 holds the per-stage and cause tables with the run that made them.
     - ``navolt check-pending`` in CI; doc/results.rst, section 14.
   * - V4
     - the 10 ps floor of the long net's Elmore delay and the 5 % limit that starts the
       reruns had no test just inside and just past them.
     - low
     - both are small functions with such tests.
     - ``test_elmore_floor_edges``, ``test_stage_limit_edges``.
   * - V5
     - a SPEF net whose two pins no resistor joins was read, and ``navolt path`` then stopped in
       numpy with "Singular matrix".
     - low
     - the solve checks that every node of a net reaches its driver through resistors, and
       fails by name, with the same check as navolt's ngspice deck.
     - ``test_a_net_whose_pins_no_resistor_joins_fails``.
   * - V6
     - the default number of workers was the machine's core count, 8 under ``taskset`` to two
       cores, and ``--slew``, ``--edge`` and ``--load`` were dropped without a word with
       ``--check``.
     - low
     - the workers follow the process's CPU affinity, as the other benches do, and those
       options are refused with ``--check``.
     - ``test_check_refuses_a_slew_edge_or_load_of_its_own``.
   * - V7
     - OpenSTA's report_checks prints, at a pin, the larger of its min:max slew pair. At u6/Y
       rising it gives 300.9 ps, where report_dcalc gives 159.7 ps for the enabled arc and
       ngspice 159.9 ps.
     - low
     - not changed, because no gate reads OpenSTA's slew at the output. The report says so
       above its tables.
     - build/path/report.txt.

13 Findings of the multiple-input switching work
================================================

Row M1 was found while the skew bench of a221oi_1 was built. Rows W1 to W6 come from a review
of commits 8e25514 and 002c478 by a reviewer who had no part in them and who showed each
finding with a run. The reviewer also found sound: the four families against the
architecture's Section 8 (inputs, edge, held inputs, deciding rule, and the output edges at
DC), the sign of the skew, the delay measured from the deciding input's crossing whatever the
order, the single-input reference (arc, when vector, table, units and interpolation, read
again from the Liberty on its own), the tied-input check as a second ngspice deck that would
catch a factor of 2 in the speed-up, and the ngspice stop time. It did not run .ci/run, signoff
or points away from the committed ones.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 18

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - a skew deck of its own would repeat decks/stage_tran.sp line for line, because the
       stage bench's sets already run any members of one cell in one session with ``alter``
       lines between them.
     - low
     - the skew points run through the stage bench's set runner on decks/stage_tran.sp, and
       no decks/skew_tran.sp is written.
     - ``make skew``.
   * - W1
     - at commit 002c478 doc/ held no skew curves, row 15 above still said not built, and
       the README did not say that the stage deck is reused.
     - medium
     - the results' section 15, row 15 and the README's section 3 were written.
     - doc/results.rst, section 15.
   * - W2
     - at zero skew both inputs cross together, and the single-input reference was picked by
       pin name. The different-stacks curve at 50 ps and 5 fF then reported -45.92 ps beside A1
       alone, where C1 alone, the faster arc, decides the output.
     - medium
     - at zero skew the faster of the two arcs stands beside a curve that the earlier input
       decides and the slower beside one that the later input decides.
     - ``test_zero_skew_stands_beside_the_arc_that_decides``.
   * - W3
     - signoff runs a fault's command on a clean copy and on the patched one, so the skew fault
       ran the whole bench twice, about 6 minutes on two cores beside a 4-minute line, and the
       path fault the whole path twice.
     - low
     - the skew fault runs one curve (tests/cases/skew/either.toml, with ``--cases``) and the
       path fault one input slew (tests/cases/path/chain_20ps.toml). Each still fails on the
       patched copy.
     - signoff's faults check.
   * - W4
     - a case file with a NaN slew, an infinite load, a held input of false, a held input that
       also switches, or a skew of -900 ps was read, and the last stopped in the solver with a
       message that named no curve.
     - low
     - each fails by name when the cases are read.
     - ``test_garbled_cases_fail``.
   * - W5
     - an error at one point named neither its curve nor its skew, and the patch of the skew
       fault said that the 5 % or 2 ps bound catches it, where a negative delay stops the run
       first.
     - low
     - every point's measure names its curve, skew and timer when it fails, and the patch says
       what catches it.
     - ``test_a_point_that_fails_names_its_curve_skew_and_timer``.
   * - W6
     - the choice of the tied-input curve, of the largest effect, the tie of two equal crossings
       and a falling-input family had no test.
     - low
     - each has a test with unequal values in both orders.
     - ``test_tied_curve_is_the_fastest_lightest_either_curve_in_any_order``,
       ``test_largest_effect_either_sign_in_any_order``,
       ``test_deciding_input_at_equal_crossings_is_one_of_them_by_name``,
       ``test_point_figures_of_falling_inputs``.
