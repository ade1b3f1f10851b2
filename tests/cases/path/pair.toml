# ------------------------------------------------------------------------------
# pair.toml    stimulus of the two-cell chain
# ------------------------------------------------------------------------------

design = "pair.v"
top    = "pair"
input  = "in"
output = "out"
load   = 5e-15
slews  = [50e-12]
edges  = ["rise"]

[side]
side_b = 1
