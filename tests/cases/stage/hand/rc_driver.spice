* ------------------------------------------------------------------------------
* rc_driver.spice    linear driver for the stage bench hand check
* ------------------------------------------------------------------------------
.subckt rc_driver A Y
R1 A Y 1k
.ends
