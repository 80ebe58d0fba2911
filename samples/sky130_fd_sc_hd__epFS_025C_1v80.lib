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
    cell ("sky130_fd_sc_hd__nand3_1") {
        area : 5.0048;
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
            capacitance : 0.002643149517;
        }
        pin ("B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002722438392;
        }
        pin ("C") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002601744141;
        }
        pin ("Y") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "(!A) | (!B) | (!C)";
            max_capacitance : 0.146494;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.03493422383, 0.04100644644, 0.05611261379, 0.09381905415, 0.189527881, 0.4350933665, 1.067389233", \
                        "0.04007212491, 0.04615978579, 0.06143498748, 0.09952402466, 0.1956107499, 0.4414127217, 1.073819751", \
                        "0.05358724406, 0.05950079681, 0.07461905069, 0.1128681977, 0.2094314856, 0.4556424996, 1.088274577", \
                        "0.0838324468, 0.09134314428, 0.1072919717, 0.1450496732, 0.2417059169, 0.4884142173, 1.12144043", \
                        "0.1344621001, 0.1465474388, 0.1724044672, 0.221311574, 0.3179035985, 0.5645384096, 1.197983901", \
                        "0.2216540935, 0.2403222087, 0.2810525063, 0.3596240671, 0.4938310166, 0.7422335591, 1.375199988", \
                        "0.384293891, 0.4114834842, 0.4718800898, 0.5927765914, 0.8072698631, 1.151280037, 1.786741653");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.02765531096, 0.0322144019, 0.04377827072, 0.0731833415, 0.1484958359, 0.3422669783, 0.8414652672", \
                        "0.03087898116, 0.0355036333, 0.04720396969, 0.07678205861, 0.1522290044, 0.3460720517, 0.8453022209", \
                        "0.03897156123, 0.04393171065, 0.05556168763, 0.08529604989, 0.1609358502, 0.3549059634, 0.8541977762", \
                        "0.04882273521, 0.05626127413, 0.07266857622, 0.1056428418, 0.1812830068, 0.3753679402, 0.8747415004", \
                        "0.05358912239, 0.06487835264, 0.08973499035, 0.1390929915, 0.229252693, 0.4229829943, 0.9222572897", \
                        "0.03878757915, 0.05560887061, 0.09287014989, 0.1673743888, 0.3023691701, 0.534730423, 1.032634743", \
                        "-0.03095786106, -0.006253552517, 0.04855818023, 0.1590284451, 0.3619548429, 0.7092011938, 1.291041514");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.03117270966, 0.03890291879, 0.05881554592, 0.1101334985, 0.2424112302, 0.5833100066, 1.461853891", \
                        "0.03117627552, 0.0389035084, 0.0588136444, 0.1101335657, 0.242410889, 0.5833100383, 1.461853846", \
                        "0.03209917371, 0.03914574394, 0.05881234702, 0.1101332867, 0.2424112776, 0.5833099354, 1.461853899", \
                        "0.04526034419, 0.05006060166, 0.06481216984, 0.1106692297, 0.242410806, 0.5833099454, 1.461853816", \
                        "0.07448222943, 0.08195693554, 0.09791937679, 0.1322273808, 0.2452508246, 0.5833099132, 1.461853894", \
                        "0.1205928607, 0.1330997844, 0.1596394275, 0.2088317468, 0.2991375464, 0.5894354474, 1.461853899", \
                        "0.1948130872, 0.213980682, 0.2563785493, 0.3383500025, 0.4745559018, 0.7097668911, 1.470822635");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.02600775852, 0.03191976141, 0.04708890309, 0.08608040609, 0.1864858467, 0.4452037384, 1.111925245", \
                        "0.02582208799, 0.03181344708, 0.04706443497, 0.08607959878, 0.1864854155, 0.4452037769, 1.111925262", \
                        "0.02952914325, 0.03442961085, 0.04796263394, 0.08602545294, 0.1864863526, 0.4452037811, 1.111925273", \
                        "0.04221897823, 0.04799897679, 0.061436342, 0.09257177034, 0.1865380031, 0.4452034632, 1.111925223", \
                        "0.0658904135, 0.07368596146, 0.09096658217, 0.1269979817, 0.2060815181, 0.4455287584, 1.111925169", \
                        "0.1066481865, 0.1181975715, 0.1434876835, 0.1936174539, 0.2881928047, 0.4906919218, 1.112087145", \
                        "0.178079003, 0.1950960282, 0.2324461947, 0.3067538942, 0.4417484415, 0.6825104184, 1.205755411");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.04589884625, 0.05175487769, 0.06656296769, 0.1040374169, 0.1996257733, 0.4451509389, 1.077437867", \
                        "0.05100303586, 0.05695289291, 0.07196359355, 0.1097460142, 0.2056207805, 0.4513164667, 1.083683564", \
                        "0.06427333228, 0.07019207569, 0.08523680587, 0.1232551649, 0.2195231272, 0.465538026, 1.098076331", \
                        "0.09694701665, 0.1031040781, 0.1178422268, 0.155615784, 0.2520295168, 0.4984389445, 1.13127839", \
                        "0.1559520682, 0.1659182167, 0.1881934425, 0.2326961721, 0.3284769731, 0.5748272883, 1.207969028", \
                        "0.2555362018, 0.2711988882, 0.3066173181, 0.3782128396, 0.5059116548, 0.7528180202, 1.385454922", \
                        "0.4350745577, 0.458232744, 0.5115154095, 0.6226457757, 0.8270364668, 1.163306902, 1.797323388");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.03501886659, 0.03955617227, 0.05108540205, 0.0804541988, 0.155743704, 0.3495037442, 0.8486972793", \
                        "0.03833047989, 0.04294555479, 0.05461117925, 0.08413978013, 0.1595468041, 0.3533687871, 0.8525896658", \
                        "0.04550838735, 0.05030639008, 0.06215177293, 0.0919218209, 0.1675532094, 0.3615087856, 0.860791778", \
                        "0.05556343648, 0.06212904827, 0.07705359623, 0.1095657036, 0.1856841328, 0.3799683842, 0.8794183211", \
                        "0.06244957296, 0.07252523762, 0.09482928875, 0.1396581213, 0.2266887816, 0.4222240242, 0.9221900251", \
                        "0.04982061011, 0.06548024234, 0.100071112, 0.168822015, 0.2931294452, 0.5178053481, 1.020199388", \
                        "-0.01751117587, 0.006159878359, 0.05860210699, 0.1634620062, 0.3533143853, 0.6752374977, 1.242734778");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.03959918798, 0.04738263977, 0.06740677703, 0.1189163319, 0.2514289579, 0.5925916318, 1.471399719", \
                        "0.03959898975, 0.04737984676, 0.06740402497, 0.1189163263, 0.2514288733, 0.592591763, 1.471399721", \
                        "0.0395884414, 0.04737834298, 0.06740527058, 0.1189165295, 0.2514289707, 0.5925917191, 1.471399756", \
                        "0.04841715504, 0.05432895189, 0.07094683906, 0.1189934578, 0.2514286143, 0.5925916344, 1.471399643", \
                        "0.07890732041, 0.08584738361, 0.1010798802, 0.1372054408, 0.2534363726, 0.5925917177, 1.471399699", \
                        "0.1287954477, 0.1403078909, 0.1651454926, 0.2125407788, 0.3038919976, 0.5978966565, 1.471399663", \
                        "0.2059655167, 0.2245705644, 0.2655471447, 0.3448758985, 0.4785353658, 0.7148594307, 1.479736296");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.0260651391, 0.03194508489, 0.04709341901, 0.08608146467, 0.1864863576, 0.4452035313, 1.111925506", \
                        "0.0260917718, 0.0319637515, 0.0470981684, 0.0860810186, 0.1864862632, 0.4452035151, 1.111925158", \
                        "0.0281674382, 0.03349209321, 0.04769591523, 0.08609084796, 0.1864860353, 0.4452034332, 1.111925139", \
                        "0.03876403607, 0.0439821776, 0.05680656697, 0.0903701146, 0.1866118463, 0.4452037563, 1.111925172", \
                        "0.06098458021, 0.06737495265, 0.08229037453, 0.1161256044, 0.1996807169, 0.4456967828, 1.111925201", \
                        "0.1017877292, 0.1106553036, 0.1309743084, 0.1739541353, 0.2627571858, 0.4762254003, 1.112402951", \
                        "0.1745435376, 0.1871173788, 0.2161359798, 0.2771965346, 0.3947721778, 0.6234179421, 1.175935259");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.05217113694, 0.05811078183, 0.073097627, 0.1108705414, 0.206820305, 0.4526341736, 1.085101817", \
                        "0.05770432625, 0.06370005668, 0.07879563854, 0.1167149433, 0.2127934365, 0.4586834539, 1.091186708", \
                        "0.07135714848, 0.07737382806, 0.09254076474, 0.1306213097, 0.2269124396, 0.4729610402, 1.105548307", \
                        "0.1045815104, 0.1104418166, 0.1254678837, 0.1634731576, 0.2598655325, 0.5061104439, 1.138843346", \
                        "0.1700691186, 0.1789621122, 0.1992365247, 0.2409259919, 0.3368235128, 0.5829561856, 1.215785993", \
                        "0.2797543282, 0.2937375576, 0.3259216472, 0.3927603639, 0.5154928036, 0.7614790892, 1.393722182", \
                        "0.4736327626, 0.4944898905, 0.5432666556, 0.647369708, 0.8436955304, 1.173336053, 1.806145045");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.0376732582, 0.04219303901, 0.05369605843, 0.08304123333, 0.1583157092, 0.3520673064, 0.8512586556", \
                        "0.04093756704, 0.04552905821, 0.05715984271, 0.08665275285, 0.1620378049, 0.3558489514, 0.8550654117", \
                        "0.0471760763, 0.05186211081, 0.06362556315, 0.09332408631, 0.1689048815, 0.3628347527, 0.8621069724", \
                        "0.05597759952, 0.06170817577, 0.07531403517, 0.1068302978, 0.1827383317, 0.3769104645, 0.8763108168", \
                        "0.06246732749, 0.07087153298, 0.08975324632, 0.1292796299, 0.2130488917, 0.4082891256, 0.9080363841", \
                        "0.04890981519, 0.06232019316, 0.09203364564, 0.1514130982, 0.2613956343, 0.4785998813, 0.9805576398", \
                        "-0.02462276076, -0.003222965076, 0.0438890007, 0.1370990276, 0.3042345372, 0.5915633089, 1.144888156");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.04722595219, 0.05506510479, 0.07517043155, 0.1267842714, 0.2594730214, 0.6008884104, 1.479995274", \
                        "0.0472212706, 0.05506356283, 0.07516997898, 0.1267846494, 0.2594732613, 0.6008885269, 1.479995338", \
                        "0.04717500193, 0.05504544721, 0.07516602367, 0.1267824038, 0.2594733653, 0.6008886194, 1.479995347", \
                        "0.05291781723, 0.05949257624, 0.07726319264, 0.1267718074, 0.2594736134, 0.6008884901, 1.479995262", \
                        "0.0826643553, 0.08928043172, 0.1038859697, 0.1422045364, 0.2609335719, 0.6008884812, 1.479995297", \
                        "0.1351204658, 0.1459089525, 0.1695500071, 0.2156915934, 0.3083702608, 0.6055755689, 1.479995322", \
                        "0.2159903104, 0.2336976135, 0.2730098706, 0.3500378628, 0.4818092913, 0.7195123572, 1.487836152");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.02606462786, 0.03195131545, 0.0470957959, 0.08607956183, 0.1864857393, 0.4452037895, 1.111925822", \
                        "0.02608356784, 0.03195633243, 0.04709391552, 0.08608095257, 0.1864860396, 0.4452037809, 1.111925257", \
                        "0.02713823289, 0.03271763538, 0.04735708804, 0.0860866822, 0.1864863898, 0.4452037467, 1.111925263", \
                        "0.0344130476, 0.03971228209, 0.05327045419, 0.08892730908, 0.1866513408, 0.4452037822, 1.11192522", \
                        "0.05320798519, 0.05892373254, 0.07289122714, 0.1072562223, 0.196202629, 0.445939936, 1.111925253", \
                        "0.09155950653, 0.09895965216, 0.1163224188, 0.1549843702, 0.2431581021, 0.4694150189, 1.113142927", \
                        "0.1660421682, 0.1757271856, 0.1988688783, 0.2496943874, 0.3540698524, 0.5805954949, 1.16402661");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__inv_8") {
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
        pin ("A") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.02033837548;
        }
        pin ("Y") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "(!A)";
            max_capacitance : 1.03547;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values ("0.01776681822, 0.01912690605, 0.02383338934, 0.03965127993, 0.09263604216, 0.2774011839, 0.934718044", \
                        "0.02371517939, 0.0249687758, 0.0293976127, 0.04485476996, 0.0980585037, 0.2833333632, 0.9409053688", \
                        "0.03664850847, 0.03838433978, 0.04371753325, 0.05867071346, 0.1114810448, 0.2971637047, 0.9551733601", \
                        "0.05736115905, 0.06017165399, 0.06882114052, 0.09090848025, 0.1442536454, 0.3296636983, 0.9881507029", \
                        "0.09330523231, 0.09761874976, 0.1111137606, 0.1465001753, 0.2211962954, 0.4062133497, 1.064566293", \
                        "0.1625995633, 0.1687066034, 0.188157766, 0.2414913239, 0.3605005599, 0.5856468549, 1.242110956", \
                        "0.30585832, 0.3142885002, 0.3413226296, 0.4169951806, 0.5966140794, 0.9540852227, 1.655147238");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values ("0.009634322307, 0.01014230412, 0.01188065225, 0.01770743751, 0.0375262908, 0.1074789916, 0.3569075478", \
                        "0.01226320598, 0.01305388498, 0.01552802361, 0.02197208692, 0.04190283761, 0.1119281557, 0.3613818982", \
                        "0.01406666015, 0.01533139925, 0.01926497866, 0.02951846861, 0.05213198038, 0.1222096599, 0.3716952619", \
                        "0.01236496552, 0.01435300811, 0.02054577543, 0.03675781163, 0.07173473171, 0.1460806079, 0.3955106981", \
                        "-2.574814153e-05, 0.003069109047, 0.01270095382, 0.03801722586, 0.09302448997, 0.1991859337, 0.450648993", \
                        "-0.0408455555, -0.03607935744, -0.02122695527, 0.01787207045, 0.1035709914, 0.2696656883, 0.5789535367", \
                        "-0.1521045973, -0.1449567044, -0.1225339627, -0.06288670983, 0.06912662861, 0.3282686226, 0.8075508917");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values ("0.01099330465, 0.01256760595, 0.01818058907, 0.0382384178, 0.1098706181, 0.3656330274, 1.278761482", \
                        "0.01101194667, 0.01256769342, 0.01817378177, 0.03823781551, 0.109871893, 0.365633001, 1.278761535", \
                        "0.01720076478, 0.01802872096, 0.02169207612, 0.03865851614, 0.1098706689, 0.3656330329, 1.27876152", \
                        "0.02818896616, 0.03003076598, 0.03563780138, 0.04979162038, 0.1105594127, 0.365632773, 1.278761444", \
                        "0.04549028649, 0.04854151204, 0.05787315285, 0.08099088875, 0.1322350933, 0.3656327381, 1.278761539", \
                        "0.07315561638, 0.07767810596, 0.09205447447, 0.1302052567, 0.2078612238, 0.39514723, 1.27876153", \
                        "0.1244295601, 0.1304487113, 0.1501204464, 0.2062873682, 0.3341627742, 0.5633287734, 1.298401542");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values ("0.003984945917, 0.004483412019, 0.006414765409, 0.01347213333, 0.03877451285, 0.1291182147, 0.4516745892", \
                        "0.006453012176, 0.006988749242, 0.008627624571, 0.01422170218, 0.0387754545, 0.1291184121, 0.4516747722", \
                        "0.01093213598, 0.01174930617, 0.01423181918, 0.02085020029, 0.04070114564, 0.1291185145, 0.4516745224", \
                        "0.0189852151, 0.02026206252, 0.02417223742, 0.03416406439, 0.05633828566, 0.1309121046, 0.4516744798", \
                        "0.03337906668, 0.03537840174, 0.04149823735, 0.05713233891, 0.09058356196, 0.1597368311, 0.4516747422", \
                        "0.0603092553, 0.06338022952, 0.0727968726, 0.09694721272, 0.1487875142, 0.2497616942, 0.4907416344", \
                        "0.1122523041, 0.1168470949, 0.1312003729, 0.16855826, 0.2486626666, 0.4042153983, 0.698715533");
                }
            }
        }
    }
}
