library ("small") {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit(1.0000000000, "pf");
    cell ("test_inv") {
        area : 3.75;
        cell_leakage_power : 10.0;
        pin ("A") {
            capacitance : 0.0020;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            internal_power () {
                related_pin : "A";
                fall_power ("scalar") {
                    values("0.0020");
                }
                rise_power ("scalar") {
                    values("0.0040");
                }
            }
        }
    }
    cell ("test_dff") {
        area : 20.0;
        cell_leakage_power : 20.0;
        pin ("CLK") {
            capacitance : 0.0015;
            clock : "true";
            direction : "input";
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.01, 1.0");
                    values("0.0100, 0.0100");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.01, 1.0");
                    values("0.0100, 0.0100");
                }
            }
        }
        pin ("D") {
            capacitance : 0.0020;
            clock : "false";
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            internal_power () {
                related_pin : "CLK";
                fall_power ("power_outputs_1") {
                    index_1("0.01, 1.0");
                    index_2("0.001, 0.010");
                    values("0.0030, 0.0030", \
                        "0.0030, 0.0030");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.01, 1.0");
                    index_2("0.001, 0.010");
                    values("0.0020, 0.0110", \
                        "0.0020, 0.0110");
                }
            }
        }
    }
}
