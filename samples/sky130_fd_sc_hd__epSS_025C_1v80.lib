library ("sky130_fd_sc_hd__epSS_025C_1v80") {
    /* wacor corner=epSS netlist_kind=extracted: written by wacor.liberty from Wacor's own characterisation; header from sky130_fd_sc_hd__tt_025C_1v80 */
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
    operating_conditions ("epSS_025C_1v80") {
        process : 1;
        voltage : 1.8;
        temperature : 25;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "epSS_025C_1v80";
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
            capacitance : 0.002597461076;
        }
        pin ("B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002663396644;
        }
        pin ("C") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002542654093;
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
                    values ("0.03987430955, 0.04680983215, 0.06412108521, 0.1076222753, 0.2184409291, 0.5031325869, 1.236366735", \
                        "0.04529683893, 0.05231266716, 0.0698661417, 0.1137460823, 0.2248883121, 0.5097672648, 1.243086803", \
                        "0.05909618255, 0.06601264214, 0.08356748914, 0.1277662568, 0.2393896881, 0.5246142574, 1.258110519", \
                        "0.09172571989, 0.09958322482, 0.1169233295, 0.1609334661, 0.2729183691, 0.5586683722, 1.292504267", \
                        "0.1481688053, 0.1611534712, 0.1885754917, 0.2397733075, 0.3513145791, 0.637408564, 1.371748418", \
                        "0.2413511659, 0.2629918154, 0.3086842945, 0.3935165314, 0.5347315804, 0.8201999776, 1.554752433", \
                        "0.3978810231, 0.4328420047, 0.507733702, 0.6485596434, 0.8826632028, 1.245065553, 1.978168908");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.03679023061, 0.04294852149, 0.05858993017, 0.09842422764, 0.2005485018, 0.4633725009, 1.140514437", \
                        "0.04046093578, 0.0467267421, 0.06256002161, 0.1026154332, 0.2048991554, 0.4678057752, 1.144983752", \
                        "0.0499265866, 0.05620112579, 0.07218321008, 0.1125258767, 0.2150839414, 0.4781536244, 1.155407464", \
                        "0.06878730744, 0.07709641025, 0.0954782048, 0.1359677546, 0.2387801898, 0.5020943328, 1.179484129", \
                        "0.09198714233, 0.1047427864, 0.1326409026, 0.1878458683, 0.2942528434, 0.5575613489, 1.235069667", \
                        "0.1126269799, 0.1326155806, 0.1760519646, 0.2607699092, 0.4120757864, 0.6868268262, 1.363701557", \
                        "0.1088250045, 0.1400896384, 0.208121268, 0.3404321992, 0.5732966049, 0.9630142414, 1.662801831");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.03621025944, 0.04521612292, 0.06841384245, 0.1282368034, 0.2824059524, 0.6797230345, 1.703664146", \
                        "0.03621079126, 0.04521630989, 0.06841464216, 0.1282363987, 0.2824063468, 0.6797232252, 1.703664102", \
                        "0.03631957682, 0.04521296167, 0.06841456057, 0.128236289, 0.2824059433, 0.6797232537, 1.703664105", \
                        "0.04690713449, 0.05315444007, 0.07185860317, 0.1282356929, 0.2824062781, 0.6797231998, 1.70366421", \
                        "0.07912285039, 0.08647549639, 0.1025590062, 0.1439022777, 0.2829206562, 0.679723234, 1.703664096", \
                        "0.1356615311, 0.1476301788, 0.1728276007, 0.2207172036, 0.3246462017, 0.680849472, 1.703664204", \
                        "0.2298396761, 0.2507461403, 0.2941826265, 0.3728145081, 0.5037804919, 0.7738184421, 1.704349565");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.03395522956, 0.04183130096, 0.06206098464, 0.1140913759, 0.2480579707, 0.5932270368, 1.482733238", \
                        "0.03389028153, 0.041800866, 0.06205710353, 0.1140912191, 0.2480583045, 0.5932272138, 1.482733183", \
                        "0.03484323375, 0.0421320611, 0.06185219026, 0.1140881025, 0.2480583336, 0.5932271642, 1.482733227", \
                        "0.04703068431, 0.05385431295, 0.06947474927, 0.1156147566, 0.2480580996, 0.5932270439, 1.482733258", \
                        "0.07246188112, 0.08104493619, 0.1004905023, 0.1421395419, 0.2547517702, 0.593227214, 1.482733237", \
                        "0.1196354275, 0.1322015253, 0.1594494844, 0.214096077, 0.3220083216, 0.6091519952, 1.482733258", \
                        "0.2013569003, 0.2211013935, 0.2632424567, 0.3439746704, 0.489692516, 0.7633147753, 1.512388553");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.0519094469, 0.05866860919, 0.0757933542, 0.1192217931, 0.2300928134, 0.5148943075, 1.248225413", \
                        "0.05738644091, 0.06425345288, 0.08158463343, 0.1252822075, 0.2363830916, 0.521310762, 1.254700212", \
                        "0.07105024245, 0.07795116514, 0.09541754854, 0.1394269781, 0.2509046082, 0.5360958676, 1.269617491", \
                        "0.1047428894, 0.1115007086, 0.1288074203, 0.1728196284, 0.2846279468, 0.5702302279, 1.304010977", \
                        "0.170364827, 0.1810299315, 0.204636045, 0.2517669499, 0.363318179, 0.649200463, 1.383362251", \
                        "0.2789587746, 0.2966557764, 0.3358044585, 0.4127491937, 0.5470775947, 0.8323214369, 1.5666035", \
                        "0.4595989862, 0.4885562709, 0.5531161311, 0.680902565, 0.9032574871, 1.257463682, 1.990361905");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.04591894052, 0.05204533487, 0.06763995138, 0.1074318089, 0.2095298781, 0.472341303, 1.149478749", \
                        "0.05003374022, 0.05626091391, 0.0720256284, 0.1120070693, 0.2142410136, 0.4771230745, 1.154290647", \
                        "0.05915265352, 0.06546417249, 0.08141578924, 0.1216799777, 0.2241641122, 0.4871911847, 1.164425308", \
                        "0.077409176, 0.08496551338, 0.1027466685, 0.1435284163, 0.2464669152, 0.5098116992, 1.187206783", \
                        "0.1043073997, 0.1153750574, 0.1399637856, 0.1907102461, 0.2975997151, 0.5617310441, 1.239562373", \
                        "0.1326863512, 0.1504995234, 0.1894056866, 0.2657784865, 0.4051250894, 0.6806141661, 1.359880165", \
                        "0.1407037305, 0.1700404938, 0.2335719272, 0.3561358582, 0.5701323585, 0.9318664591, 1.635225069");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.04435321616, 0.05340982701, 0.07672083134, 0.1367170992, 0.291121447, 0.6887090687, 1.712925089", \
                        "0.04435214721, 0.05340683591, 0.07672036365, 0.1367174641, 0.2911214703, 0.6887088791, 1.712925153", \
                        "0.04435051439, 0.05340944879, 0.07671870684, 0.1367181613, 0.2911213055, 0.6887089506, 1.71292516", \
                        "0.05007205647, 0.05754994426, 0.07823497313, 0.1367188596, 0.2911211905, 0.6887089283, 1.712925107", \
                        "0.08035718697, 0.08764763475, 0.1035845554, 0.1488741042, 0.2912882433, 0.6887090015, 1.712925156", \
                        "0.1375338752, 0.1490965004, 0.1738790276, 0.2217082385, 0.3292597658, 0.6894711558, 1.712925166", \
                        "0.23476304, 0.254637362, 0.2965598341, 0.374036993, 0.5048483636, 0.7787896021, 1.713429978");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.03398562624, 0.041845349, 0.0620640431, 0.1140913752, 0.2480581984, 0.5932265524, 1.48273323", \
                        "0.0339913116, 0.04184362372, 0.06206607356, 0.1140921015, 0.2480583561, 0.5932271409, 1.482733379", \
                        "0.03439736999, 0.04201915988, 0.06209028771, 0.1140915764, 0.2480584851, 0.5932271407, 1.482733231", \
                        "0.04267025698, 0.04915332742, 0.06656368728, 0.1152035435, 0.2480578154, 0.5932271999, 1.48273323", \
                        "0.06358470789, 0.0712053237, 0.08935138372, 0.1324001324, 0.2525816321, 0.5932271859, 1.482733225", \
                        "0.1059130982, 0.1161629449, 0.139358934, 0.1889848687, 0.298833874, 0.6038784704, 1.482733245", \
                        "0.18448497, 0.1995213937, 0.233035914, 0.3009451611, 0.4325013112, 0.7116892523, 1.502657731");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.05831109544, 0.06523508968, 0.08268608682, 0.1266109768, 0.238057874, 0.5233616858, 1.257078689", \
                        "0.06415011643, 0.07112490971, 0.08866482266, 0.1326993282, 0.2442370912, 0.5295907129, 1.263331534", \
                        "0.07828942747, 0.08531059355, 0.1029559908, 0.1471685864, 0.2588893831, 0.5443666991, 1.2781693", \
                        "0.1122217809, 0.1191783802, 0.136796218, 0.181081699, 0.2929987391, 0.5786811161, 1.312608706", \
                        "0.1839044709, 0.1934837019, 0.2151023894, 0.2604570909, 0.3722421498, 0.6580528135, 1.392153765", \
                        "0.3037599985, 0.3194754012, 0.3549806138, 0.4269049273, 0.556437614, 0.8417432857, 1.575790439", \
                        "0.5029937211, 0.5286801704, 0.5870907796, 0.7061517418, 0.9196992101, 1.267346699, 2.000121105");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.04877945178, 0.05488389603, 0.07044830142, 0.1102114472, 0.2122921171, 0.475095422, 1.152229392", \
                        "0.05303406623, 0.0592301009, 0.07494808987, 0.1148841139, 0.2170892098, 0.4799573074, 1.157119077", \
                        "0.06160300987, 0.06787565816, 0.08376637837, 0.1239638868, 0.2264007687, 0.4894037711, 1.166627826", \
                        "0.07789548314, 0.08489341222, 0.1018829469, 0.1424394736, 0.245228703, 0.5084929165, 1.185851996", \
                        "0.1032807347, 0.112500276, 0.1337152881, 0.1808697119, 0.2868130392, 0.5506099789, 1.228290547", \
                        "0.1323787343, 0.1470892925, 0.1795925982, 0.2448710637, 0.3729094834, 0.6467166849, 1.325315152", \
                        "0.1421290632, 0.1671084283, 0.2214410154, 0.3267365747, 0.5122877988, 0.8463928697, 1.547617511");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.05191227996, 0.0610040777, 0.0843528326, 0.1443886543, 0.298903439, 0.6967113162, 1.721217138", \
                        "0.05191172487, 0.06100381796, 0.08435282092, 0.1443889225, 0.2989038258, 0.6967111565, 1.721217061", \
                        "0.05188806529, 0.06099463632, 0.0843508242, 0.1443903775, 0.2989035255, 0.6967112746, 1.721217115", \
                        "0.05501290829, 0.06314018819, 0.08491170671, 0.1443867169, 0.2989037531, 0.6967112975, 1.721217128", \
                        "0.08264096495, 0.08975235698, 0.1060993819, 0.1540862078, 0.2989359693, 0.6967112202, 1.721217059", \
                        "0.1400164072, 0.1511782352, 0.1754672229, 0.2230452176, 0.3337867065, 0.6972492062, 1.721217125", \
                        "0.2392929747, 0.2582027587, 0.298750308, 0.3751949369, 0.5059176287, 0.7834494109, 1.721605427");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.03398677135, 0.04184721294, 0.06206412431, 0.1140920215, 0.2480584148, 0.5932272223, 1.482733321", \
                        "0.0339931464, 0.04184510232, 0.06206639173, 0.1140920673, 0.2480583387, 0.5932271989, 1.482733148", \
                        "0.03414540314, 0.04192303718, 0.06207752894, 0.1140922092, 0.2480582335, 0.5932269434, 1.482733258", \
                        "0.03925884383, 0.04629895193, 0.06488126151, 0.1148468012, 0.248058195, 0.5932271641, 1.482733177", \
                        "0.05466096651, 0.06205764374, 0.08057844762, 0.1269447932, 0.2518650036, 0.5932272089, 1.482733259", \
                        "0.09111361351, 0.1000168711, 0.1208379802, 0.1687584634, 0.2857016037, 0.6032065405, 1.482733196", \
                        "0.1644499451, 0.1769037196, 0.2051061177, 0.2641302224, 0.3880552339, 0.6843704711, 1.503251313");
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
            capacitance : 0.01997197383;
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
                    values ("0.02025052129, 0.02184781132, 0.02734595519, 0.04555076036, 0.1066241244, 0.3206420477, 1.082838287", \
                        "0.0262450017, 0.02773255292, 0.032964507, 0.05095594014, 0.1124018462, 0.3268765736, 1.089270817", \
                        "0.04046780437, 0.04228095198, 0.04754907499, 0.06503262438, 0.1263412021, 0.3413281212, 1.104092615", \
                        "0.06369054241, 0.06671020141, 0.07591311772, 0.09908023122, 0.1599414737, 0.3750150048, 1.13830224", \
                        "0.1016772778, 0.1067488259, 0.1221950712, 0.1608527958, 0.239471015, 0.453788795, 1.217364449", \
                        "0.165377951, 0.1735453716, 0.198763535, 0.2629915124, 0.3937408132, 0.6375897462, 1.400400635", \
                        "0.2810779587, 0.2933204872, 0.3318147377, 0.4338112008, 0.6497945159, 1.036838434, 1.824545488");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values ("0.01165207655, 0.01230119647, 0.01451863832, 0.0218763756, 0.04690628598, 0.135344699, 0.4507378542", \
                        "0.01586843155, 0.01671313731, 0.01932221304, 0.0267662287, 0.0519650365, 0.1404901925, 0.4559118895", \
                        "0.02129185828, 0.02264014507, 0.02682954711, 0.03767489789, 0.06372259564, 0.1523636856, 0.4678336883", \
                        "0.02716467509, 0.02934679899, 0.03607851524, 0.05343668576, 0.09039824411, 0.1798471253, 0.4953393661", \
                        "0.02993192683, 0.03351645888, 0.04452224001, 0.07259199488, 0.1315624392, 0.2437955663, 0.5589011786", \
                        "0.01872192503, 0.02463693931, 0.04276750711, 0.08875432809, 0.1840280145, 0.3613199402, 0.706232584", \
                        "-0.03412049548, -0.02457273312, 0.004835355471, 0.07994188075, 0.2354695797, 0.5201112712, 1.029052202");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values ("0.01268042723, 0.01451775041, 0.02106182928, 0.04444076191, 0.1279302033, 0.4260206504, 1.490270055", \
                        "0.01267420419, 0.01451774705, 0.02105980725, 0.04444018853, 0.1279298351, 0.4260205124, 1.490270161", \
                        "0.01703279817, 0.01820885757, 0.02307435041, 0.0444404365, 0.1279304789, 0.4260205256, 1.490270168", \
                        "0.02958900746, 0.03143022983, 0.03710819907, 0.0527804195, 0.1279309652, 0.4260204297, 1.490270134", \
                        "0.05134947212, 0.05433636522, 0.06330020923, 0.08573732152, 0.1439815291, 0.4260203561, 1.49027006", \
                        "0.08770403776, 0.09288599177, 0.1084200126, 0.1458125024, 0.2204507879, 0.4440589543, 1.490270157", \
                        "0.147402165, 0.1557073565, 0.1815102862, 0.2464420243, 0.371326931, 0.5949924344, 1.495943502");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values ("0.004842897724, 0.005541440194, 0.008020630269, 0.01700258173, 0.04907393054, 0.1635947865, 0.5724616104", \
                        "0.00671480033, 0.007178297553, 0.009023642279, 0.01705477036, 0.0490757309, 0.1635946436, 0.5724615734", \
                        "0.01130713886, 0.01213764953, 0.01477932888, 0.02175814862, 0.04941907897, 0.1635945613, 0.572461474", \
                        "0.01996829718, 0.02128284245, 0.02530110958, 0.03571678747, 0.0599108064, 0.1635952404, 0.5724616871", \
                        "0.03594237813, 0.03806211374, 0.04446413737, 0.06053650806, 0.09528069142, 0.1799375371, 0.5724617408", \
                        "0.06546573681, 0.06895297861, 0.07939678559, 0.1050365957, 0.1582164292, 0.2632813816, 0.5864875677", \
                        "0.1204035582, 0.1261002471, 0.1432862325, 0.185395837, 0.2697421453, 0.4288844938, 0.7406276782");
                }
            }
        }
    }
}
