# ------------------------------------------------------------------------------
# rc_driver.toml     hand-check cases of the stage bench
# ------------------------------------------------------------------------------
# A 1 kohm driver into a pi load of 5 fF, 200 ohm and 10 fF, for both edges of a
# 30 ps ramp. tests/test_stage_bench.py holds the closed-form response.

cell = "rc_driver"

[[case]]
name    = "rc_driver-rise"
arc     = "A->Y"
kind    = "hand"
pin     = "A"
edge    = "rise"
times   = [0.0, 30e-12]
volts   = [0.0, 1.8]
hold    = {}
outputs = {Y = "rise"}
loads   = [{pin = "Y", near = 5e-15, resistance = 200.0, far = 10e-15}]

[[case]]
name    = "rc_driver-fall"
arc     = "A->Y"
kind    = "hand"
pin     = "A"
edge    = "fall"
times   = [0.0, 30e-12]
volts   = [1.8, 0.0]
hold    = {}
outputs = {Y = "fall"}
loads   = [{pin = "Y", near = 5e-15, resistance = 200.0, far = 10e-15}]
