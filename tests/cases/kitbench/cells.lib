/* Cells of made-up names in the form of the sky130hs Liberty */
library ("ifl_cases") {
    cell ("ifl_case_flop") {
        area : 10.0;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
        }
        pin ("CLK") {
            clock : "true";
            direction : "input";
            internal_power () {
                when : "!D";
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
            }
        }
        pin ("D") {
            direction : "input";
        }
        test_cell () {
            pin ("D") {
                direction : "input";
            }
            pin ("Q") {
                direction : "output";
            }
        }
    }
    cell ("ifl_case_no_direction") {
        pg_pin ("VGND") {
            pg_type : "primary_ground";
        }
        pin ("A") {
            timing () {
                direction : "input";
            }
        }
        pin ("Y") {
            direction : "output";
        }
    }
    cell ("ifl_case_no_output") {
        pg_pin ("VGND") {
            pg_type : "primary_ground";
        }
        pin ("A") {
            direction : "input";
        }
    }
}
