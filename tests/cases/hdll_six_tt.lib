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
    lu_table_template ("wacor_delay_1x1") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1");
        index_2 ("1");
    }
    cell ("sky130_fd_sc_hdll__nand3_1") {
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
        pin ("A") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002716705481;
        }
        pin ("B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002756944339;
        }
        pin ("C") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002641267268;
        }
        pin ("Y") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "(!A) | (!B) | (!C)";
            max_capacitance : 0.007056;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(B&C)";
                sdf_cond : "B==1'b1&&C==1'b1";
                cell_rise ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.007056");
                    values ("0.1256605406");
                }
                cell_fall ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.007056");
                    values ("0.09798193891");
                }
                rise_transition ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.007056");
                    values ("0.1337773082");
                }
                fall_transition ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.007056");
                    values ("0.1121941727");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(A&C)";
                sdf_cond : "A==1'b1&&C==1'b1";
                cell_rise ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.007056");
                    values ("0.1365226577");
                }
                cell_fall ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.007056");
                    values ("0.1047099612");
                }
                rise_transition ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.007056");
                    values ("0.1447524798");
                }
                fall_transition ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.007056");
                    values ("0.1115678463");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(A&B)";
                sdf_cond : "A==1'b1&&B==1'b1";
                cell_rise ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.007056");
                    values ("0.1440945498");
                }
                cell_fall ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.007056");
                    values ("0.1043330245");
                }
                rise_transition ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.007056");
                    values ("0.154443171");
                }
                fall_transition ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.007056");
                    values ("0.1110464815");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hdll__inv_8") {
        area : 12.512;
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
            capacitance : 0.02082799023;
        }
        pin ("Y") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "(!A)";
            max_capacitance : 0.0188597;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0188597");
                    values ("0.0773006196");
                }
                cell_fall ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0188597");
                    values ("0.03767768715");
                }
                rise_transition ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0188597");
                    values ("0.05383912959");
                }
                fall_transition ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0188597");
                    values ("0.03583883983");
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
            capacitance : 0.002780523047;
        }
        pin ("A2") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002542500381;
        }
        pin ("B1") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002758010037;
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
                cell_rise ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0049377");
                    values ("0.1858862944");
                }
                cell_fall ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0049377");
                    values ("0.07698635292");
                }
                rise_transition ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0049377");
                    values ("0.1948023862");
                }
                fall_transition ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0049377");
                    values ("0.06950362306");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(A1&!B1)";
                sdf_cond : "A1==1'b1&&B1==1'b0";
                cell_rise ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0049377");
                    values ("0.2062691963");
                }
                cell_fall ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0049377");
                    values ("0.07759355145");
                }
                rise_transition ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0049377");
                    values ("0.2174456496");
                }
                fall_transition ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0049377");
                    values ("0.06701395167");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(!A1&!A2)";
                sdf_cond : "A1==1'b0&&A2==1'b0";
                cell_rise ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0049377");
                    values ("0.1286809195");
                }
                cell_fall ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0049377");
                    values ("0.05425658021");
                }
                rise_transition ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0049377");
                    values ("0.1416543238");
                }
                fall_transition ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0049377");
                    values ("0.04912907599");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(!A1&A2)";
                sdf_cond : "A1==1'b0&&A2==1'b1";
                cell_rise ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0049377");
                    values ("0.1558579128");
                }
                cell_fall ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0049377");
                    values ("0.05456731908");
                }
                rise_transition ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0049377");
                    values ("0.194590083");
                }
                fall_transition ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0049377");
                    values ("0.0487955756");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(A1&!A2)";
                sdf_cond : "A1==1'b1&&A2==1'b0";
                cell_rise ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0049377");
                    values ("0.1791317194");
                }
                cell_fall ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0049377");
                    values ("0.05483511772");
                }
                rise_transition ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0049377");
                    values ("0.2173795899");
                }
                fall_transition ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0049377");
                    values ("0.0548637667");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hdll__o22ai_1") {
        area : 7.5072;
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
            capacitance : 0.00256142096;
        }
        pin ("A2") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002819212247;
        }
        pin ("B1") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002818548777;
        }
        pin ("B2") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002695671665;
        }
        pin ("Y") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "(!B1&!B2) | (!A1&!A2)";
            max_capacitance : 0.0048323;
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(!A2&!B1&B2)";
                sdf_cond : "A2==1'b0&&B1==1'b0&&B2==1'b1";
                cell_rise ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0048323");
                    values ("0.2269061366");
                }
                cell_fall ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0048323");
                    values ("0.08529628323");
                }
                rise_transition ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0048323");
                    values ("0.2517153973");
                }
                fall_transition ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0048323");
                    values ("0.06675266737");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(!A2&B1&!B2)";
                sdf_cond : "A2==1'b0&&B1==1'b1&&B2==1'b0";
                cell_rise ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0048323");
                    values ("0.2277836348");
                }
                cell_fall ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0048323");
                    values ("0.0934862608");
                }
                rise_transition ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0048323");
                    values ("0.2969597533");
                }
                fall_transition ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0048323");
                    values ("0.07310656148");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(!A2&B1&B2)";
                sdf_cond : "A2==1'b0&&B1==1'b1&&B2==1'b1";
                cell_rise ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0048323");
                    values ("0.2396514419");
                }
                cell_fall ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0048323");
                    values ("0.07854596684");
                }
                rise_transition ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0048323");
                    values ("0.263490703");
                }
                fall_transition ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0048323");
                    values ("0.05722847043");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(!A1&!B1&B2)";
                sdf_cond : "A1==1'b0&&B1==1'b0&&B2==1'b1";
                cell_rise ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0048323");
                    values ("0.211033626");
                }
                cell_fall ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0048323");
                    values ("0.07915379562");
                }
                rise_transition ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0048323");
                    values ("0.251714855");
                }
                fall_transition ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0048323");
                    values ("0.06032446182");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(!A1&B1&!B2)";
                sdf_cond : "A1==1'b0&&B1==1'b1&&B2==1'b0";
                cell_rise ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0048323");
                    values ("0.2119109542");
                }
                cell_fall ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0048323");
                    values ("0.08729472247");
                }
                rise_transition ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0048323");
                    values ("0.2969587856");
                }
                fall_transition ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0048323");
                    values ("0.0666298356");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(!A1&B1&B2)";
                sdf_cond : "A1==1'b0&&B1==1'b1&&B2==1'b1";
                cell_rise ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0048323");
                    values ("0.2237353569");
                }
                cell_fall ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0048323");
                    values ("0.07368354628");
                }
                rise_transition ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0048323");
                    values ("0.263490873");
                }
                fall_transition ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0048323");
                    values ("0.0528769558");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(!A1&A2&!B2)";
                sdf_cond : "A1==1'b0&&A2==1'b1&&B2==1'b0";
                cell_rise ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0048323");
                    values ("0.1842174058");
                }
                cell_fall ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0048323");
                    values ("0.07693383042");
                }
                rise_transition ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0048323");
                    values ("0.2054187271");
                }
                fall_transition ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0048323");
                    values ("0.07055705303");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(A1&!A2&!B2)";
                sdf_cond : "A1==1'b1&&A2==1'b0&&B2==1'b0";
                cell_rise ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0048323");
                    values ("0.1850459904");
                }
                cell_fall ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0048323");
                    values ("0.0847675917");
                }
                rise_transition ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0048323");
                    values ("0.2471011777");
                }
                fall_transition ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0048323");
                    values ("0.07519797717");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(A1&A2&!B2)";
                sdf_cond : "A1==1'b1&&A2==1'b1&&B2==1'b0";
                cell_rise ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0048323");
                    values ("0.1836139427");
                }
                cell_fall ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0048323");
                    values ("0.06946285938");
                }
                rise_transition ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0048323");
                    values ("0.2054198474");
                }
                fall_transition ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0048323");
                    values ("0.05969832796");
                }
            }
            timing () {
                related_pin : "B2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(!A1&A2&!B1)";
                sdf_cond : "A1==1'b0&&A2==1'b1&&B1==1'b0";
                cell_rise ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0048323");
                    values ("0.1644712637");
                }
                cell_fall ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0048323");
                    values ("0.0694124231");
                }
                rise_transition ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0048323");
                    values ("0.2053998572");
                }
                fall_transition ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0048323");
                    values ("0.06549596896");
                }
            }
            timing () {
                related_pin : "B2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(A1&!A2&!B1)";
                sdf_cond : "A1==1'b1&&A2==1'b0&&B1==1'b0";
                cell_rise ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0048323");
                    values ("0.1652952202");
                }
                cell_fall ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0048323");
                    values ("0.07763195647");
                }
                rise_transition ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0048323");
                    values ("0.2470829846");
                }
                fall_transition ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0048323");
                    values ("0.06959760415");
                }
            }
            timing () {
                related_pin : "B2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(A1&A2&!B1)";
                sdf_cond : "A1==1'b1&&A2==1'b1&&B1==1'b0";
                cell_rise ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0048323");
                    values ("0.1638414428");
                }
                cell_fall ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0048323");
                    values ("0.0629355032");
                }
                rise_transition ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0048323");
                    values ("0.2053994011");
                }
                fall_transition ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0048323");
                    values ("0.0565043455");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hdll__mux2_1") {
        area : 12.512;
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
        pin ("A0") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.001852820491;
        }
        pin ("A1") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002273079547;
        }
        pin ("S") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.004328218083;
        }
        pin ("X") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "(A0&!S) | (A1&S)";
            max_capacitance : 0.0077071;
            timing () {
                related_pin : "A0";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "(!A1&!S)";
                sdf_cond : "A1==1'b0&&S==1'b0";
                cell_rise ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0077071");
                    values ("0.1850242624");
                }
                cell_fall ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0077071");
                    values ("0.3123782811");
                }
                rise_transition ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0077071");
                    values ("0.1298730315");
                }
                fall_transition ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0077071");
                    values ("0.1117838338");
                }
            }
            timing () {
                related_pin : "A0";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "(A1&!S)";
                sdf_cond : "A1==1'b1&&S==1'b0";
                cell_rise ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0077071");
                    values ("0.186467766");
                }
                cell_fall ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0077071");
                    values ("0.3447561997");
                }
                rise_transition ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0077071");
                    values ("0.1314897603");
                }
                fall_transition ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0077071");
                    values ("0.1045231475");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "(!A0&S)";
                sdf_cond : "A0==1'b0&&S==1'b1";
                cell_rise ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0077071");
                    values ("0.18747669");
                }
                cell_fall ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0077071");
                    values ("0.3191635063");
                }
                rise_transition ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0077071");
                    values ("0.1297868839");
                }
                fall_transition ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0077071");
                    values ("0.1120525982");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "(A0&S)";
                sdf_cond : "A0==1'b1&&S==1'b1";
                cell_rise ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0077071");
                    values ("0.1910874768");
                }
                cell_fall ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0077071");
                    values ("0.3616633878");
                }
                rise_transition ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0077071");
                    values ("0.1320714703");
                }
                fall_transition ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0077071");
                    values ("0.1053340079");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "(!A0&A1)";
                sdf_cond : "A0==1'b0&&A1==1'b1";
                cell_rise ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0077071");
                    values ("0.1899555088");
                }
                cell_fall ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0077071");
                    values ("0.3741558793");
                }
                rise_transition ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0077071");
                    values ("0.1297895498");
                }
                fall_transition ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0077071");
                    values ("0.1045114768");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(A0&!A1)";
                sdf_cond : "A0==1'b1&&A1==1'b0";
                cell_rise ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0077071");
                    values ("0.2727547336");
                }
                cell_fall ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0077071");
                    values ("0.3733450809");
                }
                rise_transition ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0077071");
                    values ("0.1299669137");
                }
                fall_transition ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0077071");
                    values ("0.1053392152");
                }
            }
        }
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
            capacitance : 0.004804541759;
        }
        pin ("B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.004717070441;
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
                cell_rise ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0049724");
                    values ("0.1907509897");
                }
                cell_fall ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0049724");
                    values ("0.1999890366");
                }
                rise_transition ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0049724");
                    values ("0.2139184045");
                }
                fall_transition ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0049724");
                    values ("0.06215531798");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(B)";
                sdf_cond : "B==1'b1";
                cell_rise ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0049724");
                    values ("0.2182346791");
                }
                cell_fall ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0049724");
                    values ("0.08054695403");
                }
                rise_transition ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0049724");
                    values ("0.2367776764");
                }
                fall_transition ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0049724");
                    values ("0.07197486769");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "(!A)";
                sdf_cond : "A==1'b0";
                cell_rise ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0049724");
                    values ("0.1987996048");
                }
                cell_fall ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0049724");
                    values ("0.1829787862");
                }
                rise_transition ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0049724");
                    values ("0.2367606159");
                }
                fall_transition ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0049724");
                    values ("0.06247372835");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(A)";
                sdf_cond : "A==1'b1";
                cell_rise ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0049724");
                    values ("0.1975269027");
                }
                cell_fall ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0049724");
                    values ("0.07948074059");
                }
                rise_transition ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0049724");
                    values ("0.2139281351");
                }
                fall_transition ("wacor_delay_1x1") {
                    index_1 ("0.122474");
                    index_2 ("0.0049724");
                    values ("0.07428501171");
                }
            }
        }
    }
}
