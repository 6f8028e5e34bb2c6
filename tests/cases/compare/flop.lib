/* One flop whose tables put the stated point on the grid, between grid points, past the edge, and on a
   template that lists load before slew */
library ("ifl_case") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1.0, "pf");
    lu_table_template ("delay_3x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3");
        index_2 ("1, 2");
    }
    lu_table_template ("delay_load_first") {
        variable_1 : "total_output_net_capacitance";
        variable_2 : "input_net_transition";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    lu_table_template ("constraint_2x2") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    lu_table_template ("constraint_given") {
        variable_1 : "constrained_pin_transition";
        variable_2 : "related_pin_transition";
        index_1 ("0.05, 0.2");
        index_2 ("0.05, 0.2");
    }
    cell ("ifl_case_flop") {
        area : 12.5;
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.0021;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0015;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_2x2") {
                    index_1 ("0.01, 0.09");
                    index_2 ("0.05, 0.2");
                    values ("0.10, 0.20", \
                            "0.30, 0.40");
                }
                fall_constraint ("constraint_2x2") {
                    index_1 ("0.1, 0.2");
                    index_2 ("0.05, 0.2");
                    values ("0.10, 0.10", \
                            "0.20, 0.20");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_given") {
                    values ("-0.01, -0.02", \
                            "-0.03, -0.04");
                }
                fall_constraint ("constraint_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.05, 0.2");
                    values ("-0.05, -0.06", \
                            "-0.07, -0.08");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("delay_3x2") {
                    index_1 ("0.01, 0.05, 0.1");
                    index_2 ("0.001, 0.005");
                    values ("0.20, 0.25", \
                            "0.30, 0.35", \
                            "0.40, 0.45");
                }
                cell_fall ("delay_load_first") {
                    index_1 ("0.001, 0.01");
                    index_2 ("0.01, 0.1");
                    values ("0.10, 0.30", \
                            "0.20, 0.40");
                }
            }
        }
    }
}
