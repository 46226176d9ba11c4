library ("small") {
    time_unit : "1ns";
    capacitive_load_unit (1.0, "pf");
    lu_table_template ("delay_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("load_first") {
        variable_1 : "total_output_net_capacitance";
        variable_2 : "input_net_transition";
        index_1("1, 2");
        index_2("1, 2");
    }
    cell ("small_buf") {
        pin ("A") {
            direction : "input";
            capacitance : 0.0020000000;
            rise_capacitance : 0.0030000000;
        }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("delay_2_2") {
                    index_1("0.1, 0.3");
                    index_2("0.001, 0.011");
                    values("0.100, 0.200", \
                           "0.140, 0.240");
                }
                cell_fall ("delay_2_2") {
                    index_1("0.1, 0.3");
                    index_2("0.001, 0.011");
                    values("0.060, 0.100", \
                           "0.080, 0.120");
                }
            }
        }
    }
    cell ("small_flop") {
        pin ("CLK") {
            direction : "input";
            capacitance : 0.0018;
        }
        pin ("Q") {
            direction : "output";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("load_first") {
                    index_1("0.001, 0.011");
                    index_2("0.1, 0.3");
                    values("0.300, 0.340", \
                           "0.400, 0.440");
                }
                cell_fall ("load_first") {
                    index_1("0.001, 0.011");
                    index_2("0.1, 0.3");
                    values("0.320, 0.360", \
                           "0.420, 0.460");
                }
            }
        }
    }
    cell ("small_broken") {
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("delay_2_2") {
                    index_1("0.1, 0.3");
                    index_2("0.001, 0.011");
                    values("0.100, 0.200");
                }
                cell_fall ("delay_2_2") {
                    index_1("0.1, 0.3");
                    index_2("0.001, 0.011");
                    values("0.060, 0.100", \
                           "0.080, 0.120");
                }
            }
        }
    }
}
