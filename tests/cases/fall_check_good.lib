/* fall check case: ns and pF */
library ("fall_check_good") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1.0, "pf");
    cell ("ocpla__ant_gp_2") {
        area : 10.0000000;
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_fall ("delay_7_7") {
                    index_1("0.0100000, 0.0500000, 0.1000000");
                    index_2("0.0010000, 0.0100000, 0.1000000");
                    values("0.9100000, 0.9200000, 0.9300000", \
                        "0.9400000, 0.9500000, 0.9600000", \
                        "0.9700000, 0.9800000, 0.9900000");
                }
            }
        }
    }
    cell ("ocpla__ant_ao21_2") {
        area : 10.0000000;
        pin ("CLK") {
            direction : "input";
            clock : "true";
        }
        pin ("X") {
            direction : "output";
            function : "IQ_X";
            timing () {
                related_pin : "G";
                timing_type : "combinational";
                cell_rise ("delay_7_7") {
                    index_1("0.0100000, 0.0500000, 0.1000000");
                    index_2("0.0010000, 0.0100000, 0.1000000");
                    values("0.8100000, 0.8200000, 0.8300000", \
                        "0.8400000, 0.8500000, 0.8600000", \
                        "0.8700000, 0.8800000, 0.8900000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("delay_7_7") {
                    index_1("0.0100000, 0.0500000, 0.1000000");
                    index_2("0.0010000, 0.0100000, 0.1000000");
                    values("0.7100000, 0.7200000, 0.7300000", \
                        "0.7400000, 0.7500000, 0.7600000", \
                        "0.7700000, 0.7800000, 0.7900000");
                }
                cell_fall ("delay_7_7") {
                    index_1("0.0100000, 0.0500000, 0.1000000");
                    index_2("0.0010000, 0.0100000, 0.1000000");
                    values("0.1000000, 0.1600000, 0.5000000", \
                        "0.1400000, 0.2200000, 0.6000000", \
                        "0.2000000, 0.3000000, 0.7000000");
                }
            }
        }
    }
}
