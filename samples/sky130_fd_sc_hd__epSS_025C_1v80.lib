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
            capacitance : 0.002597461081;
        }
        pin ("B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00266339665;
        }
        pin ("C") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002542654099;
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
                    values ("0.03987427564, 0.04680979063, 0.06412102328, 0.1076221626, 0.2184406869, 0.5031320119, 1.236365304", \
                        "0.04529680502, 0.05231262534, 0.0698660796, 0.1137459693, 0.2248880695, 0.5097666894, 1.243085372", \
                        "0.05909614796, 0.06601259975, 0.08356742701, 0.1277661438, 0.2393894452, 0.5246136818, 1.258109087", \
                        "0.0917256754, 0.09958317696, 0.1169232664, 0.1609333524, 0.2729181254, 0.5586677954, 1.292502833", \
                        "0.1481687271, 0.1611533884, 0.1885753987, 0.2397731923, 0.3513143341, 0.6374079851, 1.371746982", \
                        "0.2413510228, 0.2629916643, 0.3086841276, 0.3935163339, 0.5347313237, 0.8201993946, 1.554750992", \
                        "0.3978807587, 0.4328417254, 0.5077333931, 0.6485592833, 0.882662758, 1.245064956, 1.978167455");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.03679023004, 0.04294852109, 0.05858992997, 0.0984242276, 0.2005485018, 0.4633725009, 1.140514437", \
                        "0.0404609349, 0.0467267414, 0.0625600212, 0.102615433, 0.2048991554, 0.4678057753, 1.144983752", \
                        "0.0499265857, 0.05620112497, 0.07218320946, 0.1125258764, 0.2150839413, 0.4781536244, 1.155407464", \
                        "0.06878730675, 0.07709640957, 0.0954782042, 0.1359677541, 0.2387801895, 0.5020943327, 1.179484129", \
                        "0.09198714239, 0.1047427863, 0.1326409023, 0.1878458678, 0.2942528431, 0.5575613487, 1.235069667", \
                        "0.1126269846, 0.1326155842, 0.1760519667, 0.2607699098, 0.4120757863, 0.6868268259, 1.363701557", \
                        "0.1088250361, 0.1400896648, 0.2081212861, 0.3404322084, 0.5732966081, 0.9630142421, 1.662801831");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.03621021295, 0.04521606339, 0.06841375023, 0.1282366251, 0.282405555, 0.6797220708, 1.70366172", \
                        "0.03621074356, 0.04521624939, 0.06841454962, 0.128236221, 0.2824059484, 0.6797222609, 1.703661676", \
                        "0.03631953318, 0.04521290283, 0.068414467, 0.1282361112, 0.2824055459, 0.6797222889, 1.703661681", \
                        "0.046907099, 0.05315439311, 0.07185851988, 0.1282355134, 0.2824058801, 0.6797222356, 1.703661785", \
                        "0.07912279322, 0.08647543583, 0.1025589358, 0.1439021254, 0.2829202636, 0.6797222696, 1.703661673", \
                        "0.135661431, 0.1476300702, 0.1728274777, 0.2207170496, 0.3246458706, 0.6808485205, 1.703661779", \
                        "0.2298395033, 0.2507459537, 0.2941824099, 0.3728142405, 0.5037801392, 0.7738176327, 1.704347157");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.03395522954, 0.04183130095, 0.06206098463, 0.1140913759, 0.2480579707, 0.5932270368, 1.482733238", \
                        "0.03389028152, 0.04180086599, 0.06205710352, 0.1140912191, 0.2480583045, 0.5932272138, 1.482733183", \
                        "0.03484323396, 0.04213206124, 0.06185219022, 0.1140881025, 0.2480583336, 0.5932271642, 1.482733227", \
                        "0.04703068478, 0.05385431344, 0.0694747496, 0.1156147567, 0.2480580996, 0.5932270439, 1.482733258", \
                        "0.07246188114, 0.08104493633, 0.1004905026, 0.1421395423, 0.2547517703, 0.593227214, 1.482733237", \
                        "0.1196354241, 0.1322015226, 0.1594494828, 0.2140960766, 0.3220083217, 0.6091519953, 1.482733258", \
                        "0.2013568827, 0.2211013773, 0.2632424437, 0.3439746628, 0.4896925132, 0.7633147748, 1.512388553");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.05190939865, 0.05866855278, 0.07579327797, 0.1192216664, 0.2300925572, 0.5148937186, 1.248223968", \
                        "0.05738639225, 0.06425339655, 0.08158455715, 0.1252820806, 0.2363828353, 0.521310173, 1.254698766", \
                        "0.07105019371, 0.07795110868, 0.09541747209, 0.139426851, 0.2509043514, 0.5360952781, 1.269616045", \
                        "0.1047428399, 0.111500651, 0.1288073432, 0.1728195006, 0.2846276892, 0.5702296375, 1.30400953", \
                        "0.1703647414, 0.1810298409, 0.2046359454, 0.2517668204, 0.3633179197, 0.6491998703, 1.383360801", \
                        "0.2789586175, 0.2966556137, 0.3358042819, 0.4127489887, 0.5470773315, 0.8323208397, 1.566602044", \
                        "0.4595986972, 0.4885559704, 0.5531158052, 0.6809021935, 0.9032570342, 1.257463077, 1.990360439");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.0459189401, 0.05204533458, 0.06763995125, 0.1074318088, 0.2095298781, 0.4723413031, 1.149478749", \
                        "0.0500337395, 0.05626091335, 0.07202562807, 0.1120070692, 0.2142410136, 0.4771230745, 1.154290647", \
                        "0.0591526526, 0.0654641717, 0.08141578867, 0.1216799774, 0.2241641121, 0.4871911847, 1.164425308", \
                        "0.07740917498, 0.08496551246, 0.1027466678, 0.1435284158, 0.246466915, 0.5098116991, 1.187206783", \
                        "0.1043073988, 0.1153750566, 0.1399637848, 0.1907102454, 0.2975997147, 0.5617310439, 1.239562373", \
                        "0.1326863516, 0.1504995236, 0.1894056865, 0.2657784862, 0.405125089, 0.6806141658, 1.359880164", \
                        "0.1407037444, 0.1700405055, 0.233571935, 0.356135862, 0.5701323597, 0.9318664592, 1.635225069");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.04435315805, 0.05340975498, 0.07672072587, 0.1367169097, 0.2911210357, 0.6887080911, 1.712922649", \
                        "0.04435208776, 0.05340676295, 0.07672025794, 0.1367172725, 0.29112106, 0.6887079004, 1.712922715", \
                        "0.04435045692, 0.05340937786, 0.07671860336, 0.1367179698, 0.2911208939, 0.6887079736, 1.712922721", \
                        "0.05007200952, 0.05754988186, 0.078234875, 0.1367186698, 0.2911207787, 0.6887079497, 1.712922668", \
                        "0.08035712969, 0.08764757441, 0.1035844798, 0.1488739394, 0.2912878378, 0.6887080232, 1.712922718", \
                        "0.1375337764, 0.1490963948, 0.1738789029, 0.2217080843, 0.32925942, 0.6894701885, 1.712922728", \
                        "0.2347628677, 0.254637176, 0.29655962, 0.3740367265, 0.5048480111, 0.7787887781, 1.713427555");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.03398562623, 0.041845349, 0.0620640431, 0.1140913752, 0.2480581984, 0.5932265524, 1.48273323", \
                        "0.03399131159, 0.04184362373, 0.06206607356, 0.1140921015, 0.2480583561, 0.5932271409, 1.482733379", \
                        "0.03439737013, 0.0420191599, 0.06209028772, 0.1140915764, 0.2480584851, 0.5932271407, 1.482733231", \
                        "0.04267025742, 0.04915332784, 0.06656368751, 0.1152035436, 0.2480578154, 0.5932271999, 1.48273323", \
                        "0.06358470852, 0.07120532428, 0.08935138422, 0.1324001327, 0.2525816322, 0.5932271859, 1.482733225", \
                        "0.1059130982, 0.1161629449, 0.1393589342, 0.188984869, 0.2988338742, 0.6038784705, 1.482733245", \
                        "0.1844849646, 0.1995213885, 0.2330359096, 0.3009451585, 0.4325013103, 0.7116892522, 1.502657731");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.05831103443, 0.06523502113, 0.08268599847, 0.1266108382, 0.2380576062, 0.5233610852, 1.257077231", \
                        "0.06415005544, 0.0711248411, 0.08866473421, 0.1326991895, 0.2442368233, 0.5295901123, 1.263330077", \
                        "0.07828936618, 0.0853105246, 0.1029559024, 0.1471684475, 0.2588891148, 0.544366098, 1.278167842", \
                        "0.1122217195, 0.1191783107, 0.1367961288, 0.1810815591, 0.2929984697, 0.5786805137, 1.312607247", \
                        "0.1839043783, 0.1934836064, 0.2151022841, 0.2604569496, 0.3722418784, 0.6580522088, 1.392152304", \
                        "0.3037598326, 0.3194752305, 0.3549804296, 0.4269047163, 0.556437339, 0.8417426762, 1.575788971", \
                        "0.502993414, 0.5286798545, 0.5870904413, 0.7061513611, 0.9196987514, 1.267346082, 2.000119626");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.04877945146, 0.05488389581, 0.07044830132, 0.1102114472, 0.2122921172, 0.4750954221, 1.152229392", \
                        "0.05303406566, 0.05923010045, 0.07494808961, 0.1148841138, 0.2170892098, 0.4799573075, 1.157119077", \
                        "0.06160300913, 0.06787565752, 0.0837663779, 0.1239638865, 0.2264007687, 0.4894037711, 1.166627826", \
                        "0.07789548237, 0.08489341151, 0.1018829463, 0.1424394732, 0.2452287028, 0.5084929164, 1.185851996", \
                        "0.1032807339, 0.1125002753, 0.1337152875, 0.1808697114, 0.2868130388, 0.5506099787, 1.228290547", \
                        "0.132378734, 0.1470892922, 0.1795925979, 0.2448710633, 0.372909483, 0.6467166846, 1.325315152", \
                        "0.14212907, 0.1671084342, 0.2214410195, 0.3267365769, 0.5122877995, 0.8463928697, 1.547617511");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.0519122111, 0.06100399511, 0.08435271695, 0.1443884524, 0.298903016, 0.6967103275, 1.721214688", \
                        "0.05191165588, 0.0610037354, 0.08435270558, 0.1443887211, 0.2989034035, 0.6967101661, 1.721214612", \
                        "0.05188799637, 0.0609945541, 0.08435070953, 0.1443901773, 0.2989031048, 0.6967102859, 1.721214665", \
                        "0.05501284904, 0.06314011398, 0.08491159647, 0.1443865142, 0.2989033306, 0.6967103077, 1.721214677", \
                        "0.08264090947, 0.0897522945, 0.1060992973, 0.1540860298, 0.2989355501, 0.6967102317, 1.721214608", \
                        "0.1400163079, 0.1511781299, 0.1754671, 0.2230450635, 0.3337863481, 0.6972482259, 1.721214674", \
                        "0.2392928012, 0.2582025716, 0.2987500941, 0.3751946703, 0.5059172748, 0.7834485726, 1.721602991");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.03398677134, 0.04184721293, 0.06206412431, 0.1140920215, 0.2480584148, 0.5932272223, 1.482733321", \
                        "0.0339931464, 0.04184510233, 0.06206639172, 0.1140920673, 0.2480583387, 0.5932271989, 1.482733148", \
                        "0.03414540316, 0.04192303719, 0.06207752893, 0.1140922092, 0.2480582335, 0.5932269434, 1.482733258", \
                        "0.03925884404, 0.04629895214, 0.06488126163, 0.1148468012, 0.248058195, 0.5932271641, 1.482733177", \
                        "0.05466096692, 0.06205764413, 0.08057844794, 0.1269447934, 0.2518650037, 0.5932272089, 1.482733259", \
                        "0.09111361379, 0.1000168714, 0.1208379805, 0.1687584637, 0.2857016039, 0.6032065405, 1.482733196", \
                        "0.1644499438, 0.176903718, 0.2051061161, 0.2641302212, 0.3880552335, 0.6843704711, 1.503251313");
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
            capacitance : 0.01997197387;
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
                    values ("0.02025050863, 0.02184779675, 0.02734593476, 0.04555071921, 0.1066240121, 0.3206416855, 1.082837034", \
                        "0.02624498831, 0.02773253764, 0.03296448599, 0.05095589873, 0.1124017339, 0.326876211, 1.089269564", \
                        "0.04046778459, 0.04228093145, 0.04754905304, 0.06503258244, 0.1263410896, 0.3413277584, 1.104091361", \
                        "0.06369050826, 0.06671016622, 0.07591307913, 0.09908018305, 0.1599413604, 0.3750146412, 1.138300986", \
                        "0.1016772157, 0.106748762, 0.1221950017, 0.1608527131, 0.2394708997, 0.4537884294, 1.217363192", \
                        "0.1653778388, 0.1735452557, 0.1987634084, 0.2629913618, 0.3937406156, 0.637589377, 1.400399373", \
                        "0.2810777556, 0.2933202775, 0.3318145085, 0.4338109242, 0.6497941567, 1.036837929, 1.824544215");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values ("0.01165207563, 0.01230119563, 0.01451863772, 0.0218763754, 0.04690628596, 0.1353446991, 0.4507378542", \
                        "0.01586843056, 0.01671313641, 0.01932221244, 0.02676622838, 0.05196503643, 0.1404901925, 0.4559118895", \
                        "0.0212918575, 0.0226401443, 0.02682954642, 0.03767489746, 0.06372259549, 0.1523636856, 0.4678336883", \
                        "0.0271646749, 0.02934679876, 0.03607851492, 0.05343668536, 0.09039824388, 0.1798471252, 0.4953393661", \
                        "0.02993192825, 0.03351646009, 0.04452224074, 0.07259199497, 0.1315624389, 0.2437955662, 0.5589011786", \
                        "0.0187219363, 0.02463694952, 0.04276751464, 0.08875433159, 0.1840280153, 0.3613199402, 0.7062325839", \
                        "-0.03412044134, -0.02457268246, 0.004835396358, 0.07994190445, 0.2354695879, 0.5201112728, 1.029052202");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values ("0.01268041448, 0.01451773387, 0.02106180384, 0.04444070362, 0.1279300243, 0.4260200473, 1.490267933", \
                        "0.01267419183, 0.01451773054, 0.02105978107, 0.04444012891, 0.1279296584, 0.4260199101, 1.490268041", \
                        "0.01703279064, 0.01820884544, 0.02307432992, 0.0444403769, 0.1279303018, 0.4260199219, 1.490268047", \
                        "0.02958898734, 0.03143020817, 0.03710817405, 0.05278037313, 0.1279307877, 0.4260198257, 1.490268014", \
                        "0.05134943157, 0.05433632344, 0.06330016327, 0.08573726175, 0.1439813783, 0.426019752, 1.490267941", \
                        "0.0877039688, 0.0928859184, 0.1084199297, 0.1458123962, 0.2204506333, 0.4440584009, 1.490268037", \
                        "0.1474020538, 0.1557072386, 0.1815101467, 0.2464418379, 0.3713266627, 0.5949919967, 1.495941427");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values ("0.004842897704, 0.005541440183, 0.008020630313, 0.01700258172, 0.04907393054, 0.1635947865, 0.5724616104", \
                        "0.006714800881, 0.00717829807, 0.009023642622, 0.01705477039, 0.04907573089, 0.1635946436, 0.5724615734", \
                        "0.01130713942, 0.01213765012, 0.01477932937, 0.02175814894, 0.04941907899, 0.1635945613, 0.572461474", \
                        "0.01996829729, 0.0212828426, 0.02530110987, 0.03571678783, 0.05991080658, 0.1635952404, 0.5724616871", \
                        "0.0359423771, 0.03806211281, 0.04446413678, 0.06053650803, 0.09528069168, 0.1799375372, 0.5724617408", \
                        "0.06546573152, 0.06895297348, 0.07939678105, 0.105036593, 0.1582164286, 0.2632813817, 0.5864875677", \
                        "0.1204035389, 0.1261002279, 0.143286214, 0.1853958221, 0.2697421383, 0.4288844923, 0.740627678");
                }
            }
        }
    }
}
