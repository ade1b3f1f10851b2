# ------------------------------------------------------------------------------
# a221oi_1.toml    skew curves of a221oi_1
# ------------------------------------------------------------------------------
# Written by navolt skew --write-cases. A positive skew means that the second input
# switches later. Times in s, loads in F.

[family.series]
inputs  = ["A1", "A2"]
edge    = "rise"
decides = "later"
held    = { B1 = 0, B2 = 0, C1 = 0 }

[family.both]
inputs  = ["A1", "B1"]
edge    = "fall"
decides = "later"
held    = { A2 = 1, B2 = 1, C1 = 0 }

[family.either]
inputs  = ["A1", "B1"]
edge    = "rise"
decides = "earlier"
held    = { A2 = 1, B2 = 1, C1 = 0 }

[family.stacks]
inputs  = ["C1", "A1"]
edge    = "rise"
decides = "earlier"
held    = { A2 = 1, B1 = 0, B2 = 0 }

[[curve]]
family = "series"
slew   = 5e-11
load   = 5e-15
skews  = [-2e-10, -1.75e-10, -1.5e-10, -1.25e-10, -1e-10, -7.5e-11, -5e-11, -2.5e-11, 0, 2.5e-11, 5e-11, 7.5e-11, 1e-10, 1.25e-10, 1.5e-10, 1.75e-10, 2e-10]

[[curve]]
family = "series"
slew   = 5e-11
load   = 4e-14
skews  = [-2e-10, -1.75e-10, -1.5e-10, -1.25e-10, -1e-10, -7.5e-11, -5e-11, -2.5e-11, 0, 2.5e-11, 5e-11, 7.5e-11, 1e-10, 1.25e-10, 1.5e-10, 1.75e-10, 2e-10]

[[curve]]
family = "series"
slew   = 4e-10
load   = 5e-15
skews  = [-2e-10, -1.75e-10, -1.5e-10, -1.25e-10, -1e-10, -7.5e-11, -5e-11, -2.5e-11, 0, 2.5e-11, 5e-11, 7.5e-11, 1e-10, 1.25e-10, 1.5e-10, 1.75e-10, 2e-10]

[[curve]]
family = "series"
slew   = 4e-10
load   = 4e-14
skews  = [-2e-10, -1.75e-10, -1.5e-10, -1.25e-10, -1e-10, -7.5e-11, -5e-11, -2.5e-11, 0, 2.5e-11, 5e-11, 7.5e-11, 1e-10, 1.25e-10, 1.5e-10, 1.75e-10, 2e-10]

[[curve]]
family = "both"
slew   = 5e-11
load   = 5e-15
skews  = [-2e-10, -1.75e-10, -1.5e-10, -1.25e-10, -1e-10, -7.5e-11, -5e-11, -2.5e-11, 0, 2.5e-11, 5e-11, 7.5e-11, 1e-10, 1.25e-10, 1.5e-10, 1.75e-10, 2e-10]

[[curve]]
family = "both"
slew   = 5e-11
load   = 4e-14
skews  = [-2e-10, -1.75e-10, -1.5e-10, -1.25e-10, -1e-10, -7.5e-11, -5e-11, -2.5e-11, 0, 2.5e-11, 5e-11, 7.5e-11, 1e-10, 1.25e-10, 1.5e-10, 1.75e-10, 2e-10]

[[curve]]
family = "both"
slew   = 4e-10
load   = 5e-15
skews  = [-2e-10, -1.75e-10, -1.5e-10, -1.25e-10, -1e-10, -7.5e-11, -5e-11, -2.5e-11, 0, 2.5e-11, 5e-11, 7.5e-11, 1e-10, 1.25e-10, 1.5e-10, 1.75e-10, 2e-10]

[[curve]]
family = "both"
slew   = 4e-10
load   = 4e-14
skews  = [-2e-10, -1.75e-10, -1.5e-10, -1.25e-10, -1e-10, -7.5e-11, -5e-11, -2.5e-11, 0, 2.5e-11, 5e-11, 7.5e-11, 1e-10, 1.25e-10, 1.5e-10, 1.75e-10, 2e-10]

[[curve]]
family = "either"
slew   = 5e-11
load   = 5e-15
skews  = [-2e-10, -1.75e-10, -1.5e-10, -1.25e-10, -1e-10, -7.5e-11, -5e-11, -2.5e-11, 0, 2.5e-11, 5e-11, 7.5e-11, 1e-10, 1.25e-10, 1.5e-10, 1.75e-10, 2e-10]

[[curve]]
family = "either"
slew   = 5e-11
load   = 4e-14
skews  = [-2e-10, -1.75e-10, -1.5e-10, -1.25e-10, -1e-10, -7.5e-11, -5e-11, -2.5e-11, 0, 2.5e-11, 5e-11, 7.5e-11, 1e-10, 1.25e-10, 1.5e-10, 1.75e-10, 2e-10]

[[curve]]
family = "either"
slew   = 4e-10
load   = 5e-15
skews  = [-2e-10, -1.75e-10, -1.5e-10, -1.25e-10, -1e-10, -7.5e-11, -5e-11, -2.5e-11, 0, 2.5e-11, 5e-11, 7.5e-11, 1e-10, 1.25e-10, 1.5e-10, 1.75e-10, 2e-10]

[[curve]]
family = "either"
slew   = 4e-10
load   = 4e-14
skews  = [-2e-10, -1.75e-10, -1.5e-10, -1.25e-10, -1e-10, -7.5e-11, -5e-11, -2.5e-11, 0, 2.5e-11, 5e-11, 7.5e-11, 1e-10, 1.25e-10, 1.5e-10, 1.75e-10, 2e-10]

[[curve]]
family = "stacks"
slew   = 5e-11
load   = 5e-15
skews  = [-2e-10, -1.75e-10, -1.5e-10, -1.25e-10, -1e-10, -7.5e-11, -5e-11, -2.5e-11, 0, 2.5e-11, 5e-11, 7.5e-11, 1e-10, 1.25e-10, 1.5e-10, 1.75e-10, 2e-10]

[[curve]]
family = "stacks"
slew   = 5e-11
load   = 4e-14
skews  = [-2e-10, -1.75e-10, -1.5e-10, -1.25e-10, -1e-10, -7.5e-11, -5e-11, -2.5e-11, 0, 2.5e-11, 5e-11, 7.5e-11, 1e-10, 1.25e-10, 1.5e-10, 1.75e-10, 2e-10]

[[curve]]
family = "stacks"
slew   = 4e-10
load   = 5e-15
skews  = [-2e-10, -1.75e-10, -1.5e-10, -1.25e-10, -1e-10, -7.5e-11, -5e-11, -2.5e-11, 0, 2.5e-11, 5e-11, 7.5e-11, 1e-10, 1.25e-10, 1.5e-10, 1.75e-10, 2e-10]

[[curve]]
family = "stacks"
slew   = 4e-10
load   = 4e-14
skews  = [-2e-10, -1.75e-10, -1.5e-10, -1.25e-10, -1e-10, -7.5e-11, -5e-11, -2.5e-11, 0, 2.5e-11, 5e-11, 7.5e-11, 1e-10, 1.25e-10, 1.5e-10, 1.75e-10, 2e-10]

