navolt leakage
* ------------------------------------------------------------------------------
* leakage_op.sp    supply current of every input state
* ------------------------------------------------------------------------------
* Template filled in by navolt/library/characterise.py.

.lib "%(model_library)s" tt
.include "%(netlist)s"
.temp %(temperature)s

* ngspice places gmin across every junction, and at its default of 1e-12 S that
* current outweighs the leakage of the devices. At 1e-15 S it still adds 12 %% to
* nor3_4 with A&!B&!C, so the states are taken at %(gmin)s S and again at a tenth of it.
.option gmin=%(gmin)s

%(sources)s
%(instance)s

.control
%(steps)s
.endc
.end
