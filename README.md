# navolt

navolt is a transistor-level delay calculator for standard cells. Every transistor of a Magic-extracted cell is replaced by a simplified transistor model built from ngspice tables, the nodal equations of the cell and its load are integrated in time, and delays, slews and energies are read from the resulting waveforms. The Liberty files it writes are read by OpenSTA and Yosys and are judged against fresh ngspice runs by the `signoff` command. The method follows *Transistor-Level Statistical Timing Analysis: Solving Random Differential Equations Directly*, Sections 2.2.1 and 2.3.

## 1 Design

The flow runs in the steps below. Each step reads only the files of the step before it, so that every step can be rerun alone.

| step | output                                             | code                                              |
|------|----------------------------------------------------|---------------------------------------------------|
| 1    | build/extracted/CELL.spice                         | cells/extract.tcl (Magic, C only)                 |
| 2    | build/devices/HASH.npz                             | decks/device_sweep.sp, navolt/devices/tables.py   |
| 3    | node waveforms of a stage                          | navolt/devices/stm.py, stage/network.py, stage/solver.py |
| 4    | delays, slews, energies                            | navolt/stage/measure.py, library/characterise.py  |
| 5    | build/lib/full/tt/CELL.lib, build/lib/tt/CELL.lib  | navolt/library/liberty.py                         |
| 6    | build/navolt_tt.lib                                | navolt merge                                      |
| 7    | build/path/report.txt, build/path/chain_*.sdf      | navolt/timing/ (path, SPEF, SDF, OpenSTA runs)    |

The package holds one sub-package for each layer of the method, as the table below gives. A module imports only from its own sub-package, from the sub-packages before it in the table, and from kit.py, spice.py and pending.py at the top of the package. The command line (cli.py) and `make bench` (bench.py) sit above all four.

| sub-package      | contents                                               | use case |
|------------------|--------------------------------------------------------|----------|
| navolt/devices/  | netlist reading, tabulation, interpolation, device check | 1      |
| navolt/stage/    | stage equations, solver, measurement, ngspice stage runs | 2      |
| navolt/library/  | function and arcs, characterisation, Liberty, grid refinement | 3 |
| navolt/timing/   | path and multiple-input switching                       | 4, 5     |

One ngspice session loads `libs.tech/combined/sky130.lib.spice` once and sweeps every transistor size found in the extracted netlists over gate, drain and bulk voltage, with every node allowed 0.65 V past either rail. fa_1's floating stack nodes reach 2.393 V and -0.568 V in ngspice, and a capacitance error that the device check allows moves that peak by about 35 mV. The session stores the channel current and the terminal capacitance matrix of each device. ngspice reports BSIM4's capacitances at the inner drain and source nodes, behind the series resistances, so navolt moves them to the terminals with the channel conductances before they are stored. The series resistances are the diffusion sheet resistance times its squares (the kit runs rdsmod 0), one value for each device. The swept devices are given a negligible junction, because the kit's default one would couple the bulk into the intrinsic tables through the series resistance once it is forward biased (doc/design_review.rst, row T1). The tables are cached by a hash of the deck, the model library, ngspice's version and tables.py. Each capacitance is kept at both of its terminals, and the drain-source transcapacitance is kept as a sixth element beside the five capacitances of the thesis' model, because folding it into Cdb and Csb misses 5 % on the pfet stack of nor3_4 (doc/design_review.rst, row N3). Junction capacitance and junction current, including ngspice's gmin, are separate one-dimensional tables scaled by each instance's AD, AS, PD and PS.

A stage is one cell with piecewise-linear inputs and an RC load. It is integrated with the trapezoidal rule (backward Euler on the first step and after every input corner), each step is solved by the simplified chord method, and the step size follows the local truncation error in factors of two. Every stimulus of one cell and input edge (each timing group at each slew and load) is solved in one batch. Each member takes its own steps and lands on its own input corners, and the members share every array operation of a pass. Besides the truncation error of the node voltages, a step is bounded by the error of a straight line between samples at the outputs (1 mV), because crossings are read by linear interpolation, and by the truncation error of the charge that each supply and input delivers (10 aC), from which energy and pin capacitance are read.

Each timing group of the Liberty files holds cell_rise, cell_fall, rise_transition and fall_transition tables, and every transition table holds one ECSM voltage waveform per grid point, as an `ecsm_waveform (N)` group, where N is the slew index times the number of loads plus the load index. Its index_1 holds the 13 levels of 1 %, 5 %, 10 % to 90 % in steps of 10 %, 95 % and 99 % of VDD in volts, in the order the output passes them (from the top for a fall), and its values hold the times in ns at which the output passes them, measured from the input's delay threshold. The time at the output delay threshold is therefore the cell_rise or cell_fall entry of that point, because both come from the same solve. A coupled bump past the 1 % level before the edge is allowed (buf_8 at 5 ps into 0.5 fF rises past 18 mV and back), and the last pass of that level is written. A waveform that passes any other level more than once, or misses a level, fails the build and names the arc, the edge and the grid point.

## 2 Setting up

The tools below must be on the path. `.ci/run` checks their version lines and stops with the name of any that is missing.

| tool     | used for                                        |
|----------|-------------------------------------------------|
| ngspice 45 | device tables, leakage, reference transients  |
| Magic 8.3  | extraction of the kit layouts                 |
| OpenSTA    | reading the Liberty files (through signoff), timing the path with its SPEF and SDF |
| Yosys      | reading the Liberty files (through signoff), the path's netlist as JSON, mapping |
| signoff    | sign-off of the written library               |
| OpenROAD   | placing, routing and extracting the path (`make path-layout` only, not in CI) |

`signoff` is a tool this project needs. It reads the library, compares it with the kit's tables and simulates its delays, slews, capacitances, leakage and energies again in ngspice. Only a run whose last line is `SIGNOFF PASS` is signed off.

The kit is read from `$PDK_ROOT/sky130A`. Python 3.11 with numpy, liberty-parser and pytest is installed into `.venv` on first use, each from PyPI under its own name. scipy, which the statement of work also names, is not installed, because nothing imports it. Every linear solve is a small dense system batched in numpy.

## 3 Commands

Two commands do all of the work on a fresh machine.

| command     | does                                                                                     |
|-------------|------------------------------------------------------------------------------------------|
| `make lib`  | extraction, device tables, characterisation and the merged Liberty                      |
| `make test` | `make lib`, the unit tests, `navolt check-devices`, `check-grid`, `check-energy`, `stage-bench`, `playback`, `path`, `skew`, `map`, `signoff run` and `make renew-arcs` |

`make bench` prints the cost per point of navolt and ngspice on nor3_4 with its input falling, for one point, for every timing group over every load at 1.5 ns, and for the whole cell (every timing group, slew and load of the edge in one solve). ngspice's cost is taken from its own account of the transient analysis and navolt's from the wall time of its solve, with every navolt solve run before ngspice starts. `python -m navolt bench --jobs N` runs N ngspice sessions at a time (every core by default). It is not run in CI. `python -m navolt refine-grid CELL` adds table points where bilinear interpolation misses by more than 2 % or 0.4 ps and rewrites cells/grids/CELL.toml, which is committed. `refine-grid CELL --start` writes a new cell's starting grid instead: 8 geometric slews from 5 ps to 1.5 ns and 7 geometric loads from 0.5 fF to the load at which the worst output transition at 5 ps reaches 1.5 ns, interpolated between navolt solves at 13 loads from 1 fF to 4.1 pF. It fails by name when 1.5 ns lies outside that range. `python -m navolt compare-libraries BEFORE AFTER` compares two builds of the libraries (two files, or two folders such as build/lib/full/tt of two commits) entry by entry. It fails when a delay or transition entry moves by more than 0.5 % or 0.5 ps, and prints the largest change of every energy table and pin capacitance without judging it. It is run by hand when the solver changes.

`python -m navolt stage-bench` runs navolt and ngspice on the stage bench cases of every characterised cell (tests/cases/stage/CELL.toml) and compares the crossings of every switching output at the delay and slew thresholds of the kit header, each taken as an interval from the input's delay-threshold crossing, and the output slew. The bound is 5 % of the ngspice figure or 2 ps, whichever is larger, and every figure must meet it. The bench prints, for every arc, a histogram of the errors as shares of the bound and its worst figure, and fails when an arc misses. An arc that stands in signoff/pending as `arc:CELL:LABEL` is run and printed and does not fail the bench, but it fails the bench when it passes, because its row is then stale. `--formula be` and `--folded` run the same cases with backward Euler and with the drain-source capacitance folded into Cdb and Csb. ngspice runs all cases of a set of up to 16 in one session, with `alter` lines between them, because loading the model library takes about 7 s.

`make renew-arcs` judges every arc, including those that signoff/pending leaves out of build/lib/tt, with `signoff run signoff/navolt.toml -D library=full/tt --only arcs`, and then renews the `arc:` rows of signoff/pending from its report with `python -m navolt renew-arcs REPORT`. signoff empties its output folder on every run, so this run writes to build/signoff/navolt-full/ and never touches build/signoff/navolt/ of the whole `signoff run`. signoff fails the run while a listed arc still misses, so its exit status 1 is accepted there and renew-arcs gives the verdict. The command reads the arcs from the timing groups of build/lib/full/tt, maps each delay and slew item to navolt's arc label by input, output and `when` state, and prints, for every row whose reason starts with `signoff`, the row beside the arc's worst error now (the largest error relative to ngspice among its failing items). It fails by name on such a row whose arc passes every delay and slew item (stale), on a failing arc with no `arc:` row whose reason starts with `signoff` (missing), since an arc stands once for each gate it misses, on a row or an item that names no arc of the characterised cells, on an arc with no item, and on a report that is missing, lacks the arcs check or its items, or holds a garbled item. Rows whose reason starts with `stage-bench` or `playback` are renewed by those benches. Capacitance, leakage and energy items are not arcs and are left to the whole `signoff run`.

`make map` maps the 4-bit ripple-carry adder of tests/cases/map/adder4.v onto build/navolt_tt.lib with Yosys (`synth`, then `abc -liberty`), prints the count of each cell used and proves the mapped netlist equal to the source with Yosys's equiv_simple, equiv_induct and a sat miter, each bounded by a count of time steps. It fails by name on a missing or foreign library, a netlist without navolt cells or with unmapped gates, and a proof that fails or is not decided. ABC maps only onto a library that holds a buffer, an inverter and a two-input gate, which is why buf_8, inv_1 and nand2_1 are characterised beside the six cells of the statement of work.

`make sample` writes samples/buf_8.lib, buf_8 on the three slews and three loads of samples/buf_8.toml, which is committed. `signoff run` compares it with the one this build writes (its [[rebuilt]] entry).

`python -m navolt check-energy LIB...` runs its ngspice cases in sets of up to 16 a session, spread over `--jobs N` worker processes (every core by default).

The cases are written by `python -m navolt stage-cases CELL` with a fixed seed and committed. Each arc and input edge gets a ramp and a shaped input (a slow tail, a two-slope edge or a glitch shoulder), at slews and loads drawn in the middle half of a random interval of the committed grid, the shaped ones into a pi load of 10 ohm to 2 kohm. The first arc of a cell also gets fast edges into light loads, a 1 ns flat lead-in before a 5 ps edge into 0.5 fF, and a ramp into a ladder of three RC segments for each edge. fa_1 adds four cases whose case file names an inner node with `peak` (a_1091_413# with B rising and A = CIN = 1, and a_1091_47# with B falling and A = CIN = 0, at 5 ps and 20 ps into 0.5 fF on both outputs). These floating stack nodes pass the rails by up to 0.59 V, and the bench compares navolt's peak with ngspice's within 5 % of ngspice's excursion past the rail. A case file gives a load as its near capacitance with either `resistance` and `far` (a pi) or `ladder`, a list of resistance and capacitance pairs. `--study` draws from a fixed grid of 5 ps to 1.5 ns and 0.5 fF to 60 fF instead, for cells that have no committed grid.

`python -m navolt playback`, which `make playback` runs in CI, plays the ECSM waveforms of build/lib/full/tt back in ngspice. Every characterised cell drives the receiver that cells/receivers.toml gives it, with the receiver's side inputs and output load (buf_8 X drives a221oi_1 C1). In one transient, the cell's extracted netlist is driven by the ramp of a grid point and loaded by that point's capacitor alone, and a unity voltage-controlled source copies its output to one copy of the receiver, which therefore never loads it. A PWL source built from the written waveform drives a second copy. The PWL is placed so that its zero falls on the ramp's crossing of the input delay threshold. Its first segment is extended back to the rail, and its last segment is continued to the other rail, where it holds. The sample holds both output edges of every timing group, 128 cases. Case n of the N cases of a cell, counted in the order of its timing groups in the Liberty file with the rising output first, is placed at slew index floor(n S / N) and load index floor(((N - n) mod N) L / N) of its S slews and L loads, so slews rise and loads fall along a cell, and case 0 is the fastest slew into the lightest load. The downstream delay (from the receiver input's delay-threshold crossing to the receiver output's), the receiver's output slew, the driver's delay (from the ramp's delay-threshold crossing to the waveform's) and the driver's own slew (the waveform's against the reference driver output's) must each agree between the two runs within 5 % or 2 ps. The report, its histograms and its listed arcs follow the stage bench, with `arc:CELL:LABEL` rows whose reason starts with `playback`, and the result of every case is written to build/playback/report.json. ngspice runs the cases of a cell in sets of up to 16 a session over `--jobs N` workers (every core by default). `playback --study` prints the downstream figures of buf_8 X rising into a221oi_1 C1 with the level set that stopped at 95 % and with a221oi_1 loading buf_8 directly, and is not gated.

`python -m navolt path CASE` times a chain of library cells stage by stage. The case file (tests/cases/path/chain.toml) names the structural Verilog, the input and output ports, the value of every side input, the input slews and edges and the output load. Yosys writes the Verilog as JSON (`write_json`), which navolt reads, so navolt has no Verilog parser. `--spef FILE` gives the parasitics of the nets; without it a net is its pins alone. A stage holds the cell that drives a net, the net's RC tree from the SPEF, with every coupling capacitor grounded, and the transistors of the cell it feeds, whose outputs carry the total capacitance of their own nets (wire and the pin capacitances of the written library). The stage's input is the waveform that the stage before computed at that pin, thinned to the samples that keep it within 0.5 mV of straight lines, not a ramp. Each stage prints the arrival and slew at its driving pin and at its receiving pin, from the input's delay-threshold crossing.

`make path` runs `navolt path` with `--check` on the committed layout of tests/cases/path (chain.v, the six cells of the statement of work with one arc each, and chain.spef and chain.def from `make path-layout`). For both input edges at 20 ps and 400 ps it runs navolt, ngspice on decks/path_tran.sp (the extracted cells with every R and C of the SPEF, coupling capacitors kept between their nets) and OpenSTA on sta/path.tcl (build/navolt_tt.lib with read_spef, report_dcalc of every timed arc, `report_checks -unconstrained` and report_net). The accuracy gates are navolt's and OpenSTA's path arrivals and navolt's arrival at every stage output, each within 10 % of ngspice, and the total capacitance of every net as navolt reads it within 1 % of report_net. Every stage whose delay (from its timed input to the pin its net feeds) differs between navolt and OpenSTA by more than 5 % is solved again four times: with its input replaced by a ramp of the same slew and delay-threshold crossing, with its input replaced by a ramp of OpenSTA's slew at that pin and the same crossing, with its RC tree replaced by its total capacitance, and with the receiving cell replaced by its pin capacitance. The rerun that removes most of the difference names the cause (input waveform shape, input slew from the stage before, resistive shielding or receiver model), and where none removes half of it the cause is the table model. navolt then writes build/path/chain_20ps.sdf and chain_400ps.sdf, one a slew, with an IOPATH entry (with the COND of the arc's sdf_cond) for every timed arc and an INTERCONNECT entry for every net, each with the rise and fall delay of navolt's two runs. OpenSTA reads each one back with no warning. Every timed arc, with its condition, and every net must be in OpenSTA's list of annotated arcs (report_annotated_delay), and its arrival at every pin of the path must be navolt's within 1 ps. The far-end Elmore delay of the longest net with its receiving pin must be at least 10 ps. The wiring is also checked by a second route that does not pass through navolt's SPEF reader. OpenSTA's write_path_spice writes the 20 ps path of each edge as a SPICE deck from the SPEF it read, given a stub of each cell (its .subckt line and .ends), because it takes the last word of Magic's capacitor lines for a missing subcircuit. navolt puts the extracted netlists in place of the stubs, the kit's `.lib ... tt` line, `.temp` from the header and the 10 fF output load, which OpenSTA's deck leaves out, and runs it in ngspice. Its path arrival must agree with that of decks/path_tran.sp within 1 % for each edge, and the long net alone, with OpenSTA's elements in ngspice and with navolt's reading in navolt's solver, each driven by a step through 1 kohm, must give the same far-end 50 % time within 1 %. Any warning in OpenSTA's log, "No paths found", an unparsed report line or a missing report fails the run. The report goes to build/path/report.txt.

`make path-layout` rebuilds chain.spef and chain.def with OpenROAD from sta/path_layout.tcl: the cells at fixed sites, u5 and u6 540 um apart, routing on met1 and met2 with one thread, and OpenRCX with the sky130hd RC rules of the OpenROAD flow's platform. The SPEF's `*DATE` line changes on every run and the rest of both files stays the same. It is not run in CI, which reads the committed files.

`make skew` runs `python -m navolt skew`, which switches two inputs of a221oi_1 together with a skew between them. The committed cases (tests/cases/skew/a221oi_1.toml, written by `navolt skew --write-cases`) hold the four families of the table below, each swept from -200 ps to +200 ps in 17 steps at input slews of 50 ps and 400 ps and loads of 5 fF and 40 fF, 272 points in 16 curves. A positive skew means that the second input switches later.

| family         | switching inputs | edge | held inputs            | delay measured from |
|----------------|------------------|------|------------------------|---------------------|
| series         | A1, A2           | rise | B1 = B2 = C1 = 0       | the later input     |
| both           | A1, B1           | fall | A2 = B2 = 1, C1 = 0    | the later input     |
| either         | A1, B1           | rise | A2 = B2 = 1, C1 = 0    | the earlier input   |
| stacks         | C1, A1           | rise | A2 = 1, B1 = B2 = 0    | the earlier input   |

navolt solves the 17 skews of a curve as one batch, each member with its own PWL corners, and ngspice runs them in one session (decks/stage_tran.sp, with `alter` lines between points, as the stage bench does). The delay runs from the delay-threshold crossing of the input that decides the output, found from the two crossings whatever their order, to the output's. Every point's delay and output slew must agree with ngspice within 5 % or 2 ps, whichever is larger. The report (build/skew/report.txt) gives each curve as a table and a text plot beside the single-input delay of the deciding input's arc, read from build/navolt_tt.lib by bilinear interpolation at the curve's slew and load with the other switching input at the value it holds meanwhile. At zero skew the faster of the two arcs stands beside a curve decided by the earlier input and the slower beside one decided by the later. The zero-skew speed-up of the either family at 50 ps and 5 fF is compared with a second ngspice run in which the two inputs are tied to one source. An output that two inputs leave static, or that never completes its edge, fails by name.

`python -m navolt solve CELL` solves one stage and writes the waveform of every signal port and load node as CSV (seconds and volts). Every input must be driven with `--drive PIN=PWL`, given as time-value pairs with SPICE scale suffixes or as one constant value. An output is loaded with `--load PIN=10f` or with a pi load `--load PIN=pi:NEAR,R,FAR`, and otherwise carries only its own capacitance. The table lists every edge of every output at the thresholds of the kit's Liberty header, with the delay from the input edge that started last before it among those whose change takes the output's DC level across its delay threshold the same way, which may be negative, or a dash where there is none. An edge that misses one of its slew thresholds, such as either edge of a pulse that turns back early, is marked runt in the last column and has no slew. Without `--csv FILE` the CSV goes to standard output and the table to standard error. A PWL that holds a negative value with a suffix (`-100m`) must be quoted as one word, because the option parser takes it for an option otherwise. The run below, a 100 ps ramp into 10 fF, printed this table on commit 4339f92.

```
$ python -m navolt solve inv_1 --drive A=0 0 100p 1.8 --load Y=10f --csv build/inv_1.csv
output  edge  delay at (ps)  slew from (ps)  slew to (ps)  slew (ps)  delay (ps)  input  note
Y       fall        113.593          89.851       139.449     49.599      63.593  A      -
```

## 4 Results

doc/results.rst gives the measured figures, each with the run that made it, and
doc/design_review.rst the review of the plan with the changes that later work made to it.

## 5 Open items

signoff/pending lists every figure that is not met yet and every cell, arc, use case and fault that is not built yet, each with its reason. CI prints it at the end of every run.
