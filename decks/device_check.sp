navolt device check
* ------------------------------------------------------------------------------
* device_check.sp    operating-point current and ac terminal capacitances
* ------------------------------------------------------------------------------
* Template filled in by navolt/devices/check.py. Each device has four copies on one
* bias, and copy j carries a 1 V ac source on terminal j.

.lib "%(model_library)s" tt
.temp %(temperature)s
.option numdgt=10

%(instances)s

.control
%(steps)s
echo navolt check done
.endc
.end
