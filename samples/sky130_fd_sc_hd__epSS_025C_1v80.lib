library ("sky130_fd_sc_hd__epSS_025C_1v80") {
    /* sample: written by the default job (100 dies, seed 1), commit b947d51 */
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
            capacitance : 0.001831745044;
        }
        pin ("A1") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002220822773;
        }
        pin ("S") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.004169652572;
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
                    values ("0.1174074258, 0.1268681584, 0.1489705014, 0.2007277617, 0.3282749609, 0.6616541006, 1.543018974", \
                        "0.1224887722, 0.1319493274, 0.15400842, 0.2057666493, 0.3333360251, 0.6667256952, 1.548120986", \
                        "0.134044784, 0.1435049499, 0.1654865987, 0.2172018739, 0.344775055, 0.6782146045, 1.559643937", \
                        "0.1607633728, 0.1701964965, 0.1919539108, 0.2435242054, 0.3710610264, 0.7046740306, 1.586247015", \
                        "0.2170203014, 0.2267437582, 0.2487273387, 0.2997084736, 0.4272038655, 0.7609696919, 1.64279403", \
                        "0.3003901629, 0.3112921807, 0.3347593366, 0.3866929095, 0.5153332794, 0.849332118, 1.7313021", \
                        "0.4053009074, 0.4196522246, 0.447993498, 0.5035735412, 0.6334427998, 0.9677318098, 1.850457896");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.3157956658, 0.3274026502, 0.3507079704, 0.3935581343, 0.4719865144, 0.6293167198, 0.9997735546", \
                        "0.3191172287, 0.3307229993, 0.3540307254, 0.3968921488, 0.4753321326, 0.6326776096, 1.003139971", \
                        "0.3282896744, 0.3398816397, 0.363170666, 0.4060224845, 0.4844650856, 0.6418159337, 1.01229106", \
                        "0.3541867876, 0.3657707577, 0.3890414932, 0.4318606121, 0.510281921, 0.6676281215, 1.038132645", \
                        "0.4218700735, 0.4334532866, 0.4567138897, 0.4994932744, 0.5778786626, 0.7352326426, 1.105784279", \
                        "0.5858970414, 0.5974712063, 0.620706168, 0.663442177, 0.7418419617, 0.8992929549, 1.269909808", \
                        "0.9000835332, 0.9149637209, 0.9440549976, 0.9945046545, 1.07995947, 1.24276946, 1.61486755");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.03581024796, 0.04463591007, 0.06741072467, 0.1291353122, 0.3008506669, 0.7648923799, 1.995379007", \
                        "0.03580768639, 0.0446357474, 0.06741249631, 0.129134201, 0.3008508193, 0.764893837, 1.99537747", \
                        "0.03580663833, 0.04463580813, 0.06741757206, 0.1291457597, 0.3008519245, 0.7648933953, 1.995378894", \
                        "0.0358527514, 0.04469939637, 0.06749850708, 0.129202275, 0.3008608745, 0.7648921931, 1.995378189", \
                        "0.03912752308, 0.0476333353, 0.06965166946, 0.1301464863, 0.3009953713, 0.7648793091, 1.995374489", \
                        "0.04996188647, 0.05738812184, 0.07739840251, 0.1350864459, 0.3033816938, 0.7653191448, 1.995366032", \
                        "0.07188800517, 0.07958560092, 0.0974858512, 0.1474885851, 0.3069764377, 0.7673937081, 1.996422929");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.05006333488, 0.05655910055, 0.07295000484, 0.1083459935, 0.1774308701, 0.338030827, 0.7849946615", \
                        "0.05006168502, 0.05655858802, 0.07295043329, 0.1083446736, 0.1774283437, 0.3380295471, 0.7849930618", \
                        "0.05006074568, 0.05655986683, 0.07295103913, 0.1083456227, 0.1774277252, 0.3380287578, 0.7849933505", \
                        "0.05006157071, 0.05655913924, 0.07295430807, 0.1083604245, 0.1774425517, 0.3380321345, 0.7849941973", \
                        "0.05006118798, 0.05656738683, 0.0729826494, 0.1084364519, 0.1775202496, 0.3380562079, 0.7849958921", \
                        "0.05235303018, 0.0592261691, 0.0749444763, 0.1097479533, 0.1784074714, 0.3384227626, 0.7850728696", \
                        "0.07486101071, 0.08303841005, 0.1004227641, 0.1365224702, 0.2023784834, 0.3534700186, 0.7896490226");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.1208386537, 0.1302976332, 0.1522950483, 0.2040648816, 0.3316352453, 0.6650154549, 1.546367121", \
                        "0.125790256, 0.1352489907, 0.1571915812, 0.2089630292, 0.3365585699, 0.6699512711, 1.55133221", \
                        "0.1371431642, 0.1466017876, 0.168440253, 0.2201701656, 0.347770599, 0.6812188711, 1.562628393", \
                        "0.1636022265, 0.1730381757, 0.1946166814, 0.2461990069, 0.3737517115, 0.7073773205, 1.588937077", \
                        "0.2199721993, 0.2297173485, 0.2517294563, 0.3024233322, 0.4299296766, 0.7637087895, 1.645592365", \
                        "0.3036523198, 0.3145453185, 0.3380139792, 0.3898670352, 0.5183877156, 0.8524744675, 1.734640759", \
                        "0.4092640558, 0.4235691505, 0.4518412611, 0.5070859039, 0.636626201, 0.9712192852, 1.854191924");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.327249862, 0.3388791726, 0.3622158291, 0.4051112524, 0.4835703037, 0.6409018331, 1.011371732", \
                        "0.3299607232, 0.3415844443, 0.3649260197, 0.4078316871, 0.4863046647, 0.6436518671, 1.014129842", \
                        "0.3381764041, 0.3497825347, 0.3730984249, 0.415989107, 0.494463835, 0.651813329, 1.022313671", \
                        "0.3629225984, 0.3745200393, 0.3978139111, 0.4406652753, 0.5191128016, 0.6764603963, 1.046986076", \
                        "0.4296688734, 0.4412646341, 0.4645498894, 0.5073599329, 0.5857663439, 0.7431191718, 1.113675367", \
                        "0.5931712908, 0.6047540475, 0.6280041744, 0.6707639044, 0.7491761636, 0.9066194524, 1.277263652", \
                        "0.907802419, 0.922675026, 0.9517455206, 1.002198899, 1.087749514, 1.250873099, 1.623079849");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.03590787807, 0.04471072837, 0.06744877906, 0.129138284, 0.3008468112, 0.7649263521, 1.995410182", \
                        "0.03590719276, 0.04471044289, 0.06745015206, 0.1291387241, 0.3008458565, 0.7649377814, 1.995421225", \
                        "0.03590968263, 0.04471274927, 0.06745441038, 0.1291477323, 0.300846781, 0.7649383739, 1.99542313", \
                        "0.03596865349, 0.04478245985, 0.06753444011, 0.1292079146, 0.3008571065, 0.7649358975, 1.995422505", \
                        "0.03930187419, 0.0477948937, 0.06976757302, 0.1301715882, 0.300995659, 0.7649199364, 1.995416929", \
                        "0.05009347935, 0.05749831175, 0.07751921581, 0.1353117913, 0.3037086417, 0.7654262623, 1.995406164", \
                        "0.07214657685, 0.0797566427, 0.09758384207, 0.1476064753, 0.3072463517, 0.7679267369, 1.996686381");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.05013197736, 0.05655741257, 0.07291495635, 0.1088478314, 0.1788610471, 0.339249504, 0.7854856013", \
                        "0.0501331884, 0.05655770719, 0.07291553588, 0.1088477433, 0.178859588, 0.3392475107, 0.7854853592", \
                        "0.05013213595, 0.05655755989, 0.07291711665, 0.1088488368, 0.178860707, 0.339246868, 0.7854845134", \
                        "0.05013245434, 0.05655768, 0.07291891375, 0.1088645917, 0.1788783147, 0.3392520945, 0.7854858303", \
                        "0.050133218, 0.05655875642, 0.07294882645, 0.10893943, 0.1789583413, 0.3392764885, 0.7854873087", \
                        "0.05224473775, 0.05909924605, 0.07478926107, 0.1101699619, 0.1798128844, 0.339639702, 0.7855642449", \
                        "0.07479294174, 0.08296222472, 0.1003171189, 0.1368916196, 0.2042471482, 0.3554265917, 0.7904241674");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.1279186223, 0.137377168, 0.1590088502, 0.2096035046, 0.3370619564, 0.670739851, 1.552375183", \
                        "0.1329546839, 0.1424133949, 0.1640454124, 0.214642249, 0.3421188753, 0.6758052351, 1.557457526", \
                        "0.1434841412, 0.1529428346, 0.174573415, 0.2251569119, 0.3526380454, 0.6863586037, 1.568027769", \
                        "0.1668855914, 0.1763297228, 0.1979182776, 0.2484060289, 0.3758365476, 0.7096607641, 1.591409741", \
                        "0.2163151202, 0.2260795335, 0.2481341726, 0.2987688392, 0.4261261111, 0.7600881945, 1.642040882", \
                        "0.2986274151, 0.3093952196, 0.3328884834, 0.3849553521, 0.5132092643, 0.8474808654, 1.729639996", \
                        "0.4130295981, 0.4264519831, 0.4537702609, 0.5090774613, 0.637784036, 0.9725411457, 1.855505781");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.3497426736, 0.3613438282, 0.3846402169, 0.4274885463, 0.5059245471, 0.6632218312, 1.033573845", \
                        "0.3533397358, 0.3649467427, 0.3882550044, 0.431123731, 0.5095752542, 0.6668847477, 1.037341481", \
                        "0.363937924, 0.3755312082, 0.3988254039, 0.441688297, 0.5201463331, 0.6774672724, 1.047944725", \
                        "0.390245838, 0.401829946, 0.4251025315, 0.4679325944, 0.5463690531, 0.7036913144, 1.074184335", \
                        "0.4523413337, 0.4639241346, 0.4871913428, 0.5299926329, 0.6083999629, 0.765734277, 1.136245962", \
                        "0.5973648798, 0.6089516185, 0.6322209792, 0.6750117269, 0.7534548385, 0.910887345, 1.281456979", \
                        "0.8776148595, 0.8912294824, 0.9181699457, 0.9663083325, 1.051255537, 1.214670497, 1.587493604");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.03264720115, 0.04155466156, 0.06467573936, 0.1275964095, 0.3008307366, 0.764926125, 1.995419798", \
                        "0.03264568234, 0.04155186204, 0.06467506267, 0.1275967733, 0.300831401, 0.7649362513, 1.99541948", \
                        "0.03264592236, 0.04155570091, 0.06467252044, 0.1275980911, 0.3008321284, 0.7649375448, 1.995422303", \
                        "0.03263721907, 0.04155095673, 0.06468346287, 0.127609122, 0.3008318265, 0.7649374695, 1.995422143", \
                        "0.03440226864, 0.0432806477, 0.06602072422, 0.1281583704, 0.3008871895, 0.7649382515, 1.995423524", \
                        "0.03969273377, 0.04833889446, 0.07050468074, 0.1313490406, 0.3026702979, 0.7653954038, 1.995443946", \
                        "0.0527631873, 0.06118396572, 0.08166038253, 0.1380588116, 0.3046573248, 0.7672859738, 1.996425574");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.05006048014, 0.05648125843, 0.07010705245, 0.09876444336, 0.1630439354, 0.3256518961, 0.7803901781", \
                        "0.05005861015, 0.05647987488, 0.07010785242, 0.09876508044, 0.1630435226, 0.3256520466, 0.7803893571", \
                        "0.05006038934, 0.05648119873, 0.07010874702, 0.09876483671, 0.1630450478, 0.3256510365, 0.7803917859", \
                        "0.05005935491, 0.05648033365, 0.07010851469, 0.09877056353, 0.163049685, 0.3256524695, 0.7803924827", \
                        "0.05006184005, 0.05648312501, 0.07011421192, 0.09879800995, 0.1630802845, 0.3256624603, 0.7803966294", \
                        "0.05061461252, 0.05698028897, 0.0705429237, 0.09914588245, 0.1632981078, 0.3257381452, 0.7804072768", \
                        "0.06296345418, 0.06980633547, 0.0840081435, 0.1129922262, 0.1763897151, 0.3352237054, 0.7833819572");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.2185976619, 0.2280898815, 0.2497494399, 0.3002763199, 0.427589675, 0.7612898214, 1.643051387", \
                        "0.223045924, 0.2325379119, 0.254197649, 0.3047254082, 0.4320426222, 0.7657441513, 1.647556036", \
                        "0.2363335609, 0.2458252294, 0.2674847539, 0.3180145671, 0.4453399772, 0.7790388606, 1.660866393", \
                        "0.2701777486, 0.2796691072, 0.3013284005, 0.3518623602, 0.4792030119, 0.8129060996, 1.694725634", \
                        "0.3483750343, 0.3578670615, 0.3795263493, 0.430058531, 0.557417697, 0.8911548596, 1.772955009", \
                        "0.4909792718, 0.5004909339, 0.5221345694, 0.5725373499, 0.6998866038, 1.033687311, 1.915520851", \
                        "0.7242859301, 0.7339638832, 0.7558421987, 0.8064189262, 0.9335616731, 1.266850888, 2.148753245");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.3438043292, 0.3553926129, 0.3786448514, 0.4213985489, 0.4997210101, 0.6569681956, 1.027325387", \
                        "0.3504896856, 0.3620936523, 0.3853814017, 0.4281799453, 0.5065406594, 0.663843338, 1.03431705", \
                        "0.3629354177, 0.3745399048, 0.3978465248, 0.4406893986, 0.5190891853, 0.6764195193, 1.046992635", \
                        "0.3863609358, 0.3979615475, 0.4212619243, 0.4641131971, 0.5425361944, 0.6998773378, 1.070437973", \
                        "0.4208576008, 0.4324568553, 0.4557557786, 0.4986108277, 0.5770385752, 0.7343789527, 1.104899829", \
                        "0.4699795903, 0.4813971858, 0.5043418016, 0.546581763, 0.6244722803, 0.7815851402, 1.152114898", \
                        "0.5267712867, 0.5382937564, 0.561440655, 0.6040241923, 0.682002911, 0.8384673568, 1.206916451");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.03288987712, 0.04178428438, 0.06485722353, 0.1276780487, 0.3008109104, 0.7648915952, 1.99535906", \
                        "0.03288130873, 0.04178223661, 0.06485789771, 0.1276775143, 0.3008116929, 0.7648942638, 1.995377106", \
                        "0.03288102572, 0.04178148574, 0.06485353706, 0.127675677, 0.3008119509, 0.7648951236, 1.995378107", \
                        "0.03287844037, 0.04177745923, 0.064850242, 0.1276752965, 0.3008101676, 0.7648928101, 1.995379954", \
                        "0.03289175327, 0.04178234552, 0.06486027221, 0.1276789336, 0.3008114737, 0.7648945425, 1.995379413", \
                        "0.03309175113, 0.0419395002, 0.06486720646, 0.1276056934, 0.3008101444, 0.7648969146, 1.995380318", \
                        "0.03399370819, 0.04282190342, 0.06566398057, 0.1279692935, 0.3004418178, 0.764296759, 1.995352919");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.05009670419, 0.05651770473, 0.0701416254, 0.09879972205, 0.1630406615, 0.3255560003, 0.7802296972", \
                        "0.05012367984, 0.05654684129, 0.07017517988, 0.0988377806, 0.1630910484, 0.3256358509, 0.7803684834", \
                        "0.0501320544, 0.05655582457, 0.07018575276, 0.09884629737, 0.1631059995, 0.3256591958, 0.7804186771", \
                        "0.05013252647, 0.05655631195, 0.07018575473, 0.09884805559, 0.163104492, 0.3256621828, 0.7804220192", \
                        "0.05013124723, 0.05655639058, 0.07018319958, 0.09883513084, 0.1630933848, 0.3256591855, 0.7804227009", \
                        "0.04913422575, 0.0554722933, 0.06893409083, 0.09750645908, 0.1621693117, 0.3253107249, 0.7803630941", \
                        "0.04972278764, 0.05611069739, 0.06967059533, 0.09819525538, 0.1621255964, 0.3237874478, 0.7774661746");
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
            capacitance : 0.002082393241;
            timing () {
                related_pin : "CLK";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10;
                rise_constraint ("wacor_pulse_3") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.2037909392, 0.8333333333, 2.5");
                }
                fall_constraint ("wacor_pulse_3") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.2892309616, 0.8333333333, 2.5");
                }
            }
        }
        pin ("D") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.001859312764;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("wacor_constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.09562266936, 0.2405922408, 0.388470068", \
                        "-0.007725406007, 0.1275676747, 0.2573185808", \
                        "-0.06733500472, 0.06233188343, 0.1828681354");
                }
                fall_constraint ("wacor_constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.1484337363, 0.3836674625, 0.7718712773", \
                        "0.0005055361272, 0.2320022444, 0.6109884412", \
                        "-0.1439664673, 0.08771034397, 0.4581782703");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("wacor_constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.04293035987, -0.1745549188, -0.2860684954", \
                        "0.04243511057, -0.08372728781, -0.1909765924", \
                        "0.09589625071, -0.02726084328, -0.1336658389");
                }
                fall_constraint ("wacor_constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.03437339786, -0.2555574544, -0.5509994918", \
                        "0.09850564816, -0.1262437158, -0.4500104554", \
                        "0.2282449284, 0.002094537399, -0.3278731582");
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
                    values ("0.3319425975, 0.33982938, 0.3586677469, 0.4056371021, 0.5265676411, 0.8404404846, 1.660536188", \
                        "0.3371258566, 0.3450130289, 0.3638514272, 0.4108200229, 0.5317530818, 0.8456479831, 1.665803728", \
                        "0.349153142, 0.3570404001, 0.3758789038, 0.4228459546, 0.5437728665, 0.8576710017, 1.677881351", \
                        "0.3771079674, 0.3849958404, 0.4038349247, 0.4507975296, 0.571703285, 0.8855856605, 1.705819094", \
                        "0.4361824583, 0.4440710501, 0.4629109902, 0.5098678215, 0.6307473869, 0.9446007292, 1.764812894", \
                        "0.5308217551, 0.538710418, 0.5575487427, 0.6044899334, 0.7253266939, 1.039180872, 1.859390178", \
                        "0.6668638284, 0.6747646021, 0.6936068159, 0.7405368325, 0.8613446583, 1.175180261, 1.995389418");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.3527559792, 0.3584182966, 0.3702527182, 0.3942424577, 0.4466884162, 0.5766035827, 0.9148480635", \
                        "0.3578951347, 0.3635586588, 0.375395684, 0.3993819659, 0.4518221191, 0.5817700045, 0.9200955728", \
                        "0.369776786, 0.3754387849, 0.3872767266, 0.4112630598, 0.4637031116, 0.5936623585, 0.9320900234", \
                        "0.3972845186, 0.4029485828, 0.4147835735, 0.4387700619, 0.4912189194, 0.621186431, 0.9597547666", \
                        "0.4554873439, 0.4611510814, 0.4729897482, 0.4969759701, 0.5494187269, 0.6793941757, 1.018138401", \
                        "0.5481789332, 0.5538511805, 0.5656864047, 0.5896771188, 0.6421212137, 0.7720995547, 1.111083476", \
                        "0.6804142285, 0.6860814125, 0.697924955, 0.72191812, 0.7743901652, 0.9043639809, 1.243585016");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.02729878179, 0.0355152478, 0.05810787907, 0.1203701664, 0.2865357336, 0.7229698477, 1.867596129", \
                        "0.02730355451, 0.03551355566, 0.05811327112, 0.1204172577, 0.2865349236, 0.7229709798, 1.867596229", \
                        "0.02730376935, 0.03551321224, 0.05811425143, 0.1204164148, 0.2865348662, 0.722970694, 1.867596182", \
                        "0.02730755683, 0.03551928179, 0.05811399739, 0.1204148735, 0.2865356275, 0.7229905595, 1.867595411", \
                        "0.0273071577, 0.03552388815, 0.05811968184, 0.1204178319, 0.2865560481, 0.7229700264, 1.867595961", \
                        "0.02734322434, 0.03555240581, 0.05813742323, 0.1204257902, 0.2865649102, 0.7229930131, 1.867611232", \
                        "0.02742767481, 0.03561798389, 0.05817593511, 0.1204291093, 0.2865425019, 0.7229936821, 1.867612613");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.01931925453, 0.02321322448, 0.03236846147, 0.05487741042, 0.1147240338, 0.2795498653, 0.7188862915", \
                        "0.01931882647, 0.02321547252, 0.03236502174, 0.05487728318, 0.1147288864, 0.2795575129, 0.7188871999", \
                        "0.0193185511, 0.02321572148, 0.03236851253, 0.05487817446, 0.1147297716, 0.2795536259, 0.71888968", \
                        "0.01932409073, 0.02321223869, 0.03237046219, 0.0548773483, 0.1147283352, 0.2795552011, 0.7188852259", \
                        "0.01931954482, 0.02321879922, 0.03236944957, 0.05487897547, 0.1147279532, 0.2795572669, 0.7188884582", \
                        "0.01933111591, 0.0232188112, 0.03237407063, 0.05487783408, 0.1147281247, 0.2795553313, 0.7188894774", \
                        "0.01933719595, 0.02323255806, 0.03238417514, 0.05488630692, 0.1147305719, 0.2795536532, 0.718894984");
                }
            }
        }
    }
}
