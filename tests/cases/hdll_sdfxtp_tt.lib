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
    lu_table_template ("wacor_constraint_1x1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1");
        index_2 ("1");
    }
    lu_table_template ("wacor_pulse_1") {
        variable_1 : "related_pin_transition";
        index_1 ("1");
    }
    cell ("sky130_fd_sc_hdll__sdfxtp_1") {
        area : 28.7776;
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
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "(D&!SCE) | (SCD&SCE)";
        }
        pin ("CLK") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "true";
            capacitance : 0.002098814997;
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10;
                rise_constraint ("wacor_pulse_1") {
                    index_1 ("0.01");
                    values ("0.1790012789");
                }
                fall_constraint ("wacor_pulse_1") {
                    index_1 ("0.01");
                    values ("0.3045425217");
                }
            }
        }
        pin ("D") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.001893869075;
            nextstate_type : "data";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("wacor_constraint_1x1") {
                    index_1 ("0.01");
                    index_2 ("0.01");
                    values ("0.1532087292");
                }
                fall_constraint ("wacor_constraint_1x1") {
                    index_1 ("0.01");
                    index_2 ("0.01");
                    values ("0.251676082");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("wacor_constraint_1x1") {
                    index_1 ("0.01");
                    index_2 ("0.01");
                    values ("-0.08357739003");
                }
                fall_constraint ("wacor_constraint_1x1") {
                    index_1 ("0.01");
                    index_2 ("0.01");
                    values ("-0.1107254238");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "IQ";
            max_capacitance : 0.0451927;
            timing () {
                related_pin : "CLK";
                timing_sense : "positive_unate";
                timing_type : "rising_edge";
                when : "(!D&SCD&SCE)";
                sdf_cond : "D==1'b0&&SCD==1'b1&&SCE==1'b1";
                cell_rise ("wacor_delay_2x2") {
                    index_1 ("0.0230506, 0.650743");
                    index_2 ("0.0012308, 0.0451927");
                    values ("0.3154073958, 0.6733030901", \
                        "0.44064948, 0.7985563834");
                }
                rise_transition ("wacor_delay_2x2") {
                    index_1 ("0.0230506, 0.650743");
                    index_2 ("0.0012308, 0.0451927");
                    values ("0.04728676765, 0.6981755963", \
                        "0.04731491126, 0.6982117132");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_sense : "positive_unate";
                timing_type : "rising_edge";
                when : "(D&!SCD&!SCE)";
                sdf_cond : "D==1'b1&&SCD==1'b0&&SCE==1'b0";
                cell_rise ("wacor_delay_2x2") {
                    index_1 ("0.0230506, 0.650743");
                    index_2 ("0.0012308, 0.0451927");
                    values ("0.3147297059, 0.6728105743", \
                        "0.4402058338, 0.7981930706");
                }
                rise_transition ("wacor_delay_2x2") {
                    index_1 ("0.0230506, 0.650743");
                    index_2 ("0.0012308, 0.0451927");
                    values ("0.04724118566, 0.6981914519", \
                        "0.0472698583, 0.6982113912");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_sense : "positive_unate";
                timing_type : "rising_edge";
                when : "(D&SCD&!SCE)";
                sdf_cond : "D==1'b1&&SCD==1'b1&&SCE==1'b0";
                cell_rise ("wacor_delay_2x2") {
                    index_1 ("0.0230506, 0.650743");
                    index_2 ("0.0012308, 0.0451927");
                    values ("0.3153870036, 0.6732832237", \
                        "0.4406480375, 0.7985541337");
                }
                rise_transition ("wacor_delay_2x2") {
                    index_1 ("0.0230506, 0.650743");
                    index_2 ("0.0012308, 0.0451927");
                    values ("0.04728642325, 0.6981755435", \
                        "0.04731491235, 0.6982118761");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_sense : "positive_unate";
                timing_type : "rising_edge";
                when : "(D&SCD&SCE)";
                sdf_cond : "D==1'b1&&SCD==1'b1&&SCE==1'b1";
                cell_rise ("wacor_delay_2x2") {
                    index_1 ("0.0230506, 0.650743");
                    index_2 ("0.0012308, 0.0451927");
                    values ("0.3148649021, 0.6729454524", \
                        "0.4402122353, 0.7981992399");
                }
                rise_transition ("wacor_delay_2x2") {
                    index_1 ("0.0230506, 0.650743");
                    index_2 ("0.0012308, 0.0451927");
                    values ("0.04724009602, 0.6981905924", \
                        "0.04726970709, 0.6982116727");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_sense : "negative_unate";
                timing_type : "rising_edge";
                when : "(!D&!SCD&!SCE)";
                sdf_cond : "D==1'b0&&SCD==1'b0&&SCE==1'b0";
                cell_fall ("wacor_delay_2x2") {
                    index_1 ("0.0230506, 0.650743");
                    index_2 ("0.0012308, 0.0451927");
                    values ("0.3356876578, 0.4911755559", \
                        "0.4590430355, 0.6145380583");
                }
                fall_transition ("wacor_delay_2x2") {
                    index_1 ("0.0230506, 0.650743");
                    index_2 ("0.0012308, 0.0451927");
                    values ("0.03044841642, 0.2672881464", \
                        "0.03045290905, 0.2672865764");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_sense : "negative_unate";
                timing_type : "rising_edge";
                when : "(!D&!SCD&SCE)";
                sdf_cond : "D==1'b0&&SCD==1'b0&&SCE==1'b1";
                cell_fall ("wacor_delay_2x2") {
                    index_1 ("0.0230506, 0.650743");
                    index_2 ("0.0012308, 0.0451927");
                    values ("0.3356867903, 0.4912164462", \
                        "0.4592640666, 0.6148168239");
                }
                fall_transition ("wacor_delay_2x2") {
                    index_1 ("0.0230506, 0.650743");
                    index_2 ("0.0012308, 0.0451927");
                    values ("0.03058975242, 0.2672965259", \
                        "0.03058066867, 0.2672954931");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_sense : "negative_unate";
                timing_type : "rising_edge";
                when : "(!D&SCD&!SCE)";
                sdf_cond : "D==1'b0&&SCD==1'b1&&SCE==1'b0";
                cell_fall ("wacor_delay_2x2") {
                    index_1 ("0.0230506, 0.650743");
                    index_2 ("0.0012308, 0.0451927");
                    values ("0.3356896608, 0.4911760253", \
                        "0.4590435002, 0.6145378275");
                }
                fall_transition ("wacor_delay_2x2") {
                    index_1 ("0.0230506, 0.650743");
                    index_2 ("0.0012308, 0.0451927");
                    values ("0.03044840524, 0.2672884544", \
                        "0.03045290438, 0.2672865746");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_sense : "negative_unate";
                timing_type : "rising_edge";
                when : "(D&!SCD&SCE)";
                sdf_cond : "D==1'b1&&SCD==1'b0&&SCE==1'b1";
                cell_fall ("wacor_delay_2x2") {
                    index_1 ("0.0230506, 0.650743");
                    index_2 ("0.0012308, 0.0451927");
                    values ("0.3356846434, 0.4912139443", \
                        "0.4591439156, 0.6146951043");
                }
                fall_transition ("wacor_delay_2x2") {
                    index_1 ("0.0230506, 0.650743");
                    index_2 ("0.0012308, 0.0451927");
                    values ("0.0305890177, 0.2672954525", \
                        "0.03058411341, 0.2672941683");
                }
            }
        }
        pin ("SCD") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.001984650783;
            nextstate_type : "scan_in";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("wacor_constraint_1x1") {
                    index_1 ("0.01");
                    index_2 ("0.01");
                    values ("0.1814987083");
                }
                fall_constraint ("wacor_constraint_1x1") {
                    index_1 ("0.01");
                    index_2 ("0.01");
                    values ("0.3312653599");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("wacor_constraint_1x1") {
                    index_1 ("0.01");
                    index_2 ("0.01");
                    values ("-0.1062434235");
                }
                fall_constraint ("wacor_constraint_1x1") {
                    index_1 ("0.01");
                    index_2 ("0.01");
                    values ("-0.1477076372");
                }
            }
        }
        pin ("SCE") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.004383822836;
            nextstate_type : "scan_enable";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("wacor_constraint_1x1") {
                    index_1 ("0.01");
                    index_2 ("0.01");
                    values ("0.3310149823");
                }
                fall_constraint ("wacor_constraint_1x1") {
                    index_1 ("0.01");
                    index_2 ("0.01");
                    values ("0.2641357915");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("wacor_constraint_1x1") {
                    index_1 ("0.01");
                    index_2 ("0.01");
                    values ("-0.09394957334");
                }
                fall_constraint ("wacor_constraint_1x1") {
                    index_1 ("0.01");
                    index_2 ("0.01");
                    values ("-0.1195604668");
                }
            }
        }
        test_cell () {
            ff ("IQ", "IQ_N") {
                clocked_on : "CLK";
                next_state : "D";
            }
            pin ("CLK") {
                direction : "input";
            }
            pin ("D") {
                direction : "input";
            }
            pin ("Q") {
                direction : "output";
                function : "IQ";
                signal_type : "test_scan_out";
            }
            pin ("SCD") {
                direction : "input";
                signal_type : "test_scan_in";
            }
            pin ("SCE") {
                direction : "input";
                signal_type : "test_scan_enable";
            }
        }
    }
}
