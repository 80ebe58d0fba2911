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
            capacitance : 0.002643151809;
        }
        pin ("B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002722438362;
        }
        pin ("C") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002601744448;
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
                    values ("0.0349343366, 0.04100653908, 0.05611267873, 0.09381910864, 0.1895279464, 0.4350934337, 1.067389299", \
                        "0.04007218382, 0.04615983984, 0.06143502977, 0.09952405239, 0.1956107818, 0.4414127668, 1.073819801", \
                        "0.05358723908, 0.05950079261, 0.07461904726, 0.1128681953, 0.2094314902, 0.4556425197, 1.08827461", \
                        "0.08383242228, 0.09134312188, 0.10729195, 0.1450496453, 0.2417058938, 0.4884142133, 1.121440446", \
                        "0.1344618328, 0.1465472511, 0.1724043749, 0.2213115409, 0.3179035719, 0.5645383879, 1.197983899", \
                        "0.2216519085, 0.2403204733, 0.2810514488, 0.3596236503, 0.4938309224, 0.7422335358, 1.375199979", \
                        "0.3842840953, 0.4114748719, 0.4718737129, 0.592773159, 0.8072686831, 1.151279808, 1.786741638");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.02765612977, 0.03221540854, 0.04377973132, 0.07318595731, 0.1485013811, 0.3422800584, 0.8414977465", \
                        "0.03088000534, 0.03550483816, 0.0472056465, 0.07678490068, 0.1522347816, 0.3460853669, 0.8453349364", \
                        "0.03897333439, 0.04393347289, 0.05556382561, 0.08529937778, 0.1609421382, 0.3549197983, 0.8542310152", \
                        "0.04882691122, 0.05626550546, 0.07267282521, 0.1056472479, 0.1812904239, 0.3753829337, 0.8747759177", \
                        "0.05359786207, 0.06488736382, 0.08974439497, 0.1391028203, 0.2292628984, 0.4230006212, 0.9222943845", \
                        "0.03880461516, 0.05562658613, 0.09288922673, 0.1673951961, 0.3023917053, 0.5347542577, 1.032677938", \
                        "-0.03092467415, -0.006219158831, 0.04859501825, 0.1590701268, 0.3620024714, 0.709253308, 1.291098427");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.03117270745, 0.03890291956, 0.0588155461, 0.1101334985, 0.2424112302, 0.5833100067, 1.461853891", \
                        "0.03117627636, 0.03890350837, 0.05881364395, 0.1101335658, 0.242410889, 0.5833100383, 1.461853846", \
                        "0.03209917585, 0.03914574498, 0.05881234709, 0.1101332868, 0.2424112776, 0.5833099355, 1.461853899", \
                        "0.04526037492, 0.05006062584, 0.06481218594, 0.1106692339, 0.242410806, 0.5833099455, 1.461853816", \
                        "0.0744825009, 0.08195714376, 0.09791948235, 0.1322274131, 0.2452508309, 0.5833099133, 1.461853894", \
                        "0.1205942545, 0.1331010744, 0.159640392, 0.2088321963, 0.2991376383, 0.5894354527, 1.461853899", \
                        "0.1948161129, 0.2139838948, 0.2563819686, 0.3383527938, 0.4745571518, 0.7097671053, 1.470822638");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.02600855441, 0.03192078518, 0.04709048519, 0.08608341731, 0.1864924783, 0.4452196618, 1.111965218", \
                        "0.02582289267, 0.03181449202, 0.04706604475, 0.08608255814, 0.186491985, 0.4452197052, 1.111965237", \
                        "0.02952915356, 0.03442993849, 0.04796372875, 0.08602845888, 0.1864929474, 0.4452197262, 1.11196526", \
                        "0.04221895985, 0.04799913263, 0.06143627673, 0.09257331967, 0.1865444144, 0.4452194348, 1.111965228", \
                        "0.06589185315, 0.07368709881, 0.09096751955, 0.1269987764, 0.2060848992, 0.4455442027, 1.11196512", \
                        "0.1066512264, 0.1182008848, 0.1434914431, 0.1936208915, 0.2881955124, 0.4907007501, 1.112126592", \
                        "0.1780833213, 0.1951011623, 0.2324532083, 0.3067627941, 0.4417576374, 0.6825172299, 1.205779814");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.04589902256, 0.05175504515, 0.06656312144, 0.1040375606, 0.1996259101, 0.4451510715, 1.077437997", \
                        "0.05100320303, 0.05695305784, 0.07196374481, 0.10974615, 0.2056209091, 0.4513165944, 1.083683691", \
                        "0.06427345445, 0.07019220232, 0.08523693458, 0.1232552863, 0.2195232424, 0.4655381449, 1.098076455", \
                        "0.09694713949, 0.1031041878, 0.1178423371, 0.1556158883, 0.2520296154, 0.4984390492, 1.131278505", \
                        "0.1559521705, 0.1659183333, 0.1881935704, 0.2326962829, 0.3284770735, 0.5748273835, 1.207969133", \
                        "0.2555350883, 0.2711980004, 0.3066168071, 0.378212708, 0.50591171, 0.7528181182, 1.385455028", \
                        "0.43506702, 0.4582260464, 0.5115103657, 0.6226430126, 0.8270355809, 1.163306815, 1.79732349");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.03502009992, 0.03955757785, 0.05108726756, 0.08045720773, 0.1557496409, 0.3495172152, 0.8487301504", \
                        "0.03833205715, 0.04294732421, 0.05461339996, 0.08414316097, 0.159553117, 0.3533826369, 0.8526229155", \
                        "0.04551098597, 0.05030907873, 0.06215491245, 0.09192612671, 0.167560452, 0.3615235694, 0.8608259695", \
                        "0.05556887377, 0.06213461394, 0.07705942381, 0.1095721259, 0.1856935011, 0.3799852983, 0.8794546394", \
                        "0.06246010399, 0.07253609283, 0.09484080632, 0.1396707372, 0.2267033703, 0.4222458135, 0.9222312352", \
                        "0.04984068964, 0.06550055736, 0.100093086, 0.168846654, 0.2931576141, 0.5178389286, 1.020251859", \
                        "-0.01747491454, 0.006197742906, 0.05864316589, 0.1635089622, 0.3533694863, 0.6753023343, 1.242813349");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.03959887931, 0.04738235119, 0.06740651982, 0.1189161127, 0.251428769, 0.592591463, 1.471399562", \
                        "0.03959868212, 0.04737955975, 0.06740376957, 0.1189161067, 0.2514286845, 0.5925915943, 1.471399564", \
                        "0.03958813922, 0.04737805177, 0.06740501244, 0.1189163108, 0.2514287817, 0.5925915503, 1.471399599", \
                        "0.04841681573, 0.05432863691, 0.07094657106, 0.1189932329, 0.2514284252, 0.5925914657, 1.471399486", \
                        "0.07890699619, 0.0858470791, 0.1010796093, 0.1372052036, 0.2534361775, 0.5925915489, 1.471399542", \
                        "0.1287959128, 0.1403083072, 0.1651457647, 0.2125408012, 0.3038918377, 0.5978964812, 1.471399506", \
                        "0.2059678445, 0.2245731176, 0.2655498022, 0.3448780019, 0.4785361946, 0.7148594121, 1.479736132");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.02606599656, 0.03194617072, 0.04709497829, 0.08608445718, 0.186492972, 0.4452194376, 1.111965396", \
                        "0.02609257306, 0.03196478497, 0.04709975465, 0.08608402732, 0.1864928836, 0.4452194215, 1.11196511", \
                        "0.02816783276, 0.0334926125, 0.04769712878, 0.08609378221, 0.1864926623, 0.4452193329, 1.111965154", \
                        "0.03876425951, 0.04398252991, 0.05680689413, 0.09037223644, 0.1866181833, 0.4452196792, 1.111965123", \
                        "0.06098564941, 0.06737588839, 0.08229156009, 0.1161274978, 0.1996857772, 0.4457122465, 1.111965155", \
                        "0.1017902823, 0.1106587957, 0.1309783809, 0.1739586239, 0.2627623102, 0.4762380827, 1.112442188", \
                        "0.174549269, 0.1871240983, 0.2161440507, 0.277206895, 0.3947839143, 0.6234314053, 1.175968472");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.05217124741, 0.0581109138, 0.07309778605, 0.110870723, 0.2068204958, 0.4526343645, 1.085102007", \
                        "0.05770444839, 0.06370020054, 0.07879580972, 0.1167151348, 0.2127936376, 0.4586836567, 1.091186911", \
                        "0.07135725206, 0.07737396043, 0.09254092898, 0.1306215001, 0.2269126415, 0.4729612472, 1.105548518", \
                        "0.1045816225, 0.1104419439, 0.1254680394, 0.1634733401, 0.2598657295, 0.5061106483, 1.138843558", \
                        "0.1700693096, 0.1789623151, 0.199236735, 0.240926181, 0.3368237159, 0.5829563911, 1.215786204", \
                        "0.2797536837, 0.2937370685, 0.3259214173, 0.3927604051, 0.5154929675, 0.761479299, 1.393722403", \
                        "0.4736265819, 0.4944843487, 0.5432624426, 0.6473673944, 0.8436948453, 1.173336084, 1.806145263");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.03767469601, 0.04219466469, 0.05369813154, 0.08304445977, 0.1583218622, 0.3520810137, 0.8512917416", \
                        "0.04093954914, 0.04553120999, 0.05716245959, 0.08665651662, 0.1620445077, 0.3558631897, 0.8550990493", \
                        "0.04717924857, 0.0518654429, 0.06362933269, 0.0933290255, 0.1689127669, 0.3628501804, 0.8621417983", \
                        "0.05598394014, 0.06171469668, 0.07532094516, 0.1068379637, 0.1827489432, 0.3769286303, 0.8763483907", \
                        "0.06247950263, 0.07088410579, 0.08976669062, 0.1292945526, 0.2130661537, 0.408313576, 0.9080802899", \
                        "0.04893196022, 0.0623433311, 0.092058624, 0.1514414334, 0.2614289918, 0.4786395419, 0.9806160051", \
                        "-0.02458257255, -0.00318094629, 0.04393457602, 0.1371513057, 0.3042972732, 0.5916398411, 1.144980911");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.04722532937, 0.0550645166, 0.07516990111, 0.1267838182, 0.2594726363, 0.6008880741, 1.479994969", \
                        "0.04722065608, 0.05506297183, 0.07516944736, 0.1267841963, 0.2594728764, 0.6008881908, 1.479995023", \
                        "0.04717439429, 0.05504486755, 0.07516549738, 0.1267819497, 0.2594729805, 0.6008882835, 1.479995041", \
                        "0.05291715922, 0.05949194421, 0.0772626348, 0.1267713555, 0.2594732289, 0.6008881543, 1.479994957", \
                        "0.08266361379, 0.08927973876, 0.1038853777, 0.1422040294, 0.2609331725, 0.6008881455, 1.479994991", \
                        "0.135120217, 0.145908697, 0.1695497307, 0.2156912471, 0.3083698522, 0.6055752153, 1.479995017", \
                        "0.2159920222, 0.2336994675, 0.2730118013, 0.3500393754, 0.4818097669, 0.7195121148, 1.487835831");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.02606542116, 0.03195234387, 0.04709738676, 0.08608258906, 0.1864923103, 0.445219711, 1.111965804", \
                        "0.02608442569, 0.03195742082, 0.04709555102, 0.08608391721, 0.1864926204, 0.4452197253, 1.111965249", \
                        "0.02713880492, 0.03271846077, 0.04735849998, 0.08608968151, 0.1864929853, 0.4452196979, 1.111965257", \
                        "0.03441362414, 0.03971286329, 0.05327141945, 0.08892982587, 0.186657717, 0.4452197094, 1.111965181", \
                        "0.0532096214, 0.05892531042, 0.07289318963, 0.107258935, 0.1962079937, 0.4459553557, 1.111965221", \
                        "0.09156349193, 0.09896430317, 0.1163274106, 0.1549901736, 0.2431650623, 0.4694284213, 1.113181798", \
                        "0.1660498222, 0.1757356782, 0.1988786413, 0.2497075396, 0.3540857784, 0.580613685, 1.164060681");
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
            capacitance : 0.02033839548;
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
                    values ("0.0177670108, 0.01912709539, 0.02383354795, 0.03965135544, 0.09263605908, 0.2774011984, 0.9347180636", \
                        "0.02371526369, 0.02496885815, 0.02939768723, 0.04485481473, 0.09805850962, 0.2833333686, 0.9409053846", \
                        "0.03664851528, 0.03838434665, 0.04371754068, 0.0586707176, 0.1114810336, 0.2971636951, 0.9551733683", \
                        "0.05736109142, 0.0601716013, 0.06882111595, 0.09090847425, 0.144253633, 0.3296636757, 0.9881506983", \
                        "0.09330417696, 0.09761781954, 0.1111131443, 0.1464999679, 0.221196275, 0.4062133396, 1.064566278", \
                        "0.1625944156, 0.1687018007, 0.1881539365, 0.2414893251, 0.3605000758, 0.5856468242, 1.242110959", \
                        "0.3058415538, 0.314272343, 0.3413083693, 0.4169852957, 0.5966101756, 0.9540845367, 1.655147231");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values ("0.009634698355, 0.01014270206, 0.01188111437, 0.01770806301, 0.03752748083, 0.1074821527, 0.356917734", \
                        "0.0122643067, 0.01305496317, 0.01552905426, 0.02197308685, 0.04190441208, 0.1119317043, 0.3613924686", \
                        "0.01406905957, 0.01533375808, 0.01926738051, 0.02952089427, 0.05213440241, 0.1222140863, 0.3717067192", \
                        "0.01236966033, 0.01435779465, 0.02055074502, 0.03676322469, 0.07174024849, 0.1460870122, 0.3955241878", \
                        "-1.700930834e-05, 0.0030780698, 0.01271049984, 0.03802818278, 0.09303700389, 0.199198298, 0.450667101", \
                        "-0.04082879408, -0.03606226314, -0.02120876412, 0.01789303474, 0.1035966128, 0.2696948771, 0.5789819071", \
                        "-0.1520711696, -0.1449226683, -0.1224980633, -0.06284621761, 0.06917641759, 0.3283307461, 0.8076181849");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values ("0.0109933093, 0.0125676025, 0.01818059003, 0.0382384182, 0.1098706182, 0.3656330275, 1.278761482", \
                        "0.0110119155, 0.01256769283, 0.01817378503, 0.03823781522, 0.1098718931, 0.365633001, 1.278761535", \
                        "0.01720076209, 0.01802871761, 0.02169207194, 0.03865851533, 0.1098706691, 0.3656330329, 1.27876152", \
                        "0.0281890438, 0.03003082912, 0.0356378383, 0.04979163009, 0.1105594151, 0.365632773, 1.278761445", \
                        "0.04549094316, 0.04854211873, 0.05787366422, 0.0809911092, 0.132235115, 0.3656327382, 1.278761539", \
                        "0.07315721567, 0.0776797472, 0.09205625873, 0.1302067763, 0.2078617448, 0.3951472505, 1.27876153", \
                        "0.1244315668, 0.1304509921, 0.1501236073, 0.2062916107, 0.3341660439, 0.5633295193, 1.298401544");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values ("0.003984787545, 0.00448330331, 0.006414871792, 0.01347263791, 0.03877627449, 0.1291244913, 0.4516971773", \
                        "0.006452955422, 0.006988707377, 0.008627358437, 0.01422192024, 0.03877717533, 0.1291247197, 0.4516973167", \
                        "0.01093210132, 0.01174939582, 0.01423192319, 0.02085010269, 0.04070230198, 0.1291248055, 0.4516970426", \
                        "0.01898598886, 0.02026275333, 0.0241729825, 0.03416484788, 0.05633863616, 0.1309175867, 0.4516970347", \
                        "0.03338065951, 0.03538003144, 0.0415002584, 0.05713473776, 0.09058572858, 0.1597393274, 0.4516973218", \
                        "0.06031156317, 0.0633824917, 0.0728000989, 0.09695198195, 0.1487937374, 0.2497664385, 0.4907570302", \
                        "0.1122545915, 0.1168500485, 0.1312044099, 0.1685655905, 0.2486751941, 0.4042301522, 0.6987244201");
                }
            }
        }
    }
}
