/* hand.lib: inv_1 on two slews and two loads with round level times, for the hand check of playback. */
library ("navolt_hand") {
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, "pf");
    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("A") {
            direction : input;
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("hand") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.054, 0.064", \
"0.074, 0.084");
                }
                rise_transition ("hand") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.025, 0.025", \
"0.025, 0.025");
                    ecsm_waveform (0) {
                        index_1 ("0.018, 0.09, 0.18, 0.36, 0.54, 0.72, 0.9, 1.08, 1.26, 1.44, 1.62, 1.71, 1.782");
                        values ("0.040, 0.042, 0.044, 0.047, 0.050, 0.052, 0.054, 0.056, 0.059, 0.062, 0.066, 0.075, 0.093");
                    }
                    ecsm_waveform (1) {
                        index_1 ("0.018, 0.09, 0.18, 0.36, 0.54, 0.72, 0.9, 1.08, 1.26, 1.44, 1.62, 1.71, 1.782");
                        values ("0.050, 0.052, 0.054, 0.057, 0.060, 0.062, 0.064, 0.066, 0.069, 0.072, 0.076, 0.085, 0.103");
                    }
                    ecsm_waveform (2) {
                        index_1 ("0.018, 0.09, 0.18, 0.36, 0.54, 0.72, 0.9, 1.08, 1.26, 1.44, 1.62, 1.71, 1.782");
                        values ("0.060, 0.062, 0.064, 0.067, 0.070, 0.072, 0.074, 0.076, 0.079, 0.082, 0.086, 0.095, 0.113");
                    }
                    ecsm_waveform (3) {
                        index_1 ("0.018, 0.09, 0.18, 0.36, 0.54, 0.72, 0.9, 1.08, 1.26, 1.44, 1.62, 1.71, 1.782");
                        values ("0.070, 0.072, 0.074, 0.077, 0.080, 0.082, 0.084, 0.086, 0.089, 0.092, 0.096, 0.105, 0.123");
                    }
                }
                cell_fall ("hand") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.104, 0.114", \
"0.124, 0.134");
                }
                fall_transition ("hand") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.04, 0.04", \
"0.04, 0.04");
                    ecsm_waveform (0) {
                        index_1 ("1.782, 1.71, 1.62, 1.44, 1.26, 1.08, 0.9, 0.72, 0.54, 0.36, 0.18, 0.09, 0.018");
                        values ("0.070, 0.074, 0.078, 0.086, 0.092, 0.098, 0.104, 0.110, 0.117, 0.126, 0.140, 0.155, 0.195");
                    }
                    ecsm_waveform (1) {
                        index_1 ("1.782, 1.71, 1.62, 1.44, 1.26, 1.08, 0.9, 0.72, 0.54, 0.36, 0.18, 0.09, 0.018");
                        values ("0.080, 0.084, 0.088, 0.096, 0.102, 0.108, 0.114, 0.120, 0.127, 0.136, 0.150, 0.165, 0.205");
                    }
                    ecsm_waveform (2) {
                        index_1 ("1.782, 1.71, 1.62, 1.44, 1.26, 1.08, 0.9, 0.72, 0.54, 0.36, 0.18, 0.09, 0.018");
                        values ("0.090, 0.094, 0.098, 0.106, 0.112, 0.118, 0.124, 0.130, 0.137, 0.146, 0.160, 0.175, 0.215");
                    }
                    ecsm_waveform (3) {
                        index_1 ("1.782, 1.71, 1.62, 1.44, 1.26, 1.08, 0.9, 0.72, 0.54, 0.36, 0.18, 0.09, 0.018");
                        values ("0.100, 0.104, 0.108, 0.116, 0.122, 0.128, 0.134, 0.140, 0.147, 0.156, 0.170, 0.185, 0.225");
                    }
                }
            }
        }
    }
}
