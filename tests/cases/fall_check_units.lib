/* fall check case: ps and fF */
library ("fall_check_units") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ps";
    voltage_unit : "1V";
    capacitive_load_unit (1.0, "ff");
    cell ("ocpla__ant_gp_2") {
        area : 10.0000000;
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_fall ("delay_7_7") {
                    index_1("10.0000000, 50.0000000, 100.0000000");
                    index_2("1.0000000, 10.0000000, 100.0000000");
                    values("910.0000000, 920.0000000, 930.0000000", \
                        "940.0000000, 950.0000000, 960.0000000", \
                        "970.0000000, 980.0000000, 990.0000000");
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
                    index_1("10.0000000, 50.0000000, 100.0000000");
                    index_2("1.0000000, 10.0000000, 100.0000000");
                    values("810.0000000, 820.0000000, 830.0000000", \
                        "840.0000000, 850.0000000, 860.0000000", \
                        "870.0000000, 880.0000000, 890.0000000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("delay_7_7") {
                    index_1("10.0000000, 50.0000000, 100.0000000");
                    index_2("1.0000000, 10.0000000, 100.0000000");
                    values("710.0000000, 720.0000000, 730.0000000", \
                        "740.0000000, 750.0000000, 760.0000000", \
                        "770.0000000, 780.0000000, 790.0000000");
                }
                cell_fall ("delay_7_7") {
                    index_1("10.0000000, 50.0000000, 100.0000000");
                    index_2("1.0000000, 10.0000000, 100.0000000");
                    values("100.0000000, 160.0000000, 500.0000000", \
                        "140.0000000, 220.0000000, 600.0000000", \
                        "200.0000000, 300.0000000, 700.0000000");
                }
            }
        }
    }
}
