/* A Liberty cut short inside a cell */
library ("ifl_cases") {
    cell ("ifl_case_flop") {
        pin ("CLK") {
            direction : "input";
