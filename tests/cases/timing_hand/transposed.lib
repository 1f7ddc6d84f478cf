/* The kit's ss setup tables of dlclkp_1 GATE, transposed: dlclkp_transposed names the
   variables in the order of its rows, dlclkp_misread keeps the kit's order, and
   dlclkp_load names a load for the data pin. */
library ("timing_hand_transposed") {
    time_unit : "1ns";
    capacitive_load_unit (1.0, "pf");
    lu_table_template ("vio_swapped") {
        variable_1 : "constrained_pin_transition";
        variable_2 : "related_pin_transition";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    lu_table_template ("vio_kit_order") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    lu_table_template ("vio_load") {
        variable_1 : "related_pin_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    cell ("dlclkp_transposed") {
        pin ("CLK") {
            direction : "input";
            clock : "true";
        }
        pin ("GATE") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_swapped") {
                    index_1 ("0.01, 2.5, 5.0");
                    index_2 ("0.01, 2.5, 5.0");
                    values ("0.2144023, -0.1184346, -0.1774352", \
                        "0.9024639, 0.5128642, 0.4483704", \
                        "1.3002097, 0.8868063, 0.8223125");
                }
                fall_constraint ("vio_swapped") {
                    index_1 ("0.01, 2.5, 5.0");
                    index_2 ("0.01, 2.5, 5.0");
                    values ("0.2858135, -0.3271748, -0.6077331", \
                        "0.9519024, 0.3352520, 0.0418763", \
                        "1.3441549, 0.7256735, 0.4268047");
                }
            }
        }
    }
    cell ("dlclkp_misread") {
        pin ("CLK") {
            direction : "input";
            clock : "true";
        }
        pin ("GATE") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_kit_order") {
                    index_1 ("0.01, 2.5, 5.0");
                    index_2 ("0.01, 2.5, 5.0");
                    values ("0.2144023, -0.1184346, -0.1774352", \
                        "0.9024639, 0.5128642, 0.4483704", \
                        "1.3002097, 0.8868063, 0.8223125");
                }
                fall_constraint ("vio_kit_order") {
                    index_1 ("0.01, 2.5, 5.0");
                    index_2 ("0.01, 2.5, 5.0");
                    values ("0.2858135, -0.3271748, -0.6077331", \
                        "0.9519024, 0.3352520, 0.0418763", \
                        "1.3441549, 0.7256735, 0.4268047");
                }
            }
        }
    }
    cell ("dlclkp_load") {
        pin ("CLK") {
            direction : "input";
            clock : "true";
        }
        pin ("GATE") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_load") {
                    index_1 ("0.01, 2.5, 5.0");
                    index_2 ("0.01, 2.5, 5.0");
                    values ("0.2144023, -0.1184346, -0.1774352", \
                        "0.9024639, 0.5128642, 0.4483704", \
                        "1.3002097, 0.8868063, 0.8223125");
                }
                fall_constraint ("vio_load") {
                    index_1 ("0.01, 2.5, 5.0");
                    index_2 ("0.01, 2.5, 5.0");
                    values ("0.2858135, -0.3271748, -0.6077331", \
                        "0.9519024, 0.3352520, 0.0418763", \
                        "1.3441549, 0.7256735, 0.4268047");
                }
            }
        }
    }
}
