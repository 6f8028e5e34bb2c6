/* A small library in the forms that the kit's libraries use */
library ("ifl_case") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1.0, "pf");
    voltage_map ("VPWR", 1.8);
    lu_table_template ("delay_2x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2");
        index_2 ("1, 2, 3");
    }
    cell ("ifl_case_inv") {
        area : 1.5984;
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : input;
            capacitance : 0.0021;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                cell_rise ("delay_2x3") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.011, 0.012, 0.013", \
                            "0.021, 0.022, -2.3e-2");
                }
            }
        }
    }
}
