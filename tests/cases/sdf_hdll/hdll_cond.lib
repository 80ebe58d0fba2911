library ("wacor_sdf_hdll_cond") {
    /* Wacor SDF tests (tests/cases/make_sdf_hdll.py): xor2_1 as Wacor wrote it (tests/cases/hdll_xor2_tt.lib); the other cells made up, scalar delays */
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
            capacitance : 0.004799556416;
        }
        pin ("B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.004719754211;
        }
        pin ("X") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "(A&!B) | (!A&B)";
            max_capacitance : 0.0229944;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "(!B)";
                sdf_cond : "B==1'b0";
                cell_rise ("wacor_delay_2x2") {
                    index_1 ("0.0230506, 0.650743");
                    index_2 ("0.0010752, 0.0229944");
                    values ("0.1033960991, 0.4501699392", \
                        "0.1780538125, 0.5233370954");
                }
                cell_fall ("wacor_delay_2x2") {
                    index_1 ("0.0230506, 0.650743");
                    index_2 ("0.0010752, 0.0229944");
                    values ("0.1474907205, 0.2316466049", \
                        "0.3262414122, 0.4156135523");
                }
                rise_transition ("wacor_delay_2x2") {
                    index_1 ("0.0230506, 0.650743");
                    index_2 ("0.0010752, 0.0229944");
                    values ("0.1051065271, 0.7140034991", \
                        "0.10550843, 0.7140634523");
                }
                fall_transition ("wacor_delay_2x2") {
                    index_1 ("0.0230506, 0.650743");
                    index_2 ("0.0010752, 0.0229944");
                    values ("0.04120693017, 0.1459994195", \
                        "0.04770706617, 0.1504839669");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(B)";
                sdf_cond : "B==1'b1";
                cell_rise ("wacor_delay_2x2") {
                    index_1 ("0.0230506, 0.650743");
                    index_2 ("0.0010752, 0.0229944");
                    values ("0.1220963926, 0.4647809848", \
                        "0.3079276116, 0.6630277419");
                }
                cell_fall ("wacor_delay_2x2") {
                    index_1 ("0.0230506, 0.650743");
                    index_2 ("0.0010752, 0.0229944");
                    values ("0.03825492851, 0.1398681516", \
                        "0.1087518846, 0.2736744221");
                }
                rise_transition ("wacor_delay_2x2") {
                    index_1 ("0.0230506, 0.650743");
                    index_2 ("0.0010752, 0.0229944");
                    values ("0.1276777095, 0.7378664618", \
                        "0.1651313253, 0.738210002");
                }
                fall_transition ("wacor_delay_2x2") {
                    index_1 ("0.0230506, 0.650743");
                    index_2 ("0.0010752, 0.0229944");
                    values ("0.03868948387, 0.2099749944", \
                        "0.1061819991, 0.2668007751");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "(!A)";
                sdf_cond : "A==1'b0";
                cell_rise ("wacor_delay_2x2") {
                    index_1 ("0.0230506, 0.650743");
                    index_2 ("0.0010752, 0.0229944");
                    values ("0.1213124145, 0.4564763938", \
                        "0.1693348945, 0.5144437846");
                }
                cell_fall ("wacor_delay_2x2") {
                    index_1 ("0.0230506, 0.650743");
                    index_2 ("0.0010752, 0.0229944");
                    values ("0.1336038886, 0.217548345", \
                        "0.3258061041, 0.4152940988");
                }
                rise_transition ("wacor_delay_2x2") {
                    index_1 ("0.0230506, 0.650743");
                    index_2 ("0.0010752, 0.0229944");
                    values ("0.1275882599, 0.7378719517", \
                        "0.1124626383, 0.7306810197");
                }
                fall_transition ("wacor_delay_2x2") {
                    index_1 ("0.0230506, 0.650743");
                    index_2 ("0.0010752, 0.0229944");
                    values ("0.04133712124, 0.1463539032", \
                        "0.05173300922, 0.1518358047");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(A)";
                sdf_cond : "A==1'b1";
                cell_rise ("wacor_delay_2x2") {
                    index_1 ("0.0230506, 0.650743");
                    index_2 ("0.0010752, 0.0229944");
                    values ("0.1023648471, 0.4472391377", \
                        "0.2788529471, 0.6418216664");
                }
                cell_fall ("wacor_delay_2x2") {
                    index_1 ("0.0230506, 0.650743");
                    index_2 ("0.0010752, 0.0229944");
                    values ("0.03463337063, 0.1363246706", \
                        "0.1025156922, 0.2868102915");
                }
                rise_transition ("wacor_delay_2x2") {
                    index_1 ("0.0230506, 0.650743");
                    index_2 ("0.0010752, 0.0229944");
                    values ("0.1052859403, 0.7139766611", \
                        "0.1478452952, 0.7149559495");
                }
                fall_transition ("wacor_delay_2x2") {
                    index_1 ("0.0230506, 0.650743");
                    index_2 ("0.0010752, 0.0229944");
                    values ("0.03886864101, 0.2099802777", \
                        "0.1229449625, 0.2957621681");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hdll__mux2_1") {
        area : 10;
        pin ("A0") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("X") {
            direction : "output";
            function : "(A0&!S) | (A1&S)";
            timing () {
                related_pin : "A0";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "(!A1&!S)";
                sdf_cond : "A1==1'b0&&S==1'b0";
                cell_rise (scalar) { values ("0.100"); }
                cell_fall (scalar) { values ("0.050"); }
                rise_transition (scalar) { values ("0.050"); }
                fall_transition (scalar) { values ("0.040"); }
            }
            timing () {
                related_pin : "A0";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "(A1&!S)";
                sdf_cond : "A1==1'b1&&S==1'b0";
                cell_rise (scalar) { values ("0.103"); }
                cell_fall (scalar) { values ("0.053"); }
                rise_transition (scalar) { values ("0.050"); }
                fall_transition (scalar) { values ("0.040"); }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "(!A0&S)";
                sdf_cond : "A0==1'b0&&S==1'b1";
                cell_rise (scalar) { values ("0.106"); }
                cell_fall (scalar) { values ("0.056"); }
                rise_transition (scalar) { values ("0.050"); }
                fall_transition (scalar) { values ("0.040"); }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "(A0&S)";
                sdf_cond : "A0==1'b1&&S==1'b1";
                cell_rise (scalar) { values ("0.109"); }
                cell_fall (scalar) { values ("0.059"); }
                rise_transition (scalar) { values ("0.050"); }
                fall_transition (scalar) { values ("0.040"); }
            }
            timing () {
                related_pin : "S";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "(!A0&A1)";
                sdf_cond : "A0==1'b0&&A1==1'b1";
                cell_rise (scalar) { values ("0.112"); }
                cell_fall (scalar) { values ("0.062"); }
                rise_transition (scalar) { values ("0.050"); }
                fall_transition (scalar) { values ("0.040"); }
            }
            timing () {
                related_pin : "S";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(A0&!A1)";
                sdf_cond : "A0==1'b1&&A1==1'b0";
                cell_rise (scalar) { values ("0.115"); }
                cell_fall (scalar) { values ("0.065"); }
                rise_transition (scalar) { values ("0.050"); }
                fall_transition (scalar) { values ("0.040"); }
            }
        }
    }
    cell ("sky130_fd_sc_hdll__a21oi_1") {
        area : 10;
        pin ("A1") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A1&!B1) | (!A2&!B1)";
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(A2&!B1)";
                sdf_cond : "A2==1'b1&&B1==1'b0";
                cell_rise (scalar) { values ("0.118"); }
                cell_fall (scalar) { values ("0.068"); }
                rise_transition (scalar) { values ("0.050"); }
                fall_transition (scalar) { values ("0.040"); }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(A1&!B1)";
                sdf_cond : "A1==1'b1&&B1==1'b0";
                cell_rise (scalar) { values ("0.121"); }
                cell_fall (scalar) { values ("0.071"); }
                rise_transition (scalar) { values ("0.050"); }
                fall_transition (scalar) { values ("0.040"); }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(!A1&!A2)";
                sdf_cond : "A1==1'b0&&A2==1'b0";
                cell_rise (scalar) { values ("0.124"); }
                cell_fall (scalar) { values ("0.074"); }
                rise_transition (scalar) { values ("0.050"); }
                fall_transition (scalar) { values ("0.040"); }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(!A1&A2)";
                sdf_cond : "A1==1'b0&&A2==1'b1";
                cell_rise (scalar) { values ("0.127"); }
                cell_fall (scalar) { values ("0.077"); }
                rise_transition (scalar) { values ("0.050"); }
                fall_transition (scalar) { values ("0.040"); }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(A1&!A2)";
                sdf_cond : "A1==1'b1&&A2==1'b0";
                cell_rise (scalar) { values ("0.130"); }
                cell_fall (scalar) { values ("0.080"); }
                rise_transition (scalar) { values ("0.050"); }
                fall_transition (scalar) { values ("0.040"); }
            }
        }
    }
    cell ("sky130_fd_sc_hdll__o22ai_1") {
        area : 10;
        pin ("A1") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("B2") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "(!B1&!B2) | (!A1&!A2)";
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(!A2&!B1&B2)";
                sdf_cond : "A2==1'b0&&B1==1'b0&&B2==1'b1";
                cell_rise (scalar) { values ("0.133"); }
                cell_fall (scalar) { values ("0.083"); }
                rise_transition (scalar) { values ("0.050"); }
                fall_transition (scalar) { values ("0.040"); }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(!A2&B1&!B2)";
                sdf_cond : "A2==1'b0&&B1==1'b1&&B2==1'b0";
                cell_rise (scalar) { values ("0.136"); }
                cell_fall (scalar) { values ("0.086"); }
                rise_transition (scalar) { values ("0.050"); }
                fall_transition (scalar) { values ("0.040"); }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(!A2&B1&B2)";
                sdf_cond : "A2==1'b0&&B1==1'b1&&B2==1'b1";
                cell_rise (scalar) { values ("0.139"); }
                cell_fall (scalar) { values ("0.089"); }
                rise_transition (scalar) { values ("0.050"); }
                fall_transition (scalar) { values ("0.040"); }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(!A1&!B1&B2)";
                sdf_cond : "A1==1'b0&&B1==1'b0&&B2==1'b1";
                cell_rise (scalar) { values ("0.142"); }
                cell_fall (scalar) { values ("0.092"); }
                rise_transition (scalar) { values ("0.050"); }
                fall_transition (scalar) { values ("0.040"); }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(!A1&B1&!B2)";
                sdf_cond : "A1==1'b0&&B1==1'b1&&B2==1'b0";
                cell_rise (scalar) { values ("0.145"); }
                cell_fall (scalar) { values ("0.095"); }
                rise_transition (scalar) { values ("0.050"); }
                fall_transition (scalar) { values ("0.040"); }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(!A1&B1&B2)";
                sdf_cond : "A1==1'b0&&B1==1'b1&&B2==1'b1";
                cell_rise (scalar) { values ("0.148"); }
                cell_fall (scalar) { values ("0.098"); }
                rise_transition (scalar) { values ("0.050"); }
                fall_transition (scalar) { values ("0.040"); }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(!A1&A2&!B2)";
                sdf_cond : "A1==1'b0&&A2==1'b1&&B2==1'b0";
                cell_rise (scalar) { values ("0.151"); }
                cell_fall (scalar) { values ("0.101"); }
                rise_transition (scalar) { values ("0.050"); }
                fall_transition (scalar) { values ("0.040"); }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(A1&!A2&!B2)";
                sdf_cond : "A1==1'b1&&A2==1'b0&&B2==1'b0";
                cell_rise (scalar) { values ("0.154"); }
                cell_fall (scalar) { values ("0.104"); }
                rise_transition (scalar) { values ("0.050"); }
                fall_transition (scalar) { values ("0.040"); }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(A1&A2&!B2)";
                sdf_cond : "A1==1'b1&&A2==1'b1&&B2==1'b0";
                cell_rise (scalar) { values ("0.157"); }
                cell_fall (scalar) { values ("0.107"); }
                rise_transition (scalar) { values ("0.050"); }
                fall_transition (scalar) { values ("0.040"); }
            }
            timing () {
                related_pin : "B2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(!A1&A2&!B1)";
                sdf_cond : "A1==1'b0&&A2==1'b1&&B1==1'b0";
                cell_rise (scalar) { values ("0.160"); }
                cell_fall (scalar) { values ("0.110"); }
                rise_transition (scalar) { values ("0.050"); }
                fall_transition (scalar) { values ("0.040"); }
            }
            timing () {
                related_pin : "B2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(A1&!A2&!B1)";
                sdf_cond : "A1==1'b1&&A2==1'b0&&B1==1'b0";
                cell_rise (scalar) { values ("0.163"); }
                cell_fall (scalar) { values ("0.113"); }
                rise_transition (scalar) { values ("0.050"); }
                fall_transition (scalar) { values ("0.040"); }
            }
            timing () {
                related_pin : "B2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(A1&A2&!B1)";
                sdf_cond : "A1==1'b1&&A2==1'b1&&B1==1'b0";
                cell_rise (scalar) { values ("0.166"); }
                cell_fall (scalar) { values ("0.116"); }
                rise_transition (scalar) { values ("0.050"); }
                fall_transition (scalar) { values ("0.040"); }
            }
        }
    }
    cell ("sky130_fd_sc_hdll__nand3_1") {
        area : 10;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B) | (!C)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(B&C)";
                sdf_cond : "B==1'b1&&C==1'b1";
                cell_rise (scalar) { values ("0.169"); }
                cell_fall (scalar) { values ("0.119"); }
                rise_transition (scalar) { values ("0.050"); }
                fall_transition (scalar) { values ("0.040"); }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(A&C)";
                sdf_cond : "A==1'b1&&C==1'b1";
                cell_rise (scalar) { values ("0.172"); }
                cell_fall (scalar) { values ("0.122"); }
                rise_transition (scalar) { values ("0.050"); }
                fall_transition (scalar) { values ("0.040"); }
            }
            timing () {
                related_pin : "C";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(A&B)";
                sdf_cond : "A==1'b1&&B==1'b1";
                cell_rise (scalar) { values ("0.175"); }
                cell_fall (scalar) { values ("0.125"); }
                rise_transition (scalar) { values ("0.050"); }
                fall_transition (scalar) { values ("0.040"); }
            }
        }
    }
    cell ("sky130_fd_sc_hdll__inv_8") {
        area : 10;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise (scalar) { values ("0.178"); }
                cell_fall (scalar) { values ("0.128"); }
                rise_transition (scalar) { values ("0.050"); }
                fall_transition (scalar) { values ("0.040"); }
            }
        }
    }
}
