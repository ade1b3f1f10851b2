navolt ECSM playback transient
* ------------------------------------------------------------------------------
* playback_tran.sp    reference driver and ECSM playback into two receivers
* ------------------------------------------------------------------------------
* Template filled in by navolt/library/playback.py. The driver's output reaches
* receiver copy 1 through a unity voltage-controlled source, so that the receiver
* never loads the driver and the two halves differ only in the waveform.

.lib "%(model_library)s" tt
%(includes)s
.temp %(temperature)s
.option %(options)s

* ------------------------------------------------------------------------------
* Supplies and held inputs
* ------------------------------------------------------------------------------
%(supplies)s
%(side)s

* ------------------------------------------------------------------------------
* Reference: driving cell, grid load and receiver copy 1
* ------------------------------------------------------------------------------
%(drives)s
%(driver)s
%(loads)s
%(coupling)s
%(reference)s

* ------------------------------------------------------------------------------
* Playback: ECSM waveform into receiver copy 2
* ------------------------------------------------------------------------------
%(playback)s

.control
set num_threads=1
set filetype=binary
save %(saves)s
%(runs)s
.endc
.end
