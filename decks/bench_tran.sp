navolt bench transient
* ------------------------------------------------------------------------------
* bench_tran.sp    one stage over a list of loads in one session
* ------------------------------------------------------------------------------
* Template filled in by navolt/bench.py.

.lib "%(model_library)s" tt
.include "%(netlist)s"
.temp %(temperature)s
.option %(options)s

%(sources)s
%(instance)s
cload %(output)s 0 1f

.control
set filetype=binary
set appendwrite
save %(saves)s
foreach load %(loads)s
  alter cload = $load
  tran %(step)s %(stop)s 0 %(max_step)s
  write bench.raw
  destroy all
end
rusage trantime tranpoints
echo navolt bench done
.endc
.end
