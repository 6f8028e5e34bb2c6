/* The pin groups of sky130_fd_sc_hs__sdfxtp_1 in the order of the sky130hs tt Liberty, without their tables */
library ("ifl_cases") {
    cell ("sky130_fd_sc_hs__sdfxtp_1") {
        pg_pin ("VGND") {
            pg_type : "primary_ground";
        }
        pg_pin ("VNB") {
            pg_type : "primary_ground";
        }
        pg_pin ("VPB") {
            pg_type : "primary_power";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
        }
        pin ("CLK") {
            direction : "input";
        }
        pin ("D") {
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
        }
        pin ("SCD") {
            direction : "input";
        }
        pin ("SCE") {
            direction : "input";
        }
    }
}
