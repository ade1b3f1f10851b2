# ------------------------------------------------------------------------------
# nor3_4.toml        two slews and two loads of nor3_4 for the playback test
# ------------------------------------------------------------------------------
# The fastest and slowest slews and the lightest and heaviest loads of the committed grid of
# nor3_4 (5 ps and 1.5 ns, 0.5 fF and 180 fF), for nor3_4 A as the receiver of fa_1.

[index]
input_net_transition         = [0.005, 1.5]    # ns
total_output_net_capacitance = [0.0005, 0.18]    # pF
