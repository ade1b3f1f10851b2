navolt device sweep
* ------------------------------------------------------------------------------
* device_sweep.sp    device current and capacitance tables
* ------------------------------------------------------------------------------
* Template filled in by navolt/devices/tables.py.

.lib "%(model_library)s" tt
.temp %(temperature)s
.option numdgt=10

* ------------------------------------------------------------------------------
* Bias, nfet polarity
* ------------------------------------------------------------------------------
vgs  gn 0 0
vds  dn 0 0
vbs  bn 0 0
vjb  jn 0 0

* pfet polarity
egp  gp 0 gn 0 -1
edp  dp 0 dn 0 -1
ebp  bp 0 bn 0 -1
ejp  jp 0 jn 0 -1

* ------------------------------------------------------------------------------
* Devices
* ------------------------------------------------------------------------------
%(instances)s

.control
set filetype=binary
set appendwrite

* ------------------------------------------------------------------------------
* Junction capacitance, bulk swept with every other terminal at 0 V
* ------------------------------------------------------------------------------
save %(junction_saves)s
dc vjb %(junction_sweep)s
write junction.raw
destroy all

* ------------------------------------------------------------------------------
* Current, conductance and capacitance over gate, drain and bulk
* ------------------------------------------------------------------------------
save %(sweep_saves)s
foreach vb %(bulk_values)s
  alter vbs dc = $vb
%(sweeps)s
end
echo navolt sweep done
.endc
.end
