navolt stage transient
* ------------------------------------------------------------------------------
* stage_tran.sp    one extracted cell with PWL inputs and an RC load
* ------------------------------------------------------------------------------
* Template filled in by navolt/stage/reference.py. A set of stimuli of one cell runs in one
* session, each after alter lines for its sources and loads, because loading the model
* library takes most of a short run.

.lib "%(model_library)s" tt
.include "%(netlist)s"
.temp %(temperature)s
.option %(options)s

* ------------------------------------------------------------------------------
* Supplies and inputs
* ------------------------------------------------------------------------------
%(sources)s

* ------------------------------------------------------------------------------
* Cell and load
* ------------------------------------------------------------------------------
%(instance)s
%(load)s

.control
set filetype=binary
save %(saves)s
%(runs)s
.endc
.end
