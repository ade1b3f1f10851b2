# ------------------------------------------------------------------------------
# inv_1.toml         two slews and two loads of inv_1 for the playback test
# ------------------------------------------------------------------------------
# Two slews and two loads of the committed grid of inv_1 (5 ps and 57.6 ps, 0.5 fF and 4.6 fF).

[index]
input_net_transition         = [0.005, 0.0576227]    # ns
total_output_net_capacitance = [0.0005, 0.00455824]    # pF
