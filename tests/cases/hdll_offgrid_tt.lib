library ("sky130_fd_sc_hdll__tt_025C_1v80") {
    /* wacor corner=tt netlist_kind=extracted: written by wacor.liberty from Wacor's own characterisation; header from sky130_fd_sc_hdll__tt_025C_1v80 */
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    bus_naming_style : "%s[%d]";
    capacitive_load_unit (1, "pf");
    default_max_transition : 1.5;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    default_inout_pin_cap : 0;
    default_fanout_load : 1;
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 0.75;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.8);
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        voltage : 1.8;
        temperature : 25;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_1v80";
    lu_table_template ("wacor_delay_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    cell ("sky130_fd_sc_hdll__xor2_1") {
        area : 10.0096;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.004802334499;
        }
        pin ("B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.004718649855;
        }
        pin ("X") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "(A&!B) | (!A&B)";
            max_capacitance : 0.0049724;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "(!B)";
                sdf_cond : "B==1'b0";
                cell_rise ("wacor_delay_2x2") {
                    index_1 ("0.0531329, 0.122474");
                    index_2 ("0.0023122, 0.0049724");
                    values ("0.1317604388, 0.1746981649", \
                        "0.1479432697, 0.1907509897");
                }
                cell_fall ("wacor_delay_2x2") {
                    index_1 ("0.0531329, 0.122474");
                    index_2 ("0.0023122, 0.0049724");
                    values ("0.1643557323, 0.1773626545", \
                        "0.1869803396, 0.1999890366");
                }
                rise_transition ("wacor_delay_2x2") {
                    index_1 ("0.0531329, 0.122474");
                    index_2 ("0.0023122, 0.0049724");
                    values ("0.1397842533, 0.213928735", \
                        "0.1397393237, 0.2139184045");
                }
                fall_transition ("wacor_delay_2x2") {
                    index_1 ("0.0531329, 0.122474");
                    index_2 ("0.0023122, 0.0049724");
                    values ("0.04818603674, 0.0621389656", \
                        "0.04820860165, 0.06215531798");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(B)";
                sdf_cond : "B==1'b1";
                cell_rise ("wacor_delay_2x2") {
                    index_1 ("0.0531329, 0.122474");
                    index_2 ("0.0023122, 0.0049724");
                    values ("0.152092953, 0.1941942563", \
                        "0.1761629293, 0.2182346791");
                }
                cell_fall ("wacor_delay_2x2") {
                    index_1 ("0.0531329, 0.122474");
                    index_2 ("0.0023122, 0.0049724");
                    values ("0.05160532423, 0.06449027424", \
                        "0.06731769737, 0.08054695403");
                }
                rise_transition ("wacor_delay_2x2") {
                    index_1 ("0.0531329, 0.122474");
                    index_2 ("0.0023122, 0.0049724");
                    values ("0.162409522, 0.2367749598", \
                        "0.1624224984, 0.2367776764");
                }
                fall_transition ("wacor_delay_2x2") {
                    index_1 ("0.0531329, 0.122474");
                    index_2 ("0.0023122, 0.0049724");
                    values ("0.04819547479, 0.06922566203", \
                        "0.05306002668, 0.07197486769");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "(!A)";
                sdf_cond : "A==1'b0";
                cell_rise ("wacor_delay_2x2") {
                    index_1 ("0.0531329, 0.122474");
                    index_2 ("0.0023122, 0.0049724");
                    values ("0.1457981847, 0.1871802183", \
                        "0.1567634381, 0.1987996048");
                }
                cell_fall ("wacor_delay_2x2") {
                    index_1 ("0.0531329, 0.122474");
                    index_2 ("0.0023122, 0.0049724");
                    values ("0.1481558638, 0.1611147201", \
                        "0.1700390885, 0.1829787862");
                }
                rise_transition ("wacor_delay_2x2") {
                    index_1 ("0.0531329, 0.122474");
                    index_2 ("0.0023122, 0.0049724");
                    values ("0.1623652357, 0.2367680768", \
                        "0.1622890761, 0.2367606159");
                }
                fall_transition ("wacor_delay_2x2") {
                    index_1 ("0.0531329, 0.122474");
                    index_2 ("0.0023122, 0.0049724");
                    values ("0.04840091974, 0.06247086864", \
                        "0.04844350759, 0.06247372835");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(A)";
                sdf_cond : "A==1'b1";
                cell_rise ("wacor_delay_2x2") {
                    index_1 ("0.0531329, 0.122474");
                    index_2 ("0.0023122, 0.0049724");
                    values ("0.1317675416, 0.174545231", \
                        "0.1550846101, 0.1975269027");
                }
                cell_fall ("wacor_delay_2x2") {
                    index_1 ("0.0531329, 0.122474");
                    index_2 ("0.0023122, 0.0049724");
                    values ("0.04847545214, 0.0613587476", \
                        "0.06629757946, 0.07948074059");
                }
                rise_transition ("wacor_delay_2x2") {
                    index_1 ("0.0531329, 0.122474");
                    index_2 ("0.0023122, 0.0049724");
                    values ("0.1398386891, 0.2139010292", \
                        "0.1399062809, 0.2139281351");
                }
                fall_transition ("wacor_delay_2x2") {
                    index_1 ("0.0531329, 0.122474");
                    index_2 ("0.0023122, 0.0049724");
                    values ("0.04812692759, 0.06917803432", \
                        "0.05696556661, 0.07428501171");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hdll__a21oi_1") {
        area : 6.256;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A1") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002779428304;
        }
        pin ("A2") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002540541466;
        }
        pin ("B1") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002758049927;
        }
        pin ("Y") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "(!A1&!B1) | (!A2&!B1)";
            max_capacitance : 0.0049377;
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(A2&!B1)";
                sdf_cond : "A2==1'b1&&B1==1'b0";
                cell_rise ("wacor_delay_2x2") {
                    index_1 ("0.0531329, 0.122474");
                    index_2 ("0.0023015, 0.0049377");
                    values ("0.1202822772, 0.1629465159", \
                        "0.1437188755, 0.1858862944");
                }
                cell_fall ("wacor_delay_2x2") {
                    index_1 ("0.0531329, 0.122474");
                    index_2 ("0.0023015, 0.0049377");
                    values ("0.04592818417, 0.05880029484", \
                        "0.06333479098, 0.07698635292");
                }
                rise_transition ("wacor_delay_2x2") {
                    index_1 ("0.0531329, 0.122474");
                    index_2 ("0.0023015, 0.0049377");
                    values ("0.1214616961, 0.1947938655", \
                        "0.1215253749, 0.1948023862");
                }
                fall_transition ("wacor_delay_2x2") {
                    index_1 ("0.0531329, 0.122474");
                    index_2 ("0.0023015, 0.0049377");
                    values ("0.04290041748, 0.06370795321", \
                        "0.05267655301, 0.06950362306");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(A1&!B1)";
                sdf_cond : "A1==1'b1&&B1==1'b0";
                cell_rise ("wacor_delay_2x2") {
                    index_1 ("0.0531329, 0.122474");
                    index_2 ("0.0023015, 0.0049377");
                    values ("0.1401875299, 0.1819879212", \
                        "0.1645247886, 0.2062691963");
                }
                cell_fall ("wacor_delay_2x2") {
                    index_1 ("0.0531329, 0.122474");
                    index_2 ("0.0023015, 0.0049377");
                    values ("0.04868711195, 0.06157873457", \
                        "0.06410537893, 0.07759355145");
                }
                rise_transition ("wacor_delay_2x2") {
                    index_1 ("0.0531329, 0.122474");
                    index_2 ("0.0023015, 0.0049377");
                    values ("0.1437481108, 0.2174426049", \
                        "0.1437684941, 0.2174456496");
                }
                fall_transition ("wacor_delay_2x2") {
                    index_1 ("0.0531329, 0.122474");
                    index_2 ("0.0023015, 0.0049377");
                    values ("0.04296102439, 0.06379897654", \
                        "0.04845288652, 0.06701395167");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(!A1&!A2)";
                sdf_cond : "A1==1'b0&&A2==1'b0";
                cell_rise ("wacor_delay_2x2") {
                    index_1 ("0.0531329, 0.122474");
                    index_2 ("0.0023015, 0.0049377");
                    values ("0.07438317211, 0.1053400978", \
                        "0.0981355817, 0.1286809195");
                }
                cell_fall ("wacor_delay_2x2") {
                    index_1 ("0.0531329, 0.122474");
                    index_2 ("0.0023015, 0.0049377");
                    values ("0.03035521034, 0.03832309867", \
                        "0.04184495885, 0.05425658021");
                }
                rise_transition ("wacor_delay_2x2") {
                    index_1 ("0.0531329, 0.122474");
                    index_2 ("0.0023015, 0.0049377");
                    values ("0.0874377506, 0.1417884018", \
                        "0.08845199885, 0.1416543238");
                }
                fall_transition ("wacor_delay_2x2") {
                    index_1 ("0.0531329, 0.122474");
                    index_2 ("0.0023015, 0.0049377");
                    values ("0.02389837358, 0.03467539503", \
                        "0.0384152207, 0.04912907599");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(!A1&A2)";
                sdf_cond : "A1==1'b0&&A2==1'b1";
                cell_rise ("wacor_delay_2x2") {
                    index_1 ("0.0531329, 0.122474");
                    index_2 ("0.0023015, 0.0049377");
                    values ("0.09180602441, 0.1342655011", \
                        "0.1139286097, 0.1558579128");
                }
                cell_fall ("wacor_delay_2x2") {
                    index_1 ("0.0531329, 0.122474");
                    index_2 ("0.0023015, 0.0049377");
                    values ("0.03054739209, 0.03848981962", \
                        "0.04221329101, 0.05456731908");
                }
                rise_transition ("wacor_delay_2x2") {
                    index_1 ("0.0531329, 0.122474");
                    index_2 ("0.0023015, 0.0049377");
                    values ("0.1211388469, 0.1947510567", \
                        "0.1202057034, 0.194590083");
                }
                fall_transition ("wacor_delay_2x2") {
                    index_1 ("0.0531329, 0.122474");
                    index_2 ("0.0023015, 0.0049377");
                    values ("0.02373718239, 0.0345829494", \
                        "0.03802938893, 0.0487955756");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(A1&!A2)";
                sdf_cond : "A1==1'b1&&A2==1'b0";
                cell_rise ("wacor_delay_2x2") {
                    index_1 ("0.0531329, 0.122474");
                    index_2 ("0.0023015, 0.0049377");
                    values ("0.1152490219, 0.1577087481", \
                        "0.1370195668, 0.1791317194");
                }
                cell_fall ("wacor_delay_2x2") {
                    index_1 ("0.0531329, 0.122474");
                    index_2 ("0.0023015, 0.0049377");
                    values ("0.03074468624, 0.03866609201", \
                        "0.04254719673, 0.05483511772");
                }
                rise_transition ("wacor_delay_2x2") {
                    index_1 ("0.0531329, 0.122474");
                    index_2 ("0.0023015, 0.0049377");
                    values ("0.1436452055, 0.2174279134", \
                        "0.1433186934, 0.2173795899");
                }
                fall_transition ("wacor_delay_2x2") {
                    index_1 ("0.0531329, 0.122474");
                    index_2 ("0.0023015, 0.0049377");
                    values ("0.02886723475, 0.04018299844", \
                        "0.04557411408, 0.0548637667");
                }
            }
        }
    }
}
