navolt leakage
* ------------------------------------------------------------------------------
* leakage_op.sp    supply current of every input state
* ------------------------------------------------------------------------------
* Template filled in by navolt/library/characterise.py.

.lib "%(model_library)s" tt
.include "%(netlist)s"
.temp %(temperature)s

%(sources)s
%(instance)s

.control
%(steps)s
.endc
.end
