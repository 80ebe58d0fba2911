library ("sky130_fd_sc_hd__epFF_025C_1v80") {
    /* sample: written by the default job (100 dies, seed 1), commit b947d51 */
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
                    values ("0.07254075908, 0.07898067835, 0.09431367583, 0.1293646978, 0.2162606361, 0.4435463593, 1.044390958", \
                        "0.07671924993, 0.08313026344, 0.09845730376, 0.1334931328, 0.2203995659, 0.4477032335, 1.048588009", \
                        "0.08634203091, 0.09270755141, 0.1079846417, 0.1429335703, 0.2298356216, 0.4572253428, 1.058182654", \
                        "0.1073872663, 0.1137528204, 0.1287129664, 0.163599138, 0.2504700528, 0.4780143581, 1.079123267", \
                        "0.1348188535, 0.1417553831, 0.1573163746, 0.1931523332, 0.2805338649, 0.5080612131, 1.109317425", \
                        "0.1560401972, 0.164596812, 0.1823024051, 0.2203984572, 0.3079981181, 0.5362157382, 1.137535812", \
                        "0.1386402406, 0.1500072939, 0.1727764085, 0.2182478561, 0.3083924664, 0.5356239207, 1.137651295");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.1897629378, 0.1977067826, 0.214060511, 0.244460207, 0.3001671864, 0.4127405421, 0.6806541702", \
                        "0.1926913948, 0.2006244725, 0.2169698087, 0.2473704872, 0.3030835624, 0.4156543832, 0.6835801415", \
                        "0.2018703974, 0.209795285, 0.2261225512, 0.2565016676, 0.3122064412, 0.424785377, 0.6927235647", \
                        "0.2281582942, 0.2360819022, 0.2523989071, 0.2827485722, 0.3384318916, 0.4510168502, 0.7189835986", \
                        "0.2952193366, 0.3031309965, 0.319416017, 0.349715276, 0.4053869432, 0.5180067335, 0.7860119859", \
                        "0.4382341971, 0.4472272336, 0.465547158, 0.4985302735, 0.556605323, 0.6703742788, 0.9384662602", \
                        "0.6746321152, 0.6858020767, 0.708798438, 0.7504208541, 0.818683609, 0.9400564422, 1.211476378");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.02400259453, 0.03008084349, 0.04579613676, 0.08858232128, 0.2074330096, 0.5277678912, 1.376965523", \
                        "0.02399999637, 0.03007697341, 0.04579551111, 0.08858496561, 0.2074327627, 0.5277684617, 1.376965241", \
                        "0.02400290971, 0.03009223751, 0.04582814832, 0.08860778636, 0.2074323628, 0.5277682851, 1.376965371", \
                        "0.02518310104, 0.03110135368, 0.04647897742, 0.08886739472, 0.2074645193, 0.5277638065, 1.376964254", \
                        "0.03001058134, 0.03565413507, 0.05030261409, 0.09144142173, 0.2084493323, 0.527766502, 1.376960437", \
                        "0.03956249069, 0.04559762948, 0.05927031371, 0.09660657478, 0.2102528645, 0.5290179637, 1.377081237", \
                        "0.05373444488, 0.0619202138, 0.07792835175, 0.1118018553, 0.2155058058, 0.5296426738, 1.378589067");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.0346890051, 0.03961684376, 0.04986803534, 0.07517527636, 0.1249585717, 0.2426904118, 0.5715061722", \
                        "0.03468904123, 0.03961711232, 0.04986927667, 0.07517716904, 0.1249572286, 0.2426894579, 0.5715047129", \
                        "0.03469029777, 0.03961753582, 0.04987111818, 0.07518346357, 0.1249621295, 0.2426910342, 0.5715056115", \
                        "0.03469252861, 0.03961870371, 0.04988278125, 0.07521572244, 0.1249921261, 0.2426991056, 0.5715052964", \
                        "0.03471465326, 0.03965538515, 0.0500868254, 0.07543175476, 0.1251566665, 0.2427556285, 0.5715149219", \
                        "0.04311610173, 0.04856755024, 0.06068740966, 0.08580000766, 0.133632718, 0.2468408388, 0.5723555597", \
                        "0.0603000527, 0.06658454584, 0.08055527212, 0.1103125936, 0.1605500626, 0.2663912361, 0.5808417667");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.07454273274, 0.08090824201, 0.09624604244, 0.1313053815, 0.2182151034, 0.4455000942, 1.046338103", \
                        "0.07862158903, 0.08495140338, 0.1002814543, 0.1353260175, 0.2222480203, 0.4495518607, 1.050427875", \
                        "0.08810632392, 0.09443032129, 0.1096585722, 0.1446153232, 0.2315294518, 0.458921847, 1.059867855", \
                        "0.1091776935, 0.115540565, 0.1303509258, 0.1652438603, 0.2521221026, 0.4796746313, 1.08078003", \
                        "0.136715585, 0.1436537439, 0.158999384, 0.194866315, 0.2823782406, 0.5099136096, 1.111170245", \
                        "0.1581904416, 0.1667287057, 0.1841774848, 0.2221071843, 0.3098152412, 0.5382912886, 1.139635803", \
                        "0.1412565276, 0.1525992683, 0.1753181148, 0.2201495309, 0.310341367, 0.5376984782, 1.14005473");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.1964799733, 0.2044424533, 0.2208282394, 0.2512681739, 0.3070037931, 0.4195693342, 0.6874904781", \
                        "0.1988321664, 0.2067810479, 0.2231519641, 0.2535916158, 0.3093309904, 0.4219094672, 0.6898351316", \
                        "0.2072683751, 0.2152058482, 0.2315537633, 0.2619638579, 0.3176935429, 0.4302728556, 0.6982130335", \
                        "0.2328648915, 0.2408000196, 0.2571360354, 0.2875142129, 0.3432174663, 0.4558022324, 0.7237728328", \
                        "0.2994988776, 0.3074209361, 0.3237263145, 0.3540525372, 0.409741252, 0.5223615585, 0.7903673079", \
                        "0.4424539027, 0.4514568273, 0.4698018066, 0.5028409175, 0.5610266944, 0.6748145329, 0.9429230599", \
                        "0.6787299825, 0.689915835, 0.7129423425, 0.75462153, 0.8229668537, 0.9445226603, 1.216349605");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.024053406, 0.03012008207, 0.04581702273, 0.08858207331, 0.2074568955, 0.5277951506, 1.376988216", \
                        "0.02405496512, 0.03011999114, 0.0458164907, 0.08858495407, 0.2074567522, 0.5277950872, 1.376990545", \
                        "0.02405348953, 0.03012555516, 0.04584513222, 0.08860957188, 0.207455924, 0.5277946357, 1.37699028", \
                        "0.02524312766, 0.0311471299, 0.04649855918, 0.08887297882, 0.2074616359, 0.5277897354, 1.376989487", \
                        "0.03006952966, 0.03571596732, 0.05039619037, 0.09163642362, 0.2085889049, 0.5277899272, 1.376985452", \
                        "0.03958800325, 0.0456201709, 0.05931660533, 0.09670894546, 0.2104818171, 0.5293017323, 1.377120644", \
                        "0.05373260012, 0.06192252136, 0.07793653299, 0.111847626, 0.2156314306, 0.5299266946, 1.378955365");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.0347558433, 0.03968488295, 0.04990352655, 0.07553119291, 0.125881351, 0.2434561031, 0.5717979402", \
                        "0.03475298296, 0.03968402709, 0.04990135519, 0.07553248856, 0.1258823536, 0.2434563523, 0.5717968827", \
                        "0.03475576128, 0.03968547559, 0.04990305861, 0.07553923847, 0.1258897422, 0.2434576157, 0.5717987736", \
                        "0.03475457102, 0.03968532211, 0.04990553489, 0.07557258908, 0.1259216032, 0.2434665227, 0.5717995938", \
                        "0.03477355931, 0.03971906137, 0.05005830616, 0.07578007491, 0.1260820459, 0.243523078, 0.5718079563", \
                        "0.04316775596, 0.04858855516, 0.0607096124, 0.08622656938, 0.1348200861, 0.247780102, 0.5726892954", \
                        "0.06039481169, 0.06668755961, 0.08060109058, 0.1106380991, 0.1620658493, 0.2681027875, 0.5819239276");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.07925922231, 0.08558908076, 0.1001805738, 0.1345667282, 0.2214401506, 0.4488932038, 1.049876435", \
                        "0.08306108523, 0.08939095677, 0.1039816974, 0.1383637946, 0.2252446792, 0.4527123221, 1.053744172", \
                        "0.09124283856, 0.09756926954, 0.1121427889, 0.1464728101, 0.2333388638, 0.460857944, 1.061925581", \
                        "0.1086205657, 0.1150094403, 0.1296061937, 0.1638704458, 0.2507005472, 0.4783406928, 1.079519998", \
                        "0.1341859726, 0.1411177999, 0.1565278577, 0.1915179752, 0.2788021107, 0.5065025035, 1.107841497", \
                        "0.1568323404, 0.1650979401, 0.1823768216, 0.2187857625, 0.3061515287, 0.5346062247, 1.136115068", \
                        "0.1445814619, 0.1554717927, 0.1774214624, 0.2185108347, 0.3071713932, 0.535006908, 1.137378182");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.2103866837, 0.2183294866, 0.2346791849, 0.2650805496, 0.3207871603, 0.4333318027, 0.7012075534", \
                        "0.2139275147, 0.2218689014, 0.2382152215, 0.2686237432, 0.3243391421, 0.4368988039, 0.7048170335", \
                        "0.2238288934, 0.2317571945, 0.2480843294, 0.2784714487, 0.3341794567, 0.4467423405, 0.7146814163", \
                        "0.2478954615, 0.2558192941, 0.2721404566, 0.3025046164, 0.3581934067, 0.4707614327, 0.7387110441", \
                        "0.3052716858, 0.3131859579, 0.3294802958, 0.3598030086, 0.4154917515, 0.5280979996, 0.7960683884", \
                        "0.4238627136, 0.4325623477, 0.4503994791, 0.4830837067, 0.5414388705, 0.6556763285, 0.9238931891", \
                        "0.6394849967, 0.6496482705, 0.6705508461, 0.7086789031, 0.7743541578, 0.8960800938, 1.168335233");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.02218962669, 0.02828609371, 0.04419190781, 0.08772348764, 0.2074555104, 0.5277933147, 1.376973034", \
                        "0.02219174261, 0.02828516273, 0.04419119978, 0.08772460644, 0.2074556249, 0.5277939522, 1.376985286", \
                        "0.02218312089, 0.02828291403, 0.04419444226, 0.08772974104, 0.2074562384, 0.5277950475, 1.376989506", \
                        "0.02286902975, 0.02885833264, 0.04453674067, 0.08784271768, 0.2074659826, 0.5277946099, 1.376990547", \
                        "0.02578038166, 0.03172158211, 0.04710882662, 0.08967357305, 0.2082229914, 0.5278304858, 1.376998413", \
                        "0.03265019695, 0.03847962366, 0.05286202185, 0.09283247494, 0.2094394137, 0.528979288, 1.377155595", \
                        "0.04472969711, 0.05181402479, 0.06654303157, 0.102503654, 0.2124720698, 0.5296903113, 1.378575134");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.03468843797, 0.03961359708, 0.0498279699, 0.07049684064, 0.1166652542, 0.235310565, 0.5689435899", \
                        "0.03468691736, 0.03961252301, 0.04982570831, 0.07049755068, 0.1166656027, 0.2353111429, 0.568944592", \
                        "0.03468634044, 0.03961271061, 0.04982803506, 0.07050095653, 0.1166681209, 0.2353116095, 0.5689456597", \
                        "0.03468852723, 0.03961496972, 0.04983038768, 0.0705153771, 0.1166829085, 0.2353159529, 0.5689476514", \
                        "0.03471090636, 0.03964854902, 0.04989689127, 0.07060637351, 0.1167466187, 0.2353352355, 0.5689518786", \
                        "0.0404735426, 0.045641612, 0.05623676178, 0.07694625158, 0.1219121423, 0.2378151776, 0.5694009163", \
                        "0.0518154797, 0.05765856778, 0.06966404759, 0.09209840976, 0.137463477, 0.2504776174, 0.5755809776");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.1322358417, 0.1385913101, 0.153197705, 0.1875199183, 0.2742954399, 0.501798826, 1.102902759", \
                        "0.1369885672, 0.1433438113, 0.1579500978, 0.1922736872, 0.2790524109, 0.5065562776, 1.107703783", \
                        "0.1504328222, 0.1567879222, 0.1713943151, 0.2057200342, 0.2925067384, 0.5200077986, 1.121173405", \
                        "0.1830985191, 0.1894535788, 0.2040599902, 0.2383877608, 0.3251898808, 0.5526980194, 1.153859819", \
                        "0.2463435066, 0.252717731, 0.267345899, 0.3016760981, 0.3884922633, 0.6160422773, 1.217200369", \
                        "0.3514930213, 0.3579302615, 0.37261687, 0.4069067521, 0.493522846, 0.7209806568, 1.322192129", \
                        "0.5342072732, 0.5408362037, 0.5557839114, 0.5902700235, 0.6770236002, 0.9044554197, 1.505370731");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.2077408242, 0.2156771949, 0.2319960487, 0.2623336661, 0.3179779073, 0.4304981067, 0.6983376818", \
                        "0.212451706, 0.2203936041, 0.2367396037, 0.2671092007, 0.3227836729, 0.435341273, 0.7033067351", \
                        "0.2209780312, 0.2289169589, 0.2452666465, 0.2756615041, 0.331358495, 0.443938272, 0.7119262546", \
                        "0.2316025967, 0.2395439873, 0.2558934487, 0.2862951212, 0.3420039735, 0.4545841677, 0.722569071", \
                        "0.240671894, 0.2485219643, 0.2647645655, 0.2950661889, 0.350705001, 0.4632482824, 0.7312093421", \
                        "0.240135221, 0.248007665, 0.2642162122, 0.2943512761, 0.3496101201, 0.4613219213, 0.7282028168", \
                        "0.1926650681, 0.2005855392, 0.2168858319, 0.2471869884, 0.3027333388, 0.4149705291, 0.6820710205");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.02240023165, 0.02848382484, 0.04435076018, 0.08779350067, 0.20744459, 0.5277661207, 1.376942821", \
                        "0.02240215986, 0.02848159702, 0.04434855996, 0.08779291275, 0.2074458612, 0.5277689578, 1.376949057", \
                        "0.0223959924, 0.0284784751, 0.0443490115, 0.08779144933, 0.207445912, 0.5277696236, 1.376949889", \
                        "0.022392567, 0.02848002956, 0.0443483349, 0.08779176604, 0.2074448675, 0.5277686869, 1.376950043", \
                        "0.02251087458, 0.02860154804, 0.04445717239, 0.08784562881, 0.2074561379, 0.5277708884, 1.376966438", \
                        "0.02298527192, 0.02903255861, 0.04475249902, 0.0878636877, 0.2071468506, 0.5276129256, 1.376966368", \
                        "0.02414298061, 0.03012790252, 0.04566422621, 0.08843176127, 0.2074401541, 0.5273090169, 1.376596165");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.03472757169, 0.03965492186, 0.04987254173, 0.07054150582, 0.1166729111, 0.2352547969, 0.5688519406", \
                        "0.03474857636, 0.0396768246, 0.04989655011, 0.07056930431, 0.1167081377, 0.2353049775, 0.5689405083", \
                        "0.03475124667, 0.03968198083, 0.04989950588, 0.07057586258, 0.1167157846, 0.2353168779, 0.5689613279", \
                        "0.03475194412, 0.03968245493, 0.04990091387, 0.07057092454, 0.1167111445, 0.2353175959, 0.5689636105", \
                        "0.03401990993, 0.03900923198, 0.04938931551, 0.07026578805, 0.1165545044, 0.2352592992, 0.5689534411", \
                        "0.03437221745, 0.03926048147, 0.04939174596, 0.06991155243, 0.1157279951, 0.2335000481, 0.567786644", \
                        "0.03466961903, 0.0395864171, 0.04977782799, 0.0703959646, 0.1163772998, 0.2345532062, 0.5670210861");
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
                    values ("0.1230836133, 0.8333333333, 2.5");
                }
                fall_constraint ("wacor_pulse_3") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.1715079393, 0.8333333333, 2.5");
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
                    values ("0.05537219383, 0.1329991382, 0.1388060377", \
                        "0.01337644411, 0.07621081411, 0.06820739965", \
                        "0.05368139906, 0.1109714536, 0.09985454267");
                }
                fall_constraint ("wacor_constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.08270506741, 0.2962645445, 0.5831158787", \
                        "0.01078807101, 0.2204421474, 0.513056312", \
                        "0.004696480515, 0.2110644216, 0.5017662783");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("wacor_constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.02303370294, -0.08139147891, -0.055382096", \
                        "0.005557225764, -0.04893768328, -0.02549576245", \
                        "-0.04043978811, -0.09390890399, -0.07294565389");
                }
                fall_constraint ("wacor_constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.02417343964, -0.2130884133, -0.4427400808", \
                        "0.04533315419, -0.1511716386, -0.4074666802", \
                        "0.04721825024, -0.1434307367, -0.4019642583");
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
                    values ("0.2085835725, 0.2140448003, 0.2269673219, 0.2590332813, 0.3415216908, 0.5555182195, 1.114600456", \
                        "0.2128722476, 0.2183333406, 0.2312563106, 0.2633223471, 0.3458119202, 0.5598270236, 1.118970825", \
                        "0.2228867253, 0.228347999, 0.2412711526, 0.2733364309, 0.3558228555, 0.5698419016, 1.129036526", \
                        "0.2447722663, 0.2502340962, 0.2631576105, 0.2952209319, 0.377698737, 0.5917116634, 1.150917338", \
                        "0.2775286307, 0.2829926577, 0.2959139754, 0.327968132, 0.4104464037, 0.6244518782, 1.183666084", \
                        "0.3130571029, 0.3185280996, 0.3314566169, 0.3635084629, 0.4459621344, 0.6599814034, 1.219186641", \
                        "0.3334380104, 0.3389327879, 0.3518689917, 0.3839045143, 0.4663427375, 0.6803449776, 1.239587679");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.2182595129, 0.2223493658, 0.230927744, 0.2483587678, 0.286447675, 0.3807498993, 0.6268691365", \
                        "0.2224951768, 0.2265852239, 0.2351617927, 0.2525936928, 0.2906853872, 0.3850074852, 0.6311908932", \
                        "0.2323217906, 0.236411731, 0.2449897971, 0.2624211466, 0.3005142884, 0.3948439463, 0.6410870367", \
                        "0.2537040309, 0.2577929274, 0.2663704018, 0.2838017683, 0.3218930972, 0.4162258494, 0.662489828", \
                        "0.2851926647, 0.2892833572, 0.2978606402, 0.3152927296, 0.3533848458, 0.447713225, 0.6939707862", \
                        "0.3184197668, 0.3225102186, 0.3310898301, 0.3485223529, 0.3866175761, 0.4809579897, 0.7272277289", \
                        "0.3328803028, 0.3369740042, 0.3455580768, 0.3629949318, 0.4010894687, 0.4954293331, 0.7416913138");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.01969592065, 0.02522259336, 0.04055336389, 0.08334005502, 0.1979560702, 0.4991307392, 1.289060414", \
                        "0.01970699112, 0.02521424132, 0.04055165644, 0.08334492731, 0.1979496926, 0.4991294179, 1.289056095", \
                        "0.01970838303, 0.02521509339, 0.04055319752, 0.08334512379, 0.1979636022, 0.4991301931, 1.289056421", \
                        "0.01971250703, 0.02521993562, 0.04055385524, 0.08334453758, 0.1979499309, 0.499151101, 1.289053395", \
                        "0.01973197216, 0.0252345667, 0.04056443747, 0.08334889883, 0.1979687729, 0.4991545143, 1.289056305", \
                        "0.01977820497, 0.02528661739, 0.04059240707, 0.08335188255, 0.1979588844, 0.4991555931, 1.289080822", \
                        "0.01997631983, 0.02544265013, 0.04068566335, 0.08338657411, 0.1979636504, 0.4991316687, 1.28907909");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.01420318291, 0.01707666406, 0.02378435795, 0.0402256682, 0.08391843594, 0.204393911, 0.5256822018", \
                        "0.01421307342, 0.01707118802, 0.02377918394, 0.04022634675, 0.08391894544, 0.2043984046, 0.5256842971", \
                        "0.01420618518, 0.01707680642, 0.02378411733, 0.04022671705, 0.08392011572, 0.2043973806, 0.5256813301", \
                        "0.01421282676, 0.01707107871, 0.02378105855, 0.04022346062, 0.08391944612, 0.2043961052, 0.5256793465", \
                        "0.01421540482, 0.01707312656, 0.02378075863, 0.04022744821, 0.0839175319, 0.2043951223, 0.5256861978", \
                        "0.014218039, 0.01708038716, 0.02378825621, 0.04022755064, 0.08392046216, 0.2043963044, 0.5256886641", \
                        "0.01422821311, 0.01710133169, 0.02380533391, 0.04023964625, 0.08392444691, 0.2044004663, 0.5256816695");
                }
            }
        }
    }
}
