library ("sky130_fd_sc_hd__epFF_025C_1v80") {
    /* wacor corner=epFF netlist_kind=extracted: written by wacor.liberty from Wacor's own characterisation; header from sky130_fd_sc_hd__tt_025C_1v80 */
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
    operating_conditions ("epFF_025C_1v80") {
        process : 1;
        voltage : 1.8;
        temperature : 25;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "epFF_025C_1v80";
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
            capacitance : 0.002646327539;
        }
        pin ("B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002725179565;
        }
        pin ("C") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002604241339;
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
                    values ("0.02831193748, 0.03310486078, 0.0450495738, 0.07487068549, 0.1505528404, 0.3447051386, 0.8446002835", \
                        "0.03345993618, 0.03824459542, 0.05028982285, 0.08039044868, 0.1563690125, 0.3507117034, 0.8506975356", \
                        "0.0467246688, 0.05133912346, 0.06319749638, 0.09334817879, 0.169661297, 0.3643204714, 0.8644856253", \
                        "0.07220216387, 0.07920585661, 0.09416391975, 0.1245086087, 0.2007392057, 0.3957163138, 0.8961724215", \
                        "0.1126735079, 0.1237934745, 0.1477417063, 0.1932912398, 0.2740997106, 0.4687141274, 0.9693574983", \
                        "0.1807226396, 0.1973937294, 0.2341690246, 0.3062997491, 0.4310511115, 0.6393116572, 1.138966363", \
                        "0.3058856059, 0.3296934949, 0.3828826568, 0.4908076621, 0.68680294, 1.006403097, 1.533507756");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.02550198324, 0.02970737392, 0.04035849273, 0.06738282596, 0.1365201413, 0.3143421275, 0.7724199094", \
                        "0.02873851297, 0.0329977536, 0.04377047663, 0.07096903041, 0.1402491623, 0.3181502033, 0.7762633211", \
                        "0.03669304458, 0.04141640306, 0.05220014622, 0.07949799181, 0.1489560915, 0.3269871066, 0.7851656951", \
                        "0.0461403355, 0.05317344038, 0.0687214097, 0.1000572647, 0.1693874635, 0.3474838268, 0.8057318226", \
                        "0.05167724871, 0.06219599338, 0.08547597864, 0.1320074206, 0.2174246579, 0.3953378528, 0.8533608061", \
                        "0.04196145727, 0.05733410544, 0.09156476807, 0.1607420465, 0.2876119211, 0.5075241306, 0.9643073015", \
                        "-0.0112402194, 0.01102504868, 0.06062820256, 0.1613580559, 0.3490179753, 0.6750739239, 1.225228017");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.02521334424, 0.03143093964, 0.04744636451, 0.08872181596, 0.195117361, 0.4693157886, 1.175963879", \
                        "0.02521615485, 0.0314291601, 0.04744561206, 0.08872005827, 0.1951173541, 0.4693156884, 1.175963956", \
                        "0.02784896602, 0.03299425772, 0.04761642781, 0.0887208827, 0.1951169775, 0.4693158443, 1.175963913", \
                        "0.04324424344, 0.04772211937, 0.05803822297, 0.09173614853, 0.1951171684, 0.469315517, 1.17596395", \
                        "0.07062266099, 0.0777670883, 0.0929189934, 0.121942317, 0.2046181807, 0.4693156426, 1.175963953", \
                        "0.1142072401, 0.1257991815, 0.1508558092, 0.1978000172, 0.2772250148, 0.4902868234, 1.175964002", \
                        "0.1888460968, 0.2055830286, 0.2433987549, 0.3192640087, 0.4489937112, 0.653639771, 1.21507942");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.02386231448, 0.02929432465, 0.04323818072, 0.07909104399, 0.1714119799, 0.4093033533, 1.022358394", \
                        "0.02365136197, 0.02915020194, 0.04321065888, 0.07908912175, 0.1714123639, 0.4093034647, 1.022358403", \
                        "0.02804023975, 0.03241633822, 0.04456357482, 0.07898009881, 0.1714120449, 0.4093037149, 1.022358365", \
                        "0.04050194431, 0.04589720756, 0.05840324106, 0.08678223656, 0.1717871376, 0.4093037644, 1.022358257", \
                        "0.06336367456, 0.0707840524, 0.08721033085, 0.1211855933, 0.1936670031, 0.4104012432, 1.022358295", \
                        "0.1030274479, 0.1137824532, 0.1375839614, 0.1853090132, 0.2750363291, 0.4606781318, 1.023645501", \
                        "0.1752875863, 0.1907258681, 0.2248983592, 0.2940037156, 0.4222642662, 0.6510302708, 1.12936862");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.03681322598, 0.04145926052, 0.05319685144, 0.08285716089, 0.1584667571, 0.3526010772, 0.8524965952", \
                        "0.04190049409, 0.04661041313, 0.05849332667, 0.08838840932, 0.1642275843, 0.3585005886, 0.8584621804", \
                        "0.05491580303, 0.05957596686, 0.07143985607, 0.1014702317, 0.1775918005, 0.3721117829, 0.8722097475", \
                        "0.08429444973, 0.09009561727, 0.1030283956, 0.1327387773, 0.2088459631, 0.4036143398, 0.9039305967", \
                        "0.1322790823, 0.1415316119, 0.1622648638, 0.2037938416, 0.2823684205, 0.4768144297, 0.9772349929", \
                        "0.2108678075, 0.2250433939, 0.2573444135, 0.3233749524, 0.4422112817, 0.6476165829, 1.147052749", \
                        "0.3505807329, 0.3709956078, 0.418194329, 0.5178813941, 0.7050452356, 1.017550695, 1.541834093");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.03228840345, 0.03647417289, 0.04708918805, 0.07407568299, 0.143187931, 0.320997543, 0.7790701337", \
                        "0.03564307091, 0.03990218352, 0.0506510939, 0.0778042486, 0.1470446261, 0.3249234527, 0.7830265249", \
                        "0.04300747599, 0.04757632069, 0.05851728689, 0.08591164294, 0.1553930975, 0.3334218222, 0.7915960269", \
                        "0.05321771495, 0.05950997633, 0.0737310985, 0.1043497555, 0.1743900946, 0.3527895015, 0.8111565795", \
                        "0.06096011348, 0.07057634112, 0.09189756659, 0.1347748286, 0.2169357343, 0.3970894797, 0.8560648509", \
                        "0.05332564383, 0.06799745869, 0.1005298798, 0.1656587389, 0.2842183926, 0.4964028488, 0.9588376915", \
                        "0.003226137383, 0.02494003851, 0.07325960415, 0.1706705291, 0.3493480469, 0.6557959222, 1.190854851");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.03177510443, 0.03802464695, 0.05411614386, 0.09552533746, 0.2020973565, 0.4764950325, 1.183346439", \
                        "0.03177253692, 0.0380207494, 0.05411403009, 0.09552211761, 0.2020974077, 0.4764950084, 1.183346526", \
                        "0.03263850907, 0.03840108206, 0.0541152256, 0.09552201494, 0.2020970091, 0.4764951442, 1.183346387", \
                        "0.04560549129, 0.04974971242, 0.06168746284, 0.09743996942, 0.2020973745, 0.4764948456, 1.183346377", \
                        "0.07469152593, 0.08131239662, 0.09571574178, 0.1246368234, 0.2101832781, 0.476495187, 1.183346529", \
                        "0.1211026124, 0.1320508724, 0.1558114153, 0.2011257507, 0.2797673454, 0.4960831104, 1.183346429", \
                        "0.1952707366, 0.2122383424, 0.2500119303, 0.3246776005, 0.4524476323, 0.6564338542, 1.221264102");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.02391544386, 0.0293239572, 0.04324661504, 0.07908973895, 0.1714124251, 0.409303734, 1.022359431", \
                        "0.02395221533, 0.0293383176, 0.04324981541, 0.07908954226, 0.1714123193, 0.4093037455, 1.022358347", \
                        "0.02644000044, 0.03122486311, 0.04410507351, 0.07910964504, 0.171412252, 0.409303493, 1.022358361", \
                        "0.03717933772, 0.04200811331, 0.05394432402, 0.08415875128, 0.1717630258, 0.409303702, 1.022358403", \
                        "0.05879292595, 0.0648590528, 0.07895596703, 0.1105424302, 0.1865668926, 0.4102409615, 1.022358397", \
                        "0.09820293262, 0.1065111845, 0.1257284493, 0.1666012248, 0.2501406419, 0.4447907413, 1.023543282", \
                        "0.1694870009, 0.1810674643, 0.2080018572, 0.2654028881, 0.377323105, 0.5928827572, 1.09629007");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.04153082279, 0.04626315285, 0.05817258226, 0.08810629452, 0.1640339456, 0.3584297665, 0.8584930723", \
                        "0.04693865758, 0.05171484006, 0.06370864607, 0.09375921422, 0.1697911412, 0.3642525641, 0.8643452254", \
                        "0.06018917811, 0.06496794846, 0.07699545791, 0.1071509701, 0.1833362258, 0.3779178875, 0.8780770185", \
                        "0.09150919972, 0.09675603238, 0.1087823796, 0.1387600691, 0.2149368461, 0.4096221732, 0.9098777006", \
                        "0.1453307619, 0.1536157593, 0.1725306034, 0.211469093, 0.2888147698, 0.4831748717, 0.9833854047", \
                        "0.2327194298, 0.2454842927, 0.2750148838, 0.3368351589, 0.4511353247, 0.6543557033, 1.153552437", \
                        "0.3847390708, 0.4032314239, 0.4466748027, 0.5404497242, 0.7205172314, 1.026922228, 1.548742307");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.03475993825, 0.03892736556, 0.04951563239, 0.07647638983, 0.1455725534, 0.3233717576, 0.7814425551", \
                        "0.03803277407, 0.04226762221, 0.05298041, 0.08009654846, 0.1493127106, 0.3271796334, 0.7852780093", \
                        "0.04446325587, 0.04882282283, 0.05965769355, 0.08696775393, 0.1563884472, 0.3343856295, 0.792546397", \
                        "0.05368294491, 0.05913213387, 0.07194013363, 0.1013410179, 0.1711532516, 0.349416772, 0.8077233956", \
                        "0.06117578904, 0.06928000781, 0.08746291425, 0.12517789, 0.2035124472, 0.3832536035, 0.841964128", \
                        "0.05214767461, 0.06491941646, 0.09325328504, 0.150070848, 0.2551431498, 0.4583929825, 0.9202514697", \
                        "-0.004984303907, 0.01492611842, 0.05891860564, 0.1465279618, 0.3052009409, 0.5790935459, 1.096225595");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.03782724029, 0.04410437507, 0.06022929071, 0.101678438, 0.2083499894, 0.4829192176, 1.189988459", \
                        "0.03781992373, 0.04410301399, 0.06022763568, 0.1016779639, 0.2083492689, 0.4829192042, 1.189988451", \
                        "0.03795342442, 0.04404492552, 0.06021012459, 0.1016783269, 0.2083510459, 0.4829189452, 1.189988471", \
                        "0.04807607362, 0.05278633058, 0.06579574279, 0.1029211378, 0.2083508949, 0.4829190599, 1.189988466", \
                        "0.07812022492, 0.0843925314, 0.09828340328, 0.127516725, 0.215377475, 0.482919248, 1.189988513", \
                        "0.1267966055, 0.1371319799, 0.1598186332, 0.2039052337, 0.2821998825, 0.5013974771, 1.189988489", \
                        "0.202733369, 0.2191643741, 0.2559254168, 0.3290211032, 0.4552267223, 0.6589550436, 1.226923378");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.02391935249, 0.02932332169, 0.04324329361, 0.07909127306, 0.1714119324, 0.4093033066, 1.02235872", \
                        "0.02393470177, 0.02933454828, 0.04324888179, 0.07909068758, 0.1714122726, 0.40930342, 1.022358404", \
                        "0.02525415006, 0.03031470776, 0.04367040036, 0.07909987168, 0.1714122594, 0.4093034351, 1.022358376", \
                        "0.03293351594, 0.03776724995, 0.05013939166, 0.08243527001, 0.1717508188, 0.4093037349, 1.022358251", \
                        "0.05167985096, 0.05706332288, 0.07010163543, 0.1016722694, 0.1824033951, 0.4104461088, 1.022358404", \
                        "0.0891756485, 0.09611525082, 0.1125005217, 0.1489698218, 0.2307013145, 0.4363884803, 1.024370401", \
                        "0.1628028302, 0.1716154767, 0.192989523, 0.2407165524, 0.3394415981, 0.5501096813, 1.080633352");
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
            capacitance : 0.02036355123;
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
                    values ("0.01486607453, 0.01592253699, 0.01960439413, 0.03206190713, 0.07395568607, 0.2200517093, 0.7397335465", \
                        "0.02073965203, 0.02170217216, 0.02514515677, 0.03726842771, 0.07927329514, 0.2257618385, 0.7456506639", \
                        "0.03132280768, 0.03294403045, 0.03793201047, 0.05074398668, 0.09232505461, 0.2390681052, 0.7592964872", \
                        "0.04769027701, 0.05028112928, 0.05828949613, 0.07885939545, 0.123973458, 0.2703080481, 0.7908423791", \
                        "0.07577924187, 0.07959979617, 0.09165500649, 0.1239315252, 0.1933132238, 0.3438337098, 0.8639636755", \
                        "0.1300745277, 0.1353256761, 0.1521604038, 0.1991392934, 0.3075204753, 0.5151616971, 1.033983194", \
                        "0.2423877885, 0.2494178831, 0.272227238, 0.3372207776, 0.4957475653, 0.8236057683, 1.430166713");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values ("0.009005128836, 0.00947139539, 0.01107369401, 0.0164464519, 0.03466938534, 0.09887927308, 0.3277711112", \
                        "0.01138615974, 0.01214784849, 0.01452817735, 0.02071996266, 0.03903196327, 0.1033142524, 0.3322325404", \
                        "0.01308339557, 0.01428167101, 0.0180135685, 0.02780311928, 0.04927818525, 0.1135754219, 0.3425195441", \
                        "0.01183035126, 0.01367826285, 0.01945173875, 0.03469114703, 0.06796165546, 0.137463439, 0.366291612", \
                        "0.001678110707, 0.004506379246, 0.01333015713, 0.03668894073, 0.0882684198, 0.1892737568, 0.4214199835", \
                        "-0.03212378976, -0.02785289816, -0.01448770923, 0.02100597413, 0.09996283725, 0.2562097088, 0.5501532384", \
                        "-0.1241715736, -0.1179497706, -0.09825549598, -0.04507963746, 0.07463466071, 0.314507926, 0.7675872582");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values ("0.008978407426, 0.01023602268, 0.01475690461, 0.03088578695, 0.08850432501, 0.2942237213, 1.028689656", \
                        "0.009886576983, 0.01088508782, 0.01480502429, 0.03088718712, 0.08850575639, 0.2942237912, 1.028689669", \
                        "0.01658605793, 0.01770847529, 0.0205908138, 0.03274060988, 0.08850578765, 0.2942236864, 1.028689549", \
                        "0.02679714423, 0.02855046536, 0.03389842349, 0.04747166374, 0.09178796987, 0.2942235152, 1.028689675", \
                        "0.04300471536, 0.04580677936, 0.05454791351, 0.07664205744, 0.1218924443, 0.2959240597, 1.028689515", \
                        "0.07118596833, 0.0750355587, 0.08754139532, 0.1223692551, 0.196427116, 0.3462459613, 1.028689686", \
                        "0.1282386661, 0.1329498191, 0.1488496718, 0.1966860041, 0.3137819737, 0.5323223836, 1.085386189");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values ("0.00384680577, 0.004282954296, 0.005942424475, 0.01249070105, 0.03593616477, 0.119686757, 0.4186972466", \
                        "0.006367132116, 0.006881143765, 0.008500812085, 0.01350228446, 0.03593891863, 0.1196858342, 0.4186973416", \
                        "0.01077082458, 0.01156259676, 0.01396000426, 0.02032252106, 0.03841081715, 0.1196864474, 0.4186973638", \
                        "0.01859384825, 0.01982204753, 0.02357889574, 0.03325515634, 0.05462882478, 0.1223693879, 0.4186973657", \
                        "0.03299106837, 0.0348374684, 0.04054147803, 0.05537705678, 0.08773805039, 0.1535253911, 0.4189791211", \
                        "0.06089019576, 0.06362843965, 0.07213652436, 0.09442071795, 0.1436503446, 0.2415187111, 0.4645579781", \
                        "0.1175123577, 0.121286809, 0.1334998726, 0.1668184528, 0.2409128907, 0.389816808, 0.6754527909");
                }
            }
        }
    }
}
