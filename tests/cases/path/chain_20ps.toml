# ------------------------------------------------------------------------------
# chain_20ps.toml    the six-cell path at one input slew
# ------------------------------------------------------------------------------

design = "chain.v"
top    = "chain"
input  = "in"
output = "out"
load   = 10e-15                  # F, on the primary output
slews  = [20e-12]               # s, 20 % to 80 % at the primary input
edges  = ["rise", "fall"]

# side inputs held at DC
[side]
u2_a1   = 0
u2_a2   = 0
u2_b1   = 1
u2_c1   = 0
u3_a0   = 1
u3_a1   = 0
u4_a    = 1
u4_b    = 0
u5_a    = 0
u5_c    = 0
u6_a2_n = 1
u6_b1   = 1
u6_b2   = 0
