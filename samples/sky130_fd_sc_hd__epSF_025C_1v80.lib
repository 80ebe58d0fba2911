library ("sky130_fd_sc_hd__epSF_025C_1v80") {
    /* wacor corner=epSF netlist_kind=extracted: written by wacor.liberty from Wacor's own characterisation; header from sky130_fd_sc_hd__tt_025C_1v80 */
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
    operating_conditions ("epSF_025C_1v80") {
        process : 1;
        voltage : 1.8;
        temperature : 25;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "epSF_025C_1v80";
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
            capacitance : 0.002598607738;
        }
        pin ("B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002663799012;
        }
        pin ("C") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002542792486;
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
                    values ("0.0301993119, 0.03526816253, 0.0479341357, 0.07974189501, 0.1607768624, 0.368933606, 0.9050375476", \
                        "0.03561947134, 0.04072913032, 0.05355286474, 0.08562851964, 0.1669002546, 0.3751967676, 0.911364844", \
                        "0.04916277811, 0.05416447567, 0.06692954289, 0.0991840185, 0.1807856437, 0.3893327291, 0.9256313611", \
                        "0.07663309793, 0.08380713181, 0.09903965203, 0.1311985206, 0.2129454057, 0.4218307725, 0.9583658849", \
                        "0.1198697252, 0.1317143118, 0.1567523715, 0.203496432, 0.2881392302, 0.4970369765, 1.033844261", \
                        "0.1867848369, 0.2062551955, 0.2476181923, 0.3248465771, 0.4535726842, 0.6718073619, 1.208287682", \
                        "0.2920697803, 0.3225650556, 0.3886872009, 0.5150579542, 0.7276832722, 1.05784804, 1.612488315");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.0339897756, 0.03970114953, 0.05416960281, 0.09092339907, 0.185033088, 0.427149976, 1.050895553", \
                        "0.03766221157, 0.04347299115, 0.05813197349, 0.09512371541, 0.1894136563, 0.4316263119, 1.055414268", \
                        "0.04734413791, 0.05309293142, 0.06783636516, 0.1050865782, 0.1996636945, 0.4420590395, 1.065934249", \
                        "0.06588554909, 0.07377337282, 0.09124783283, 0.1288191308, 0.2235679218, 0.4662048365, 1.09022801", \
                        "0.08968369982, 0.1017192053, 0.128081568, 0.1803825051, 0.2797924295, 0.5222442644, 1.146345986", \
                        "0.1144340051, 0.1330986279, 0.1738079751, 0.2535779392, 0.3966765016, 0.6532871002, 1.276378844", \
                        "0.1260208499, 0.1546283549, 0.2173165198, 0.3404660584, 0.5592175379, 0.9275589393, 1.579545025");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.02725297217, 0.03396722706, 0.05128144944, 0.09589387587, 0.210888526, 0.5072485198, 1.271009884", \
                        "0.02725037973, 0.03396902965, 0.05128124618, 0.09589415367, 0.2108886772, 0.5072483695, 1.271009898", \
                        "0.0290647166, 0.03488441802, 0.05128097564, 0.0958923446, 0.2108886696, 0.5072483106, 1.27100993", \
                        "0.04399270078, 0.04817229206, 0.05990631098, 0.09776182322, 0.2108885514, 0.5072484885, 1.27100993", \
                        "0.07426928704, 0.08096767909, 0.09548348248, 0.1249485256, 0.2175729836, 0.5072482196, 1.271009822", \
                        "0.1273808565, 0.1385304367, 0.1618831706, 0.205633773, 0.2842988904, 0.5221071967, 1.271009844", \
                        "0.2162815454, 0.2353240132, 0.2755022252, 0.348751679, 0.4690206199, 0.6722538955, 1.297538982");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.03128656459, 0.03855845542, 0.05724138465, 0.10529835, 0.2290397261, 0.5478721914, 1.369508152", \
                        "0.03120733897, 0.0385198816, 0.05723460197, 0.1052977493, 0.229040359, 0.5478722266, 1.369508125", \
                        "0.03263736353, 0.0392198691, 0.05710686754, 0.1052942967, 0.229040268, 0.5478721653, 1.369507966", \
                        "0.04498151112, 0.05138065695, 0.06576120332, 0.1075169194, 0.2290394914, 0.5478723078, 1.369508102", \
                        "0.06996950893, 0.07809864243, 0.0964013788, 0.1354864624, 0.2374629602, 0.5478722711, 1.369508066", \
                        "0.1152554547, 0.1273035101, 0.1534023267, 0.2053879918, 0.3070302111, 0.5676193695, 1.369508102", \
                        "0.1938564411, 0.2124787638, 0.2526118755, 0.3300622775, 0.4692742251, 0.7270301039, 1.407303147");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.03868927872, 0.0436524748, 0.05620713194, 0.08799395506, 0.169108185, 0.3773788939, 0.9135852026", \
                        "0.04412456926, 0.04916133542, 0.06186179624, 0.0938472085, 0.175130379, 0.3834972547, 0.919747735", \
                        "0.05750615416, 0.06254636567, 0.07531241468, 0.1074946553, 0.1890397562, 0.3975975639, 0.9339458641", \
                        "0.08834219667, 0.09432077325, 0.1075772559, 0.1396485391, 0.2213411117, 0.4301597971, 0.9666858464", \
                        "0.1396653725, 0.1494501613, 0.171085085, 0.213748815, 0.2967208192, 0.5055325309, 1.042245982", \
                        "0.2199106862, 0.2360222432, 0.2717240542, 0.3420075764, 0.4645956908, 0.6805176314, 1.216860766", \
                        "0.3448535043, 0.3706019288, 0.4283606723, 0.5437449177, 0.7460873903, 1.068922951, 1.621290649");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.04242184193, 0.04809852697, 0.06251486999, 0.09921993841, 0.193299445, 0.4354018311, 1.059141923", \
                        "0.04655824153, 0.05233269969, 0.0669233234, 0.1038358825, 0.1980701484, 0.4402546422, 1.064030489", \
                        "0.0560524393, 0.06188853904, 0.07663885862, 0.1138323381, 0.208340737, 0.4506924439, 1.074546677", \
                        "0.0749194437, 0.08207371034, 0.0987822884, 0.1366797386, 0.2316621071, 0.4743727774, 1.0984163", \
                        "0.1030700986, 0.1136957702, 0.1372672344, 0.1855190227, 0.2851590081, 0.5287484196, 1.153299971", \
                        "0.135966265, 0.1530023574, 0.1902318026, 0.2633513178, 0.396224997, 0.6531241078, 1.279361384", \
                        "0.159215544, 0.1868694316, 0.2469745302, 0.3635146688, 0.5678667342, 0.9126280242, 1.567470759");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.03307339274, 0.03981013837, 0.05717331805, 0.1018883491, 0.2170374575, 0.5135802823, 1.27753477", \
                        "0.03307330511, 0.03981389328, 0.05717189251, 0.1018882644, 0.2170372432, 0.5135804728, 1.277534652", \
                        "0.03341604384, 0.03984415779, 0.05717423655, 0.1018899763, 0.2170374866, 0.5135804871, 1.277534649", \
                        "0.04466981328, 0.04940196702, 0.06292779779, 0.1028770014, 0.2170378207, 0.5135803355, 1.277534634", \
                        "0.07493735324, 0.0815841376, 0.09612234924, 0.1267494776, 0.2224806683, 0.5135804654, 1.277534735", \
                        "0.1286334924, 0.1394298064, 0.1624012552, 0.2061082561, 0.2858082957, 0.527212847, 1.277534644", \
                        "0.2190602577, 0.2376702713, 0.2769948332, 0.3493822212, 0.4695429299, 0.6740492383, 1.303026816");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.0313135295, 0.03857084553, 0.05724467394, 0.1052979379, 0.229039904, 0.5478719412, 1.369507913", \
                        "0.03132156875, 0.03857220432, 0.05724508285, 0.1052983907, 0.2290399046, 0.5478722995, 1.369508112", \
                        "0.03198727159, 0.0388584869, 0.05728534075, 0.1052987474, 0.2290402872, 0.5478722287, 1.369508097", \
                        "0.04054813942, 0.04670669606, 0.06238956311, 0.1067446466, 0.2290399753, 0.5478722924, 1.369508097", \
                        "0.06130065627, 0.068481291, 0.08545243903, 0.1252704449, 0.2344724978, 0.5478722217, 1.369508085", \
                        "0.1022364396, 0.1120276153, 0.1341282134, 0.1810212449, 0.2830858422, 0.5606578278, 1.369508099", \
                        "0.1778417009, 0.1920913528, 0.2240658303, 0.289048543, 0.4139341071, 0.6737889743, 1.393912989");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.04291215382, 0.04802555087, 0.06086841727, 0.09307736223, 0.1746527831, 0.3833305586, 0.9198567117", \
                        "0.04860983871, 0.05376212, 0.06667186802, 0.09896440546, 0.1806100048, 0.3893269416, 0.925871076", \
                        "0.06228726606, 0.06746419468, 0.08043976703, 0.1128501934, 0.1946252447, 0.4034314018, 0.9400206149", \
                        "0.09475336153, 0.1002218187, 0.1129898089, 0.1453515954, 0.2272101872, 0.4361318542, 0.9728007985", \
                        "0.1519047499, 0.1607090216, 0.1805431259, 0.2207279749, 0.3029578705, 0.5117957794, 1.048507139", \
                        "0.2420297398, 0.2564100774, 0.2889068396, 0.3547294151, 0.4728658949, 0.6871635831, 1.223409072", \
                        "0.3825436153, 0.4056209842, 0.4582799556, 0.566221861, 0.7608338744, 1.077709226, 1.628228655");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.04509223492, 0.05074460992, 0.06512658936, 0.1017999606, 0.1958600339, 0.4379520482, 1.061687986", \
                        "0.0493498102, 0.05509173806, 0.06963258586, 0.1064954512, 0.2006972159, 0.4428659451, 1.066635152", \
                        "0.05818181146, 0.06397651225, 0.07866129686, 0.1157796818, 0.2102329403, 0.4525557111, 1.076397729", \
                        "0.07524477312, 0.08179661217, 0.09764621922, 0.135223918, 0.2300267951, 0.472638405, 1.096637066", \
                        "0.1024466343, 0.1113164863, 0.1315620479, 0.1759186564, 0.2743679615, 0.5175565697, 1.141925783", \
                        "0.1362666305, 0.1504633193, 0.181808417, 0.244550163, 0.3656267267, 0.6201843437, 1.245619322", \
                        "0.1605896174, 0.184487288, 0.2365159038, 0.3375392471, 0.5156689689, 0.8317921469, 1.483041927");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.03868062281, 0.04541719417, 0.06275334501, 0.1074217493, 0.2225792654, 0.5192319468, 1.283368068", \
                        "0.03867376311, 0.04541233677, 0.06275295682, 0.107421708, 0.2225796297, 0.519231967, 1.283368129", \
                        "0.03849245944, 0.04527646067, 0.06273151134, 0.1074217659, 0.2225798017, 0.5192319664, 1.283368158", \
                        "0.04685219056, 0.05215743547, 0.06672032044, 0.1079317414, 0.2225802271, 0.5192319631, 1.283368157", \
                        "0.07663785786, 0.08312161074, 0.09745944344, 0.1291076519, 0.2271497753, 0.5192318951, 1.28336811", \
                        "0.1305229129, 0.1409313709, 0.1634203221, 0.2069013085, 0.2875166609, 0.5319287739, 1.283368156", \
                        "0.222534673, 0.2403517842, 0.2785051668, 0.3499539576, 0.4700461753, 0.6758148023, 1.308048755");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.0313155398, 0.03857350258, 0.05724429209, 0.1052982041, 0.2290394431, 0.5478713253, 1.369507989", \
                        "0.03132063591, 0.03857236123, 0.05724607639, 0.1052974722, 0.229040151, 0.5478720298, 1.369508171", \
                        "0.03156426913, 0.03869412751, 0.05726413743, 0.105298469, 0.2290400857, 0.5478723068, 1.369508092", \
                        "0.03703105189, 0.04359614594, 0.06048407486, 0.1062966481, 0.2290401553, 0.5478720596, 1.369508032", \
                        "0.05276159394, 0.05963392842, 0.07671191063, 0.1193257176, 0.2334684595, 0.5478720444, 1.369508084", \
                        "0.08843945789, 0.09694613067, 0.1166896523, 0.1614224026, 0.2689406362, 0.5592509772, 1.369508101", \
                        "0.1596918593, 0.1715049262, 0.1984097149, 0.2547136691, 0.3711100452, 0.6439696063, 1.393032728");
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
            capacitance : 0.01998093515;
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
                    values ("0.01595501383, 0.01710994117, 0.02108883526, 0.0343720606, 0.07903468525, 0.2355260378, 0.7928080438", \
                        "0.02188443645, 0.02294888312, 0.02670898849, 0.03978846709, 0.08468500999, 0.2415083266, 0.7989386183", \
                        "0.03346457599, 0.03512841282, 0.04021640933, 0.05350934928, 0.09820729975, 0.2553657914, 0.8130653037", \
                        "0.05097520898, 0.05374438827, 0.06218008939, 0.08338481896, 0.1305569705, 0.2876300339, 0.8456706321", \
                        "0.07769758807, 0.08227443525, 0.0962657821, 0.1314920831, 0.2032927193, 0.3629930044, 0.9210348736", \
                        "0.1199919342, 0.127056588, 0.1491096043, 0.2064331642, 0.325176443, 0.5388273001, 1.095580717", \
                        "0.1941007776, 0.2042460472, 0.2365185779, 0.3242114207, 0.5166100931, 0.8684217866, 1.500579403");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values ("0.01083373742, 0.01143853039, 0.01349684451, 0.02031601695, 0.04336500327, 0.1246257005, 0.414342347", \
                        "0.01490592385, 0.01572263157, 0.01826202126, 0.02522019122, 0.04842947728, 0.1297859762, 0.4195352127", \
                        "0.02024122587, 0.02152377827, 0.02551555496, 0.03590704231, 0.06024127701, 0.1417021299, 0.4315026365", \
                        "0.02652691512, 0.02858036956, 0.03492595593, 0.05135207429, 0.08661283817, 0.16932689, 0.4591240241", \
                        "0.03129011579, 0.03462422415, 0.04488486993, 0.0711832737, 0.126893799, 0.2337937234, 0.5230079498", \
                        "0.02695014296, 0.03233994251, 0.04892932869, 0.09139289319, 0.1804653914, 0.3481869991, 0.6713685188", \
                        "-0.005520239485, 0.002921726819, 0.02911003766, 0.09696757379, 0.2402530307, 0.5069809694, 0.9897377632");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values ("0.009683251112, 0.01105610434, 0.01594484382, 0.03338102653, 0.09565617461, 0.3180011865, 1.111828974", \
                        "0.01013548265, 0.01129772119, 0.01594478403, 0.03338090973, 0.09565556053, 0.3180012698, 1.111828885", \
                        "0.01675082864, 0.01787419438, 0.02066716142, 0.03452840791, 0.09565619548, 0.3180010431, 1.111828847", \
                        "0.02800595293, 0.02967867936, 0.03482883207, 0.0480161265, 0.09776158759, 0.3180013602, 1.111828943", \
                        "0.04849778152, 0.05128627007, 0.05962693913, 0.08022288294, 0.1250991464, 0.3185702625, 1.111828955", \
                        "0.08273699306, 0.08742093007, 0.1016900647, 0.1365916589, 0.2052358638, 0.3618321928, 1.111828979", \
                        "0.1431647268, 0.150041369, 0.1720315028, 0.2303492469, 0.3468023607, 0.5505211577, 1.15403325");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values ("0.004494522537, 0.005139846405, 0.007457025426, 0.01577795264, 0.04555464665, 0.1518726572, 0.5314586527", \
                        "0.00664126849, 0.007171264177, 0.008784178901, 0.01597166878, 0.04555285582, 0.1518726184, 0.5314585715", \
                        "0.0111852478, 0.01199657289, 0.01451614671, 0.02120456722, 0.04618373833, 0.1518727024, 0.5314586198", \
                        "0.01963168062, 0.02090615192, 0.02478694126, 0.03482463201, 0.05764412525, 0.1520235777, 0.5314586656", \
                        "0.03517052676, 0.03719921194, 0.04334245747, 0.05883247049, 0.09233989083, 0.1707119661, 0.5314586583", \
                        "0.06424403287, 0.06747831028, 0.07727755338, 0.1017448789, 0.1530399436, 0.2544888628, 0.5499313822", \
                        "0.1202209217, 0.1252005187, 0.140582147, 0.179646279, 0.2603252583, 0.414143538, 0.7126360612");
                }
            }
        }
    }
}
