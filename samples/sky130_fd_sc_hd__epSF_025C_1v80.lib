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
            capacitance : 0.002598608143;
        }
        pin ("B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002663799271;
        }
        pin ("C") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002542792759;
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
                    values ("0.03019907364, 0.03526786972, 0.04793370251, 0.07974111302, 0.1607751844, 0.3689296232, 0.9050276368", \
                        "0.03561922408, 0.04072882453, 0.05355242374, 0.08562772673, 0.1668985625, 0.375192774, 0.9113549223", \
                        "0.04916250377, 0.05416414757, 0.06692907586, 0.09918320018, 0.1807839261, 0.3893287096, 0.9256214132", \
                        "0.07663260809, 0.08380662057, 0.09903909054, 0.1311976527, 0.2129436347, 0.4218266938, 0.9583558766", \
                        "0.119868749, 0.1317133066, 0.1567513008, 0.2034952253, 0.2881373461, 0.4970327709, 1.033834115", \
                        "0.1867828705, 0.206253169, 0.2476160415, 0.3248442178, 0.4535699554, 0.6718028886, 1.208277237", \
                        "0.2920658728, 0.3225610045, 0.3886828651, 0.515053182, 0.7276779095, 1.057841715, 1.612477249");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.03398981601, 0.03970120015, 0.05416967757, 0.09092353035, 0.1850333594, 0.4271506053, 1.050897104", \
                        "0.03766225095, 0.0434730411, 0.05813204847, 0.09512384856, 0.1894139309, 0.4316269451, 1.055415823", \
                        "0.04734418399, 0.05309298769, 0.06783644579, 0.1050867177, 0.1996639774, 0.4420596826, 1.065935814", \
                        "0.06588565069, 0.07377347686, 0.09124794454, 0.1288192889, 0.2235682249, 0.4662055019, 1.090229599", \
                        "0.08968392742, 0.1017194355, 0.1280818056, 0.1803827604, 0.2797927802, 0.522244981, 1.146347629", \
                        "0.1144345517, 0.1330991686, 0.17380851, 0.2535784855, 0.3966770944, 0.6532879331, 1.276380611", \
                        "0.1260223308, 0.1546297774, 0.2173178565, 0.3404673215, 0.559218807, 0.9275603228, 1.579547068");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.02725264283, 0.03396680408, 0.05128080404, 0.09589263004, 0.2108857337, 0.5072417548, 1.270992882", \
                        "0.02725006291, 0.03396862008, 0.05128059484, 0.09589290808, 0.2108858903, 0.507241613, 1.270992884", \
                        "0.02906444109, 0.0348840351, 0.05128033151, 0.09589111068, 0.2108858786, 0.5072415555, 1.270992921", \
                        "0.04399248365, 0.04817207238, 0.0599058154, 0.09776065804, 0.2108857688, 0.5072417273, 1.270992919", \
                        "0.07426888138, 0.08096723831, 0.09548295402, 0.124947688, 0.2175704328, 0.5072414667, 1.270992825", \
                        "0.1273800891, 0.1385296184, 0.1618822261, 0.2056326135, 0.2842970756, 0.5221009939, 1.270992826", \
                        "0.2162802184, 0.2353225699, 0.2755005543, 0.3487496446, 0.4690179857, 0.6722494036, 1.29752314");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.03128660796, 0.03855851077, 0.05724146612, 0.1052985041, 0.2290400622, 0.5478730024, 1.369510179", \
                        "0.03120738307, 0.03851993743, 0.05723468324, 0.1052979025, 0.2290406965, 0.5478730359, 1.369510153", \
                        "0.03263739732, 0.03921991341, 0.05710694665, 0.1052944502, 0.229040605, 0.5478729764, 1.369509993", \
                        "0.04498153117, 0.05138068195, 0.0657612473, 0.1075170504, 0.229039828, 0.5478731179, 1.36951013", \
                        "0.06996952711, 0.07809865904, 0.09640140896, 0.1354865212, 0.2374632356, 0.5478730805, 1.369510093", \
                        "0.1152554347, 0.1273035027, 0.153402343, 0.2053880459, 0.307030344, 0.5676200365, 1.36951013", \
                        "0.1938563013, 0.2124786335, 0.2526117807, 0.3300622661, 0.4692743316, 0.7270304057, 1.40730487");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.03868893729, 0.04365208038, 0.05620660153, 0.08799307476, 0.1691064093, 0.3773748174, 0.913575199", \
                        "0.04412421905, 0.04916093154, 0.06186125557, 0.0938463175, 0.1751285926, 0.3834931674, 0.9197377178", \
                        "0.05750577912, 0.06254593731, 0.07531185018, 0.1074937405, 0.1890379444, 0.3975934508, 0.9339358209", \
                        "0.08834165782, 0.0943202171, 0.1075766417, 0.1396475715, 0.221339245, 0.4301556247, 0.9666757428", \
                        "0.1396643382, 0.1494491063, 0.1710839638, 0.2137475686, 0.2967188344, 0.5055282278, 1.042235744", \
                        "0.2199085948, 0.2360201053, 0.2717218282, 0.342005163, 0.4645929232, 0.680513061, 1.216850224", \
                        "0.3448493361, 0.3705976623, 0.4283561713, 0.5437400614, 0.7460819732, 1.068916588, 1.621279483");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.04242189067, 0.04809858577, 0.06251495206, 0.09922007655, 0.1932997231, 0.435402467, 1.05914348", \
                        "0.04655828993, 0.05233275852, 0.06692340686, 0.1038360235, 0.1980704305, 0.4402552828, 1.064032051", \
                        "0.05605249474, 0.06188860414, 0.07663894765, 0.113832486, 0.2083410277, 0.4506930941, 1.074548249", \
                        "0.07491953945, 0.08207381217, 0.09878240716, 0.1366799061, 0.2316624176, 0.4743734488, 1.098417894", \
                        "0.1030703054, 0.1136959802, 0.1372674536, 0.1855192741, 0.2851593718, 0.5287491422, 1.153301617", \
                        "0.1359667426, 0.1530028368, 0.1902322865, 0.2633518207, 0.3962255684, 0.6531249615, 1.279363153", \
                        "0.1592167997, 0.1868706584, 0.2469757154, 0.3635158222, 0.5678679082, 0.91262936, 1.567472837");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.03307297343, 0.03980964732, 0.0571725726, 0.1018870002, 0.2170345837, 0.513573413, 1.277517665", \
                        "0.03307290162, 0.0398133923, 0.05717116742, 0.1018869394, 0.2170343495, 0.5135736088, 1.277517553", \
                        "0.03341564775, 0.03984368516, 0.05717349556, 0.1018886408, 0.2170346126, 0.5135736238, 1.27751753", \
                        "0.04466958371, 0.04940162985, 0.06292721246, 0.1028757391, 0.2170349356, 0.5135734672, 1.277517521", \
                        "0.07493691457, 0.08158367853, 0.09612181021, 0.1267485583, 0.2224780208, 0.5135736098, 1.277517632", \
                        "0.1286327162, 0.1394289855, 0.1624003137, 0.2061070762, 0.2858063788, 0.5272065233, 1.277517546", \
                        "0.2190588738, 0.2376687797, 0.2769931395, 0.3493801668, 0.4695402784, 0.6740446537, 1.303010853");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.03131357465, 0.03857089945, 0.05724475752, 0.1052980912, 0.2290402423, 0.5478727515, 1.369509942", \
                        "0.03132161292, 0.03857226046, 0.05724516461, 0.1052985447, 0.2290402431, 0.5478731099, 1.369510141", \
                        "0.03198730823, 0.03885853733, 0.05728542311, 0.1052989017, 0.2290406252, 0.547873038, 1.369510125", \
                        "0.04054816703, 0.04670672669, 0.06238962729, 0.1067447886, 0.2290403116, 0.5478731019, 1.369510124", \
                        "0.06130066794, 0.06848130583, 0.08545247772, 0.1252705409, 0.2344728028, 0.5478730326, 1.369510112", \
                        "0.1022364339, 0.1120276119, 0.1341282298, 0.1810213098, 0.2830860485, 0.5606585632, 1.369510128", \
                        "0.1778416284, 0.1920912866, 0.2240657824, 0.2890485524, 0.4139342428, 0.6737894676, 1.393914854");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.04291172505, 0.04802506941, 0.06086780129, 0.09307639853, 0.1746509258, 0.3833263993, 0.9198466229", \
                        "0.04860939625, 0.05376162886, 0.06667123968, 0.09896343129, 0.180608137, 0.389322772, 0.925860977", \
                        "0.06228680339, 0.06746367827, 0.08043911546, 0.1128491944, 0.1946233514, 0.4034272064, 0.9400104899", \
                        "0.0947527979, 0.1002212315, 0.1129891119, 0.1453505424, 0.2272082366, 0.4361275991, 0.972790613", \
                        "0.1519036656, 0.1607079204, 0.180541975, 0.2207266973, 0.3029558, 0.5117913926, 1.048496816", \
                        "0.2420275626, 0.2564078832, 0.288904552, 0.3547269619, 0.4728630925, 0.6871589244, 1.223398447", \
                        "0.3825392839, 0.4056165643, 0.4582753374, 0.5662169233, 0.7608284141, 1.077702831, 1.628217401");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.04509227976, 0.05074466421, 0.06512666679, 0.1018000936, 0.1958603068, 0.4379526789, 1.061689538", \
                        "0.0493498573, 0.05509179521, 0.06963266677, 0.1064955892, 0.2006974947, 0.4428665824, 1.066636711", \
                        "0.05818186962, 0.06397657992, 0.07866138803, 0.1157798313, 0.210233232, 0.4525563622, 1.076399302", \
                        "0.07524486871, 0.08179671565, 0.09764634251, 0.1352240932, 0.2300271136, 0.4726390845, 1.096638668", \
                        "0.1024468243, 0.111316681, 0.1315622581, 0.1759189141, 0.2743683416, 0.5175573109, 1.141927448", \
                        "0.1362670654, 0.1504637566, 0.1818088618, 0.2445506332, 0.3656273072, 0.6201852323, 1.245621132", \
                        "0.1605907146, 0.1844883736, 0.2365169708, 0.3375403012, 0.515670062, 0.8317935069, 1.483044084");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.03868013421, 0.04541660693, 0.06275253299, 0.1074203358, 0.2225763068, 0.5192249955, 1.28335086", \
                        "0.0386732687, 0.04541174499, 0.06275214277, 0.1074202948, 0.222576673, 0.5192250184, 1.283350924", \
                        "0.03849199226, 0.04527587956, 0.06273068736, 0.1074203481, 0.2225768438, 0.5192250186, 1.283350955", \
                        "0.04685187189, 0.05215700971, 0.06671961018, 0.1079303645, 0.2225772647, 0.5192250134, 1.283350954", \
                        "0.07663741653, 0.08312114949, 0.09745888153, 0.1291066282, 0.2271470175, 0.519224941, 1.283350905", \
                        "0.1305221369, 0.1409305323, 0.1634193676, 0.2069001371, 0.2875146555, 0.5319223449, 1.283350962", \
                        "0.2225332332, 0.2403502541, 0.2785034563, 0.3499518955, 0.470043504, 0.6758101024, 1.308032689");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.03131558263, 0.0385735577, 0.05724437365, 0.1052983586, 0.2290397797, 0.5478721339, 1.369510016", \
                        "0.03132068078, 0.03857241475, 0.05724615913, 0.1052976274, 0.2290404876, 0.5478728413, 1.369510199", \
                        "0.03156431183, 0.0386941804, 0.05726422006, 0.1052986234, 0.229040424, 0.5478731164, 1.36951012", \
                        "0.03703108634, 0.04359618864, 0.06048414606, 0.1062967965, 0.2290404936, 0.5478728682, 1.369510059", \
                        "0.05276160388, 0.05963395092, 0.07671196474, 0.1193258409, 0.2334687759, 0.547872856, 1.369510113", \
                        "0.08843943564, 0.09694611979, 0.1166896659, 0.1614224908, 0.2689409043, 0.5592517388, 1.369510128", \
                        "0.1596917997, 0.1715048764, 0.1984096751, 0.2547136794, 0.371110227, 0.6439702436, 1.393034645");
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
            capacitance : 0.01998093838;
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
                    values ("0.01595491905, 0.0171098356, 0.02108868815, 0.03437177198, 0.0790339038, 0.2355235279, 0.7927993725", \
                        "0.02188432576, 0.02294876178, 0.02670882633, 0.03978816565, 0.08468422133, 0.2415058065, 0.7989299333", \
                        "0.03346435909, 0.03512818836, 0.04021616957, 0.0535090253, 0.09820648568, 0.2553632459, 0.813056593", \
                        "0.05097477986, 0.05374395401, 0.06217963189, 0.0833843032, 0.1305561063, 0.2876274306, 0.8456618611", \
                        "0.07769673573, 0.08227357108, 0.0962648756, 0.1314910808, 0.203291512, 0.3629902801, 0.9210259701", \
                        "0.1199902794, 0.1270548951, 0.1491078038, 0.2064311508, 0.3251740866, 0.538824275, 1.095571518", \
                        "0.1940975522, 0.2042427522, 0.2365150819, 0.3242074284, 0.5166053568, 0.8684160451, 1.500569595");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values ("0.01083373065, 0.01143852416, 0.01349683908, 0.02031601122, 0.04336498618, 0.1246256359, 0.4143421104", \
                        "0.01490592756, 0.01572263497, 0.0182620238, 0.02522019164, 0.04842946698, 0.1297859188, 0.4195349837", \
                        "0.02024125524, 0.02152380706, 0.0255155813, 0.03590706205, 0.06024128248, 0.1417020894, 0.4315024248", \
                        "0.02652699777, 0.02858045157, 0.03492603586, 0.05135214637, 0.08661288551, 0.1693268878, 0.4591238521", \
                        "0.03129033116, 0.03462443269, 0.04488507265, 0.07118346545, 0.1268939632, 0.2337938067, 0.5230078682", \
                        "0.02695073029, 0.0323405146, 0.04892986897, 0.09139337999, 0.1804658306, 0.3481873453, 0.6713686391", \
                        "-0.00551857149, 0.002923352436, 0.02911155433, 0.0969688873, 0.2402541491, 0.5069819473, 0.9897384231");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values ("0.009683171895, 0.01105600478, 0.01594467301, 0.03338062464, 0.0956549309, 0.317996955, 1.111814105", \
                        "0.01013542743, 0.01129764582, 0.01594460755, 0.03338049652, 0.09565431177, 0.3179970406, 1.111814022", \
                        "0.01675076081, 0.01787412818, 0.02066706039, 0.0345280591, 0.09565495759, 0.3179968092, 1.111813985", \
                        "0.02800578625, 0.02967853228, 0.03482866144, 0.0480158903, 0.09776043186, 0.3179971369, 1.111814077", \
                        "0.04849745601, 0.05128596333, 0.05962658085, 0.08022244416, 0.1250983311, 0.3185661084, 1.111814078", \
                        "0.08273646716, 0.08742035943, 0.1016894169, 0.1365908414, 0.2052347227, 0.3618288544, 1.111814106", \
                        "0.1431639271, 0.1500405036, 0.1720304293, 0.2303477565, 0.3468003058, 0.5505180659, 1.154019813");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values ("0.004494520116, 0.005139843749, 0.007457022782, 0.01577794858, 0.04555463798, 0.1518726323, 0.5314585704", \
                        "0.006641266462, 0.007171261354, 0.008784175231, 0.01597166374, 0.04555284714, 0.1518725936, 0.5314584894", \
                        "0.01118524659, 0.01199656737, 0.01451614023, 0.02120455562, 0.04618372687, 0.1518726775, 0.5314585376", \
                        "0.01963167285, 0.02090614363, 0.02478693209, 0.03482461819, 0.05764409699, 0.1520235508, 0.5314585833", \
                        "0.03517050196, 0.03719919403, 0.04334244081, 0.05883245096, 0.09233985125, 0.1707119051, 0.531458576", \
                        "0.06424398561, 0.06747825749, 0.07727750059, 0.1017448316, 0.1530398928, 0.2544887398, 0.5499312481", \
                        "0.1202207868, 0.1252003918, 0.1405819953, 0.17964613, 0.260325146, 0.4141433848, 0.7126357098");
                }
            }
        }
    }
}
