library ("sky130_fd_sc_hd__epFS_025C_1v80") {
    /* sample: written by the default job (100 dies, seed 1), commit b947d51 */
    /* wacor corner=epFS netlist_kind=extracted: written by wacor.liberty from Wacor's own characterisation; header from sky130_fd_sc_hd__tt_025C_1v80 */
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
    operating_conditions ("epFS_025C_1v80") {
        process : 1;
        voltage : 1.8;
        temperature : 25;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "epFS_025C_1v80";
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
            capacitance : 0.001801083499;
        }
        pin ("A1") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002167083175;
        }
        pin ("S") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.004170393701;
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
                    values ("0.08471556712, 0.0929409229, 0.1117752722, 0.1556065801, 0.2654402124, 0.5529827356, 1.313011561", \
                        "0.08885146836, 0.0970762046, 0.1159058859, 0.1597237027, 0.2695702091, 0.5571296992, 1.317198233", \
                        "0.09835803057, 0.1065715449, 0.1253563226, 0.1690768956, 0.2789111158, 0.5665593223, 1.326698808", \
                        "0.1194894756, 0.1276009844, 0.1462973171, 0.1898737377, 0.2996765025, 0.5875336929, 1.347867455", \
                        "0.1486945371, 0.1570031713, 0.1765848029, 0.2209817791, 0.3310556065, 0.6189664102, 1.379526875", \
                        "0.171176705, 0.1806383502, 0.202328434, 0.2481755619, 0.3585114997, 0.6472401087, 1.407841097", \
                        "0.1501942166, 0.1626301467, 0.1896547977, 0.2408621218, 0.3522048197, 0.6400627324, 1.401856448");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.2372934164, 0.2470880375, 0.267064103, 0.3032858064, 0.3676347592, 0.4939533518, 0.787675924", \
                        "0.2396595277, 0.2494450947, 0.2694120528, 0.3056376517, 0.3699937165, 0.496332321, 0.7900672644", \
                        "0.2480372518, 0.2578070072, 0.2777491875, 0.3139473505, 0.378294522, 0.5046363419, 0.7983799241", \
                        "0.2738159989, 0.2835829197, 0.3035130131, 0.3396785085, 0.4039990197, 0.5303356641, 0.8241097536", \
                        "0.3416545043, 0.3514161026, 0.3713265419, 0.4074482759, 0.4717461105, 0.5981006156, 0.8919141431", \
                        "0.4992559455, 0.5096821517, 0.5307385585, 0.5681124066, 0.6331652066, 0.759916602, 1.053798051", \
                        "0.7757422043, 0.7887778509, 0.8153556619, 0.8627304057, 0.9388776088, 1.073237299, 1.370428429");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.02818414854, 0.03575399247, 0.05541501916, 0.1091049646, 0.2576048854, 0.6559328888, 1.711697051", \
                        "0.02819035074, 0.03575273877, 0.05541707901, 0.109107052, 0.2576049519, 0.6559332181, 1.711699544", \
                        "0.02819255408, 0.03575392104, 0.05543480597, 0.1091229213, 0.2576042734, 0.655932541, 1.711698652", \
                        "0.02878843667, 0.03625641131, 0.05577427016, 0.109263373, 0.2575947962, 0.655928969, 1.711698505", \
                        "0.03282052755, 0.04008046288, 0.05901878436, 0.1114643218, 0.2581886143, 0.6559189394, 1.711695235", \
                        "0.04171074866, 0.04872816347, 0.06611896288, 0.1152625158, 0.2600544268, 0.6571089284, 1.71168976", \
                        "0.05672523889, 0.06533200024, 0.08292814939, 0.1265528411, 0.2630569599, 0.6581034231, 1.713304585");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.042203972, 0.04809456971, 0.05989995288, 0.08635888481, 0.1422782576, 0.269084395, 0.6202013044", \
                        "0.04220407886, 0.04809171878, 0.05989914644, 0.08635936421, 0.1422780622, 0.2690841872, 0.6202027854", \
                        "0.04220156186, 0.04809434428, 0.05990088639, 0.08636351965, 0.1422809986, 0.2690855764, 0.6202014367", \
                        "0.04220198059, 0.04809444065, 0.05990332869, 0.08638596552, 0.1423040764, 0.2690909864, 0.6202024051", \
                        "0.04220450954, 0.04810282349, 0.05993347059, 0.08649363657, 0.1423943587, 0.2691216264, 0.6202073314", \
                        "0.0476067181, 0.05344465579, 0.06590307878, 0.09302949774, 0.1468243043, 0.2710690988, 0.6206618234", \
                        "0.06605132043, 0.0733098953, 0.08779039357, 0.1186706416, 0.174374753, 0.2907725437, 0.6284244783");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.08690611542, 0.09513511296, 0.1139719669, 0.1578110823, 0.2676636674, 0.5552062977, 1.315228644", \
                        "0.09093368424, 0.09916239137, 0.1179952826, 0.1618218702, 0.2716887831, 0.5592502836, 1.319307672", \
                        "0.1002786006, 0.108498501, 0.1272911096, 0.1710208535, 0.2808726415, 0.5685255262, 1.328653482", \
                        "0.1214791117, 0.1294623248, 0.1481656233, 0.1917474886, 0.3015607515, 0.589428367, 1.349754685", \
                        "0.1508366072, 0.1590351898, 0.1785021619, 0.2230229973, 0.333178774, 0.6210998057, 1.381662315", \
                        "0.1735773501, 0.1830275907, 0.2042659959, 0.2501739302, 0.3606627249, 0.6496536229, 1.410274722", \
                        "0.1530843017, 0.1654921614, 0.1918127558, 0.2430381896, 0.3544548441, 0.6425128673, 1.404697274");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.2459984525, 0.2558167753, 0.2758362171, 0.3121129585, 0.3765061048, 0.5028285823, 0.796541857", \
                        "0.247614998, 0.2574210785, 0.2774269274, 0.3137102642, 0.3781107954, 0.5044489296, 0.7981914771", \
                        "0.2549911814, 0.2647797333, 0.2847543049, 0.3210030634, 0.3853923471, 0.5117372824, 0.8054850996", \
                        "0.2798188915, 0.2896028712, 0.3095642448, 0.3457758705, 0.4101315157, 0.536469039, 0.8302482947", \
                        "0.3470376066, 0.3568145655, 0.376758728, 0.4129249101, 0.4772546148, 0.603611375, 0.8974137653", \
                        "0.50446499, 0.5149074325, 0.5359998813, 0.573399597, 0.6384682731, 0.7652144679, 1.059098761", \
                        "0.7807768314, 0.7938314215, 0.8204478425, 0.8678888682, 0.9441502829, 1.078733487, 1.376301917");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.02823251016, 0.03578714352, 0.05543102643, 0.1091018514, 0.2576364964, 0.6559658617, 1.7117274", \
                        "0.02823679027, 0.03578483155, 0.0554321489, 0.109103388, 0.2576363916, 0.6559663197, 1.711728816", \
                        "0.02824066326, 0.03578754283, 0.05545004673, 0.1091207737, 0.2576353386, 0.6559656752, 1.711730396", \
                        "0.02880832096, 0.03627692137, 0.05578663748, 0.1092633111, 0.2576228657, 0.6559601484, 1.711728517", \
                        "0.03287847011, 0.04015792521, 0.05915569235, 0.1116735179, 0.2582797339, 0.6559472973, 1.711724584", \
                        "0.04171698141, 0.04874797891, 0.06617569416, 0.1154066203, 0.2603864386, 0.6573843592, 1.711717679", \
                        "0.0567126799, 0.06532002477, 0.08293573354, 0.1266179681, 0.2632357645, 0.6585081427, 1.713680983");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.04228507728, 0.04818378662, 0.05999885378, 0.08657895815, 0.1432941627, 0.2701045385, 0.620635062", \
                        "0.04228630072, 0.04818155, 0.05999743943, 0.08658033263, 0.1432957477, 0.2701055281, 0.6206347117", \
                        "0.042284851, 0.04818367282, 0.05999930829, 0.08658585216, 0.1433014468, 0.2701074881, 0.6206365933", \
                        "0.04228453966, 0.04818399778, 0.06000158285, 0.08660932668, 0.1433258676, 0.2701140335, 0.6206350182", \
                        "0.04228888443, 0.04819137365, 0.06002923855, 0.0867157911, 0.143418567, 0.2701461981, 0.620641358", \
                        "0.04767363123, 0.05352414975, 0.06594910142, 0.09328712505, 0.1478936054, 0.2721532454, 0.6211133833", \
                        "0.06615697878, 0.07342677298, 0.08792115459, 0.1188188744, 0.1758179258, 0.2927548859, 0.6295058858");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.0918922473, 0.09963623389, 0.1176952599, 0.1608885071, 0.2707576284, 0.558488192, 1.318676187", \
                        "0.09559368574, 0.1033378372, 0.1213965324, 0.1645864312, 0.2744659325, 0.5622109643, 1.322451662", \
                        "0.1033348825, 0.1110770273, 0.129121705, 0.1722593273, 0.2821221836, 0.5699207678, 1.3301929", \
                        "0.1201249237, 0.127867763, 0.1458694954, 0.1888940629, 0.2987159305, 0.5866628555, 1.347064206", \
                        "0.1458315456, 0.1540909024, 0.1728368417, 0.216547908, 0.3266577334, 0.6147169467, 1.375335817", \
                        "0.1679723239, 0.1773461503, 0.1976026017, 0.2422814059, 0.3526020791, 0.6415286509, 1.402305489", \
                        "0.1501338904, 0.1621797647, 0.1865159774, 0.2346085012, 0.3454326812, 0.6339053223, 1.395919154");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.2636840925, 0.2734733926, 0.2934417001, 0.3296622264, 0.3940128121, 0.5203151006, 0.8139871826", \
                        "0.2665549104, 0.2763420989, 0.296314073, 0.3325474226, 0.396910612, 0.5232251031, 0.8169574144", \
                        "0.2761625492, 0.2859330255, 0.3058784625, 0.3420876473, 0.4064436449, 0.5327608386, 0.8265055552", \
                        "0.3006629497, 0.3104316286, 0.3303667527, 0.3665465308, 0.4308763639, 0.5571930601, 0.850956454", \
                        "0.3590978168, 0.3688610503, 0.3887825312, 0.4249291284, 0.4892438899, 0.6155858745, 0.9093723273", \
                        "0.4891613824, 0.4995364028, 0.5206012461, 0.5583503245, 0.6237784705, 0.7506731562, 1.044558507", \
                        "0.7332473027, 0.745244078, 0.7696933246, 0.8135223, 0.8873103668, 1.022254857, 1.320472529");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.02631821884, 0.03388851076, 0.05380397535, 0.1083642014, 0.2576321196, 0.6559625885, 1.711718891", \
                        "0.02631531108, 0.03388629757, 0.05380463259, 0.1083654453, 0.2576351085, 0.6559622082, 1.71171035", \
                        "0.02630479912, 0.03387728182, 0.05380250728, 0.1083679887, 0.2576358964, 0.6559648437, 1.711725752", \
                        "0.02667555292, 0.03416088467, 0.05397084028, 0.1084205555, 0.2576366441, 0.65596471, 1.711728645", \
                        "0.02942289187, 0.03687428282, 0.05635116056, 0.1101123251, 0.2582022988, 0.6559851193, 1.711736067", \
                        "0.03557757803, 0.04271568367, 0.06109315872, 0.1125646302, 0.2596257706, 0.6571065419, 1.71178268", \
                        "0.04799457934, 0.05567575784, 0.07301853361, 0.1198724574, 0.2615050084, 0.6581538522, 1.713308983");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.04220165999, 0.04808837086, 0.05989303666, 0.08260829068, 0.1324768959, 0.2594020489, 0.6162174034", \
                        "0.04220137185, 0.04808805984, 0.0598928512, 0.08260934089, 0.1324773524, 0.2594025344, 0.6162151352", \
                        "0.04219969204, 0.04809098153, 0.05989555166, 0.0826126666, 0.1324804484, 0.2594027362, 0.6162158241", \
                        "0.04220022535, 0.04809018343, 0.05989653532, 0.08262178517, 0.1324916442, 0.2594062658, 0.6162187665", \
                        "0.04220577444, 0.04809800353, 0.05992039524, 0.08268051484, 0.132540341, 0.2594213102, 0.616222925", \
                        "0.04662627099, 0.05265701433, 0.06462251199, 0.08671453048, 0.1348503649, 0.2603171152, 0.6164005041", \
                        "0.05814356007, 0.06495217492, 0.07858962965, 0.1029861322, 0.151691087, 0.2734879117, 0.6220800098");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.1614335488, 0.1692111468, 0.1872866788, 0.2303876191, 0.3401293457, 0.6279180022, 1.388256071", \
                        "0.1656738178, 0.1734510498, 0.1915267418, 0.2346299871, 0.3443757695, 0.6321694197, 1.392561359", \
                        "0.1788749615, 0.1866519094, 0.2047275282, 0.2478332811, 0.3575878026, 0.6453790534, 1.40578976", \
                        "0.212207185, 0.2199841234, 0.2380600665, 0.2811695061, 0.390940163, 0.6787375389, 1.439138132", \
                        "0.2837624211, 0.2915491846, 0.3096317921, 0.3527311586, 0.4625179337, 0.7503637698, 1.510762752", \
                        "0.4072963876, 0.4151343415, 0.4332466959, 0.4762446583, 0.5857872797, 0.8737093691, 1.634173236", \
                        "0.6237787642, 0.6317982616, 0.6501562211, 0.6933341644, 0.8029911933, 1.090634028, 1.850974914");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.2568142198, 0.2665911499, 0.2865211811, 0.3226644005, 0.3869312341, 0.5131919695, 0.8067983998", \
                        "0.2617454437, 0.2715362819, 0.291497674, 0.3276862944, 0.3919942965, 0.5183003488, 0.8120408", \
                        "0.270318632, 0.2801090021, 0.3000867898, 0.3363095962, 0.4006509788, 0.5269823907, 0.8207621168", \
                        "0.2812570094, 0.2910427674, 0.3110171419, 0.3472473658, 0.4116061331, 0.5379403753, 0.831744155", \
                        "0.2894209799, 0.299211551, 0.3191856696, 0.3554079672, 0.4197515365, 0.5460783588, 0.8398527804", \
                        "0.2868882573, 0.2965698897, 0.3163128764, 0.3521186219, 0.4158032905, 0.5409198052, 0.8339851584", \
                        "0.2292103559, 0.2389537064, 0.2588351653, 0.2948922457, 0.3589784171, 0.4848061325, 0.777396773");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.02659285908, 0.03413892399, 0.05399873845, 0.1084404203, 0.2576149565, 0.6559232044, 1.71167512", \
                        "0.02659330445, 0.03414506307, 0.05399956456, 0.1084424375, 0.2576184607, 0.6559320692, 1.711691344", \
                        "0.02658964013, 0.03414273952, 0.05399631091, 0.1084411897, 0.257617772, 0.6559336819, 1.711685034", \
                        "0.02658641589, 0.03413279555, 0.0539945987, 0.1084402497, 0.2576183207, 0.6559318169, 1.711694868", \
                        "0.02667187555, 0.03421858307, 0.05405253105, 0.1084658822, 0.2576230487, 0.655935064, 1.711699991", \
                        "0.02708614407, 0.03458476673, 0.05427791379, 0.1083698582, 0.2574077259, 0.6559361964, 1.711701776", \
                        "0.02819674134, 0.0356414603, 0.05515367569, 0.1089404332, 0.257484044, 0.6553908647, 1.711481013");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.04224872322, 0.04814069531, 0.05995026291, 0.08266637748, 0.1324862317, 0.2593165125, 0.6160485338", \
                        "0.04227611178, 0.04817188026, 0.05998712893, 0.08270911069, 0.1325383883, 0.2593900533, 0.6161693063", \
                        "0.0422842368, 0.04818197267, 0.05999691859, 0.08272161303, 0.132552396, 0.2594109133, 0.6162306445", \
                        "0.04228588578, 0.04818244835, 0.05999659397, 0.08271798136, 0.1325489156, 0.2594124291, 0.6162364928", \
                        "0.04220066673, 0.04809490055, 0.05990872854, 0.08264159847, 0.1325071883, 0.2593987997, 0.6162343989", \
                        "0.04167830103, 0.04750403702, 0.05917292724, 0.08167641095, 0.1311054664, 0.2574580836, 0.6154430371", \
                        "0.04207909447, 0.04794894814, 0.05970861276, 0.08234226601, 0.1319871969, 0.2583404247, 0.6136835708");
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
            capacitance : 0.002128071;
            timing () {
                related_pin : "CLK";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10;
                rise_constraint ("wacor_pulse_3") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.1470783349, 0.8333333333, 2.5");
                }
                fall_constraint ("wacor_pulse_3") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.212583137, 0.8333333333, 2.5");
                }
            }
        }
        pin ("D") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.001892726525;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("wacor_constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.06751923828, 0.1441502409, 0.1429199047", \
                        "0.02132185528, 0.08288493425, 0.06634059269", \
                        "0.07561804491, 0.1316489982, 0.1097450721");
                }
                fall_constraint ("wacor_constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.1082046738, 0.3351240099, 0.6726301509", \
                        "0.03822938356, 0.2619035016, 0.6031097155", \
                        "0.0391345454, 0.2616736536, 0.6003377792");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("wacor_constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.02654434274, -0.08601435544, -0.05370765234", \
                        "0.0001298183614, -0.05280737789, -0.01946320184", \
                        "-0.05880991179, -0.1102204367, -0.07749260346");
                }
                fall_constraint ("wacor_constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.03817752218, -0.2470355853, -0.5229243555", \
                        "0.03213778039, -0.1820711432, -0.4836207161", \
                        "0.03052590027, -0.1797719147, -0.481549568");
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
                    values ("0.2511911727, 0.2578981929, 0.2740625877, 0.3146018491, 0.4189878574, 0.6897518244, 1.396995093", \
                        "0.2554637304, 0.2621712825, 0.2783355041, 0.3188749903, 0.4232612293, 0.6940437069, 1.40135361", \
                        "0.2653881734, 0.272095798, 0.2882602481, 0.3287984308, 0.4331801431, 0.7039659312, 1.411323694", \
                        "0.2873537134, 0.2940618633, 0.3102262277, 0.3507613561, 0.4551303626, 0.7259050625, 1.433267936", \
                        "0.3210811531, 0.3277898127, 0.3439543558, 0.3844851909, 0.4888385701, 0.759599328, 1.466962288", \
                        "0.3556846626, 0.3623985528, 0.3785520354, 0.419076431, 0.5234271125, 0.7941919952, 1.501553567", \
                        "0.36710416, 0.3738309721, 0.3899912645, 0.4304970506, 0.5348220819, 0.80556796, 1.512960304");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.2631410258, 0.2678926032, 0.2777052454, 0.2973058517, 0.3393593587, 0.4422894815, 0.710321171", \
                        "0.2673580427, 0.2721058582, 0.2819204743, 0.3015215575, 0.3435806984, 0.4465300308, 0.7146353778", \
                        "0.2770792004, 0.2818310036, 0.2916438234, 0.3112444337, 0.3533023017, 0.4562594136, 0.7244277347", \
                        "0.2984817111, 0.3032285996, 0.3130427376, 0.3326460079, 0.3747045848, 0.4776643545, 0.7458753832", \
                        "0.33094419, 0.3356937969, 0.3455103156, 0.3651108681, 0.4071699103, 0.5101276546, 0.7783794904", \
                        "0.3633021161, 0.3680566364, 0.3778703952, 0.3974745874, 0.439519826, 0.5424923447, 0.810790446", \
                        "0.3701473817, 0.3749055209, 0.3847231468, 0.4043273887, 0.4463875341, 0.5493538712, 0.8176942489");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.02326729693, 0.03030791846, 0.0497566197, 0.1033198574, 0.24588948, 0.6203534912, 1.602448024", \
                        "0.02326451213, 0.03031227544, 0.04975370691, 0.1033270791, 0.2458895607, 0.6203741636, 1.602447142", \
                        "0.02326899659, 0.03031198012, 0.04975519478, 0.1033272294, 0.2459157999, 0.6203539549, 1.602447995", \
                        "0.02326799453, 0.03031633313, 0.049755793, 0.1033162833, 0.2459152285, 0.620353323, 1.602445067", \
                        "0.02327730145, 0.03032112719, 0.04975994835, 0.1033289221, 0.2459198132, 0.6203727212, 1.602447121", \
                        "0.02332603407, 0.03035681947, 0.04978513141, 0.103332038, 0.2459221863, 0.6203786113, 1.602466455", \
                        "0.02343883369, 0.03045031131, 0.0498369467, 0.1033513517, 0.2458997358, 0.6203544697, 1.602468412");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.01644576214, 0.01956614205, 0.0268332036, 0.04454795216, 0.09134776142, 0.2207642583, 0.5671931659", \
                        "0.01644607097, 0.01957272017, 0.02682933905, 0.04454837917, 0.09134589962, 0.2207612081, 0.567195186", \
                        "0.01644650559, 0.01956663988, 0.02683375162, 0.04454817075, 0.09134789359, 0.2207640945, 0.5671960473", \
                        "0.01644639877, 0.01957080201, 0.02682809221, 0.04454827667, 0.09134673147, 0.2207624601, 0.5671928189", \
                        "0.01644594654, 0.01957543382, 0.02683368728, 0.04455004292, 0.09134721167, 0.220764369, 0.5671935374", \
                        "0.01645404815, 0.01957502429, 0.02683610938, 0.04454931879, 0.09134608561, 0.2207655789, 0.5672003486", \
                        "0.01646594424, 0.01959086294, 0.02684367211, 0.04455765074, 0.09135033944, 0.2207678823, 0.5671977223");
                }
            }
        }
    }
}
