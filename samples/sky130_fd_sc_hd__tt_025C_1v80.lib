library ("sky130_fd_sc_hd__tt_025C_1v80") {
    /* sample: written by the default job (100 dies, seed 1), commit b947d51 */
    /* wacor corner=tt netlist_kind=extracted: written by wacor.liberty from Wacor's own characterisation; header from sky130_fd_sc_hd__tt_025C_1v80 */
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
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        voltage : 1.8;
        temperature : 25;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_1v80";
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
            capacitance : 0.001789258615;
        }
        pin ("A1") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002157502935;
        }
        pin ("S") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.004135727039;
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
                    values ("0.08904419833, 0.09656839234, 0.1145980433, 0.1560973618, 0.2587927767, 0.5273997319, 1.237557584", \
                        "0.09369432338, 0.101218149, 0.1192086712, 0.1607014313, 0.2634131639, 0.5320335976, 1.242224477", \
                        "0.1043201047, 0.1118420141, 0.1297546655, 0.1711762077, 0.2738860551, 0.5425753945, 1.252816974", \
                        "0.1288986101, 0.1363745108, 0.1538872438, 0.1952003222, 0.297900498, 0.5667717124, 1.277171179", \
                        "0.1706019167, 0.1785670719, 0.196423741, 0.2383058335, 0.3411706937, 0.6101068712, 1.320702302", \
                        "0.221019518, 0.2304359158, 0.2500779462, 0.2933359954, 0.396899038, 0.6665300005, 1.377166215", \
                        "0.2603651953, 0.2730677975, 0.2980714528, 0.3467238456, 0.4521309349, 0.7210897167, 1.432768009");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.2338894398, 0.2431547369, 0.2619084037, 0.2966487724, 0.3606575255, 0.490476652, 0.7995793613", \
                        "0.2370567401, 0.246314001, 0.2650621524, 0.2998103112, 0.363826387, 0.4936583255, 0.802762725", \
                        "0.2463598989, 0.2556060752, 0.2743348844, 0.3090645068, 0.3730774726, 0.5029146826, 0.81203292", \
                        "0.2726806561, 0.281922513, 0.3006399375, 0.3353370708, 0.3993287351, 0.5291684807, 0.8383151642", \
                        "0.3402616723, 0.3494988659, 0.368192584, 0.4028412312, 0.4668101389, 0.5966687963, 0.9058605648", \
                        "0.4956940283, 0.5056594193, 0.5254801158, 0.5612923072, 0.6259990313, 0.7562403829, 1.065502542", \
                        "0.7584732608, 0.7714699212, 0.7972399364, 0.8420763585, 0.9161580219, 1.053283067, 1.365653439");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.02835780544, 0.03549842897, 0.05397377605, 0.1041837073, 0.2436402529, 0.619778292, 1.616945085", \
                        "0.028354691, 0.0354989212, 0.05397624021, 0.1041841989, 0.2436403338, 0.6197793778, 1.616946698", \
                        "0.02835494783, 0.03550091661, 0.05399158178, 0.1042022416, 0.243642534, 0.6197790161, 1.616947838", \
                        "0.02870566599, 0.03580892148, 0.05422198592, 0.1043110418, 0.2436579863, 0.6197756025, 1.616946991", \
                        "0.03332196589, 0.03996236496, 0.05756987004, 0.106372596, 0.244169168, 0.6197655326, 1.616943992", \
                        "0.04406451451, 0.05024868912, 0.06592861702, 0.1110997766, 0.2464325649, 0.6207727791, 1.616937909", \
                        "0.062063358, 0.06981674199, 0.08581618083, 0.1250285625, 0.2504421856, 0.6218483246, 1.61840288");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.03973912675, 0.04508199107, 0.05808506432, 0.08711683672, 0.1441672736, 0.2794393494, 0.6570982843", \
                        "0.03974080366, 0.0450809535, 0.05808485115, 0.08711687437, 0.1441649894, 0.2794383285, 0.6570986939", \
                        "0.03974022314, 0.04507876009, 0.05808582138, 0.08712121244, 0.1441670083, 0.279438064, 0.6570989816", \
                        "0.03973963725, 0.04508218369, 0.05809223277, 0.08714684554, 0.1441906011, 0.2794445217, 0.6570992406", \
                        "0.03974236038, 0.04509219471, 0.05817212981, 0.08726650791, 0.1442899576, 0.2794727055, 0.6571008938", \
                        "0.04636682089, 0.05240616753, 0.06570644634, 0.09378754689, 0.1487154282, 0.2812593988, 0.6574765306", \
                        "0.06579342528, 0.07314108426, 0.08889316826, 0.1209631369, 0.1761008006, 0.2999528883, 0.6647078331");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.09155705658, 0.09908062868, 0.1170259175, 0.1585360087, 0.2612493486, 0.5298549484, 1.240004511", \
                        "0.09609494121, 0.103618179, 0.1215138631, 0.1630181679, 0.2657500747, 0.534370978, 1.244551248", \
                        "0.1065554292, 0.1140775034, 0.1318748495, 0.1733080733, 0.2760363303, 0.5447295866, 1.254956616", \
                        "0.1309954325, 0.1384724596, 0.1558450098, 0.1971657012, 0.2998766439, 0.5687573538, 1.2791482", \
                        "0.1728805462, 0.1808561365, 0.1987467839, 0.2404441923, 0.3433434347, 0.6122886309, 1.322884588", \
                        "0.2235936806, 0.2329891547, 0.2526184797, 0.2954511226, 0.3991715812, 0.6690264361, 1.379664578", \
                        "0.2635162071, 0.2761837586, 0.3011253488, 0.3490593281, 0.4545409453, 0.7236950866, 1.435724065");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.2422161927, 0.2514972633, 0.2702752942, 0.3050525964, 0.3690890457, 0.4989018402, 0.8080211923", \
                        "0.2447994004, 0.2540734574, 0.2728453608, 0.3076245847, 0.3716712095, 0.5015021815, 0.810620033", \
                        "0.2532749137, 0.2625347484, 0.2812779627, 0.316036299, 0.3800769193, 0.5099173436, 0.8190505789", \
                        "0.2787363722, 0.2879897932, 0.3067206982, 0.3414432614, 0.4054561881, 0.5352958425, 0.8444598717", \
                        "0.3457145037, 0.3549628739, 0.3736722929, 0.4083440951, 0.4723297823, 0.6021941371, 0.9113895557", \
                        "0.5010563823, 0.5110289794, 0.530869131, 0.566700436, 0.6314002935, 0.7616345512, 1.070917082", \
                        "0.7639721829, 0.7769818155, 0.8027633589, 0.8476165859, 0.921772069, 1.059100004, 1.371898135");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.02842065979, 0.03554645449, 0.05400298375, 0.1041844279, 0.243662395, 0.6198115968, 1.616979279", \
                        "0.02842675332, 0.03554971743, 0.0540008837, 0.1041857194, 0.2436632737, 0.6198116168, 1.616980746", \
                        "0.02842373282, 0.03555168117, 0.05401716384, 0.1042024925, 0.2436628658, 0.6198119947, 1.616980031", \
                        "0.0287640954, 0.03585349897, 0.05424564834, 0.1043128258, 0.2436555375, 0.6198080873, 1.616979998", \
                        "0.0334133471, 0.04006311481, 0.05771480143, 0.1065337112, 0.2442109569, 0.6197946321, 1.616974359", \
                        "0.04414594662, 0.05031750722, 0.06600250707, 0.1112423547, 0.2467547604, 0.6210073818, 1.616967025", \
                        "0.06217157828, 0.06989806226, 0.08587037873, 0.1251027201, 0.2506193708, 0.6222447563, 1.618747134");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.03980413125, 0.04514535576, 0.05806049175, 0.08757220661, 0.1452815986, 0.2803358877, 0.657440272", \
                        "0.03980244436, 0.04514670593, 0.05805913787, 0.08757244485, 0.1452810064, 0.2803361115, 0.6574404551", \
                        "0.03980421927, 0.04514424997, 0.05806116191, 0.08757797716, 0.1452853344, 0.2803365254, 0.6574401443", \
                        "0.0398033299, 0.04514679554, 0.05806917091, 0.08760390356, 0.1453114414, 0.2803433943, 0.6574414094", \
                        "0.03980777844, 0.04515600787, 0.05814373497, 0.08772163405, 0.1454139251, 0.2803736192, 0.6574437155", \
                        "0.04635517745, 0.05239423279, 0.06571122292, 0.09427922286, 0.1499063957, 0.282200512, 0.6578312878", \
                        "0.0657978888, 0.07314032194, 0.08887220642, 0.1213612608, 0.177778085, 0.3017637821, 0.6656988452");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.09709242739, 0.1046154985, 0.121908083, 0.1625703728, 0.265233531, 0.534058178, 1.244388367", \
                        "0.1014976209, 0.1090208852, 0.1263135734, 0.166975047, 0.2696521816, 0.5384901502, 1.248875254", \
                        "0.1108248417, 0.118347263, 0.1356330404, 0.1762620513, 0.278932267, 0.5478116543, 1.258215624", \
                        "0.1315668845, 0.1390669989, 0.1562989797, 0.1968289832, 0.2994657912, 0.568468398, 1.278972783", \
                        "0.1693875845, 0.1773807216, 0.1953248518, 0.2365393779, 0.3393023139, 0.6084095841, 1.319099321", \
                        "0.2210901863, 0.2302338803, 0.249786385, 0.2921738988, 0.3954448156, 0.6652678601, 1.376090658", \
                        "0.2684712523, 0.2804539863, 0.3044127019, 0.3506922689, 0.4547826498, 0.724273761, 1.4361778");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.2588028847, 0.2680631238, 0.2868086861, 0.3215508991, 0.3855623816, 0.5153571647, 0.8243965474", \
                        "0.2624747143, 0.2717360171, 0.29048634, 0.3252414425, 0.3892655671, 0.519075506, 0.8281837762", \
                        "0.2728608114, 0.2821071579, 0.3008381674, 0.3355771939, 0.3995992918, 0.5294150147, 0.8385376938", \
                        "0.2979600639, 0.3072034432, 0.3259234293, 0.3606353501, 0.4246347868, 0.5544528024, 0.8635889591", \
                        "0.3575836774, 0.3668228702, 0.3855277375, 0.420200995, 0.4841871073, 0.6140311688, 0.9231924343", \
                        "0.4893729763, 0.4992189746, 0.5189815421, 0.5550499735, 0.6200598422, 0.7504280673, 1.05969921", \
                        "0.7258858851, 0.7375692131, 0.7608551027, 0.802509655, 0.8751846366, 1.013004453, 1.326215005");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.02606418797, 0.03324286391, 0.05197831751, 0.1031008405, 0.243662779, 0.619798768, 1.616965433", \
                        "0.02605485537, 0.03324972709, 0.05198025568, 0.1030998635, 0.2436624891, 0.6198107309, 1.616976801", \
                        "0.02606118283, 0.03324613268, 0.05198120936, 0.1031041552, 0.2436634103, 0.6198120024, 1.616979089", \
                        "0.0261587751, 0.03333398766, 0.05204632856, 0.1031304955, 0.2436630914, 0.6198111971, 1.61698046", \
                        "0.02875731767, 0.0358526574, 0.05425587851, 0.1045775992, 0.244030218, 0.6198238825, 1.616983819", \
                        "0.03492128796, 0.04172697054, 0.05912750393, 0.1074086166, 0.245673892, 0.6207607121, 1.617020137", \
                        "0.0481326676, 0.05539394693, 0.07176729413, 0.1154240076, 0.2478213417, 0.6218350866, 1.618368998");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.03973534696, 0.04507785671, 0.05637250139, 0.08009707341, 0.1336138556, 0.270463481, 0.6540231891", \
                        "0.03973491858, 0.04507643983, 0.05637284933, 0.08009640427, 0.1336139126, 0.270462477, 0.6540236848", \
                        "0.03973583031, 0.04507814416, 0.05637236036, 0.08009963301, 0.1336155147, 0.2704632944, 0.6540232687", \
                        "0.03973818333, 0.04507742338, 0.05637571624, 0.08010930538, 0.1336247826, 0.2704650172, 0.6540255386", \
                        "0.03974127255, 0.0450872334, 0.05640038402, 0.08016502312, 0.1336712911, 0.2704799311, 0.6540273809", \
                        "0.0438758009, 0.04928466291, 0.06055795517, 0.08367318822, 0.1357621631, 0.2712868284, 0.654177149", \
                        "0.05571503144, 0.06182572731, 0.07420230709, 0.09869122951, 0.1513454215, 0.2835334572, 0.6594010403");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.1619819279, 0.1695322774, 0.1868424987, 0.2274374229, 0.3299867896, 0.598857681, 1.309328718", \
                        "0.1666945557, 0.174244637, 0.1915549937, 0.2321509809, 0.3347035609, 0.6035755506, 1.314089719", \
                        "0.1802135466, 0.1877634853, 0.2050739309, 0.2456721295, 0.3482333998, 0.6171012173, 1.327632902", \
                        "0.2136749619, 0.2212244412, 0.2385345693, 0.279136392, 0.3817136818, 0.6505865459, 1.361111628", \
                        "0.284267631, 0.2918277357, 0.3091480468, 0.3497490101, 0.4523464898, 0.7212580175, 1.431773201", \
                        "0.4027084408, 0.4103150303, 0.4276687056, 0.4681823848, 0.5705143526, 0.8394800231, 1.55003949", \
                        "0.5974497085, 0.6052351613, 0.6228384855, 0.6635555963, 0.7660445537, 1.034735998, 1.745072055");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.2553385431, 0.2645888713, 0.2832940455, 0.3179554353, 0.3818873787, 0.511664959, 0.8206790144", \
                        "0.2609759037, 0.2702361543, 0.2889674118, 0.3236660891, 0.3876293814, 0.517441597, 0.8265583378", \
                        "0.2715814108, 0.280841734, 0.2995830152, 0.3343128149, 0.3983068885, 0.5281394961, 0.8372817541", \
                        "0.2883719595, 0.2976288541, 0.3163650325, 0.3510988787, 0.4151065762, 0.5449445476, 0.8541405084", \
                        "0.3091374948, 0.3183986945, 0.3371410777, 0.3718778061, 0.4358784183, 0.56570905, 0.8748818716", \
                        "0.3325457399, 0.3417005708, 0.3602315286, 0.3946003849, 0.4579776529, 0.5866827533, 0.8955078042", \
                        "0.3326923355, 0.3419068861, 0.3605619184, 0.3951383835, 0.4588856083, 0.5881976739, 0.8960810835");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.02627518236, 0.03344278879, 0.052137075, 0.1031701117, 0.2436475546, 0.619776538, 1.616937742", \
                        "0.0262716556, 0.03344520061, 0.05213748694, 0.1031694578, 0.243647843, 0.6197801944, 1.616933152", \
                        "0.02626781729, 0.03344302513, 0.05213137445, 0.103167859, 0.2436483439, 0.6197802883, 1.616934575", \
                        "0.02626758417, 0.03343697152, 0.05213208607, 0.1031671615, 0.2436463831, 0.6197770054, 1.616934494", \
                        "0.02634455057, 0.03351374211, 0.05218842764, 0.1031921227, 0.2436510102, 0.6197809635, 1.61694842", \
                        "0.02667625871, 0.03381675934, 0.05236883258, 0.1030833785, 0.2433952657, 0.6197717079, 1.616948879", \
                        "0.02771345574, 0.03481258336, 0.05322127282, 0.1036616661, 0.2435142354, 0.6191682527, 1.616640518");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.03977745155, 0.04511531511, 0.05641113089, 0.08013563802, 0.1336159378, 0.2703960122, 0.6539076466", \
                        "0.03979740065, 0.04513912648, 0.05643548109, 0.080164704, 0.1336540083, 0.2704542203, 0.65401551", \
                        "0.03979978747, 0.04514339734, 0.05644181047, 0.08016924315, 0.1336626546, 0.2704685917, 0.6540428712", \
                        "0.03980062742, 0.04514443247, 0.0564425484, 0.08016703636, 0.1336600043, 0.2704694899, 0.6540466224", \
                        "0.0397853236, 0.04512217526, 0.05641313045, 0.08013775556, 0.1336432656, 0.2704649682, 0.6540462515", \
                        "0.03923671303, 0.04452384448, 0.05571709857, 0.07924586199, 0.1322678863, 0.2689062843, 0.6536399459", \
                        "0.03959526253, 0.04491659058, 0.05617172975, 0.07981921453, 0.133101824, 0.2693320721, 0.6512606352");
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
            capacitance : 0.00210794242;
            timing () {
                related_pin : "CLK";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10;
                rise_constraint ("wacor_pulse_3") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.1520806985, 0.8333333333, 2.5");
                }
                fall_constraint ("wacor_pulse_3") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.2126901579, 0.8333333333, 2.5");
                }
            }
        }
        pin ("D") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.001871655613;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("wacor_constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.0701947132, 0.1816551131, 0.25415843", \
                        "-0.001329423276, 0.09719773536, 0.153788536", \
                        "-0.008174844343, 0.08391611067, 0.1340350367");
                }
                fall_constraint ("wacor_constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.1033988218, 0.3289957042, 0.6556070216", \
                        "-0.004426643549, 0.2152350413, 0.5393491325", \
                        "-0.07413753836, 0.143475939, 0.4624685519");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("wacor_constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.0292272571, -0.1237578656, -0.1616729894", \
                        "0.02692370119, -0.06236935862, -0.1000981574", \
                        "0.02774174746, -0.05927454353, -0.0980983683");
                }
                fall_constraint ("wacor_constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.02538935051, -0.2272008051, -0.4729260868", \
                        "0.0754548996, -0.1334901823, -0.4100296691", \
                        "0.135457464, -0.07097027412, -0.3532274571");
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
                    values ("0.253121538, 0.2595269451, 0.2747611059, 0.3126463014, 0.4101065722, 0.6629964586, 1.323785474", \
                        "0.257886329, 0.2642918427, 0.2795262317, 0.3174113912, 0.414872112, 0.6677848936, 1.328622367", \
                        "0.2689747461, 0.2753804202, 0.2906149276, 0.328499186, 0.4259568762, 0.6788726057, 1.339762115", \
                        "0.2944334733, 0.3008398392, 0.3160751352, 0.3539560561, 0.4514013864, 0.7043048078, 1.365188997", \
                        "0.340195173, 0.3466020221, 0.3618376814, 0.3997151094, 0.4971463582, 0.7500380754, 1.410942744", \
                        "0.4030212983, 0.409431857, 0.4246532223, 0.4625152734, 0.5599369749, 0.8128477415, 1.473747364", \
                        "0.4759381827, 0.4823623036, 0.4975938255, 0.5354468242, 0.632845974, 0.8857290919, 1.54666224");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.2673020666, 0.2720079417, 0.2818731122, 0.3019268714, 0.3458045121, 0.4545493362, 0.7382742002", \
                        "0.2720152265, 0.2767216772, 0.286585656, 0.3066397136, 0.3505198291, 0.4592888982, 0.7430661624", \
                        "0.282929857, 0.2876346137, 0.2974991883, 0.3175535016, 0.3614345321, 0.4702108215, 0.7540527772", \
                        "0.3079413528, 0.3126479532, 0.322513062, 0.3425668571, 0.3864494361, 0.4952272039, 0.7790983276", \
                        "0.3527230692, 0.3574310146, 0.3672964757, 0.3873518026, 0.4312344855, 0.5400106829, 0.8239224582", \
                        "0.4134395444, 0.4181468566, 0.4280170954, 0.4480752604, 0.4919531679, 0.6007454693, 0.8846903791", \
                        "0.4816699185, 0.4863788422, 0.4962557409, 0.5163140322, 0.5601994036, 0.6689876215, 0.9529616792");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.02253285904, 0.02912630783, 0.04732341431, 0.09771745492, 0.2323501739, 0.586008605, 1.51358975", \
                        "0.02253655315, 0.02912382154, 0.04732512138, 0.09772055959, 0.2323527531, 0.5860066285, 1.513590088", \
                        "0.02253699303, 0.02912500707, 0.0473254953, 0.09772310197, 0.2323439869, 0.5860171099, 1.513592092", \
                        "0.02254452169, 0.02913471067, 0.04732933078, 0.09771774867, 0.2323247312, 0.5860075062, 1.513592281", \
                        "0.02254834777, 0.02913976336, 0.0473315995, 0.09772362732, 0.2323242388, 0.5860086692, 1.513592271", \
                        "0.02259467692, 0.02917781833, 0.04735531822, 0.09772926463, 0.2323583548, 0.586032519, 1.513613968", \
                        "0.02271737596, 0.02927672222, 0.04741265442, 0.09774988784, 0.2323341096, 0.5860103056, 1.51361491");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.01614161951, 0.01942227171, 0.02713421097, 0.04607498617, 0.09636553307, 0.2348467775, 0.6039770218", \
                        "0.0161478235, 0.01941974888, 0.02713776375, 0.0460763833, 0.0963646123, 0.2348468956, 0.6039777435", \
                        "0.01615157925, 0.01942137499, 0.02713963376, 0.04607675131, 0.09636334675, 0.2348513008, 0.6039717494", \
                        "0.01614633136, 0.01942249776, 0.02713726224, 0.0460762781, 0.0963618758, 0.2348453674, 0.6039715987", \
                        "0.01614930958, 0.01942277087, 0.02713924288, 0.04607713419, 0.09636607656, 0.2348498995, 0.6039752361", \
                        "0.01615642235, 0.01942589813, 0.02714343877, 0.04607898757, 0.09636509269, 0.2348507739, 0.6039824349", \
                        "0.01617032373, 0.01944020749, 0.02715391784, 0.04608619251, 0.09637008095, 0.2348489727, 0.6039780312");
                }
            }
        }
    }
}
