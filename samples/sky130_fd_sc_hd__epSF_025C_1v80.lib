library ("sky130_fd_sc_hd__epSF_025C_1v80") {
    /* sample: written by the default job (100 dies, seed 1), commit b947d51 */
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
            capacitance : 0.001766173194;
        }
        pin ("A1") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002134935955;
        }
        pin ("S") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.004082628186;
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
                    values ("0.1000611794, 0.1074939079, 0.1241501244, 0.1624939987, 0.2562191304, 0.4999404103, 1.144297604", \
                        "0.1052307069, 0.1126635036, 0.1293190756, 0.167618207, 0.2613606866, 0.5050925591, 1.149483375", \
                        "0.117009826, 0.1244418843, 0.1410927173, 0.1792797187, 0.2730246608, 0.5168007581, 1.16122598", \
                        "0.1443644973, 0.1517679337, 0.1683565949, 0.2063179711, 0.300044762, 0.5439555303, 1.188498846", \
                        "0.200484934, 0.2083002203, 0.2254658343, 0.2635982069, 0.3568785218, 0.6010232708, 1.245926584", \
                        "0.2844070185, 0.2938837083, 0.3131980984, 0.3529530844, 0.4469654867, 0.6915880189, 1.336501069", \
                        "0.395805238, 0.4088236762, 0.4342578099, 0.4799187624, 0.5760975433, 0.8202251926, 1.465823813");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.2388185078, 0.2480442025, 0.266948258, 0.3026733306, 0.3699325483, 0.5095073822, 0.8475547613", \
                        "0.2427691295, 0.251994537, 0.2708990624, 0.3066303271, 0.3738966657, 0.5134800287, 0.8515424083", \
                        "0.2530651791, 0.2622805324, 0.2811691805, 0.3168910077, 0.3841601535, 0.523749377, 0.8618284822", \
                        "0.280245776, 0.2894570126, 0.3083337003, 0.3440267381, 0.411277879, 0.550877283, 0.8889841141", \
                        "0.3486631106, 0.3578697234, 0.3767274929, 0.4123688016, 0.4795906969, 0.619200617, 0.957367502", \
                        "0.507296728, 0.5170257139, 0.5366600886, 0.5730689546, 0.6407767963, 0.7806750868, 1.118917801", \
                        "0.7776432981, 0.79029893, 0.815411552, 0.8596712231, 0.9355572886, 1.081669253, 1.422565491");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.02994442138, 0.03658206362, 0.0534530188, 0.09873355064, 0.2254621194, 0.5710128531, 1.488824356", \
                        "0.02995269495, 0.03658316948, 0.05345380785, 0.09873326676, 0.2254619922, 0.5710129699, 1.488826463", \
                        "0.0299418056, 0.03658291243, 0.05345936401, 0.09874616355, 0.2254639076, 0.5710128904, 1.488825817", \
                        "0.03006619369, 0.0367073425, 0.05358095175, 0.09882593832, 0.2254801099, 0.5710112614, 1.488825794", \
                        "0.03487787697, 0.04093390569, 0.05682498799, 0.1005704503, 0.225832149, 0.5710006471, 1.488821643", \
                        "0.04786803826, 0.05360214344, 0.06726881234, 0.1070787116, 0.2288803511, 0.5718020876, 1.488813416", \
                        "0.0703147659, 0.07791814004, 0.09192236931, 0.1256907677, 0.2354096121, 0.5732668463, 1.490152124");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.03955153805, 0.04604828825, 0.06102484512, 0.0918206218, 0.1531157618, 0.3031596035, 0.7236242656", \
                        "0.03955243514, 0.04604687168, 0.06102490077, 0.09181906133, 0.1531133362, 0.3031586584, 0.7236232586", \
                        "0.03955270952, 0.04604781578, 0.06102524073, 0.09182161163, 0.1531133351, 0.3031580992, 0.7236244258", \
                        "0.0395523309, 0.0460499163, 0.06103125003, 0.091845338, 0.1531341296, 0.3031626117, 0.7236257129", \
                        "0.03957065547, 0.0460832871, 0.06109961235, 0.0919640337, 0.1532341056, 0.3031896977, 0.7236261352", \
                        "0.0465174505, 0.05284651784, 0.06731684766, 0.09723453591, 0.15660414, 0.3044746804, 0.7238699615", \
                        "0.06700024033, 0.0745425288, 0.09105453126, 0.1242175533, 0.1825082287, 0.3216855583, 0.7300286492");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.1031560561, 0.1105870781, 0.1272365291, 0.1654555266, 0.2591975904, 0.5029190999, 1.147267617", \
                        "0.1081962745, 0.1156271945, 0.1322760782, 0.1704365829, 0.264199048, 0.507931953, 1.152313199", \
                        "0.1197756715, 0.1272057801, 0.1438510246, 0.1818705091, 0.2756347954, 0.5194156443, 1.163827238", \
                        "0.1468850749, 0.1542909318, 0.1708797351, 0.2086365451, 0.3023749967, 0.5462956562, 1.190829311", \
                        "0.2031157785, 0.2109386313, 0.2281336335, 0.2662950753, 0.3595906337, 0.6037633709, 1.24869025", \
                        "0.287385702, 0.2968354878, 0.3161234072, 0.3559000197, 0.4500580837, 0.6948551199, 1.339788917", \
                        "0.3995040512, 0.4124768705, 0.4378281956, 0.4834075693, 0.5788902784, 0.8232188893, 1.469314447");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.2471896334, 0.2564310766, 0.2753557588, 0.3111068507, 0.378385851, 0.5179515781, 0.8560038463", \
                        "0.2507250713, 0.2599610993, 0.2788849413, 0.3146428655, 0.3819310947, 0.5215078878, 0.8595822309", \
                        "0.2603459749, 0.2695697026, 0.2884738914, 0.3242184469, 0.3915072291, 0.531101595, 0.8691910743", \
                        "0.2867228251, 0.2959413321, 0.314832445, 0.3505455976, 0.4178113596, 0.557409753, 0.8955306295", \
                        "0.3544946887, 0.3637088665, 0.3825804122, 0.4182393421, 0.4854716747, 0.6250952223, 0.9632554798", \
                        "0.5130408521, 0.5227739209, 0.5424339025, 0.5788257986, 0.6465198783, 0.7864072876, 1.124671144", \
                        "0.7838084953, 0.7964572455, 0.8215574179, 0.8658086393, 0.9417537089, 1.088094379, 1.429388595");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.03007779053, 0.03668864519, 0.053513451, 0.09874736721, 0.2254592369, 0.5710472452, 1.488859831", \
                        "0.03007922734, 0.03668739645, 0.05351438279, 0.09874745916, 0.2254588967, 0.5710476852, 1.488860994", \
                        "0.03008852914, 0.03669323939, 0.05352039107, 0.0987582754, 0.225461639, 0.5710474054, 1.488861716", \
                        "0.03020091462, 0.03681723969, 0.05364147581, 0.09883990594, 0.2254786312, 0.5710456424, 1.488861496", \
                        "0.03503798147, 0.04108995744, 0.05698067377, 0.1006623312, 0.2258435353, 0.5710319615, 1.488856078", \
                        "0.04808048292, 0.05379341149, 0.06739757678, 0.107234459, 0.2291838529, 0.5719861494, 1.488845493", \
                        "0.07068920699, 0.07828097033, 0.09215703304, 0.1258151989, 0.2355899248, 0.573659095, 1.490470555");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.03953812719, 0.04602385844, 0.06103401645, 0.09245521777, 0.1542799487, 0.3040033437, 0.7239135984", \
                        "0.03953878165, 0.04602280418, 0.06103549827, 0.09245458411, 0.1542769983, 0.3040022154, 0.7239150526", \
                        "0.03953773521, 0.04602038341, 0.06103697909, 0.09245748665, 0.1542778713, 0.3040021498, 0.7239152216", \
                        "0.03953878139, 0.04602315165, 0.06104171231, 0.09248197385, 0.1543024171, 0.3040077699, 0.7239150193", \
                        "0.0395542614, 0.0460544019, 0.06110677028, 0.09259837826, 0.1544061246, 0.3040359204, 0.7239177394", \
                        "0.04646003952, 0.05279268559, 0.06732890317, 0.09786862311, 0.1577920594, 0.3053369687, 0.7241664717", \
                        "0.06691370106, 0.07444097826, 0.09093867061, 0.1248421284, 0.1843033767, 0.3234093428, 0.7308872136");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.1095462114, 0.1169768936, 0.13362538, 0.1714147512, 0.2648132014, 0.5087731692, 1.153348513", \
                        "0.1147327354, 0.1221630168, 0.1388117017, 0.1766024992, 0.2700161889, 0.5139837203, 1.158596171", \
                        "0.1258132442, 0.1332434778, 0.1498906202, 0.1876682488, 0.2810835587, 0.5250802427, 1.169707708", \
                        "0.1506925088, 0.1581078241, 0.1747178484, 0.21242084, 0.3057993449, 0.5498804165, 1.194578427", \
                        "0.2022454709, 0.2100336043, 0.2271989527, 0.2653592582, 0.35873657, 0.6029019245, 1.247747227", \
                        "0.2888265122, 0.2977592614, 0.3166251297, 0.3564040527, 0.4506580734, 0.6953461512, 1.340293487", \
                        "0.4150567423, 0.4268194114, 0.4502759132, 0.4945844422, 0.5903450628, 0.8349193213, 1.480790648");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.2633844185, 0.2726084532, 0.2915049839, 0.3272313924, 0.3944949164, 0.534045849, 0.8720018459", \
                        "0.2678214549, 0.2770465515, 0.2959511703, 0.3316897432, 0.3989652313, 0.5385289049, 0.8766008516", \
                        "0.2791031851, 0.2883185413, 0.3072092946, 0.3429404975, 0.4102202776, 0.5497911153, 0.8878821905", \
                        "0.305234091, 0.314445377, 0.3333236914, 0.3690291083, 0.4362921027, 0.5758681345, 0.9139673673", \
                        "0.3669467865, 0.3761551348, 0.3950195435, 0.4306851362, 0.497928502, 0.6375305541, 0.9756628388", \
                        "0.5054095137, 0.5151039578, 0.5348019096, 0.5714657384, 0.6393922064, 0.7793756453, 1.117604325", \
                        "0.7567963682, 0.7681511251, 0.79100272, 0.8328068298, 0.9078149188, 1.054505124, 1.396027884");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.02668566392, 0.03340202234, 0.05055834251, 0.09681346017, 0.2251209928, 0.5710469609, 1.488861666", \
                        "0.02668729606, 0.03340373091, 0.05055779391, 0.09681516905, 0.2251209186, 0.5710480488, 1.488860822", \
                        "0.02668680628, 0.03340344707, 0.05055805346, 0.0968174132, 0.2251211245, 0.5710477177, 1.488860986", \
                        "0.02668636039, 0.03341131022, 0.0505755154, 0.09683473044, 0.2251230616, 0.5710469848, 1.488861271", \
                        "0.02870970248, 0.03537861532, 0.05231892857, 0.0978048959, 0.2252803057, 0.5710526352, 1.488862886", \
                        "0.03464887788, 0.04118486026, 0.05744401049, 0.1013994128, 0.2273020867, 0.5717842236, 1.488888639", \
                        "0.04805067603, 0.05511124261, 0.07076829917, 0.110686151, 0.2303414632, 0.5730872822, 1.490085634");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.03929322381, 0.04493827332, 0.05717463475, 0.08319969022, 0.1422236685, 0.2946061082, 0.7211550064", \
                        "0.03929158842, 0.04493567451, 0.05717473072, 0.08320129793, 0.1422233236, 0.2946055924, 0.7211542982", \
                        "0.03929168993, 0.04493643008, 0.05717549997, 0.08320204693, 0.1422223108, 0.2946049998, 0.7211545546", \
                        "0.03929396658, 0.04493922635, 0.05717580748, 0.08320875835, 0.1422308315, 0.2946075655, 0.7211553375", \
                        "0.03929635699, 0.0449446988, 0.05719668085, 0.0832580655, 0.1422727141, 0.2946187626, 0.7211583004", \
                        "0.0426278685, 0.0483051683, 0.06045365386, 0.08584986028, 0.1437272324, 0.2951702037, 0.7212531949", \
                        "0.05324866309, 0.05949641956, 0.07270156689, 0.09968055475, 0.1581720364, 0.3062950171, 0.7256163252");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.1718241546, 0.1792767238, 0.1959470045, 0.2336994668, 0.3269964132, 0.5709746172, 1.215636787", \
                        "0.1770490714, 0.1845018554, 0.2011721582, 0.2389257474, 0.3322262279, 0.5762038605, 1.220923633", \
                        "0.1910425523, 0.1984948742, 0.2151649366, 0.2529205514, 0.3462288064, 0.5902031185, 1.234942181", \
                        "0.2251407635, 0.2325930163, 0.2492627062, 0.2870213474, 0.380343533, 0.6243214648, 1.269059084", \
                        "0.2973925849, 0.3048504906, 0.3215270826, 0.3592890981, 0.4526324585, 0.6966399416, 1.341361058", \
                        "0.4195168883, 0.4270121624, 0.4437174966, 0.4814073792, 0.5745022541, 0.818540712, 1.463283727", \
                        "0.616979938, 0.6246367412, 0.6415810933, 0.6794977457, 0.7727550708, 1.016497527, 1.660923916");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.2643453707, 0.2735617851, 0.2924297414, 0.3280839993, 0.395269817, 0.5348104134, 0.8728171673", \
                        "0.2707247956, 0.2799487441, 0.2988404188, 0.3345261604, 0.4017356572, 0.5413041982, 0.8793977679", \
                        "0.2833192499, 0.2925429043, 0.3114432765, 0.3471566494, 0.4143925429, 0.5539811267, 0.8921267233", \
                        "0.307107073, 0.316327911, 0.3352237545, 0.3709404951, 0.4381909018, 0.5777853037, 0.9159370161", \
                        "0.3431852092, 0.3524075463, 0.3713065351, 0.4070289584, 0.4742799655, 0.6138699415, 0.951994166", \
                        "0.3982733587, 0.4073945387, 0.4260896454, 0.4614379067, 0.5280142159, 0.6669128039, 1.004969479", \
                        "0.4684598146, 0.4776391829, 0.4964485969, 0.532002059, 0.5989722238, 0.7379671176, 1.07460294");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.02684582551, 0.03355518112, 0.05068952199, 0.09689018461, 0.2251146391, 0.571013022, 1.488824381", \
                        "0.02683602587, 0.03355035421, 0.05069053588, 0.09688953389, 0.2251152557, 0.5710132575, 1.48882585", \
                        "0.02683488754, 0.03354929766, 0.05068760286, 0.09688812146, 0.2251146103, 0.5710138217, 1.488810105", \
                        "0.02683267048, 0.03354834603, 0.05068628826, 0.09688490116, 0.2251140531, 0.5710121126, 1.488825368", \
                        "0.02689057322, 0.03359611225, 0.05072143719, 0.09690563639, 0.2251165055, 0.5710141528, 1.488825226", \
                        "0.02713412789, 0.033816394, 0.05085333985, 0.0967790685, 0.2248656124, 0.5710011403, 1.488826533", \
                        "0.02802343849, 0.0346873958, 0.0516394655, 0.09737069619, 0.2249856178, 0.5703405276, 1.488445667");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.03932516393, 0.04497020004, 0.05720580447, 0.08323513858, 0.1422331964, 0.2945654987, 0.7210867743", \
                        "0.03933739188, 0.04498329353, 0.05722055252, 0.08325454481, 0.1422605919, 0.2946062868, 0.7211489318", \
                        "0.03934127406, 0.04498777367, 0.05722523383, 0.08325700678, 0.1422645352, 0.294615459, 0.7211629376", \
                        "0.03934205689, 0.04498863644, 0.05722612531, 0.08325592763, 0.1422627795, 0.2946150018, 0.7211808986", \
                        "0.03934029244, 0.04498473289, 0.05721472294, 0.08324001712, 0.1422516948, 0.2946131146, 0.7211798866", \
                        "0.03879389403, 0.04438604345, 0.05650946566, 0.08229977631, 0.1409070406, 0.2937065157, 0.7210499208", \
                        "0.03913244804, 0.04475714455, 0.05694857212, 0.08288506267, 0.1416370432, 0.2932848662, 0.7184575985");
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
            capacitance : 0.002086443639;
            timing () {
                related_pin : "CLK";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10;
                rise_constraint ("wacor_pulse_3") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.1665307818, 0.8333333333, 2.5");
                }
                fall_constraint ("wacor_pulse_3") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.2210509883, 0.8333333333, 2.5");
                }
            }
        }
        pin ("D") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.001846334148;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("wacor_constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.07684428793, 0.2277618042, 0.389875475", \
                        "-0.02454547007, 0.1164332132, 0.2599793866", \
                        "-0.1046146504, 0.02979751505, 0.1651426124");
                }
                fall_constraint ("wacor_constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.1042784602, 0.3316440823, 0.6662968118", \
                        "-0.04847549912, 0.1718805421, 0.5003767031", \
                        "-0.2035212134, 0.01389645119, 0.3346997191");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("wacor_constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.03612217906, -0.1714017253, -0.2951356343", \
                        "0.05411987263, -0.07743305826, -0.1999488418", \
                        "0.1254387953, -0.003413349277, -0.1271227805");
                }
                fall_constraint ("wacor_constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.01422373069, -0.2175245176, -0.4656041608", \
                        "0.121996733, -0.08725923806, -0.3651115609", \
                        "0.261132802, 0.05071745753, -0.2357116451");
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
                    values ("0.2672736138, 0.2733564285, 0.2874822938, 0.3219139723, 0.4102096261, 0.6394838198, 1.238880925", \
                        "0.2725288064, 0.2786113705, 0.2927368765, 0.3271698345, 0.4154684908, 0.6447677989, 1.244222318", \
                        "0.2847684406, 0.290850953, 0.3049769639, 0.3394097005, 0.4277094539, 0.6570192146, 1.256532322", \
                        "0.3134288588, 0.3195120499, 0.3336383201, 0.3680712518, 0.4563716574, 0.6856867359, 1.285234157", \
                        "0.373379754, 0.3794636989, 0.3935907576, 0.4280227788, 0.5163246485, 0.7456415966, 1.345194229", \
                        "0.4715422598, 0.4776293475, 0.4917464716, 0.5261676912, 0.6144534729, 0.8438027477, 1.443362537", \
                        "0.6217997436, 0.6279046114, 0.6420496746, 0.6764624836, 0.7647256812, 0.9940670373, 1.593665019");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.282608953, 0.2874074792, 0.2976224904, 0.3187717911, 0.3661952563, 0.4853843992, 0.7968538471", \
                        "0.2878237363, 0.2926228762, 0.3028314369, 0.3239876537, 0.3714137181, 0.4906269101, 0.802156417", \
                        "0.2999527814, 0.30475232, 0.3149619136, 0.336116893, 0.3835445291, 0.5027673024, 0.8143565749", \
                        "0.3283365701, 0.3331356138, 0.3433468228, 0.3645020127, 0.4119295455, 0.5311568378, 0.8427885945", \
                        "0.3874663128, 0.3922673967, 0.4024769545, 0.4236333185, 0.4710686579, 0.5902941746, 0.9019532008", \
                        "0.4832009643, 0.4880014061, 0.4982131602, 0.5193693946, 0.566809544, 0.6860511899, 0.997722291", \
                        "0.627417289, 0.6322207713, 0.6424365237, 0.6635974721, 0.7110332005, 0.8302698173, 1.141956935");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.02203655505, 0.0280045469, 0.04442284228, 0.09033457046, 0.2140481598, 0.5395624113, 1.393315459", \
                        "0.02203948948, 0.02800271146, 0.04442448732, 0.09033471355, 0.214072226, 0.5395780931, 1.393315497", \
                        "0.02204446169, 0.02799784995, 0.04442563671, 0.09033648551, 0.2140478439, 0.5395880209, 1.393314734", \
                        "0.02204613867, 0.02800573035, 0.04442743639, 0.09033709824, 0.2140806137, 0.5395879568, 1.393315013", \
                        "0.02205495808, 0.02800695311, 0.04443101001, 0.09033887364, 0.2140794429, 0.5395622924, 1.393315604", \
                        "0.02210175638, 0.02805343223, 0.0444543083, 0.09034749041, 0.214083393, 0.5395898245, 1.393339714", \
                        "0.02225184511, 0.02817768725, 0.04452980145, 0.09037399501, 0.2140875436, 0.5395891085, 1.3933395");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.01625261921, 0.01981664589, 0.02827727059, 0.04921505565, 0.105365937, 0.2591670778, 0.6672278124", \
                        "0.01625060876, 0.0198249872, 0.02827911508, 0.04921388141, 0.1053687605, 0.2591708151, 0.6672224968", \
                        "0.01624929732, 0.0198259782, 0.02827889235, 0.04921345126, 0.105368213, 0.2591667224, 0.667222386", \
                        "0.01625391073, 0.01981819824, 0.02827956792, 0.0492157487, 0.1053694168, 0.2591665428, 0.6672245444", \
                        "0.01625340592, 0.01982657231, 0.02828141566, 0.04921516132, 0.1053683739, 0.2591652694, 0.6672228804", \
                        "0.01625976813, 0.01983015271, 0.02828637113, 0.04921793205, 0.1053707356, 0.2591694508, 0.6672274769", \
                        "0.01627447487, 0.01984303046, 0.02829931949, 0.04922777422, 0.1053745736, 0.259168289, 0.6672300504");
                }
            }
        }
    }
}
