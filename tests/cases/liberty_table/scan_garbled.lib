library ("scan_case") {
    time_unit : "1ns";
    cell ("scan_cell") {
        test_cell () {
            pin ("SCD") {
                direction : "input";
                timing () {
                    related_pin : "CLK";
                    timing_type : "hold_rising";
                    rise_constraint ("case_2x2") {
                        index_1("0.02, 0.6");
                        index_2("0.02, 1.4");
                        values("-0.5, -0.6", \
                               "-0.7, -0.8");
                    }
                }
            }
        }
        pin ("SCD") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("case_2x2") {
                    index_1("0.01, 0.5");
                    index_2("0.01, 1.5");
                    values("0.2, 0.3", \
                           "0.1, 0.25");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("case_2x2") {
                    index_1("0.01, 0.5");
                    index_2("0.01, 1.5");
                    values("-0.1O, -0.2", \
                           "-0.09, -0.19");
                }
            }
        }
    }
}
