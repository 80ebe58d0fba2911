library ("sky130_fd_sc_hd__epFS_025C_1v80") {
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
                    values ("0.08471556712, 0.0929409229, 0.1117752722, 0.1556065801, 0.2654402123, 0.5529872988, 1.313078975", \
                        "0.08885146836, 0.0970762046, 0.1159058859, 0.1597237027, 0.2695702091, 0.5571314033, 1.317222047", \
                        "0.09835803057, 0.1065715449, 0.1253563226, 0.1690768956, 0.2789111158, 0.566559395, 1.326703013", \
                        "0.1194894756, 0.1276009844, 0.1462973171, 0.1898737377, 0.2996765025, 0.5875328678, 1.347864305", \
                        "0.1486945371, 0.1570031713, 0.1765848029, 0.2209817791, 0.3310556065, 0.6189661431, 1.379524496", \
                        "0.171176705, 0.1806383502, 0.202328434, 0.2481755619, 0.3585114997, 0.6472392087, 1.407853195", \
                        "0.1501942166, 0.1626301467, 0.1896547977, 0.2408621218, 0.3522048197, 0.6400540973, 1.401871552");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.2372934164, 0.2470880375, 0.267064103, 0.3032858064, 0.3676347592, 0.4939713746, 0.7877566548", \
                        "0.2396595277, 0.2494450947, 0.2694120528, 0.3056376517, 0.3699937165, 0.4963324308, 0.7901199297", \
                        "0.2480372518, 0.2578070072, 0.2777491875, 0.3139473505, 0.378294522, 0.5046354904, 0.7984231554", \
                        "0.2738159989, 0.2835829197, 0.3035130131, 0.3396785085, 0.4039990197, 0.5303379811, 0.8241289701", \
                        "0.3416545043, 0.3514161026, 0.3713265419, 0.4074482759, 0.4717461105, 0.5981085661, 0.8919225085", \
                        "0.4992559455, 0.5096821517, 0.5307385585, 0.5681124066, 0.6331652066, 0.7599179593, 1.053822289", \
                        "0.7757422042, 0.7887778508, 0.8153556619, 0.8627304057, 0.9388776088, 1.073241922, 1.370436798");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.02818414854, 0.03575399247, 0.05541501916, 0.1091049646, 0.2576048854, 0.6559323099, 1.711696072", \
                        "0.02819035074, 0.03575273876, 0.05541707901, 0.109107052, 0.2576049519, 0.6559335598, 1.711699346", \
                        "0.02819255408, 0.03575392104, 0.05543480596, 0.1091229213, 0.2576042734, 0.65593326, 1.711698416", \
                        "0.02878843667, 0.03625641131, 0.05577427015, 0.109263373, 0.2575947962, 0.6559286589, 1.711697943", \
                        "0.03282052755, 0.04008046288, 0.05901878436, 0.1114643218, 0.2581886143, 0.6559189551, 1.711694226", \
                        "0.04171074866, 0.04872816347, 0.06611896288, 0.1152625158, 0.2600544268, 0.6571085485, 1.711688759", \
                        "0.05672523889, 0.06533200024, 0.08292814939, 0.1265528411, 0.2630569599, 0.6581035003, 1.713304709");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.042203972, 0.04809456971, 0.05989995288, 0.08635888481, 0.1422782576, 0.2690849241, 0.6202049604", \
                        "0.04220407886, 0.04809171878, 0.05989914644, 0.08635936421, 0.1422780622, 0.2690844303, 0.6202048542", \
                        "0.04220156186, 0.04809434428, 0.05990088639, 0.08636351965, 0.1422809986, 0.26908525, 0.6202049534", \
                        "0.0422019806, 0.04809444065, 0.05990332869, 0.08638596553, 0.1423040764, 0.269092115, 0.6202057623", \
                        "0.04220450954, 0.04810282349, 0.05993347059, 0.08649363657, 0.1423943587, 0.2691212978, 0.6202092305", \
                        "0.0476067181, 0.05344465579, 0.06590307878, 0.09302949775, 0.1468243043, 0.2710680504, 0.6206636285", \
                        "0.06605132043, 0.0733098953, 0.08779039357, 0.1186706416, 0.174374753, 0.29077076, 0.62842252");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.08690611542, 0.09513511296, 0.1139719669, 0.1578110823, 0.2676636674, 0.5552103804, 1.315292117", \
                        "0.09093368424, 0.09916239137, 0.1179952826, 0.1618218702, 0.271688783, 0.5592515353, 1.319330129", \
                        "0.1002786006, 0.108498501, 0.1272911096, 0.1710208535, 0.2808726415, 0.5685257744, 1.328656175", \
                        "0.1214791117, 0.1294623248, 0.1481656233, 0.1917474886, 0.3015607515, 0.5894276651, 1.34975264", \
                        "0.1508366072, 0.1590351898, 0.1785021619, 0.2230229973, 0.333178774, 0.6210985559, 1.38165887", \
                        "0.1735773501, 0.1830275907, 0.2042659959, 0.2501739302, 0.3606627249, 0.6496540682, 1.410273881", \
                        "0.1530843017, 0.1654921614, 0.1918127558, 0.2430381896, 0.3544548441, 0.6425225541, 1.404712312");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.2459984525, 0.2558167741, 0.2758362171, 0.3121129585, 0.3765061048, 0.5028451037, 0.7966286723", \
                        "0.247614998, 0.2574210785, 0.2774269274, 0.3137102642, 0.3781107954, 0.5044554963, 0.7982430968", \
                        "0.2549911814, 0.2647797333, 0.2847543049, 0.3210030634, 0.3853923471, 0.5117367281, 0.8055250521", \
                        "0.2798188915, 0.2896028712, 0.3095642448, 0.3457758705, 0.4101315157, 0.5364711454, 0.8302611041", \
                        "0.3470376066, 0.3568145655, 0.376758728, 0.4129249101, 0.4772546148, 0.6036164493, 0.8974313471", \
                        "0.50446499, 0.5149074325, 0.5359998813, 0.573399597, 0.6384682731, 0.7652172521, 1.05912326", \
                        "0.7807768314, 0.7938314214, 0.8204478425, 0.8678888682, 0.9441502829, 1.078730547, 1.376303302");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.02823251016, 0.03578714352, 0.05543102643, 0.1091018513, 0.2576364964, 0.6559660891, 1.711727797", \
                        "0.02823679027, 0.03578483155, 0.0554321489, 0.109103388, 0.2576363916, 0.6559661726, 1.711730373", \
                        "0.02824066325, 0.03578754282, 0.05545004673, 0.1091207737, 0.2576353386, 0.6559655991, 1.711730112", \
                        "0.02880832096, 0.03627692137, 0.05578663748, 0.1092633111, 0.2576228657, 0.6559598341, 1.711728458", \
                        "0.03287847011, 0.04015792521, 0.05915569235, 0.1116735179, 0.2582797339, 0.6559473011, 1.711723539", \
                        "0.04171698141, 0.0487479789, 0.06617569416, 0.1154066203, 0.2603864386, 0.657384148, 1.711716522", \
                        "0.0567126799, 0.06532002477, 0.08293573354, 0.1266179681, 0.2632357645, 0.6585077854, 1.713680376");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.04228507728, 0.04818378661, 0.05999885378, 0.08657895815, 0.1432941627, 0.2701055191, 0.6206379293", \
                        "0.04228630072, 0.04818155, 0.05999743943, 0.08658033263, 0.1432957477, 0.2701059078, 0.6206380685", \
                        "0.042284851, 0.04818367282, 0.05999930829, 0.08658585216, 0.1433014468, 0.2701071862, 0.6206388385", \
                        "0.04228453967, 0.04818399779, 0.06000158285, 0.08660932668, 0.1433258676, 0.2701146278, 0.6206396729", \
                        "0.04228888443, 0.04819137365, 0.06002923855, 0.0867157911, 0.143418567, 0.2701461257, 0.6206436066", \
                        "0.04767363123, 0.05352414975, 0.06594910142, 0.09328712506, 0.1478936054, 0.2721524363, 0.6211149692", \
                        "0.06615697878, 0.07342677298, 0.08792115459, 0.1188188744, 0.1758179258, 0.2927500318, 0.6295017421");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.0918922473, 0.09963623389, 0.1176952599, 0.1608885071, 0.2707576283, 0.5584921919, 1.318738051", \
                        "0.09559368574, 0.1033378372, 0.1213965324, 0.1645864312, 0.2744659325, 0.5622107588, 1.322452161", \
                        "0.1033348825, 0.1110770273, 0.129121705, 0.1722593272, 0.2821221836, 0.569919392, 1.330189656", \
                        "0.1201249237, 0.127867763, 0.1458694954, 0.1888940629, 0.2987159305, 0.5866616315, 1.347061034", \
                        "0.1458315456, 0.1540909024, 0.1728368417, 0.216547908, 0.3266577334, 0.6147139978, 1.375329612", \
                        "0.1679723239, 0.1773461503, 0.1976026017, 0.2422814059, 0.3526020791, 0.6415297469, 1.402304191", \
                        "0.1501338905, 0.1621797648, 0.1865159774, 0.2346085012, 0.3454326812, 0.6339210078, 1.39594518");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.2636840925, 0.2734733926, 0.2934417001, 0.3296622265, 0.3940128121, 0.5203235233, 0.8140792762", \
                        "0.2665549104, 0.2763420989, 0.296314073, 0.3325474227, 0.396910612, 0.5232311168, 0.816991038", \
                        "0.2761625492, 0.2859330255, 0.3058784625, 0.3420876473, 0.4064436449, 0.5327666903, 0.8265295734", \
                        "0.3006629497, 0.3104316286, 0.3303667527, 0.3665465308, 0.4308763639, 0.5571966182, 0.8509634954", \
                        "0.3590978168, 0.3688610503, 0.3887825312, 0.4249291284, 0.4892438899, 0.6155881682, 0.9093764082", \
                        "0.4891613824, 0.4995364028, 0.5206012461, 0.5583503245, 0.6237784704, 0.7506742454, 1.04458687", \
                        "0.7332473027, 0.745244078, 0.7696933246, 0.8135223, 0.8873103668, 1.022259675, 1.320500398");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.02631821884, 0.03388851076, 0.05380397535, 0.1083642014, 0.2576321196, 0.6559534161, 1.711718884", \
                        "0.02631531108, 0.03388629757, 0.05380463259, 0.1083654453, 0.2576351084, 0.6559630356, 1.711721735", \
                        "0.02630479912, 0.03387728182, 0.05380250728, 0.1083679887, 0.2576358964, 0.6559642638, 1.711726539", \
                        "0.02667555292, 0.03416088466, 0.05397084028, 0.1084205555, 0.2576366441, 0.6559641066, 1.711728414", \
                        "0.02942289187, 0.03687428282, 0.05635116056, 0.1101123251, 0.2582022987, 0.6559848479, 1.711735411", \
                        "0.03557757803, 0.04271568367, 0.06109315872, 0.1125646302, 0.2596257706, 0.6571063814, 1.711782231", \
                        "0.04799457934, 0.05567575784, 0.07301853361, 0.1198724573, 0.2615050084, 0.6581533627, 1.713308197");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.04220165999, 0.04808837086, 0.05989303666, 0.08260829068, 0.1324768959, 0.2594018555, 0.6162143143", \
                        "0.04220137185, 0.04808805984, 0.0598928512, 0.08260934089, 0.1324773524, 0.2594022511, 0.6162154469", \
                        "0.04219969204, 0.04809098153, 0.05989555166, 0.0826126666, 0.1324804484, 0.2594031415, 0.6162153063", \
                        "0.04220022535, 0.04809018343, 0.05989653532, 0.08262178518, 0.1324916442, 0.2594062851, 0.6162169228", \
                        "0.04220577444, 0.04809800353, 0.05992039524, 0.08268051484, 0.132540341, 0.2594221792, 0.6162216707", \
                        "0.04662627099, 0.05265701433, 0.064622512, 0.08671453048, 0.1348503649, 0.260318163, 0.6163991503", \
                        "0.05814356007, 0.06495217492, 0.07858962965, 0.1029861322, 0.151691087, 0.2734892973, 0.6220805829");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.1614335488, 0.1692111468, 0.1872866788, 0.2303876191, 0.3401293456, 0.6279233055, 1.388341989", \
                        "0.1656738178, 0.1734510498, 0.1915267418, 0.2346299871, 0.3443757695, 0.6321715011, 1.392597949", \
                        "0.1788749615, 0.1866519094, 0.2047275282, 0.2478332811, 0.3575878026, 0.6453790988, 1.405795887", \
                        "0.212207185, 0.2199841234, 0.2380600665, 0.2811695061, 0.3909401629, 0.6787364624, 1.439128883", \
                        "0.2837624211, 0.2915491846, 0.3096317921, 0.3527311586, 0.4625179337, 0.7503629614, 1.510751899", \
                        "0.4072963876, 0.4151343414, 0.4332466959, 0.4762446583, 0.5857872797, 0.8737087554, 1.634164809", \
                        "0.6237787642, 0.6317982616, 0.6501562211, 0.6933341644, 0.8029911933, 1.090637405, 1.85097577");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.2568142199, 0.2665911499, 0.2865211811, 0.3226644006, 0.3869312341, 0.5131951936, 0.8068990101", \
                        "0.2617454437, 0.2715362819, 0.291497674, 0.3276862944, 0.3919942965, 0.518301911, 0.8120709617", \
                        "0.270318632, 0.2801090021, 0.3000867898, 0.3363095962, 0.4006509788, 0.5269815485, 0.8207744036", \
                        "0.2812570094, 0.2910427674, 0.3110171419, 0.3472473658, 0.4116061331, 0.5379434012, 0.8317398473", \
                        "0.2894209799, 0.299211551, 0.3191856697, 0.3554079672, 0.4197515365, 0.5460758279, 0.8398668653", \
                        "0.2868882573, 0.2965698897, 0.3163128764, 0.3521186219, 0.4158032905, 0.5409202481, 0.8340044624", \
                        "0.2292103559, 0.2389537064, 0.2588351654, 0.2948922457, 0.3589784171, 0.4848076605, 0.7774035809");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.02659285908, 0.03413892399, 0.05399873845, 0.1084404202, 0.2576149565, 0.6559215601, 1.711671822", \
                        "0.02659330445, 0.03414506307, 0.05399956455, 0.1084424375, 0.2576184607, 0.6559311168, 1.711691395", \
                        "0.02658964013, 0.03414273952, 0.0539963109, 0.1084411897, 0.257617772, 0.6559310721, 1.711695116", \
                        "0.02658641589, 0.03413279555, 0.05399459869, 0.1084402497, 0.2576183207, 0.6559318194, 1.711695925", \
                        "0.02667187555, 0.03421858307, 0.05405253104, 0.1084658822, 0.2576230487, 0.655935118, 1.711699999", \
                        "0.02708614407, 0.03458476673, 0.05427791378, 0.1083698582, 0.2574077259, 0.6559360415, 1.711700392", \
                        "0.02819674134, 0.0356414603, 0.05515367569, 0.1089404332, 0.2574840439, 0.6553906476, 1.711479782");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.04224872322, 0.04814069531, 0.05995026291, 0.08266637748, 0.1324862317, 0.259317284, 0.6160693349", \
                        "0.04227611178, 0.04817188026, 0.05998712893, 0.08270911069, 0.1325383883, 0.2593904834, 0.6161897883", \
                        "0.0422842368, 0.04818197267, 0.05999691859, 0.08272161303, 0.132552396, 0.2594117126, 0.6162290426", \
                        "0.04228588578, 0.04818244835, 0.05999659397, 0.08271798136, 0.1325489156, 0.2594134124, 0.6162342702", \
                        "0.04220066673, 0.04809490055, 0.05990872854, 0.08264159847, 0.1325071883, 0.2593989544, 0.6162327304", \
                        "0.04167830103, 0.04750403702, 0.05917292724, 0.08167641095, 0.1311054664, 0.257458885, 0.6154382628", \
                        "0.04207909447, 0.04794894814, 0.05970861276, 0.08234226601, 0.1319871969, 0.2583403073, 0.6136833592");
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
                    values ("0.1475260417, 0.8333333333, 2.5");
                }
                fall_constraint ("wacor_pulse_3") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.2129557292, 0.8333333333, 2.5");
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
                    values ("0.0671875, 0.1440673828, 0.1426350911", \
                        "0.02145996094, 0.08282063802, 0.06670735677", \
                        "0.07561442057, 0.1312825521, 0.1097167969");
                }
                fall_constraint ("wacor_constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.1078125, 0.3352294922, 0.6721720378", \
                        "0.03793945313, 0.2616129557, 0.6029622396", \
                        "0.0387898763, 0.2613688151, 0.5998291016");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("wacor_constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.0265625, -0.08586425781, -0.05343424479", \
                        "0.000439453125, -0.05276692708, -0.01976318359", \
                        "-0.0584391276, -0.1101969401, -0.07747802734");
                }
                fall_constraint ("wacor_constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.03841145833, -0.2473632813, -0.523059082", \
                        "0.03205566406, -0.1824788411, -0.4838175456", \
                        "0.03081461589, -0.1799601237, -0.4815185547");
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
                    values ("0.2511911727, 0.2578981929, 0.2740625877, 0.3146018491, 0.4189917467, 0.6897810313, 1.397122435", \
                        "0.2554637304, 0.2621712825, 0.2783355041, 0.3188749903, 0.4232617546, 0.6940497016, 1.401390112", \
                        "0.2653881734, 0.272095798, 0.2882602481, 0.3287984308, 0.4331798777, 0.70396209, 1.411298505", \
                        "0.2873537134, 0.2940618633, 0.3102262277, 0.350761356, 0.4551297021, 0.7258972408, 1.433222907", \
                        "0.3210811531, 0.3277898127, 0.3439543558, 0.3844851909, 0.488834962, 0.7595875698, 1.466905311", \
                        "0.3556846626, 0.3623985528, 0.3785520354, 0.419076431, 0.5234056966, 0.7941446339, 1.501459649", \
                        "0.36710416, 0.3738309721, 0.3899912645, 0.4304970506, 0.5348055966, 0.80554065, 1.512866955");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.2631410258, 0.2678926032, 0.2777052454, 0.2973058517, 0.3393681461, 0.4423155915, 0.7104272421", \
                        "0.2673580427, 0.2721058582, 0.2819204743, 0.3015215575, 0.3435838625, 0.4465333942, 0.7146498405", \
                        "0.2770792004, 0.2818310036, 0.2916438234, 0.3112444337, 0.3533062683, 0.4562556969, 0.7243820342", \
                        "0.2984817111, 0.3032285996, 0.3130427376, 0.3326460079, 0.3747062812, 0.4776549482, 0.7458003011", \
                        "0.33094419, 0.3356937969, 0.3455103156, 0.3651108681, 0.4071693468, 0.5101152322, 0.7782955277", \
                        "0.3633021161, 0.3680566364, 0.3778703952, 0.3974745873, 0.4395316604, 0.5424757138, 0.810701556", \
                        "0.3701473817, 0.3749055209, 0.3847231468, 0.4043273887, 0.446386688, 0.5493301543, 0.8175991047");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.02326729692, 0.03030791846, 0.0497566197, 0.1033198574, 0.2458971571, 0.620368727, 1.602468604", \
                        "0.02326451213, 0.03031227544, 0.04975370691, 0.1033270791, 0.2459109997, 0.6203688485, 1.602468698", \
                        "0.02326899659, 0.03031198012, 0.04975519478, 0.1033272294, 0.2459186783, 0.620374319, 1.602468675", \
                        "0.02326799453, 0.03031633313, 0.049755793, 0.1033162833, 0.2458970266, 0.6203688947, 1.602468697", \
                        "0.02327730145, 0.03032112719, 0.04975994834, 0.1033289221, 0.2459190445, 0.6203767611, 1.602468673", \
                        "0.02332603407, 0.03035681947, 0.04978513141, 0.103332038, 0.2459216706, 0.6203782694, 1.602470474", \
                        "0.02343883369, 0.0304503113, 0.04983694669, 0.1033513517, 0.2459264399, 0.6203710802, 1.602470676");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.01644576214, 0.01956614204, 0.0268332036, 0.04454795216, 0.09134045362, 0.2207556364, 0.567184702", \
                        "0.01644607097, 0.01957272017, 0.02682933905, 0.04454837917, 0.09134348574, 0.2207557058, 0.5671853701", \
                        "0.01644650559, 0.01956663988, 0.02683375162, 0.04454817075, 0.09134336878, 0.2207569771, 0.5671860784", \
                        "0.01644639877, 0.019570802, 0.02682809221, 0.04454827667, 0.09134259554, 0.2207568303, 0.5671845606", \
                        "0.01644594654, 0.01957543382, 0.02683368728, 0.04455004292, 0.0913450847, 0.2207559258, 0.5671845968", \
                        "0.01645404815, 0.01957502429, 0.02683610938, 0.04454931879, 0.09134320813, 0.2207624776, 0.5671885766", \
                        "0.01646594424, 0.01959086294, 0.02684367211, 0.04455765074, 0.09134904954, 0.2207591404, 0.5671846186");
                }
            }
        }
    }
}
