/* parser case: every construct the kit Liberty uses */
library ("small") {
    define(def_sim_opt,library,string);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    default_wire_load_mode : top;
    nom_voltage : 1.8000000000;
    slew_upper_threshold_pct_rise :  80.00000000;
    revision : 1.0e-3
    voltage_map("VPWR", 1.8000000000);
    lu_table_template ("del_1_2_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2, 3");
    }
    cell ("inv") {
        area : 3.7536;
        leakage_power () {
            value : -0.0036723000;
            when : "!A";
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            power_down_function : "(!VPWR + VGND)";
            timing () {
                related_pin : "A";
                cell_rise ("del_1_2_3") {
                    index_1("0.01, 0.0230506");
                    values("0.1, 0.2, 0.3", \
                        "0.4, 0.5, \
0.6");
                }
                cell_fall ("del_1_2_3") {
                    values ( "1, 2, 3" , "4, 5, 6" ) ;
                }
            }
        }
    }
}
