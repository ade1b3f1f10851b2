# ------------------------------------------------------------------------------
# either.toml    one skew curve of a221oi_1, for the planted fault
# ------------------------------------------------------------------------------
# The curve of the either family at 50 ps and 5 fF from a221oi_1.toml, which also
# serves the tied-input check, so that a fault run is short.

[family.either]
inputs  = ["A1", "B1"]
edge    = "rise"
decides = "earlier"
held    = { A2 = 1, B2 = 1, C1 = 0 }

[[curve]]
family = "either"
slew   = 5e-11
load   = 5e-15
skews  = [-2e-10, -1.75e-10, -1.5e-10, -1.25e-10, -1e-10, -7.5e-11, -5e-11, -2.5e-11, 0, 2.5e-11, 5e-11, 7.5e-11, 1e-10, 1.25e-10, 1.5e-10, 1.75e-10, 2e-10]
