navolt path transient
* ------------------------------------------------------------------------------
* path_tran.sp    extracted cells of a path with the RC of its nets
* ------------------------------------------------------------------------------
* Template filled in by navolt/timing/reference.py. SPEF nodes are named
* instance.pin and net.index, so that ngspice, which folds case, keeps them
* apart from the ports (u2.A1 against u2_a1).

.lib "%(model_library)s" tt
%(includes)s
.temp %(temperature)s
.option %(options)s

* ------------------------------------------------------------------------------
* Supplies, held inputs and the input ramp
* ------------------------------------------------------------------------------
%(supplies)s
%(side)s
%(drive)s

* ------------------------------------------------------------------------------
* Cells
* ------------------------------------------------------------------------------
%(instances)s

* ------------------------------------------------------------------------------
* Nets
* ------------------------------------------------------------------------------
%(wires)s

* ------------------------------------------------------------------------------
* Output load
* ------------------------------------------------------------------------------
%(load)s

.control
set num_threads=1
set filetype=binary
save %(saves)s
%(runs)s
.endc
.end
