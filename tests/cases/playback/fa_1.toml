# ------------------------------------------------------------------------------
# fa_1.toml          two slews and two loads of fa_1 for the playback test
# ------------------------------------------------------------------------------
# The fastest and slowest slews and the lightest and heaviest loads of the committed grid of
# fa_1 (5 ps and 1.5 ns, 0.5 fF and 140.9 fF).

[index]
input_net_transition         = [0.005, 1.5]    # ns
total_output_net_capacitance = [0.0005, 0.1409]    # pF
