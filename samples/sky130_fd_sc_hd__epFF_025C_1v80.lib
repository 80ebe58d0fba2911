library ("sky130_fd_sc_hd__epFF_025C_1v80") {
    /* wacor corner=epFF netlist_kind=extracted: written by wacor.liberty from Wacor's own characterisation; header from sky130_fd_sc_hd__tt_025C_1v80 */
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
    slew_derate_from_library : 1;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    voltage_map ("VSS", 0);
    voltage_map ("KAPWR", 1.8);
    voltage_map ("LOWLVPWR", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VPWR", 1.8);
    voltage_map ("VPWRIN", 1.8);
    operating_conditions ("epFF_025C_1v80") {
        process : 1;
        voltage : 1.8;
        temperature : 25;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "epFF_025C_1v80";
    lu_table_template ("wacor_delay_7x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("wacor_constraint_3x3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    lu_table_template ("wacor_pulse_3") {
        variable_1 : "related_pin_transition";
        index_1 ("1, 2, 3");
    }
    cell ("sky130_fd_sc_hd__mux2_1") {
        area : 11.2608;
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
            capacitance : 0.001824195608;
        }
        pin ("A1") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002202810729;
        }
        pin ("S") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.004194338284;
        }
        pin ("X") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "(A0&!S) | (A1&S)";
            max_capacitance : 0.173045;
            timing () {
                related_pin : "A0";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.07254075907, 0.07898067834, 0.09431367582, 0.1293646978, 0.2162606361, 0.4435510499, 1.044454479", \
                        "0.07671924992, 0.08313026343, 0.09845730374, 0.1334931328, 0.2203995659, 0.4477042645, 1.048609046", \
                        "0.0863420309, 0.0927075514, 0.1079846417, 0.1429335703, 0.2298356216, 0.4572252715, 1.058182224", \
                        "0.1073872663, 0.1137528203, 0.1287129664, 0.163599138, 0.2504700528, 0.478013791, 1.079120405", \
                        "0.1348188535, 0.1417553831, 0.1573163746, 0.1931523332, 0.2805338649, 0.5080609038, 1.109313851", \
                        "0.1560401973, 0.164596812, 0.1823024051, 0.2203984572, 0.3079981181, 0.5362282296, 1.137550926", \
                        "0.1386402407, 0.1500072939, 0.1727764085, 0.2182478562, 0.3083924664, 0.5356137543, 1.137667575");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.1897629378, 0.1977067826, 0.214060511, 0.244460207, 0.3001671864, 0.4127475975, 0.680708653", \
                        "0.1926913948, 0.2006244725, 0.2169698087, 0.2473704872, 0.3030835624, 0.4156674664, 0.6836305193", \
                        "0.2018703974, 0.209795285, 0.2261225513, 0.2565016676, 0.3122064413, 0.4247911096, 0.6927541372", \
                        "0.2281582942, 0.2360819022, 0.2523989071, 0.2827485722, 0.3384318916, 0.4510192049, 0.7189888082", \
                        "0.2952193366, 0.3031309965, 0.319416017, 0.349715276, 0.4053869432, 0.5180133423, 0.786016047", \
                        "0.4382341971, 0.4472272336, 0.465547158, 0.4985302735, 0.556605323, 0.67037473, 0.9384835674", \
                        "0.6746321151, 0.6858020766, 0.7087984379, 0.7504208541, 0.8186836089, 0.9400631684, 1.2114842");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.02400259453, 0.03008084349, 0.04579613676, 0.08858232127, 0.2074330095, 0.5277687649, 1.376964571", \
                        "0.02399999637, 0.0300769734, 0.0457955111, 0.0885849656, 0.2074327627, 0.5277681017, 1.376964634", \
                        "0.02400290971, 0.03009223751, 0.04582814831, 0.08860778636, 0.2074323628, 0.5277682728, 1.376964429", \
                        "0.02518310103, 0.03110135368, 0.04647897742, 0.08886739471, 0.2074645193, 0.5277639829, 1.376963329", \
                        "0.03001058134, 0.03565413506, 0.05030261409, 0.09144142172, 0.2084493323, 0.5277662208, 1.37696012", \
                        "0.0395624907, 0.04559762948, 0.05927031371, 0.09660657477, 0.2102528645, 0.5290182879, 1.377081157", \
                        "0.05373444488, 0.06192021381, 0.07792835176, 0.1118018553, 0.2155058058, 0.529642413, 1.378588438");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.0346890051, 0.03961684377, 0.04986803534, 0.07517527637, 0.1249585717, 0.2426904815, 0.5715063997", \
                        "0.03468904124, 0.03961711232, 0.04986927667, 0.07517716904, 0.1249572286, 0.2426898816, 0.571506608", \
                        "0.03469029778, 0.03961753582, 0.04987111818, 0.07518346357, 0.1249621296, 0.2426906869, 0.571506703", \
                        "0.03469252861, 0.03961870371, 0.04988278125, 0.07521572244, 0.1249921261, 0.2426986476, 0.5715073744", \
                        "0.03471465326, 0.03965538516, 0.0500868254, 0.07543175476, 0.1251566665, 0.2427560124, 0.5715165798", \
                        "0.04311610173, 0.04856755025, 0.06068740967, 0.08580000767, 0.133632718, 0.2468409187, 0.5723572328", \
                        "0.06030005271, 0.06658454584, 0.08055527213, 0.1103125936, 0.1605500626, 0.2663889024, 0.5808386735");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.07454273273, 0.08090824199, 0.09624604242, 0.1313053815, 0.2182151034, 0.4455042918, 1.046399773", \
                        "0.07862158903, 0.08495140337, 0.1002814543, 0.1353260174, 0.2222480203, 0.4495532326, 1.050447961", \
                        "0.08810632391, 0.09443032128, 0.1096585722, 0.1446153231, 0.2315294518, 0.4589221545, 1.059868831", \
                        "0.1091776935, 0.115540565, 0.1303509258, 0.1652438602, 0.2521221026, 0.4796740848, 1.0807762", \
                        "0.136715585, 0.1436537439, 0.1589993841, 0.194866315, 0.2823782406, 0.509913441, 1.111167808", \
                        "0.1581904416, 0.1667287057, 0.1841774848, 0.2221071843, 0.3098152412, 0.5382923618, 1.139634658", \
                        "0.1412565277, 0.1525992683, 0.1753181148, 0.220149531, 0.310341367, 0.5377010513, 1.140071367");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.1964799733, 0.2044424525, 0.2208282394, 0.2512681733, 0.3070037937, 0.4195826525, 0.687545405", \
                        "0.1988321665, 0.2067810479, 0.2231519642, 0.2535916157, 0.3093309905, 0.4219148756, 0.6898788768", \
                        "0.2072683751, 0.2152058482, 0.2315537633, 0.2619638579, 0.3176935429, 0.4302776403, 0.6982421116", \
                        "0.2328648915, 0.2408000196, 0.2571360354, 0.2875142129, 0.3432174663, 0.4558031132, 0.7237744435", \
                        "0.2994988776, 0.3074209361, 0.3237263145, 0.3540525372, 0.409741252, 0.5223649125, 0.7903696589", \
                        "0.4424539027, 0.4514568273, 0.4698018066, 0.5028409175, 0.5610266944, 0.674817708, 0.9429363469", \
                        "0.6787299824, 0.689915835, 0.7129423425, 0.7546215299, 0.8229668536, 0.9445231863, 1.216359901");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.024053406, 0.03012008206, 0.04581702273, 0.0885820733, 0.2074568955, 0.5277950066, 1.376987608", \
                        "0.02405496512, 0.03011999114, 0.0458164907, 0.08858495406, 0.2074567521, 0.5277948289, 1.37698998", \
                        "0.02405348953, 0.03012555516, 0.04584513221, 0.08860957187, 0.207455924, 0.5277948701, 1.376990138", \
                        "0.02524312766, 0.0311471299, 0.04649855918, 0.08887297882, 0.2074616359, 0.5277894373, 1.376988284", \
                        "0.03006952966, 0.03571596732, 0.05039619037, 0.09163642362, 0.2085889049, 0.5277899581, 1.376984337", \
                        "0.03958800325, 0.0456201709, 0.05931660533, 0.09670894546, 0.2104818171, 0.5293018619, 1.37711981", \
                        "0.05373260012, 0.06192252136, 0.077936533, 0.111847626, 0.2156314306, 0.5299264174, 1.378954541");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.0347558433, 0.03968488296, 0.04990352655, 0.07553119291, 0.125881351, 0.2434559726, 0.5717987078", \
                        "0.03475298296, 0.03968402709, 0.04990135519, 0.07553248856, 0.1258823536, 0.2434560967, 0.5717989293", \
                        "0.03475576128, 0.03968547559, 0.04990305861, 0.07553923847, 0.1258897422, 0.2434575026, 0.5717990741", \
                        "0.03475457102, 0.03968532211, 0.04990553489, 0.07557258908, 0.1259216032, 0.2434663332, 0.5718000513", \
                        "0.03477355931, 0.03971906137, 0.05005830616, 0.07578007492, 0.1260820459, 0.243523398, 0.5718087776", \
                        "0.04316775596, 0.04858855516, 0.0607096124, 0.08622656938, 0.1348200861, 0.2477794439, 0.5726891772", \
                        "0.06039481169, 0.06668755961, 0.08060109059, 0.1106380991, 0.1620658493, 0.2681006543, 0.5819179405");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.0792592223, 0.08558908075, 0.1001805738, 0.1345667282, 0.2214401506, 0.4488974176, 1.049936018", \
                        "0.08306108522, 0.08939095676, 0.1039816973, 0.1383637946, 0.2252446791, 0.4527120613, 1.053748062", \
                        "0.09124283856, 0.09756926953, 0.1121427889, 0.1464728101, 0.2333388638, 0.4608571266, 1.061921644", \
                        "0.1086205657, 0.1150094403, 0.1296061937, 0.1638704458, 0.2507005472, 0.4783396762, 1.079515577", \
                        "0.1341859726, 0.1411177999, 0.1565278577, 0.1915179752, 0.2788021107, 0.506501449, 1.1078372", \
                        "0.1568323404, 0.1650979401, 0.1823768217, 0.2187857625, 0.3061515287, 0.5346060973, 1.136111869", \
                        "0.144581462, 0.1554717928, 0.1774214624, 0.2185108348, 0.3071713933, 0.5350109434, 1.13739136");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.2103866837, 0.2183294866, 0.2346791849, 0.2650805496, 0.3207871603, 0.4333455891, 0.7012804588", \
                        "0.2139275147, 0.2218689014, 0.2382152215, 0.2686237432, 0.3243391421, 0.4369036406, 0.7048425584", \
                        "0.2238288934, 0.2317571945, 0.2480843294, 0.2784714487, 0.3341794567, 0.4467473038, 0.7146873895", \
                        "0.2478954615, 0.2558192941, 0.2721404566, 0.3025046164, 0.3581934068, 0.4707639652, 0.7387107509", \
                        "0.3052716858, 0.3131859579, 0.3294802958, 0.3598030086, 0.4154917515, 0.5280999762, 0.7960747406", \
                        "0.4238627136, 0.4325623477, 0.4503994791, 0.4830837067, 0.5414388705, 0.655679607, 0.9239117401", \
                        "0.6394849967, 0.6496482705, 0.6705508461, 0.7086789031, 0.7743541577, 0.8960864164, 1.168369803");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.02218962669, 0.02828609371, 0.04419190781, 0.08772348764, 0.2074555104, 0.527792908, 1.376983524", \
                        "0.0221917426, 0.02828516272, 0.04419119978, 0.08772460643, 0.2074556249, 0.5277939425, 1.376986155", \
                        "0.02218312089, 0.02828291403, 0.04419444225, 0.08772974103, 0.2074562384, 0.5277947095, 1.376988978", \
                        "0.02286902975, 0.02885833263, 0.04453674067, 0.08784271768, 0.2074659826, 0.5277943788, 1.376989828", \
                        "0.02578038165, 0.03172158211, 0.04710882662, 0.08967357304, 0.2082229914, 0.5278304014, 1.376997765", \
                        "0.03265019696, 0.03847962366, 0.05286202185, 0.09283247493, 0.2094394137, 0.5289791102, 1.377154459", \
                        "0.04472969711, 0.0518140248, 0.06654303158, 0.102503654, 0.2124720698, 0.5296900846, 1.378574799");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.03468843797, 0.03961359708, 0.0498279699, 0.07049684064, 0.1166652542, 0.2353112695, 0.5689425155", \
                        "0.03468691736, 0.03961252301, 0.04982570832, 0.07049755068, 0.1166656027, 0.2353111845, 0.5689418239", \
                        "0.03468634045, 0.03961271061, 0.04982803506, 0.07050095653, 0.1166681209, 0.2353113376, 0.5689429766", \
                        "0.03468852723, 0.03961496972, 0.04983038768, 0.0705153771, 0.1166829085, 0.2353165405, 0.5689457708", \
                        "0.03471090636, 0.03964854902, 0.04989689127, 0.07060637351, 0.1167466187, 0.2353354232, 0.5689499944", \
                        "0.0404735426, 0.045641612, 0.05623676178, 0.07694625158, 0.1219121423, 0.2378154113, 0.5693991426", \
                        "0.0518154797, 0.05765856779, 0.06966404759, 0.09209840977, 0.137463477, 0.2504790814, 0.575582335");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.1322358417, 0.1385913101, 0.153197705, 0.1875199183, 0.2742954398, 0.5018043234, 1.102979566", \
                        "0.1369885672, 0.1433438113, 0.1579500978, 0.1922736872, 0.2790524109, 0.5065587146, 1.107734026", \
                        "0.1504328222, 0.1567879222, 0.1713943151, 0.2057200342, 0.2925067384, 0.5200074439, 1.1211736", \
                        "0.1830985191, 0.1894535788, 0.2040599902, 0.2383877607, 0.3251898808, 0.5526968512, 1.153842596", \
                        "0.2463435066, 0.252717731, 0.267345899, 0.3016760981, 0.3884922633, 0.6160412224, 1.217190063", \
                        "0.3514930212, 0.3579302614, 0.3726168699, 0.406906752, 0.493522846, 0.7209794437, 1.322182936", \
                        "0.5342072732, 0.5408362036, 0.5557839114, 0.5902700234, 0.6770236001, 0.9044573622, 1.505369383");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.2077408242, 0.2156771949, 0.2319960487, 0.2623336661, 0.3179779073, 0.4305093719, 0.6984248354", \
                        "0.2124517061, 0.2203936041, 0.2367396037, 0.2671092007, 0.3227836729, 0.4353468633, 0.7033061035", \
                        "0.2209780312, 0.2289169589, 0.2452666465, 0.2756615041, 0.331358495, 0.4439373556, 0.7119106314", \
                        "0.2316025967, 0.2395439873, 0.2558934487, 0.2862951212, 0.3420039735, 0.4545859761, 0.722561048", \
                        "0.2406718941, 0.2485219643, 0.2647645655, 0.2950661889, 0.350705001, 0.4632513408, 0.7312199017", \
                        "0.240135221, 0.2480076651, 0.2642162122, 0.2943512762, 0.3496101202, 0.4613236501, 0.7282080653", \
                        "0.1926650682, 0.2005855393, 0.216885832, 0.2471869885, 0.3027333389, 0.4149722314, 0.6820566755");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.02240023165, 0.02848382484, 0.04435076017, 0.08779350066, 0.20744459, 0.5277662596, 1.37695624", \
                        "0.02240215986, 0.02848159702, 0.04434855995, 0.08779291274, 0.2074458612, 0.5277687281, 1.376963238", \
                        "0.0223959924, 0.0284784751, 0.0443490115, 0.08779144932, 0.207445912, 0.5277679602, 1.376960586", \
                        "0.02239256699, 0.02848002956, 0.0443483349, 0.08779176604, 0.2074448675, 0.5277659227, 1.376960763", \
                        "0.02251087457, 0.02860154804, 0.04445717239, 0.0878456288, 0.2074561378, 0.5277703082, 1.376965367", \
                        "0.02298527191, 0.02903255861, 0.04475249901, 0.0878636877, 0.2071468506, 0.5276131315, 1.376965046", \
                        "0.02414298061, 0.03012790252, 0.04566422621, 0.08843176126, 0.2074401541, 0.5273094335, 1.376595589");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.03472757169, 0.03965492186, 0.04987254174, 0.07054150582, 0.1166729112, 0.2352549139, 0.5688535039", \
                        "0.03474857636, 0.0396768246, 0.04989655011, 0.07056930431, 0.1167081377, 0.235305695, 0.5689384205", \
                        "0.03475124667, 0.03968198083, 0.04989950588, 0.07057586258, 0.1167157846, 0.2353171308, 0.5689587548", \
                        "0.03475194412, 0.03968245493, 0.04990091387, 0.07057092455, 0.1167111445, 0.2353175387, 0.5689613619", \
                        "0.03401990993, 0.03900923198, 0.04938931552, 0.07026578805, 0.1165545044, 0.2352593092, 0.5689520319", \
                        "0.03437221745, 0.03926048148, 0.04939174596, 0.06991155243, 0.1157279951, 0.2335003189, 0.5677824375", \
                        "0.03466961903, 0.0395864171, 0.04977782799, 0.0703959646, 0.1163772998, 0.2345535668, 0.5670181979");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        area : 20.0192;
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
            next_state : "D";
        }
        pin ("CLK") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "true";
            capacitance : 0.002128317712;
            timing () {
                related_pin : "CLK";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10;
                rise_constraint ("wacor_pulse_3") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.1231119792, 0.8333333333, 2.5");
                }
                fall_constraint ("wacor_pulse_3") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.1709635417, 0.8333333333, 2.5");
                }
            }
        }
        pin ("D") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00188526373;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("wacor_constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.05520833333, 0.1328613281, 0.1389526367", \
                        "0.01354980469, 0.07647298177, 0.06857910156", \
                        "0.0542561849, 0.1116292318, 0.09964599609");
                }
                fall_constraint ("wacor_constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.08229166667, 0.2963378906, 0.5830566406", \
                        "0.01091308594, 0.2203531901, 0.5131184896", \
                        "0.004911295573, 0.2108317057, 0.5018066406");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("wacor_constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.02291666667, -0.08159179688, -0.05510253906", \
                        "0.00556640625, -0.04900716146, -0.02596435547", \
                        "-0.04092203776, -0.09366048177, -0.07315673828");
                }
                fall_constraint ("wacor_constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.023828125, -0.2131835938, -0.442980957", \
                        "0.04487304687, -0.1505208333, -0.4078531901", \
                        "0.04749755859, -0.1437866211, -0.401574707");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "IQ";
            max_capacitance : 0.162058;
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.2085835725, 0.2140448003, 0.2269673219, 0.2590332813, 0.3415254185, 0.5555441717, 1.114708766", \
                        "0.2128722476, 0.2183333407, 0.2312563106, 0.2633223471, 0.3458120788, 0.5598297686, 1.118993631", \
                        "0.2228867253, 0.228347999, 0.2412711526, 0.2733364309, 0.3558217648, 0.5698351886, 1.128995871", \
                        "0.2447722663, 0.2502340962, 0.2631576105, 0.2952209319, 0.3776971371, 0.5917008379, 1.150854501", \
                        "0.2775286307, 0.2829926578, 0.2959139754, 0.327968132, 0.4104309658, 0.6244258747, 1.183576464", \
                        "0.3130571029, 0.3185280997, 0.3314566169, 0.3635084629, 0.4459595602, 0.6599509074, 1.219104901", \
                        "0.3334380104, 0.338932788, 0.3518689918, 0.3839045144, 0.4663326509, 0.6803293576, 1.239501462");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.2182595129, 0.2223493658, 0.230927744, 0.2483587678, 0.28645, 0.3807676383, 0.6269402288", \
                        "0.2224951768, 0.2265852239, 0.2351617927, 0.2525936928, 0.2906844318, 0.3850016323, 0.6311750639", \
                        "0.2323217906, 0.236411731, 0.2449897971, 0.2624211466, 0.3005117221, 0.3948285333, 0.6410026757", \
                        "0.2537040309, 0.2577929273, 0.2663704018, 0.2838017683, 0.3218912303, 0.4162070075, 0.6623824437", \
                        "0.2851926647, 0.2892833572, 0.2978606402, 0.3152927296, 0.3533807046, 0.4476956293, 0.6938734745", \
                        "0.3184197668, 0.3225102186, 0.3310898301, 0.3485223529, 0.3866105469, 0.4809221532, 0.727104173", \
                        "0.3328803029, 0.3369740043, 0.3455580769, 0.3629949319, 0.4010870339, 0.495400185, 0.7415854252");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.01969592065, 0.02522259336, 0.04055336388, 0.08334005501, 0.1979567352, 0.4991427571, 1.289080452", \
                        "0.01970699112, 0.02521424132, 0.04055165644, 0.08334492731, 0.1979632453, 0.4991430688, 1.289080419", \
                        "0.01970838303, 0.02521509339, 0.04055319752, 0.08334512379, 0.1979650181, 0.4991430828, 1.289080435", \
                        "0.01971250703, 0.02521993561, 0.04055385524, 0.08334453758, 0.1979430461, 0.4991431334, 1.289080418", \
                        "0.01973197216, 0.0252345667, 0.04056443747, 0.08334889883, 0.1979681076, 0.4991522951, 1.289080448", \
                        "0.01977820498, 0.02528661739, 0.04059240706, 0.08335188255, 0.1979550878, 0.4991536336, 1.289083574", \
                        "0.01997631983, 0.02544265013, 0.04068566335, 0.08338657411, 0.1979756275, 0.4991462264, 1.289083425");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.01420318291, 0.01707666406, 0.02378435795, 0.0402256682, 0.08391573846, 0.2043932743, 0.5256745769", \
                        "0.01421307342, 0.01707118802, 0.02377918394, 0.04022634675, 0.08391772006, 0.2043883249, 0.525675656", \
                        "0.01420618518, 0.01707680642, 0.02378411733, 0.04022671705, 0.08391687017, 0.2043895928, 0.5256745143", \
                        "0.01421282676, 0.01707107871, 0.02378105855, 0.04022346062, 0.08391715952, 0.2043918906, 0.5256779831", \
                        "0.01421540482, 0.01707312656, 0.02378075863, 0.04022744821, 0.08391857334, 0.2043930357, 0.5256743276", \
                        "0.014218039, 0.01708038716, 0.02378825621, 0.04022755064, 0.08391772392, 0.2043921386, 0.5256781449", \
                        "0.01422821311, 0.0171013317, 0.02380533391, 0.04023964625, 0.08392328654, 0.2043912885, 0.5256763434");
                }
            }
        }
    }
}
