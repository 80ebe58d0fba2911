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
                    values ("0.1000611794, 0.1074939079, 0.1241501249, 0.1624939987, 0.2562191304, 0.4999454763, 1.144373576", \
                        "0.1052307069, 0.1126635036, 0.1293190757, 0.167618207, 0.2613606866, 0.5050935433, 1.149513362", \
                        "0.117009826, 0.1244418843, 0.1410927173, 0.1792797187, 0.2730246608, 0.5168006331, 1.161234179", \
                        "0.1443644973, 0.1517679337, 0.1683565949, 0.2063179711, 0.300044762, 0.5439548304, 1.188497539", \
                        "0.200484934, 0.2083002203, 0.2254658343, 0.2635982069, 0.3568785218, 0.6010228039, 1.24592284", \
                        "0.2844070185, 0.2938837083, 0.3131980984, 0.3529530844, 0.4469654867, 0.6915867687, 1.336502802", \
                        "0.395805238, 0.4088236762, 0.4342578099, 0.4799187625, 0.5760975433, 0.8202251203, 1.465813974");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.2388185078, 0.2480441903, 0.266948258, 0.3026733424, 0.3699325601, 0.5095165118, 0.847650458", \
                        "0.2427691295, 0.2519945332, 0.2708990624, 0.3066303308, 0.3738966695, 0.5134839082, 0.8516183591", \
                        "0.2530651791, 0.2622805316, 0.2811691805, 0.3168910085, 0.3841601543, 0.5237501476, 0.8618845645", \
                        "0.2802457761, 0.2894570125, 0.3083337004, 0.3440267382, 0.4112778791, 0.550872842, 0.8890122215", \
                        "0.3486631106, 0.3578697234, 0.3767274929, 0.4123688016, 0.479590697, 0.619216471, 0.9573885096", \
                        "0.507296728, 0.5170257139, 0.5366600886, 0.5730689546, 0.6407767963, 0.7806715325, 1.118921966", \
                        "0.7776432981, 0.79029893, 0.815411552, 0.8596712231, 0.9355572886, 1.081666461, 1.422532928");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.02994442138, 0.03658206362, 0.05345301879, 0.09873355064, 0.2254621194, 0.5710129827, 1.488825059", \
                        "0.02995269495, 0.03658316948, 0.05345380785, 0.09873326676, 0.2254619922, 0.5710123287, 1.488821125", \
                        "0.0299418056, 0.03658291243, 0.05345936401, 0.09874616354, 0.2254639076, 0.5710128994, 1.488825237", \
                        "0.03006619368, 0.0367073425, 0.05358095175, 0.09882593832, 0.2254801099, 0.5710111692, 1.488824659", \
                        "0.03487787697, 0.04093390569, 0.05682498798, 0.1005704503, 0.225832149, 0.5710007001, 1.488820578", \
                        "0.04786803826, 0.05360214344, 0.06726881234, 0.1070787116, 0.228880351, 0.5718022207, 1.488813289", \
                        "0.0703147659, 0.07791814004, 0.09192236931, 0.1256907677, 0.2354096121, 0.5732671708, 1.490151447");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.03955153805, 0.04604828825, 0.06102484513, 0.09182062181, 0.1531157618, 0.3031608088, 0.7236263525", \
                        "0.03955243514, 0.04604687169, 0.06102490078, 0.09181906134, 0.1531133362, 0.3031595399, 0.7236257962", \
                        "0.03955270952, 0.04604781578, 0.06102524074, 0.09182161164, 0.1531133351, 0.3031583492, 0.7236259374", \
                        "0.0395523309, 0.04604991631, 0.06103125003, 0.091845338, 0.1531341296, 0.3031635238, 0.7236262992", \
                        "0.03957065547, 0.0460832871, 0.06109961235, 0.0919640337, 0.1532341056, 0.30319048, 0.7236287992", \
                        "0.0465174505, 0.05284651785, 0.06731684767, 0.09723453592, 0.15660414, 0.3044756579, 0.7238716698", \
                        "0.06700024033, 0.07454252881, 0.09105453127, 0.1242175533, 0.1825082287, 0.3216855714, 0.7300301311");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.103156056, 0.1105870781, 0.1272365297, 0.1654555266, 0.2591975904, 0.5029224909, 1.147340856", \
                        "0.1081962745, 0.1156271945, 0.1322760783, 0.1704365829, 0.264199048, 0.5079332757, 1.152340802", \
                        "0.1197756715, 0.1272057801, 0.1438510246, 0.1818705091, 0.2756347954, 0.5194158359, 1.163836059", \
                        "0.1468850749, 0.1542909318, 0.1708797351, 0.2086365451, 0.3023749967, 0.5462945638, 1.190828647", \
                        "0.2031157785, 0.2109386313, 0.2281336335, 0.2662950753, 0.3595906337, 0.603763205, 1.24868687", \
                        "0.287385702, 0.2968354878, 0.3161234072, 0.3559000197, 0.4500580837, 0.6948531552, 1.339793964", \
                        "0.3995040512, 0.4124768705, 0.4378281957, 0.4834075693, 0.5788902784, 0.8232167412, 1.469359242");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.2471896648, 0.2564311079, 0.2753557588, 0.3111068508, 0.378385851, 0.5179656415, 0.8561083926", \
                        "0.250725081, 0.2599611089, 0.2788849413, 0.3146428655, 0.3819310947, 0.5215155737, 0.8596586597", \
                        "0.2603459769, 0.2695697045, 0.2884738914, 0.3242184469, 0.3915072292, 0.531094746, 0.8692382758", \
                        "0.2867228253, 0.2959413323, 0.314832445, 0.3505455976, 0.4178113596, 0.5574035336, 0.8955516046", \
                        "0.3544946887, 0.3637088665, 0.3825804123, 0.4182393421, 0.4854716747, 0.6250930534, 0.9632742248", \
                        "0.5130408521, 0.5227739209, 0.5424339025, 0.5788257986, 0.6465198783, 0.7864049445, 1.124668694", \
                        "0.7838084953, 0.7964572455, 0.8215574179, 0.8658086392, 0.9417537089, 1.088093424, 1.429357466");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.03007779053, 0.03668864519, 0.053513451, 0.0987473672, 0.2254592369, 0.5710463603, 1.488856716", \
                        "0.03007922734, 0.03668739645, 0.05351438279, 0.09874745916, 0.2254588967, 0.5710471491, 1.488860696", \
                        "0.03008852914, 0.03669323939, 0.05352039107, 0.09875827539, 0.225461639, 0.5710476392, 1.488860796", \
                        "0.03020091461, 0.03681723969, 0.05364147581, 0.09883990594, 0.2254786312, 0.5710455901, 1.488860358", \
                        "0.03503798146, 0.04108995743, 0.05698067377, 0.1006623312, 0.2258435353, 0.5710320954, 1.488854889", \
                        "0.04808048292, 0.05379341149, 0.06739757678, 0.107234459, 0.2291838529, 0.5719856655, 1.488845396", \
                        "0.07068920699, 0.07828097034, 0.09215703304, 0.1258151989, 0.2355899248, 0.5736590452, 1.490469017");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.03953812719, 0.04602385844, 0.06103401645, 0.09245521777, 0.1542799487, 0.3040041674, 0.7239171409", \
                        "0.03953878165, 0.04602280418, 0.06103549828, 0.09245458412, 0.1542769983, 0.3040029298, 0.7239165258", \
                        "0.03953773521, 0.04602038341, 0.06103697909, 0.09245748666, 0.1542778713, 0.3040024054, 0.7239162918", \
                        "0.03953878139, 0.04602315165, 0.06104171232, 0.09248197385, 0.1543024171, 0.3040082135, 0.7239170321", \
                        "0.0395542614, 0.0460544019, 0.06110677029, 0.09259837827, 0.1544061246, 0.3040365531, 0.7239198101", \
                        "0.04646003952, 0.05279268559, 0.06732890317, 0.09786862311, 0.1577920594, 0.3053372404, 0.7241681732", \
                        "0.06691370107, 0.07444097826, 0.09093867061, 0.1248421284, 0.1843033767, 0.323409115, 0.7308873429");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.1095462114, 0.1169768936, 0.13362538, 0.1714147512, 0.2648132014, 0.508772158, 1.15340272", \
                        "0.1147327354, 0.1221630168, 0.1388117017, 0.1766024992, 0.2700161889, 0.5139830588, 1.158605287", \
                        "0.1258132442, 0.1332434778, 0.1498906202, 0.1876682488, 0.2810835587, 0.5250789913, 1.16970423", \
                        "0.1506925088, 0.1581078241, 0.1747178484, 0.21242084, 0.3057993449, 0.5498789183, 1.19457193", \
                        "0.2022454709, 0.2100336043, 0.2271989527, 0.2653592582, 0.35873657, 0.6029006232, 1.247741967", \
                        "0.2888265122, 0.2977592615, 0.3166251297, 0.3564040527, 0.4506580734, 0.695344963, 1.340288633", \
                        "0.4150567424, 0.4268194114, 0.4502759132, 0.4945844423, 0.5903450628, 0.8349243973, 1.480792713");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.2633844185, 0.2726084532, 0.2915049839, 0.3272313924, 0.3944949164, 0.5340540118, 0.8721578155", \
                        "0.2678214549, 0.2770465515, 0.2959511703, 0.3316897432, 0.3989652314, 0.5385304199, 0.8766360336", \
                        "0.2791031851, 0.2883185414, 0.3072092947, 0.3429404975, 0.4102202776, 0.5497918989, 0.8878987368", \
                        "0.305234091, 0.314445377, 0.3333236914, 0.3690291083, 0.4362921028, 0.5758681196, 0.9139793413", \
                        "0.3669467865, 0.3761551348, 0.3950195436, 0.4306851363, 0.497928502, 0.6375322272, 0.975667542", \
                        "0.5054095137, 0.5151039578, 0.5348019096, 0.5714657384, 0.6393922064, 0.7793761639, 1.117610867", \
                        "0.7567963682, 0.7681511251, 0.7910027199, 0.8328068298, 0.9078149188, 1.054511659, 1.396048088");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.02668566392, 0.03340202234, 0.05055834251, 0.09681346017, 0.2251209928, 0.5710456134, 1.488856629", \
                        "0.02668729606, 0.03340373091, 0.05055779391, 0.09681516905, 0.2251209186, 0.5710473324, 1.488860694", \
                        "0.02668680628, 0.03340344707, 0.05055805346, 0.09681741319, 0.2251211245, 0.5710475525, 1.488860892", \
                        "0.02668636038, 0.03341131022, 0.0505755154, 0.09683473044, 0.2251230616, 0.5710468123, 1.488860565", \
                        "0.02870970248, 0.03537861532, 0.05231892857, 0.09780489589, 0.2252803057, 0.571052311, 1.488862063", \
                        "0.03464887788, 0.04118486026, 0.05744401049, 0.1013994128, 0.2273020867, 0.5717844373, 1.48888797", \
                        "0.04805067603, 0.05511124261, 0.07076829917, 0.110686151, 0.2303414632, 0.5730869593, 1.490085125");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.03929322381, 0.04493827332, 0.05717463475, 0.08319969022, 0.1422236685, 0.2946065012, 0.7211517357", \
                        "0.03929158842, 0.04493567451, 0.05717473072, 0.08320129793, 0.1422233236, 0.2946063187, 0.7211528004", \
                        "0.03929168993, 0.04493643008, 0.05717549997, 0.08320204693, 0.1422223108, 0.2946054701, 0.7211533367", \
                        "0.03929396658, 0.04493922635, 0.05717580748, 0.08320875836, 0.1422308315, 0.2946074458, 0.7211546631", \
                        "0.03929635699, 0.0449446988, 0.05719668085, 0.0832580655, 0.1422727141, 0.2946188802, 0.7211567047", \
                        "0.04262786851, 0.04830516831, 0.06045365386, 0.08584986028, 0.1437272324, 0.2951702685, 0.7212530788", \
                        "0.05324866309, 0.05949641956, 0.07270156689, 0.09968055475, 0.1581720364, 0.3062966614, 0.7256175716");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.1718241546, 0.1792767238, 0.1959470045, 0.2336994668, 0.3269964132, 0.5709797218, 1.215735216", \
                        "0.1770490714, 0.1845018553, 0.2011721582, 0.2389257474, 0.3322262279, 0.5762053224, 1.220958372", \
                        "0.1910425523, 0.1984948742, 0.2151649366, 0.2529205514, 0.3462288064, 0.5902021671, 1.234946464", \
                        "0.2251407635, 0.2325930163, 0.2492627062, 0.2870213474, 0.380343533, 0.6243197247, 1.269044385", \
                        "0.2973925848, 0.3048504906, 0.3215270826, 0.3592890981, 0.4526324585, 0.6966378805, 1.341347412", \
                        "0.4195168882, 0.4270121624, 0.4437174966, 0.4814073792, 0.5745022541, 0.8185404795, 1.463275879", \
                        "0.616979938, 0.6246367411, 0.6415810932, 0.6794977457, 0.7727550708, 1.016501147, 1.660928597");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.2643453707, 0.2735617852, 0.2924297414, 0.3280839993, 0.3952698171, 0.5348135487, 0.8729251552", \
                        "0.2707247956, 0.2799487441, 0.2988404188, 0.3345261605, 0.4017356573, 0.5413027016, 0.8794527627", \
                        "0.2833192499, 0.2925429044, 0.3114432765, 0.3471566494, 0.4143925429, 0.5539732487, 0.8921336992", \
                        "0.307107073, 0.316327911, 0.3352237545, 0.3709404951, 0.4381909018, 0.5777783536, 0.9159412961", \
                        "0.3431852093, 0.3524075464, 0.3713065352, 0.4070289585, 0.4742799655, 0.6138600259, 0.9520173738", \
                        "0.3982733587, 0.4073945387, 0.4260896454, 0.4614379067, 0.5280142159, 0.6669045901, 1.004980983", \
                        "0.4684598147, 0.4776391829, 0.496448597, 0.5320020591, 0.5989722238, 0.7379645426, 1.074615301");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.02684582551, 0.03355518112, 0.05068952198, 0.09689018461, 0.2251146391, 0.5710127023, 1.488823816", \
                        "0.02683602587, 0.0335503542, 0.05069053588, 0.09688953389, 0.2251152556, 0.5710130559, 1.488822023", \
                        "0.02683488754, 0.03354929765, 0.05068760285, 0.09688812146, 0.2251146103, 0.5710133315, 1.488821974", \
                        "0.02683267048, 0.03354834603, 0.05068628826, 0.09688490116, 0.2251140531, 0.5710134349, 1.488825612", \
                        "0.02689057322, 0.03359611225, 0.05072143719, 0.09690563638, 0.2251165054, 0.5710137136, 1.48882551", \
                        "0.02713412789, 0.033816394, 0.05085333985, 0.09677906849, 0.2248656124, 0.5710012432, 1.488825717", \
                        "0.02802343849, 0.03468739579, 0.0516394655, 0.09737069619, 0.2249856178, 0.5703397879, 1.488444598");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.03932516393, 0.04497020004, 0.05720580447, 0.08323513858, 0.1422331964, 0.2945659479, 0.7210877774", \
                        "0.03933739188, 0.04498329353, 0.05722055252, 0.08325454482, 0.1422605919, 0.2946068549, 0.7211645481", \
                        "0.03934127407, 0.04498777367, 0.05722523384, 0.08325700678, 0.1422645352, 0.2946152716, 0.7211780027", \
                        "0.03934205689, 0.04498863645, 0.05722612531, 0.08325592764, 0.1422627795, 0.2946159283, 0.7211802493", \
                        "0.03934029244, 0.04498473289, 0.05721472294, 0.08324001712, 0.1422516948, 0.2946134181, 0.7211803162", \
                        "0.03879389403, 0.04438604346, 0.05650946566, 0.08229977631, 0.1409070406, 0.2937075703, 0.721047799", \
                        "0.03913244804, 0.04475714455, 0.05694857212, 0.08288506268, 0.1416370432, 0.2932859545, 0.718456358");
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
            capacitance : 0.00208644364;
            timing () {
                related_pin : "CLK";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10;
                rise_constraint ("wacor_pulse_3") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.1660807292, 0.8333333333, 2.5");
                }
                fall_constraint ("wacor_pulse_3") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.2217447917, 0.8333333333, 2.5");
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
                    values ("0.0765625, 0.2277832031, 0.3900960286", \
                        "-0.0240234375, 0.1161458333, 0.2604329427", \
                        "-0.1048258464, 0.03020833333, 0.1647705078");
                }
                fall_constraint ("wacor_constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.1046875, 0.3319335938, 0.6662801107", \
                        "-0.04841308594, 0.1716878255, 0.500016276", \
                        "-0.203515625, 0.0142985026, 0.3346313477");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("wacor_constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.03567708333, -0.1713134766, -0.2953369141", \
                        "0.05427246094, -0.07720540365, -0.2001139323", \
                        "0.1259073893, -0.003743489583, -0.1271728516");
                }
                fall_constraint ("wacor_constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.01471354167, -0.2174560547, -0.4655029297", \
                        "0.1217773437, -0.08723144531, -0.3654785156", \
                        "0.2610392253, 0.05051676432, -0.235925293");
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
                    values ("0.2672736138, 0.2733564285, 0.2874822938, 0.3219139723, 0.4102153191, 0.6395245503, 1.239034271", \
                        "0.2725288065, 0.2786113705, 0.2927368765, 0.3271698345, 0.4154702963, 0.6447797081, 1.244289552", \
                        "0.2847684407, 0.290850953, 0.3049769639, 0.3394097005, 0.4277096912, 0.6570193231, 1.256529206", \
                        "0.3134288588, 0.3195120499, 0.3336383201, 0.3680712518, 0.456371093, 0.6856809267, 1.285191347", \
                        "0.373379754, 0.3794636989, 0.3935907576, 0.4280227788, 0.5163209276, 0.745631255, 1.345143438", \
                        "0.4715422599, 0.4776293475, 0.4917464716, 0.5261676912, 0.6144612705, 0.8437745632, 1.443294154", \
                        "0.6217997436, 0.6279046114, 0.6420496746, 0.6764624836, 0.7647439036, 0.9940713441, 1.593611393");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.282608953, 0.2874074792, 0.2976224904, 0.3187717911, 0.3662127464, 0.4854288763, 0.7969855203", \
                        "0.2878237362, 0.2926228762, 0.3028314369, 0.3239876537, 0.3714303998, 0.4906466416, 0.802200474", \
                        "0.2999527814, 0.30475232, 0.3149619136, 0.336116893, 0.3835542305, 0.5027747495, 0.8143326125", \
                        "0.3283365701, 0.3331356138, 0.3433468227, 0.3645020126, 0.4119386654, 0.5311535223, 0.8427201753", \
                        "0.3874663128, 0.3922673967, 0.4024769545, 0.4236333185, 0.4710731127, 0.5902860001, 0.9018669011", \
                        "0.4832009643, 0.4880014061, 0.4982131602, 0.5193693946, 0.5668035455, 0.6860133991, 0.9976116894", \
                        "0.627417289, 0.6322207714, 0.6424365237, 0.6635974721, 0.7110390505, 0.8302423966, 1.141857731");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.02203655505, 0.0280045469, 0.04442284228, 0.09033457045, 0.2140749146, 0.5395782014, 1.393338342", \
                        "0.02203948949, 0.02800271146, 0.04442448732, 0.09033471355, 0.214057081, 0.5395784663, 1.393338272", \
                        "0.02204446169, 0.02799784995, 0.04442563671, 0.09033648551, 0.2140569557, 0.5395785377, 1.393338207", \
                        "0.02204613867, 0.02800573035, 0.04442743639, 0.09033709823, 0.2140573223, 0.5395785498, 1.393338255", \
                        "0.02205495809, 0.02800695311, 0.04443101001, 0.09033887364, 0.2140575174, 0.5395786642, 1.393338208", \
                        "0.02210175638, 0.02805343223, 0.0444543083, 0.09034749041, 0.2140840494, 0.5395891577, 1.393341251", \
                        "0.02225184511, 0.02817768726, 0.04452980144, 0.090373995, 0.2140899891, 0.5395892228, 1.393340038");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.01625261921, 0.01981664589, 0.02827727059, 0.04921505565, 0.1053612152, 0.2591633685, 0.6672185047", \
                        "0.01625060876, 0.0198249872, 0.02827911508, 0.04921388141, 0.1053673206, 0.2591660127, 0.667218658", \
                        "0.01624929732, 0.0198259782, 0.02827889236, 0.04921345126, 0.1053677988, 0.2591681089, 0.667218661", \
                        "0.01625391073, 0.01981819825, 0.02827956792, 0.0492157487, 0.1053674757, 0.2591636354, 0.6672185099", \
                        "0.01625340592, 0.01982657231, 0.02828141566, 0.04921516132, 0.1053680607, 0.2591644888, 0.6672186556", \
                        "0.01625976813, 0.01983015271, 0.02828637113, 0.04921793206, 0.1053684595, 0.2591693017, 0.6672213715", \
                        "0.01627447487, 0.01984303046, 0.02829931949, 0.04922777423, 0.1053719325, 0.2591663505, 0.6672216114");
                }
            }
        }
    }
}
