==============
navolt results
==============

1 Library
=========

The tt library holds the eight cells of the plan, characterised at 25 C and 1.8 V on their
Magic extractions: a221oi_1, mux2i_2, fa_1, nor3_4, o2bb2ai_1 and buf_8 of the statement of
work, and inv_1 and nand2_1, without which ABC maps no design. The table below gives the
timing groups and the committed indices of each cell. Every index starts at 5 ps and 0.5 fF
and ends at 1.5 ns and at the load whose output transition at 5 ps is 1.5 ns.

.. list-table::
   :header-rows: 1

   * - cell
     - timing groups
     - slew points
     - load points
     - top load
     - top-load transition
   * - a221oi_1
     - 21
     - 15
     - 10
     - 42.5 fF
     - 1,500 ps
   * - mux2i_2
     - 6
     - 15
     - 11
     - 135.5 fF
     - 1,499 ps
   * - fa_1
     - 18
     - 11
     - 7
     - 140.9 fF
     - 1,500 ps
   * - nor3_4
     - 3
     - 15
     - 16
     - 180 fF
     - 1,485 ps
   * - o2bb2ai_1
     - 12
     - 13
     - 11
     - 68.8 fF
     - 1,499 ps
   * - buf_8
     - 1
     - 12
     - 8
     - 1,130 fF
     - 1,495 ps
   * - inv_1
     - 1
     - 16
     - 18
     - 141 fF
     - 1,495 ps
   * - nand2_1
     - 2
     - 15
     - 12
     - 140.3 fF
     - 1,500 ps

The 64 timing groups follow from the functions that navolt finds by DC solves of each cell's
transistors. The top-load transitions come from ``navolt check-grid`` on the libraries of
commit 4339f92. The top loads of the five cells added last were found by navolt solves at
5 ps on nine loads from 20 fF to 400 fF, interpolated in log-log, which ``refine-grid
--start`` now does on thirteen loads.

Every transition table carries an ECSM waveform at each of its grid points, 17,412 in the
eight cells of commit 93512c6 (a221oi_1 6,300, o2bb2ai_1 3,432, fa_1 2,772, mux2i_2 1,980,
nor3_4 1,440, nand2_1 720, inv_1 576 and buf_8 192), and the per-cell files grew to 6.8 MB
in all. OpenSTA and Yosys read them without a warning in signoff's liberty check.

In the signoff run of commit 4339f92 every one of its 573 delay and slew items, at a grid
point and between grid points of every table, lies within 5 % or 2 ps of ngspice, and the six
planted-fault entries were each caught. ``navolt map`` maps the 4-bit ripple-carry adder of
tests/cases/map onto 13 inv_1, 26 nand2_1, 1 nor3_4 and 3 o2bb2ai_1 and proves the 43-cell
netlist equal to its source (all five output equivalences, and the miter at the first of
four steps).

2 Device tables
===============

The tables reach 0.65 V past each rail on every terminal: Vgs from -3.1 V to 3.1 V, Vds to
3.1 V and Vbs from -2.5 V to 0.65 V, in steps of 12.5 mV above 0.5 V, where the junctions are
forward biased. Each device is checked at 3,656 points: 200 fixed-seed points off the grid,
some in the last interval of every axis, and the threshold-band map at Vbs near 0 V, -1 V
and -2 V. The table below gives the worst quantity of each device as its error over the
allowance (current 5 % or 1 uA, capacitance 5 % or 0.0046 fF). It comes from ``navolt
check-devices`` on the tables of commit 1e3bd33, which found no point
outside the bounds.

.. list-table::
   :header-rows: 1

   * - device
     - worst current, at (Vgs, Vds, Vbs) in V
     - worst capacitance, at (Vgs, Vds, Vbs) in V
   * - nfet_01v8 W=0.42
     - 0.511 (0.883, 3.085, 0.635)
     - 0.323, Cds at the drain (0.644, 0.019, -0.050)
   * - nfet_01v8 W=0.65
     - 0.511 (0.883, 3.085, 0.635)
     - 0.464, Cds at the drain (0.706, 0.019, -2.050)
   * - pfet_01v8_hvt W=0.42
     - 0.054 (2.307, 0.335, 0.641)
     - 0.350, Cds at the drain (0.681, 0.019, -0.050)
   * - pfet_01v8_hvt W=1.0
     - 0.196 (2.885, 0.011, 0.642)
     - 0.817, Cds at the drain (0.856, 0.019, -2.050)

With the margin first widened, the same check missed 77 points, every one at Vbs above
0.58 V, by up to 8.5 times the allowance (Cgb of pfet_01v8_hvt W=0.42 at 3.06 V, 0.03 V,
0.65 V: 0.053 fF against 0.013 fF). The tables were wrong at their own grid points, because
the swept devices carried the kit's default junction (doc/design_review.rst, row T1).

The threshold-band map at forward bias is not met. At its cell centres of Vbs 0.375 V,
0.544 V and 0.644 V, 134 of 10,368 points of the four devices miss, the worst by 4.61 times
the allowance, mostly Cds near threshold at low Vds (row T5). It stands as a listed miss in
tests/test_checkdev.py. The point of the review at which pfet_01v8_hvt W=1 missed by 2.46
times on the 0.05 V Vbs step (0.755 V, 0.064 V, 0.566 V) lies within 0.25 of the allowance
on the 12.5 mV step, and a unit test holds it there.

Widening the margin and the fixes of rows T1, T2 and T5 leave the three cells that were
signed off before within ``navolt compare-libraries``' bound: every delay and transition
entry of inv_1, nor3_4 and buf_8 moved by at most 0.001 % against main at commit 77b85df, and
the largest energy change is 0.04 %. The step of 12.5 mV above 0.5 V moved no delay or
transition entry of the eight cells by more than 0.00 of that bound against the build of
commit 6fe828e.

3 Agreement with ngspice
========================

In the CI run of commit 4339f92 (section 9) ``signoff run`` passed on the eight cells. Its
573 delay and slew items, at a grid point and between grid points of every table of the 64
timing groups, lie within 5 % or 2 ps of ngspice, and its six planted-fault entries were each
caught: the threshold swap by arcs and by the stage bench, cap_units by the refused build and
by check-devices, and the buf_8 Cgd fault by arcs and by the stage bench. 736 unit tests
passed and three listed misses failed as expected. The stage bench passed on its 361 cases
(section 10), and ``navolt check-energy`` on its 128 points, the worst 1.33 % from ngspice
(nor3_4 B to Y fall at 212 ps and 180 fF, 3.311 fJ against 3.268 fJ).

4 Agreement with the kit
========================

signoff's median error against the kit's tt tables is 6.85 % over 31,792 entries of the
eight cells in the CI run of commit 4339f92, against a limit of 10 %. The table below gives
each cell's own median, worked from the same run's reference.tt.csv, with the median signed
error of its rise and fall tables (navolt less the kit, over the kit).

.. list-table::
   :header-rows: 1

   * - cell
     - entries
     - median error
     - cell_rise and rise_transition
     - cell_fall and fall_transition
   * - a221oi_1
     - 11,760
     - 5.61 %
     - -0.9 %, -1.1 %
     - +1.6 %, -2.4 %
   * - mux2i_2
     - 3,360
     - 11.04 %
     - -13.6 %, -15.9 %
     - -6.0 %, -7.4 %
   * - fa_1
     - 5,040
     - 8.05 %
     - +9.0 %, +10.5 %
     - +2.7 %, +3.9 %
   * - nor3_4
     - 2,520
     - 7.81 %
     - -7.7 %, -10.0 %
     - +2.6 %, -5.4 %
   * - o2bb2ai_1
     - 6,336
     - 5.34 %
     - +6.3 %, +6.1 %
     - +0.8 %, -2.3 %
   * - buf_8
     - 352
     - 7.28 %
     - -6.2 %, -13.8 %
     - -3.5 %, -8.7 %
   * - inv_1
     - 1,080
     - 9.84 %
     - +25.8 %, +16.3 %
     - -3.5 %, +0.9 %
   * - nand2_1
     - 1,344
     - 8.59 %
     - +17.7 %, +15.5 %
     - +5.0 %, +6.6 %

The limit holds for the library, not for each cell. mux2i_2 is the one cell past 10 % on its
own: its output rises 14 % to 16 % faster than the kit's tables say, while every one of its
items in signoff's arcs check lies within 5 % or 2 ps of ngspice on the same extracted
netlist. inv_1 and nand2_1 go the other way, 16 % to 26 % slow on their rise, which row N6 of
doc/design_review.rst puts down to the hvt pfet model being weaker than the one the kit was
characterised with. The cause of the difference for mux2i_2 was not looked into further.

5 Grid refinement
=================

``navolt refine-grid`` started from 8 geometric slew points and 7 geometric load points and
split every interval whose midpoint or cell centre missed bilinear interpolation by 2 % or
0.4 ps. The rounds below come from the refine-grid runs that wrote the committed indices,
on the device tables with a 0.6 V margin for inv_1 and nor3_4. buf_8's rounds come from the
refine-grid run of commit c3e16f9, whose third round split nothing, so it ran no fourth. The
rounds of a221oi_1, mux2i_2, fa_1, o2bb2ai_1 and nand2_1 come from refine-grid runs of the
code of commit 77b85df on the tables with the 0.65 V margin, before the fix of row T1, which
moved no delay or transition entry of the first three cells by more than 0.001 %. The worst
error is the largest miss over its allowance before the round.

.. list-table::
   :header-rows: 1

   * - cell
     - round 1
     - round 2
     - round 3
     - round 4
   * - inv_1
     - 8.76
     - 2.29
     - 1.02
     - 0.85, nothing split
   * - nor3_4
     - 8.33
     - 2.64
     - 1.15
     - 0.94, nothing split
   * - buf_8
     - 1.96
     - 1.32
     - 0.95, nothing split
     - not run
   * - a221oi_1
     - 3.77
     - 1.34
     - 0.97, nothing split
     - not run
   * - mux2i_2
     - 3.23
     - 1.32
     - 0.88, nothing split
     - not run
   * - fa_1
     - 1.50
     - 1.45
     - 0.93, nothing split
     - not run
   * - o2bb2ai_1
     - 3.28
     - 1.31
     - 1.00, nothing split
     - not run
   * - nand2_1
     - 3.89
     - 1.32
     - 0.90, nothing split
     - not run

6 Speed
=======

Characterisation solves every timing group of a cell at every slew of one input edge, over
every load, as one batch in which each member takes its own steps (design review, section 8).
``make bench`` times such a batch of nor3_4 with A, B or C falling (720 points) beside two
smaller ones, one point and every timing group over every load at 1.5 ns, and runs ngspice
on the same stages with a 1 ps maximum step and reltol 1e-4, one session for each arc and
slew. ngspice's cost is its own account of the transient analyses of a session (``rusage
trantime``), which leaves out the model load, and navolt's is the wall time of its solve
alone. Both run on one thread, and every navolt solve runs before ngspice starts. The table
below gives ``python -m navolt bench --jobs 4`` of commit 94958bd on this machine (8 cores,
four ngspice sessions at a time), for nor3_4 and, with ``--cell``, for inv_1 and buf_8.

.. list-table::
   :header-rows: 1

   * - cell
     - case
     - points
     - passes
     - steps a point
     - navolt ms a point
     - ngspice s a point
     - ratio
     - worst delay
   * - nor3_4
     - one point
     - 1
     - 132
     - 126
     - 1004
     - 0.726
     - 0.7
     - 0.04 %
   * - nor3_4
     - one slew
     - 48
     - 157
     - 114
     - 42.8
     - 1.928
     - 45.0
     - 0.11 %
   * - nor3_4
     - whole cell
     - 720
     - 168
     - 112
     - 15.2
     - 1.885
     - 123.7
     - 0.27 %
   * - inv_1
     - whole cell
     - 288
     - 104
     - 80
     - 5.30
     - 0.244
     - 46.0
     - 0.14 %
   * - buf_8
     - whole cell
     - 96
     - 191
     - 127
     - 31.2
     - 0.749
     - 24.0
     - 0.08 %

``python -m navolt bench --cell a221oi_1 --jobs 4`` of commit 4339f92 gives the largest
cell's rows below, from a run on four of the machine's cores while CI ran on two others and a
review on the last two. Its whole cell is every one of the 21 timing groups at all 15 slews
of the falling edge over all 10 loads.

.. list-table::
   :header-rows: 1

   * - cell
     - case
     - points
     - passes
     - steps a point
     - navolt ms a point
     - ngspice s a point
     - ratio
     - worst delay
   * - a221oi_1
     - one point
     - 1
     - 132
     - 125
     - 477
     - 0.203
     - 0.4
     - 0.04 %
   * - a221oi_1
     - one slew
     - 210
     - 153
     - 111
     - 7.05
     - 0.655
     - 93.0
     - 0.15 %
   * - a221oi_1
     - whole cell
     - 3,150
     - 158
     - 113
     - 3.41
     - 0.504
     - 147.7
     - 0.34 %

A pass solves one step of every member that has not ended, so its fixed cost of about 1 ms is
shared by all of them. The nor3_4 batch of the whole cell meets the aim of one hundredth of
ngspice's cost. inv_1 has two devices, so ngspice solves it in a quarter of a second and
navolt's cost a point, which falls with the devices less slowly than ngspice's, gives 46.
Every cell meets the plan's aim of ten times. The worst delay is navolt's against ngspice's
over every point of the batch.

The table below gives the profile of the falling edge of nor3_4 as ``navolt characterise``
solves it, before this change (15 batches of one slew, commit 2172c24) and after it (one
batch, commit 94958bd), as the processor time spent in each function itself under cProfile and
its share of the profiled solve. Both ran on one core each of this machine at the same time.
The last row is the wall time of the same solves without the profiler.

.. list-table::
   :header-rows: 1

   * - part
     - before
     - after
   * - junction look-up
     - 11.69 s, 15.3 %
     - 0.36 s, 2.7 %
   * - interval search on the table axes
     - 8.73 s, 11.5 %
     - 1.96 s, 14.6 %
   * - Kuhn simplex
     - 6.41 s, 8.4 %
     - 0.74 s, 5.5 %
   * - reading and blending the table corners
     - 6.19 s, 8.1 %
     - 1.37 s, 10.2 %
   * - stacking the device tables
     - 5.56 s, 7.3 %
     - once a process, before the solve
   * - currents and their Jacobian
     - 5.41 s, 7.1 %
     - 1.59 s, 11.9 %
   * - own-polarity terminal voltages
     - 3.74 s, 4.9 %
     - 0.54 s, 4.1 %
   * - chord iteration
     - 3.21 s, 4.2 %
     - 1.15 s, 8.6 %
   * - solve of the edge, wall time
     - 67.9 s, 94.2 ms a point
     - 12.4 s, 17.2 ms a point

What remains is spread over numpy calls on arrays of a few thousand devices, of which the
interval search and the table reads are the largest. Each pass also pays about 1 ms of
Python overhead, which a batch of 96 members (buf_8) still feels.

The earlier tables below come from batches of one slew on a shared step.

The table below gives two runs of ``python -m navolt bench`` with nor3_4 at 1.5 ns. The idle
run is of commit 4f5a8e6 with nothing else running. The busy run is of commit d00787a with
eight busy loops on the eight cores beside it, so each side had about half a core. A full
batch there is what the table above calls one slew.

.. list-table::
   :header-rows: 1

   * - run
     - case
     - points
     - steps
     - ms a step
     - navolt s a point
     - ngspice steps a point
     - ngspice s a point
     - ratio
   * - idle
     - one point
     - 1
     - 121
     - 5.06
     - 0.612
     - 3,200
     - 0.772
     - 1.26
   * - idle
     - full batch
     - 48
     - 211
     - 15.43
     - 0.068
     - 8,786
     - 1.599
     - 23.6
   * - busy
     - one point
     - 1
     - 121
     - 5.68
     - 0.687
     - 3,200
     - 1.127
     - 1.64
   * - busy
     - full batch
     - 48
     - 211
     - 20.91
     - 0.092
     - 8,786
     - 2.838
     - 30.9

The worst delay of navolt against ngspice in these runs is 0.09 %. The earlier figures of
this section (2.88 and 36.3) took ngspice's cost as a session's wall time less a model load
timed in another session, so they are not comparable with these.

The table below gives ``make bench`` of commit 7740586 on the idle machine for nor3_4, and
``python -m navolt bench --cell buf_8`` and ``--cell inv_1`` in the same sitting. A full
batch holds every timing group of the cell over every load, so a cell with one timing group
has as many members as load points.

.. list-table::
   :header-rows: 1

   * - cell
     - case
     - points
     - steps
     - iterations
     - ms a step
     - navolt s a point
     - ngspice s a point
     - ratio
   * - nor3_4
     - one point
     - 1
     - 121
     - 508
     - 5.10
     - 0.617
     - 0.553
     - 0.90
   * - nor3_4
     - full batch
     - 48
     - 211
     - 987
     - 13.64
     - 0.060
     - 1.791
     - 29.9
   * - buf_8
     - full batch
     - 8
     - 176
     - 869
     - 8.89
     - 0.196
     - 1.103
     - 5.64
   * - inv_1
     - full batch
     - 18
     - 181
     - 777
     - 7.17
     - 0.072
     - 0.297
     - 4.12

With batches of one slew, the one-group cells missed the ten-times aim of the plan, because
a batch of 8 or 18 members could not share the fixed cost of a step (about 5 ms).

7 Leakage
=========

The leakage power of an input state is the supply power of an ngspice operating point of
the extracted cell, and cell_leakage_power is the mean over all states. ngspice places its
gmin conductance across every junction. At its default of 1e-12 S the current through it is
larger than the leakage of the devices themselves in every state of nor3_4, and an operating
point at the default gmin reports up to 127 times the leakage of a state. At 1e-15 S it still
adds 12 % to A&!B&!C. A Liberty leakage figure must be the leakage of the devices, so the
leakage deck takes every state at 1e-18 S and again at 1e-19 S, and characterise fails when
any state moves by more than 1 % between the two.

The table below gives the leakage of nor3_4 in every state at three gmin values. The
1e-18 S column is the leakage_power that ``navolt characterise nor3_4`` wrote in the run of
this section's commit, whose 1e-19 S figures lie within 0.12 % of it. The 1e-15 S column is
the leakage_power written at commit 95b390b. The 1e-12 S column comes from the same leakage
step (``navolt.library.characterise.leakage``), called once from Python with a copy of the
deck whose gmin line reads 1e-12. signoff's leakage items of the run at 95b390b give the
same 1e-12 S and 1e-15 S figures for A&!B&!C (50.32 pW and 0.4445 pW) and !A&!B&C
(23.79 pW and 10.84 pW).

.. list-table::
   :header-rows: 1

   * - state
     - gmin 1e-12 S (pW)
     - gmin 1e-15 S (pW)
     - gmin 1e-18 S (pW)
   * - !A&!B&!C
     - 41.33
     - 2.489
     - 2.450
   * - !A&!B&C
     - 23.79
     - 10.84
     - 10.83
   * - !A&B&!C
     - 32.18
     - 0.528
     - 0.499
   * - !A&B&C
     - 23.79
     - 10.81
     - 10.80
   * - A&!B&!C
     - 50.32
     - 0.4445
     - 0.3968
   * - A&!B&C
     - 23.79
     - 10.81
     - 10.80
   * - A&B&!C
     - 32.18
     - 0.514
     - 0.4835
   * - A&B&C
     - 23.78
     - 10.81
     - 10.80
   * - cell mean
     - 31.39
     - 5.907
     - 5.882

8 Internal energy
=================

rise_power and fall_power hold the energy drawn from VPWR and VPB less the leakage of the
start and end input states. The charge is counted until every output lies within 0.1 % of
its rail and no node of the cell has moved by more than that band (1.8 mV) over the last
100 ps, and the charge still owed to a rising output is added. The load's C V^2 is taken off
a rising output. ``navolt check-energy`` runs ngspice on the extracted cell at the middle
slew and the top load of every timing group, for both output edges, saves every node, counts
the supply charge by the same rule and compares. The bound is 5 % of the ngspice figure.
ngspice runs the cases of a cell in sets of up to 16 in one session, because loading the
model library costs about 7 s, and the sessions are spread over a pool of worker processes,
each with its own run folder and one thread. A case whose output has not settled is run again
in a new set of the unsettled cases with four times the stop time, at most three runs in all, and then
fails by name.

On the eight cells, ``navolt check-energy --jobs 2`` of commit 4339f92 on two otherwise idle
cores compared 128 points in 14 sessions in 134 s. The table below gives the worst point of
each cell. Every point lies within 1.33 % of ngspice.

.. list-table::
   :header-rows: 1

   * - cell
     - arc
     - output edge
     - navolt (fJ)
     - ngspice (fJ)
     - error
   * - a221oi_1
     - C1 to Y, A1 = A2 = B1 = B2 = 0
     - fall
     - 0.6191
     - 0.6135
     - 0.92 %
   * - mux2i_2
     - A1 to Y, A0 = S = 1
     - fall
     - 3.0351
     - 3.0264
     - 0.29 %
   * - fa_1
     - A to SUM, B = CIN = 0
     - rise
     - 3.6337
     - 3.6249
     - 0.24 %
   * - nor3_4
     - B to Y, A = C = 0
     - fall
     - 3.3111
     - 3.2676
     - 1.33 %
   * - o2bb2ai_1
     - A2_N to Y, A1_N = 1, B1 = 0, B2 = 1
     - rise
     - 7.9012
     - 7.8882
     - 0.17 %
   * - buf_8
     - A to X
     - rise
     - 49.1565
     - 49.1002
     - 0.11 %
   * - inv_1
     - A to Y
     - fall
     - -0.3409
     - -0.3443
     - 0.98 %
   * - nand2_1
     - A to Y, B = 1
     - fall
     - 0.2636
     - 0.2603
     - 1.26 %

fa_1's point lies at 294 ps rather than the 212 ps of the other cells, because its grid has
eleven slews. When one input edge switches both outputs of fa_1, each output's
internal_power group holds the energy of the whole event. The kit's fa_1 also carries
internal_power groups of the same input on both COUT and SUM. The table below, from ``make check-energy`` on the code of commit
16fa0a5, gives every point of the first three cells with one session a case.

.. list-table::
   :header-rows: 1

   * - cell
     - arc
     - output edge
     - slew (ps)
     - load (fF)
     - navolt (fJ)
     - ngspice (fJ)
     - error
   * - inv_1
     - A to Y
     - rise
     - 212.1
     - 141
     - 7.2355
     - 7.2256
     - 0.14 %
   * - inv_1
     - A to Y
     - fall
     - 212.1
     - 141
     - -0.3436
     - -0.3443
     - 0.18 %
   * - nor3_4
     - A to Y, !B&!C
     - rise
     - 212.1
     - 180
     - 56.3202
     - 56.2836
     - 0.06 %
   * - nor3_4
     - A to Y, !B&!C
     - fall
     - 212.1
     - 180
     - 9.0599
     - 9.0352
     - 0.27 %
   * - nor3_4
     - B to Y, !A&!C
     - rise
     - 212.1
     - 180
     - 47.7944
     - 47.7573
     - 0.08 %
   * - nor3_4
     - B to Y, !A&!C
     - fall
     - 212.1
     - 180
     - 3.2839
     - 3.2676
     - 0.50 %
   * - nor3_4
     - C to Y, !A&!B
     - rise
     - 212.1
     - 180
     - 37.5901
     - 37.5494
     - 0.11 %
   * - nor3_4
     - C to Y, !A&!B
     - fall
     - 212.1
     - 180
     - -2.0227
     - -2.0267
     - 0.20 %

A falling output of nor3_4 with A or B switching leaves the pfet stack nodes near 0.9 V, and
they go on falling by sub-threshold conduction for microseconds, drawing from VPB at a rate
far below the band. That tail is left out of fall_power. In an ngspice run of the design
review (A rising at 212.1 ps into 180 fF, then held), the supply drew 8.64 fJ within 2 ns of
the edge, 10.11 fJ within 20 ns and 11.64 fJ within 1 us, against the table's 9.06 fJ. A full
cycle with both levels held for 1 us drew 67.64 fJ, and the table's rise and fall add up to
65.38 fJ, which is 3.3 % less. Where nor3_4 holds its inputs for much longer than a few ns
between edges, its internal energy is that much higher than the tables give.

9 CI
====

The CI runs below ran on two cores (``taskset -c 0,1``) with an empty HOME, in a fresh clone
beside a read-only copy of the shared folder, while other work ran on the machine's six other
cores. Commit 815a678 holds the eight cells. Commit 55b7b92 adds the ECSM groups, the playback
bench, the full-library arcs run with ``navolt renew-arcs``, and a seventh planted fault.
Commit 4507a23 adds the path of section 14 and an eighth planted fault, whose command runs the
whole path check. Commit c520950 adds the skew curves of section 15 and a ninth planted fault,
and runs the path and skew faults on one input slew and one curve. The table below gives each
step's own wall time beside its line in the plan's eight-cell budget. The steps of ``make lib``
and of ``make test`` run two at a time, so each step shares the two cores with another.

.. list-table::
   :header-rows: 1

   * - step
     - 815a678
     - 55b7b92
     - 4507a23
     - c520950
     - budget line
   * - device tables, one ngspice session
     - 2.2 min
     - 2.5 min
     - 2.1 min
     - 2.3 min
     - 3.6 min
   * - characterisation of the eight cells
     - 4.1 min
     - 3.8 min
     - 4.5 min
     - 3.7 min
     - 6 min
   * - check-devices and check-grid
     - 0.7 min
     - 0.7 min
     - 0.9 min
     - 0.7 min
     - 1.6 min
   * - unit tests
     - 5.6 min (744 passed, 4 listed misses)
     - 6.8 min (859 passed, 4 listed misses)
     - 7.0 min (1106 passed, 4 listed misses)
     - 7.1 min (1165 passed, 4 listed misses)
     - 6 min
   * - check-energy (128 points in 14 sessions)
     - 3.2 min
     - 3.6 min
     - 3.1 min
     - 3.4 min
     - 3 min
   * - stage bench (361 cases in 27 sessions)
     - 7.2 min
     - 5.0 min
     - 6.2 min
     - 5.3 min
     - 7 min
   * - ECSM playback (128 cases in 13 sessions)
     - none
     - 3.0 min
     - 4.0 min
     - 3.9 min
     - 3 min
   * - path (``make path``, four runs of three timers and the second route)
     - none
     - none
     - 2.5 min
     - 2.8 min
     - 3 min
   * - skew curves (272 points in 16 sessions, the tied-input check in two more)
     - none
     - none
     - none
     - 3.8 min
     - 4 min
   * - ``signoff run`` with its planted-fault entries, the full-library arcs run and
       ``renew-arcs``
     - 6.3 min (six faults, no second run)
     - 4.2 min (seven faults)
     - 7.9 min (eight faults)
     - 7.2 min (nine faults)
     - 7 min
   * - ``make map``
     - 0.1 min
     - 0.0 min
     - 0.1 min
     - 0.0 min
     - none
   * - ``make lib`` and ``make test``, wall time
     - 4.7 and 12.4 min
     - 4.8 and 13.6 min
     - 4.7 and 19.3 min
     - 4.7 and 19.7 min
     -
   * - total, wall time
     - 17.1 min
     - 18.4 min
     - 24.0 min
     - 24.5 min
     - 60 min

In the run of c520950 the unit tests, check-energy, playback and the signoff line ran over
their lines while they shared the two cores. signoff runs a fault's command on a clean copy and
on the patched one, so each of the path and skew faults times the chain or a curve twice.
signoff's faults check took 419 s for eight faults in the run of 4507a23, where the path fault
timed the chain at both slews, and 362 s for nine in the run of c520950. check-energy alone on
two idle cores took 2.2 minutes (section 8). The run of c520950 stays within the limit of 60
minutes by 35 minutes. Commit 4507a23 passed CI on six cores (``taskset -c 2-7``, ``make -j6``)
in 11.2 minutes, beside the two-core run, with 10.5 GB of the machine's 24 GB in use at the
most by both runs together, sampled every second. The project's CI of commit cbf6674 ran out of
memory under ``make -j`` on more than two cores (row E1 of doc/design_review.rst). Commit
7f890d8, the parent of 55b7b92, passed CI with every core of the machine (``make -j8``) in 11.3
minutes, with 17.4 GB in use at the most.

In the three-cell runs, the two solves of a characterisation took 5 to 25 s. The rest is loading the device tables
(about 5 s), the DC solves of the truth table and the leakage run in ngspice (about 10 s,
most of it the model load).

10 Stage bench
==============

The stage bench compares navolt's stage solve with an ngspice transient of the same
extracted cell, input and load, on cases that lie between the committed grid points. Each
arc and input edge of a cell gets a ramp into a lumped load and a shaped input (a slow tail, a
two-slope edge or a glitch shoulder) into a pi load of 10 ohm to 2 kohm. The first arc of every
cell also gets fast edges into light loads (four a edge for buf_8, at 5 ps to 25 ps and 0.5 fF
to 4 fF), a 1 ns flat lead-in before a 5 ps edge into 0.5 fF, and a ramp into a ladder of three
RC segments for each edge. nor3_4 adds the three cases of the design review at 100 ps. Every crossing of the output at its delay and slew thresholds
is taken as an interval from the input's delay-threshold crossing, and the output slew is
compared as well. Each must lie within 5 % of the ngspice figure or 2 ps.

fa_1 adds four cases whose peak on a floating stack node is compared as well, within 5 % of
ngspice's excursion past the rail (a_1091_413# with B rising and A = CIN = 1, a_1091_47# with
B falling and A = CIN = 0, at 5 ps and 20 ps into 0.5 fF on both outputs).

The table below gives the worst figure of each cell as a share of its bound, from the stage
bench in the CI run of commit 4339f92, with TR and Cds kept, on the 361 committed cases of
the eight cells. ngspice ran with a 1 ps maximum step and reltol 1e-4. Every arc of every
cell passed, every held output stayed within 58.5 mV of its rail, and the four peaks agreed
within 0.4 mV.

.. list-table::
   :header-rows: 1

   * - cell
     - cases
     - arcs
     - worst share
     - worst figure
   * - a221oi_1
     - 90
     - 21
     - 0.09
     - a221oi_1-081, Y fall, 80 % crossing, -0.19 ps (-0.71 %)
   * - mux2i_2
     - 30
     - 6
     - 0.09
     - mux2i_2-028 (lead-in), Y rise delay, +0.26 ps (+0.44 %)
   * - fa_1
     - 82
     - 18
     - 0.08
     - fa_1-020 (slow tail), SUM rise slew, +0.16 ps (+0.41 %)
   * - nor3_4
     - 33
     - 3
     - 0.12
     - nor3_4-011, Y rise slew, +0.46 ps (+0.59 %)
   * - o2bb2ai_1
     - 54
     - 12
     - 0.08
     - o2bb2ai_1-014 (slow tail), Y rise slew, +0.21 ps (+0.38 %)
   * - buf_8
     - 28
     - 1
     - 0.05
     - buf_8-004 (two-slope), X fall slew, +0.20 ps (+0.27 %)
   * - inv_1
     - 22
     - 1
     - 0.12
     - inv_1-009, Y fall, 80 % crossing, -0.23 ps (-1.93 %)
   * - nand2_1
     - 22
     - 2
     - 0.07
     - nand2_1-010 (two-slope), Y fall slew, +0.19 ps (+0.36 %)

The peaks of the floating nodes are given below from the same run.

.. list-table::
   :header-rows: 1

   * - case
     - node
     - navolt
     - ngspice
     - excursion past the rail
   * - fa_1-079, B rise at 5 ps
     - a_1091_413#
     - 2.3920 V
     - 2.3923 V
     - 592 mV
   * - fa_1-081, B rise at 20 ps
     - a_1091_413#
     - 2.3835 V
     - 2.3838 V
     - 584 mV
   * - fa_1-080, B fall at 5 ps
     - a_1091_47#
     - -0.5672 V
     - -0.5676 V
     - 568 mV
   * - fa_1-082, B fall at 20 ps
     - a_1091_47#
     - -0.5601 V
     - -0.5602 V
     - 560 mV

In the stage bench of commit 49590d0, on the code of the three-cell library, the worst figure
of inv_1 was 0.72 of its bound (inv_1-013, Y fall, 80 % crossing, -1.44 ps against -32.25 ps).
The worst case of inv_1 is a slow input into a light load, where the output passes 80 % before
the input reaches 50 %, so its bound is the 2 ps floor. Applied to a copy, the buf_8 Cgd fault
put 80 of buf_8's 104 figures outside the bound, the worst the 80 % crossing of the rising
lead-in case at 17.3 % early, and the threshold swap failed inv_1's cases on crossings out of
order (stage-bench runs on patched copies of the sources that became commits c3e16f9 and
7740586).

11 Integration formula and drain-source capacitance
===================================================

The same 227 cases were run with backward Euler in place of TR, and with the drain-source
transcapacitance folded into Cdb and Csb as in the thesis' five-capacitance model, in the
stage bench runs of commit 49590d0. The table below gives the worst share of the bound of each
cell and the number of arcs that missed.

.. list-table::
   :header-rows: 1

   * - cell
     - TR, Cds kept
     - BE, Cds kept
     - TR, folded
     - BE, folded
   * - inv_1
     - 0.72
     - 0.98
     - 0.72
     - 0.98
   * - nor3_4
     - 0.15
     - 0.76
     - 4.87, 3 of 3 arcs miss
     - 5.33, 3 of 3 arcs miss
   * - buf_8
     - 0.12
     - 0.14
     - 0.12
     - 0.14
   * - a221oi_1
     - 0.27
     - 0.60
     - 2.90, 11 of 21 arcs miss
     - 3.46, 11 of 21 arcs miss
   * - o2bb2ai_1
     - 0.19
     - 0.15
     - 1.08, 1 of 12 arcs miss
     - 1.10, 2 of 12 arcs miss

TR is kept. It is closer to ngspice on four of the five cells, and its solves took 172 s of
processor time against 614 s for BE, because BE needs smaller steps for the same truncation
error. Folding does not hold on the stacks. Its worst case is nor3_4-013, whose 80 % crossing
came out 9.73 ps early (-20.07 ps against -10.34 ps), and on a221oi_1 the two-slope case
a221oi_1-034 missed by 6.86 ps (14.5 %). The stacked devices have both channel terminals moving,
so the charge that the drain-source term moves from one to the other is lost when it is
lumped to the bulk. Cells whose devices sit on the rails (inv_1, buf_8) do not tell the two
apart. navolt keeps Cds as a sixth element at both terminals, which meets the bound on every
stack, and the folded set stays as ``--folded`` for this comparison. The nor3_4 case stands as
the listed miss ``test_folded_drain_source_capacitance_on_the_nor3_4_stack``.


12 Step control of a batch
==========================

A member of a batch takes its own steps, so its figures are those of its single solve. A
step is accepted when three bounds hold: the truncation error of every node voltage
(0.25 mV), the error of a straight line across the step at every output (1 mV, a quarter of
the step squared times the second divided difference), and the truncation error of the
charge that every supply and input has delivered (10 aC). The table below gives what each
bound does on a slow inv_1 edge (A falling over 0.87 ns) against the same solve with steps
about 100 times tighter (0.002 mV and 0.01 aC), from runs of the tree of commit 94958bd.

.. list-table::
   :header-rows: 1

   * - bounds
     - Y at 8.4 fF, steps
     - Y slew
     - Y at 141 fF, steps
     - Y slew
   * - voltage only
     - 70
     - 246.11 ps
     - 64
     - 625.27 ps
   * - voltage and charge
     - 71
     - 242.66 ps
     - 74
     - 625.09 ps
   * - voltage and line
     - 82
     - 242.49 ps
     - 79
     - 623.63 ps
   * - all three
     - 82
     - 242.49 ps
     - 82
     - 623.57 ps
   * - tight steps
     - 374
     - 242.22 ps
     - 639
     - 622.83 ps

``python -m navolt compare-libraries`` compared the libraries of inv_1, nor3_4 and buf_8 that
commit 94958bd writes with those of commit 2172c24, whose batches shared one step over the
loads of one slew. Every entry of the 20 delay and transition tables agrees within 0.5 % or
0.5 ps. The worst share of that bound is 0.50, nor3_4 A to Y fall transition at 0.294 ns and
35.8 fF (100.461 ps to 100.711 ps), and the largest change in per cent is 0.69 %, inv_1 rise
transition at 0.130 ns and 0.89 fF (42.74 ps to 42.44 ps). The energy and pin capacitance
tables are not judged by that bound, which has no energy floor. Their largest change is
0.078 fJ (nor3_4 B to Y fall energy at 1.29 ns and 9.5 fF, 3.399 fJ to 3.477 fJ), and 8.9 %
on the smallest entries (inv_1 fall energy at 1.29 ns and 0.5 fF, 0.630 fJ to 0.686 fJ). The
pin capacitances move by 0.03 % at most. ``navolt check-energy`` judges the energy against
ngspice in CI (section 9).


13 ECSM playback
================

The playback bench runs each sampled grid point twice in one ngspice transient. In the
reference, the driving cell's extracted netlist is fed by the grid ramp and loaded by the
grid capacitor alone, and a unity voltage-controlled source copies its output to one copy of
the receiver. In the playback, a PWL built from the ECSM waveform of build/lib/full/tt drives a
second copy. The receivers are those of cells/receivers.toml, each with its side inputs and
output load, and buf_8 X drives a221oi_1 C1 with 5 fF on Y. The sample holds the rising and
falling output of all 64 timing groups, 128 cases, each at one grid point of the sample rule
in section 3 of the README.

In ``navolt playback --jobs 2`` on commit 312425e every one of the 128 cases passed within
5 % or 2 ps. The run took 118 s of wall time, 112 s of it in 13 ngspice sessions, on a
machine whose eight cores carried a load average of 7 from other work. The table below gives
the worst case of each figure.

.. list-table::
   :header-rows: 1

   * - figure
     - case
     - reference
     - playback
     - share of the bound
   * - downstream delay
     - fa_1 B to COUT with A = 0, CIN = 1, COUT rising at 11.3 ps and 140.9 fF, into nor3_4 A
     - 129.34 ps
     - 130.70 ps (+1.05 %)
     - 0.21
   * - receiver output slew
     - a221oi_1 A1 to Y with A2 = 1, B1 = B2 = C1 = 0, Y rising at 5 ps and 0.5 fF, into
       mux2i_2 A0
     - 59.46 ps
     - 60.31 ps (+1.43 %)
     - 0.29
   * - driver delay
     - mux2i_2 A0 to Y with A1 = S = 0, Y rising at 5 ps and 0.5 fF, into fa_1 CIN
     - 59.30 ps
     - 59.56 ps (+0.44 %)
     - 0.09

A fourth figure, the driver's own slew, compares the played waveform's 20 % to 80 % time
with the reference driver output's, because a receiver that hardly answers to its input slew
let a waveform squeezed in time pass the other three (row R1 of doc/design_review.rst). In
``navolt playback --jobs 3`` on the tree of commit f291cb3 with that figure added, every case
passed again, its worst at fa_1 CIN to SUM with A = 0, B = 1 rising (43.40 ps against
43.22 ps, 0.08 of the bound), and the other three worst cases were those of the table above.

``navolt playback --study`` plays buf_8 X rising into a221oi_1 C1 at the sample's point of
that case (5 ps and 0.5 fF) in three ways against the same reference. The table below gives
its figures on commit 312425e.

.. list-table::
   :header-rows: 1

   * - receiver input
     - downstream delay
     - receiver output slew
   * - reference, buf_8 into 0.5 fF copied to a221oi_1
     - 39.95 ps
     - 36.16 ps
   * - 13 levels, last segment continued to the rail
     - 40.24 ps (+0.73 %)
     - 36.20 ps (+0.12 %)
   * - levels from 5 % to 95 %, held at 95 %
     - 40.94 ps (+2.48 %)
     - 38.76 ps (+7.20 %)
   * - a221oi_1 C1 loading buf_8 directly beside the 0.5 fF
     - 41.21 ps (+3.15 %)
     - 36.54 ps (+1.05 %)

The old level set leaves a221oi_1's input at 1.71 V, and its output slew then comes to 1.30
times the bound, which the 1 % and 99 % levels and the continued last segment remove. The
directly loaded receiver also moves buf_8's own delay from 53.74 ps to 56.56 ps (+5.24 %), a
Miller effect that no waveform characterised into a linear load holds, so that arrangement is
printed and not gated (the architecture, Section 6.3).

14 Path
=======

The six cells of the statement of work are chained as in the architecture's Section 7.1
(tests/cases/path/chain.v), each output driving the timed input of the next, with every side
input held at a primary input. OpenROAD places them in one row and routes the nets on met1
and met2 (``make path-layout``). u5 and u6 stand 540 um apart, so n5 is 540.8 um of met1 with
675.8 ohm and 46.5 fF, and its far-end Elmore delay with the 2.39 fF of u6's A1_N pin is
17.34 ps. The other nets are a few microns each, under 1.8 fF of wire. Every coupling capacitor
of the SPEF joins a chain net to a held net or to the output port, so no two switching nets are
coupled. The last stage drives 10 fF.

navolt, ngspice on the extracted cells with every R and C of the SPEF, and OpenSTA with
build/navolt_tt.lib and the SPEF time the chain from a ramp at ``in`` for both edges at 20 ps
and 400 ps. Each arrival is taken from the input's delay-threshold crossing. The figures of
this section come from ``navolt path tests/cases/path/chain.toml --spef
tests/cases/path/chain.spef --check --jobs 3`` on commit 70c018f. The table below gives the
gated figures.

.. list-table::
   :header-rows: 1

   * - figure
     - bound
     - worst
     - where
   * - navolt's path arrival against ngspice
     - 10 %
     - +0.15 %
     - input falling at 20 ps (1742.83 ps against 1740.28 ps)
   * - OpenSTA's path arrival against ngspice
     - 10 %
     - +2.39 %
     - input falling at 20 ps (1781.90 ps against 1740.28 ps)
   * - navolt's arrival at every stage output against ngspice
     - 10 %
     - +0.16 %
     - u3:Y, input falling at 20 ps
   * - total capacitance of every net, navolt's reading against report_net
     - 1 %
     - +0.01 %
     - n1 (2.977 fF)
   * - OpenSTA on navolt's SDF against navolt, at every pin
     - 1 ps
     - 0.05 ps
     - u2:Y, input falling at 20 ps
   * - OpenSTA's write_path_spice deck against navolt's deck, path arrival
     - 1 %
     - -0.01 %
     - input falling at 20 ps (1740.165 ps against 1740.283 ps)
   * - long net alone, far-end 50 % time, OpenSTA's elements in ngspice against navolt
     - 1 %
     - -0.06 %
     - n5 from a step through 1 kohm (45.373 ps against 45.400 ps)

The table below gives every stage output with the input rising at a 20 ps slew.

.. list-table::
   :header-rows: 1

   * - pin
     - edge
     - ngspice arrival (ps)
     - navolt arrival (ps)
     - OpenSTA arrival (ps)
     - ngspice slew (ps)
     - navolt slew (ps)
     - OpenSTA slew (ps)
   * - u1:X
     - rise
     - 62.26
     - 62.34 (+0.13 %)
     - 62.70 (+0.70 %)
     - 18.65
     - 18.67
     - 18.60
   * - u2:Y
     - fall
     - 142.90
     - 143.11 (+0.14 %)
     - 149.40 (+4.55 %)
     - 82.64
     - 82.73
     - 102.80
   * - u3:Y
     - fall
     - 312.93
     - 313.39 (+0.15 %)
     - 319.30 (+2.04 %)
     - 48.74
     - 48.76
     - 86.00
   * - u4:SUM
     - rise
     - 889.55
     - 890.81 (+0.14 %)
     - 911.30 (+2.44 %)
     - 129.72
     - 128.54
     - 134.80
   * - u5:Y
     - fall
     - 995.21
     - 995.91 (+0.07 %)
     - 1013.20 (+1.81 %)
     - 85.71
     - 85.42
     - 71.70
   * - u6:Y
     - fall
     - 1214.08
     - 1214.99 (+0.07 %)
     - 1221.30 (+0.59 %)
     - 107.05
     - 107.16
     - 104.10
   * - out
     - fall
     - 1214.45
     - 1215.36 (+0.07 %)
     - 1221.70 (+0.60 %)
     - 107.05
     - 107.17
     - 104.10

The table below gives every stage output with the input falling at a 20 ps slew.

.. list-table::
   :header-rows: 1

   * - pin
     - edge
     - ngspice arrival (ps)
     - navolt arrival (ps)
     - OpenSTA arrival (ps)
     - ngspice slew (ps)
     - navolt slew (ps)
     - OpenSTA slew (ps)
   * - u1:X
     - fall
     - 92.50
     - 92.54 (+0.05 %)
     - 93.10 (+0.65 %)
     - 19.03
     - 19.04
     - 19.10
   * - u2:Y
     - rise
     - 374.40
     - 374.95 (+0.15 %)
     - 382.70 (+2.22 %)
     - 314.10
     - 314.67
     - 393.90
   * - u3:Y
     - rise
     - 613.90
     - 614.90 (+0.16 %)
     - 634.90 (+3.42 %)
     - 134.12
     - 134.31
     - 149.30
   * - u4:SUM
     - fall
     - 1070.95
     - 1072.61 (+0.15 %)
     - 1100.80 (+2.79 %)
     - 90.25
     - 90.36
     - 120.40
   * - u5:Y
     - rise
     - 1478.85
     - 1480.99 (+0.14 %)
     - 1521.60 (+2.89 %)
     - 466.58
     - 467.54
     - 449.30
   * - u6:Y
     - rise
     - 1739.92
     - 1742.46 (+0.15 %)
     - 1781.50 (+2.39 %)
     - 159.93
     - 160.15
     - 300.90
   * - out
     - rise
     - 1740.28
     - 1742.83 (+0.15 %)
     - 1781.90 (+2.39 %)
     - 159.93
     - 160.15
     - 300.90

The table below gives every stage output with the input rising at a 400 ps slew.

.. list-table::
   :header-rows: 1

   * - pin
     - edge
     - ngspice arrival (ps)
     - navolt arrival (ps)
     - OpenSTA arrival (ps)
     - ngspice slew (ps)
     - navolt slew (ps)
     - OpenSTA slew (ps)
   * - u1:X
     - rise
     - 146.33
     - 146.26 (-0.05 %)
     - 145.30 (-0.70 %)
     - 28.41
     - 28.47
     - 28.30
   * - u2:Y
     - fall
     - 229.23
     - 229.30 (+0.03 %)
     - 235.10 (+2.56 %)
     - 82.77
     - 82.85
     - 102.80
   * - u3:Y
     - fall
     - 399.26
     - 399.62 (+0.09 %)
     - 405.00 (+1.44 %)
     - 48.74
     - 48.76
     - 86.00
   * - u4:SUM
     - rise
     - 975.89
     - 977.02 (+0.12 %)
     - 997.00 (+2.16 %)
     - 129.72
     - 128.53
     - 134.80
   * - u5:Y
     - fall
     - 1081.55
     - 1082.11 (+0.05 %)
     - 1098.90 (+1.60 %)
     - 85.72
     - 85.42
     - 71.70
   * - u6:Y
     - fall
     - 1300.42
     - 1301.19 (+0.06 %)
     - 1307.00 (+0.51 %)
     - 107.05
     - 107.17
     - 104.10
   * - out
     - fall
     - 1300.79
     - 1301.55 (+0.06 %)
     - 1307.40 (+0.51 %)
     - 107.05
     - 107.18
     - 104.10

The table below gives every stage output with the input falling at a 400 ps slew.

.. list-table::
   :header-rows: 1

   * - pin
     - edge
     - ngspice arrival (ps)
     - navolt arrival (ps)
     - OpenSTA arrival (ps)
     - ngspice slew (ps)
     - navolt slew (ps)
     - OpenSTA slew (ps)
   * - u1:X
     - fall
     - 249.31
     - 249.35 (+0.02 %)
     - 248.40 (-0.37 %)
     - 27.43
     - 27.49
     - 27.40
   * - u2:Y
     - rise
     - 533.66
     - 534.24 (+0.11 %)
     - 541.20 (+1.41 %)
     - 314.11
     - 314.69
     - 393.90
   * - u3:Y
     - rise
     - 773.17
     - 774.22 (+0.14 %)
     - 793.40 (+2.62 %)
     - 134.12
     - 134.32
     - 149.30
   * - u4:SUM
     - fall
     - 1230.22
     - 1231.93 (+0.14 %)
     - 1259.30 (+2.36 %)
     - 90.25
     - 90.39
     - 120.40
   * - u5:Y
     - rise
     - 1638.12
     - 1640.31 (+0.13 %)
     - 1680.00 (+2.56 %)
     - 466.58
     - 467.54
     - 449.30
   * - u6:Y
     - rise
     - 1899.18
     - 1901.81 (+0.14 %)
     - 1940.00 (+2.15 %)
     - 159.93
     - 160.18
     - 300.90
   * - out
     - rise
     - 1899.55
     - 1902.17 (+0.14 %)
     - 1940.40 (+2.15 %)
     - 159.93
     - 160.18
     - 300.90

navolt's arrival is within 0.2 % of ngspice's at every stage output, because each stage solves the
driving cell, the net's RC tree and the receiving cell's transistors together, driven by the
waveform that the stage before gave at that pin. OpenSTA's slews at several pins differ from
ngspice's by far more than its arrivals do, because report_checks prints the larger of the
min:max pair it keeps at a pin (u6:Y rising reads 300.9 ps, where report_dcalc gives 159.7 ps
for the enabled arc).

The stage delay is taken from a cell's timed input to the pin that its output net feeds. Where
navolt's and OpenSTA's differ by more than 5 %, the stage is solved again four times, each
with one part replaced by what OpenSTA assumes, and the rerun that removes most of the
difference names the cause. The table below gives every such stage. The falling input gives
none.

.. list-table::
   :header-rows: 1

   * - input
     - stage
     - navolt
     - OpenSTA
     - ramp of navolt's slew
     - ramp of OpenSTA's slew
     - tree lumped
     - receiver as its pin
     - cause
   * - rising, 20 ps
     - u2 (a221oi_1 B2 to Y, into mux2i_2 S)
     - 80.89 ps
     - 86.90 ps (-6.92 %)
     - 79.27 ps
     - 79.24 ps
     - 80.79 ps
     - 88.64 ps
     - receiver model
   * - rising, 20 ps
     - u6 (o2bb2ai_1 A1_N to Y)
     - 202.90 ps
     - 191.80 ps (+5.79 %)
     - 196.91 ps
     - 191.62 ps
     - 202.84 ps
     - none, no receiver
     - input slew from the stage before
   * - rising, 400 ps
     - u2
     - 83.16 ps
     - 90.00 ps (-7.60 %)
     - 82.35 ps
     - 82.30 ps
     - 83.09 ps
     - 90.95 ps
     - receiver model
   * - rising, 400 ps
     - u6
     - 202.90 ps
     - 191.80 ps (+5.79 %)
     - 196.91 ps
     - 191.62 ps
     - 202.83 ps
     - none, no receiver
     - input slew from the stage before

At u2, mux2i_2's S pin drawn as its library capacitance makes a221oi_1's falling output 7.75
ps slower than its transistors do, which is the receiver effect of the design review's finding
18. At u6, OpenSTA's slew at the far end of n5 is 78.2 ps against 89.6 ps in navolt and 89.8
ps in ngspice, and a ramp of OpenSTA's slew brings navolt to 191.62 ps, within 0.1 % of
OpenSTA. Both causes lie outside the NLDM tables themselves.

15 Multiple input switching
===========================

a221oi_1 is solved with two of its inputs switching together, with a skew between them, in
the four families of the architecture's Section 8 (README, section 3). Each family is swept
from -200 ps to +200 ps in 17 steps at input slews of 50 ps and 400 ps and loads of 5 fF and
40 fF, 272 points in 16 curves. A positive skew means that the second input switches later.
The delay of a point runs from the delay-threshold crossing of the input that decides the
output to the output's. The figures of this section come from ``navolt skew --jobs 4`` on
commit 317b1a2, in which navolt spent 14 s in its 16 batches and the run took 51 s of wall
time. The table below gives the gated figures.

.. list-table::
   :header-rows: 1

   * - figure
     - bound
     - worst
     - where
   * - delay of every point against ngspice
     - 5 % or 2 ps
     - 0.05 of the bound
     - parallel, both needed, 50 ps, 5 fF, at -25 ps (283.97 ps against 283.29 ps)
   * - output slew of every point against ngspice
     - 5 % or 2 ps
     - 0.08 of the bound
     - parallel, both needed, 400 ps, 5 fF, at 175 ps (282.45 ps against 281.33 ps)
   * - speed-up at zero skew against a second ngspice run with the inputs tied
     - 5 % or 2 ps
     - 0.00 of the bound
     - parallel, either, 50 ps, 5 fF (32.43 ps in both)

In the tied check, ngspice gives A1 alone 82.92 ps and the two inputs tied to one source
50.49 ps. navolt gives 50.56 ps at zero skew against the library's 82.98 ps for A1 alone.

The tables below give each curve's delays, ngspice first and navolt second.

The table below gives the series stack family, ngspice and navolt delays in ps at each input slew and load.

.. list-table::
   :header-rows: 1

   * - skew (ps)
     - 50 ps, 5 fF
     - 50 ps, 40 fF
     - 400 ps, 5 fF
     - 400 ps, 40 fF
   * - -200
     - 85.91 / 86.00
     - 284.64 / 284.85
     - 192.27 / 192.29
     - 411.37 / 411.57
   * - -175
     - 86.05 / 86.15
     - 284.74 / 284.94
     - 193.96 / 194.02
     - 412.44 / 412.64
   * - -150
     - 86.23 / 86.32
     - 284.84 / 285.04
     - 196.27 / 196.41
     - 413.91 / 414.10
   * - -125
     - 86.45 / 86.55
     - 284.95 / 285.15
     - 199.23 / 199.34
     - 415.89 / 416.08
   * - -100
     - 86.73 / 86.83
     - 285.08 / 285.28
     - 202.78 / 202.90
     - 418.57 / 418.80
   * - -75
     - 87.09 / 87.20
     - 285.24 / 285.45
     - 207.26 / 207.40
     - 422.23 / 422.46
   * - -50
     - 87.62 / 87.72
     - 285.56 / 285.77
     - 213.04 / 213.19
     - 427.20 / 427.43
   * - -25
     - 89.02 / 89.12
     - 286.85 / 287.06
     - 220.53 / 220.70
     - 433.88 / 434.13
   * - 0
     - 95.18 / 95.29
     - 293.04 / 293.27
     - 230.10 / 230.24
     - 442.65 / 442.88
   * - 25
     - 89.57 / 89.69
     - 287.52 / 287.76
     - 217.03 / 217.19
     - 428.88 / 429.08
   * - 50
     - 88.38 / 88.51
     - 286.52 / 286.76
     - 206.44 / 206.59
     - 417.78 / 418.08
   * - 75
     - 87.81 / 87.95
     - 286.12 / 286.36
     - 198.15 / 198.30
     - 409.37 / 409.73
   * - 100
     - 87.53 / 87.67
     - 285.91 / 286.16
     - 191.83 / 192.13
     - 403.41 / 403.74
   * - 125
     - 87.40 / 87.53
     - 285.80 / 286.05
     - 187.02 / 187.18
     - 399.43 / 399.74
   * - 150
     - 87.32 / 87.44
     - 285.72 / 285.97
     - 183.27 / 183.34
     - 396.76 / 397.13
   * - 175
     - 87.28 / 87.40
     - 285.65 / 285.90
     - 180.43 / 180.54
     - 394.90 / 395.25
   * - 200
     - 87.25 / 87.38
     - 285.59 / 285.84
     - 178.49 / 178.55
     - 393.53 / 393.90

The table below gives the parallel, both needed family, ngspice and navolt delays in ps at each input slew and load.

.. list-table::
   :header-rows: 1

   * - skew (ps)
     - 50 ps, 5 fF
     - 50 ps, 40 fF
     - 400 ps, 5 fF
     - 400 ps, 40 fF
   * - -200
     - 271.02 / 271.61
     - 1089.15 / 1091.20
     - 390.14 / 390.52
     - 1209.38 / 1211.35
   * - -175
     - 270.48 / 270.93
     - 1090.20 / 1092.29
     - 392.40 / 392.81
     - 1211.53 / 1213.52
   * - -150
     - 270.06 / 270.51
     - 1091.69 / 1093.97
     - 395.34 / 395.77
     - 1214.32 / 1216.26
   * - -125
     - 270.00 / 270.48
     - 1093.73 / 1096.02
     - 399.31 / 399.73
     - 1218.09 / 1219.97
   * - -100
     - 270.69 / 271.15
     - 1096.45 / 1098.74
     - 404.71 / 405.09
     - 1223.23 / 1224.96
   * - -75
     - 272.72 / 273.16
     - 1099.95 / 1101.88
     - 411.89 / 412.23
     - 1230.14 / 1232.35
   * - -50
     - 276.73 / 277.21
     - 1104.26 / 1106.59
     - 421.17 / 421.53
     - 1239.18 / 1241.10
   * - -25
     - 283.29 / 283.97
     - 1109.47 / 1111.79
     - 432.68 / 433.10
     - 1250.51 / 1252.71
   * - 0
     - 293.47 / 294.11
     - 1118.43 / 1120.71
     - 446.34 / 446.76
     - 1264.10 / 1266.20
   * - 25
     - 283.39 / 284.02
     - 1109.41 / 1111.43
     - 436.93 / 437.38
     - 1254.75 / 1256.89
   * - 50
     - 276.66 / 277.25
     - 1103.64 / 1105.89
     - 429.22 / 429.67
     - 1247.20 / 1248.94
   * - 75
     - 273.92 / 274.32
     - 1100.22 / 1102.48
     - 422.99 / 423.42
     - 1241.17 / 1243.35
   * - 100
     - 273.02 / 273.45
     - 1097.85 / 1100.12
     - 418.01 / 418.40
     - 1236.42 / 1238.65
   * - 125
     - 272.71 / 273.14
     - 1095.98 / 1098.25
     - 414.10 / 414.52
     - 1232.71 / 1235.04
   * - 150
     - 272.60 / 273.03
     - 1094.47 / 1096.73
     - 411.07 / 411.48
     - 1229.83 / 1231.61
   * - 175
     - 272.56 / 272.99
     - 1093.23 / 1095.17
     - 408.71 / 409.18
     - 1227.58 / 1229.35
   * - 200
     - 272.54 / 272.97
     - 1092.22 / 1094.14
     - 406.89 / 407.36
     - 1225.80 / 1227.61

The table below gives the parallel, either family, ngspice and navolt delays in ps at each input slew and load.

.. list-table::
   :header-rows: 1

   * - skew (ps)
     - 50 ps, 5 fF
     - 50 ps, 40 fF
     - 400 ps, 5 fF
     - 400 ps, 40 fF
   * - -200
     - 79.95 / 80.03
     - 245.86 / 245.94
     - 169.62 / 169.75
     - 348.62 / 348.70
   * - -175
     - 79.95 / 80.03
     - 233.20 / 233.29
     - 166.74 / 166.80
     - 340.04 / 340.11
   * - -150
     - 79.95 / 80.03
     - 220.58 / 220.68
     - 162.35 / 162.41
     - 330.98 / 331.05
   * - -125
     - 79.95 / 80.03
     - 207.99 / 208.09
     - 156.47 / 156.52
     - 321.36 / 321.41
   * - -100
     - 80.89 / 80.98
     - 195.41 / 195.51
     - 149.21 / 149.29
     - 311.21 / 311.25
   * - -75
     - 80.68 / 80.74
     - 182.84 / 182.93
     - 140.71 / 140.77
     - 300.56 / 300.60
   * - -50
     - 73.51 / 73.56
     - 170.28 / 170.39
     - 131.09 / 131.14
     - 289.41 / 289.45
   * - -25
     - 62.63 / 62.69
     - 157.87 / 157.97
     - 120.44 / 120.46
     - 277.80 / 277.84
   * - 0
     - 50.49 / 50.56
     - 145.91 / 146.02
     - 108.86 / 108.90
     - 265.74 / 265.73
   * - 25
     - 63.94 / 64.00
     - 159.32 / 159.41
     - 121.38 / 121.45
     - 278.22 / 278.25
   * - 50
     - 75.95 / 76.01
     - 172.42 / 172.53
     - 132.99 / 133.03
     - 290.25 / 290.30
   * - 75
     - 84.59 / 84.65
     - 185.36 / 185.47
     - 143.63 / 143.68
     - 301.81 / 301.87
   * - 100
     - 85.38 / 85.49
     - 198.32 / 198.43
     - 153.21 / 153.27
     - 312.88 / 312.91
   * - 125
     - 82.92 / 83.01
     - 211.29 / 211.39
     - 161.65 / 161.74
     - 323.43 / 323.51
   * - 150
     - 82.92 / 83.00
     - 224.25 / 224.36
     - 168.81 / 168.87
     - 333.45 / 333.55
   * - 175
     - 82.92 / 83.00
     - 237.21 / 237.32
     - 174.58 / 174.63
     - 342.94 / 343.02
   * - 200
     - 82.92 / 83.00
     - 250.15 / 250.25
     - 178.88 / 179.04
     - 351.98 / 352.07

The table below gives the different stacks family, ngspice and navolt delays in ps at each input slew and load.

.. list-table::
   :header-rows: 1

   * - skew (ps)
     - 50 ps, 5 fF
     - 50 ps, 40 fF
     - 400 ps, 5 fF
     - 400 ps, 40 fF
   * - -200
     - 85.33 / 85.42
     - 242.15 / 242.19
     - 164.18 / 164.26
     - 332.48 / 332.49
   * - -175
     - 85.33 / 85.42
     - 225.55 / 225.59
     - 159.02 / 158.99
     - 321.26 / 321.28
   * - -150
     - 85.33 / 85.42
     - 208.92 / 208.95
     - 152.19 / 152.17
     - 309.36 / 309.36
   * - -125
     - 85.52 / 85.63
     - 192.26 / 192.31
     - 143.66 / 143.67
     - 296.83 / 296.80
   * - -100
     - 83.88 / 83.97
     - 175.60 / 175.69
     - 133.58 / 133.60
     - 283.69 / 283.65
   * - -75
     - 78.77 / 78.81
     - 158.98 / 159.09
     - 122.10 / 122.08
     - 269.98 / 269.94
   * - -50
     - 68.08 / 68.10
     - 142.49 / 142.54
     - 109.37 / 109.37
     - 255.73 / 255.71
   * - -25
     - 54.42 / 54.44
     - 126.20 / 126.32
     - 95.50 / 95.47
     - 240.94 / 240.89
   * - 0
     - 39.48 / 39.50
     - 110.12 / 110.23
     - 80.56 / 80.53
     - 225.63 / 225.55
   * - 25
     - 47.10 / 47.12
     - 119.31 / 119.36
     - 89.54 / 89.55
     - 234.78 / 234.71
   * - 50
     - 50.94 / 50.95
     - 128.70 / 128.73
     - 97.39 / 97.38
     - 243.40 / 243.35
   * - 75
     - 50.60 / 50.62
     - 138.15 / 138.16
     - 103.99 / 104.00
     - 251.46 / 251.42
   * - 100
     - 50.22 / 50.24
     - 147.63 / 147.62
     - 109.25 / 109.22
     - 258.94 / 258.89
   * - 125
     - 50.22 / 50.24
     - 156.52 / 156.49
     - 113.07 / 113.07
     - 265.82 / 265.75
   * - 150
     - 50.22 / 50.24
     - 162.54 / 162.49
     - 115.47 / 115.40
     - 272.07 / 272.05
   * - 175
     - 50.22 / 50.24
     - 163.73 / 163.71
     - 116.65 / 116.61
     - 277.66 / 277.61
   * - 200
     - 50.22 / 50.24
     - 163.12 / 163.10
     - 117.02 / 116.96
     - 282.55 / 282.51

The table below gives, for each curve, the largest difference between the ngspice curve and
the library's single-input delay of the arc that decides each point, with the other switching
input at the value it holds meanwhile.

.. list-table::
   :header-rows: 1

   * - family
     - 50 ps, 5 fF
     - 50 ps, 40 fF
     - 400 ps, 5 fF
     - 400 ps, 40 fF
   * - series stack
     - +6.76 ps (+7.6 %) at 0 ps
     - +6.93 ps (+2.4 %) at 0 ps
     - +43.07 ps (+23.0 %) at 0 ps
     - +37.59 ps (+9.6 %) at 25 ps
   * - parallel, both needed
     - -24.14 ps (-8.2 %) at -125 ps
     - -21.47 ps (-1.9 %) at -200 ps
     - +35.14 ps (+8.7 %) at 25 ps
     - +35.47 ps (+2.9 %) at 25 ps
   * - parallel, either
     - -29.52 ps (-36.9 %) at 0 ps
     - -124.02 ps (-45.9 %) at 0 ps
     - -60.53 ps (-35.7 %) at 0 ps
     - -128.91 ps (-32.7 %) at 0 ps
   * - different stacks
     - -30.97 ps (-36.3 %) at -25 ps
     - -156.78 ps (-55.4 %) at -25 ps
     - -91.52 ps (-48.9 %) at -25 ps
     - -166.55 ps (-40.9 %) at -25 ps

The series stack and the parallel pair that must both turn off are slowest at zero skew, where
the deciding input starts while the other is still in its edge. The parallel pair of which
either input suffices and the different stacks are fastest near zero skew, because both paths
conduct at once. With the pair that must both turn off, at 50 ps and 5 fF, a B1 that fell 125 ps
before A1 leaves Y 24.14 ps sooner than the library's delay of A1 alone (270.00 ps against
294.14 ps), whose other input has rested at its value for ever. The text plots below give the 50 ps, 5 fF curve
of each family as the report prints them: s is ngspice, n is navolt, * both on the same
column, and | the single-input delay.

::

    series 50 ps 5 fF: inputs A1 then A2 rise, held B1=0, B2=0, C1=0, decided by the later input
                85.4                                                95.3 ps
       -200 ps  |  *
       -175 ps  |   *
       -150 ps  |    *
       -125 ps  |     *
       -100 ps  |      sn
        -75 ps  |        sn
        -50 ps  |           sn
        -25 ps  |                   sn
          0 ps                   |                                    sn
         25 ps                   |     sn
         50 ps                   *
         75 ps               sn  |
        100 ps              sn   |
        125 ps             sn    |
        150 ps             *     |
        175 ps            sn     |
        200 ps            sn     |

    both 50 ps 5 fF: inputs A1 then B1 fall, held A2=1, B2=1, C1=0, decided by the later input
                270.0                                              294.1 ps
       -200 ps    s n                                                  |
       -175 ps   sn                                                    |
       -150 ps  sn                                                     |
       -125 ps  sn                                                     |
       -100 ps    sn                                                   |
        -75 ps        sn                                               |
        -50 ps                 sn                                      |
        -25 ps                                s n                      |
          0 ps                                                       s n
         25 ps         |                       sn
         50 ps         |       s n
         75 ps         | sn
        100 ps         sn
        125 ps        sn
        150 ps        sn
        175 ps        sn
        200 ps        sn

    either 50 ps 5 fF: inputs A1 then B1 rise, held A2=1, B2=1, C1=0, decided by the earlier input
                50.5                                                85.5 ps
       -200 ps                                                *
       -175 ps                                                *
       -150 ps                                                *
       -125 ps                                                *
       -100 ps                                                | *
        -75 ps                                                |sn
        -50 ps                                      *         |
        -25 ps                     *                          |
          0 ps  *                                             |
         25 ps                       *                             |
         50 ps                                          *          |
         75 ps                                                     |  *
        100 ps                                                     |   *
        125 ps                                                     *
        150 ps                                                     *
        175 ps                                                     *
        200 ps                                                     *

    stacks 50 ps 5 fF: inputs C1 then A1 rise, held A2=1, B1=0, B2=0, decided by the earlier input
                39.5                                                85.6 ps
       -200 ps                                                         *
       -175 ps                                                         *
       -150 ps                                                         *
       -125 ps                                                         *
       -100 ps                                                       * |
        -75 ps                                                 *       |
        -50 ps                                    *                    |
        -25 ps                    *                                    |
          0 ps  *            |
         25 ps           *   |
         50 ps               |*
         75 ps               *
        100 ps               *
        125 ps               *
        150 ps               *
        175 ps               *
        200 ps               *

