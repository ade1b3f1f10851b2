navolt stage transient
* ------------------------------------------------------------------------------
* stage_tran.sp    one extracted cell with PWL inputs and an RC load
* ------------------------------------------------------------------------------
* Template filled in by navolt/stage/reference.py.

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
tran %(step)s %(stop)s 0 %(max_step)s
write stage.raw
.endc
.end
