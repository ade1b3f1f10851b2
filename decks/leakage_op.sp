navolt leakage
* ------------------------------------------------------------------------------
* leakage_op.sp    supply current of every input state
* ------------------------------------------------------------------------------
* Template filled in by navolt/library/characterise.py.

.lib "%(model_library)s" tt
.include "%(netlist)s"
.temp %(temperature)s

* ngspice places gmin across every junction, and at its default of 1e-12 S that
* current outweighs the leakage of the devices. A further factor of ten below
* 1e-15 S moves the mean leakage of nor3_4 by 0.4 %%.
.option gmin=1e-15

%(sources)s
%(instance)s

.control
%(steps)s
.endc
.end
