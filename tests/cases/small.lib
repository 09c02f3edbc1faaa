/* written by hand in the layout of sky130_fd_sc_hd's Liberty; the figures are made up */
library ("small") {
    leakage_power_unit : "1nW";
    capacitive_load_unit(1.0000000000, "pf");
    cell ("sky130_fd_sc_hd__nand2_1") {
        leakage_power () {
            value : 0.5;
            when : "A&B";
        }
        cell_leakage_power : 0.0020000000;
        pin ("A") {
            capacitance : 0.0023000000;
        }
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        cell_leakage_power : 0.0100000000;
        pin ("D") {
            capacitance : 0.0017000000;
        }
        pin ("CLK") {
            clock : "true";
            internal_power () {
                rise_capacitance : 0.0099000000;
            }
            capacitance : 0.0018000000;
        }
    }
    cell ("sky130_fd_sc_hd__xor2_1") {
        cell_leakage_power : 0.00x3;
    }
}
