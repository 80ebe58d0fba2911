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
                    values ("0.1174074258, 0.126868186, 0.1489705014, 0.2007277617, 0.3282749609, 0.6616587458, 1.543092844", \
                        "0.1224887722, 0.1319493385, 0.15400842, 0.2057666493, 0.3333360251, 0.6667264843, 1.548149333", \
                        "0.134044784, 0.1435049538, 0.1654865987, 0.2172018739, 0.344775055, 0.6782149912, 1.559650561", \
                        "0.1607633728, 0.1701964976, 0.1919539108, 0.2435242054, 0.3710610264, 0.7046723232, 1.586242873", \
                        "0.2170203014, 0.2267437585, 0.2487273387, 0.2997084736, 0.4272038655, 0.7609695941, 1.642790608", \
                        "0.300390163, 0.3112921808, 0.3347593366, 0.3866929095, 0.5153332794, 0.8493351037, 1.731297664", \
                        "0.4053009075, 0.4196522246, 0.4479934981, 0.5035735413, 0.6334427999, 0.967723653, 1.850451033");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.3157956908, 0.3274026502, 0.3507079704, 0.3935581343, 0.4719865144, 0.6293195943, 0.9998479689", \
                        "0.3191172371, 0.3307229993, 0.3540307254, 0.3968921488, 0.4753321326, 0.6326703193, 1.003199591", \
                        "0.3282896762, 0.3398816398, 0.363170666, 0.4060224846, 0.4844650856, 0.6418076193, 1.012337663", \
                        "0.3541867878, 0.3657707577, 0.3890414932, 0.4318606122, 0.510281921, 0.6676250042, 1.038156728", \
                        "0.4218700736, 0.4334532867, 0.4567138898, 0.4994932745, 0.5778786627, 0.7352357072, 1.105787907", \
                        "0.5858970414, 0.5974712064, 0.620706168, 0.6634421771, 0.7418419617, 0.8992911498, 1.269922355", \
                        "0.9000835333, 0.914963721, 0.9440549977, 0.9945046546, 1.07995947, 1.242774799, 1.614845426");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.03581024796, 0.04463591007, 0.06741072467, 0.1291353122, 0.3008506669, 0.7648929206, 1.995375639", \
                        "0.03580768639, 0.0446357474, 0.06741249631, 0.129134201, 0.3008508193, 0.7648935896, 1.995378767", \
                        "0.03580663833, 0.04463580812, 0.06741757206, 0.1291457597, 0.3008519245, 0.7648939314, 1.995378706", \
                        "0.03585275139, 0.04469939637, 0.06749850708, 0.129202275, 0.3008608745, 0.7648921057, 1.995378218", \
                        "0.03912752308, 0.04763333529, 0.06965166946, 0.1301464863, 0.3009953713, 0.7648791692, 1.995373778", \
                        "0.04996188647, 0.05738812184, 0.07739840251, 0.1350864459, 0.3033816938, 0.7653189923, 1.995365238", \
                        "0.07188800517, 0.07958560092, 0.0974858512, 0.1474885851, 0.3069764377, 0.7673936133, 1.996422736");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.05006333492, 0.05655910055, 0.07295000485, 0.1083459935, 0.1774308701, 0.3380316815, 0.7849972882", \
                        "0.05006168493, 0.05655858803, 0.0729504333, 0.1083446736, 0.1774283438, 0.3380302812, 0.78499729", \
                        "0.05006074566, 0.05655986684, 0.07295103914, 0.1083456227, 0.1774277252, 0.3380296375, 0.7849975066", \
                        "0.05006157071, 0.05655913924, 0.07295430808, 0.1083604246, 0.1774425517, 0.3380329477, 0.7849976296", \
                        "0.05006118798, 0.05656738683, 0.0729826494, 0.108436452, 0.1775202496, 0.3380570294, 0.7850000791", \
                        "0.05235303017, 0.0592261691, 0.07494447631, 0.1097479533, 0.1784074714, 0.3384236771, 0.7850764454", \
                        "0.07486101071, 0.08303841005, 0.1004227641, 0.1365224702, 0.2023784834, 0.353469088, 0.7896513802");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.1208386537, 0.1302976332, 0.1522950483, 0.2040648816, 0.3316352453, 0.6650189683, 1.546439667", \
                        "0.125790256, 0.1352489906, 0.1571915812, 0.2089630292, 0.3365585699, 0.6699518085, 1.551359009", \
                        "0.1371431642, 0.1466017876, 0.168440253, 0.2201701656, 0.347770599, 0.6812180507, 1.562635476", \
                        "0.1636022265, 0.1730381757, 0.1946166814, 0.2461990069, 0.3737517115, 0.7073756921, 1.58893313", \
                        "0.2199721994, 0.2297173485, 0.2517294563, 0.3024233322, 0.4299296766, 0.7637092537, 1.645588952", \
                        "0.3036523198, 0.3145453185, 0.3380139792, 0.3898670353, 0.5183877156, 0.852475253, 1.734648388", \
                        "0.4092640559, 0.4235691506, 0.4518412612, 0.507085904, 0.6366262011, 0.9712154093, 1.854185057");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.3272498621, 0.3388791089, 0.3622158292, 0.4051112524, 0.4835702408, 0.6409002688, 1.011433131", \
                        "0.3299607232, 0.3415844243, 0.3649260197, 0.4078316872, 0.4863046449, 0.6436414475, 1.01417569", \
                        "0.3381764041, 0.3497825306, 0.3730984249, 0.415989107, 0.494463831, 0.6518059967, 1.022342208", \
                        "0.3629225985, 0.374520039, 0.3978139111, 0.4406652753, 0.5191128013, 0.6764538568, 1.046991702", \
                        "0.4296688734, 0.4412646342, 0.4645498894, 0.5073599329, 0.5857663439, 0.7431191208, 1.113677298", \
                        "0.5931712908, 0.6047540475, 0.6280041745, 0.6707639044, 0.7491761636, 0.9066181283, 1.277256702", \
                        "0.9078024191, 0.9226750261, 0.9517455207, 1.002198899, 1.087749514, 1.250871363, 1.623061393");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.03590787807, 0.04471072837, 0.06744877906, 0.129138284, 0.3008468112, 0.7649290491, 1.995419324", \
                        "0.03590719276, 0.04471044288, 0.06745015206, 0.1291387241, 0.3008458565, 0.764937693, 1.995419294", \
                        "0.03590968263, 0.04471274927, 0.06745441038, 0.1291477323, 0.3008467811, 0.7649378356, 1.995422378", \
                        "0.03596865349, 0.04478245985, 0.06753444011, 0.1292079146, 0.3008571065, 0.7649361021, 1.995421854", \
                        "0.03930187419, 0.0477948937, 0.06976757302, 0.1301715882, 0.300995659, 0.7649196882, 1.995416096", \
                        "0.05009347935, 0.05749831174, 0.07751921581, 0.1353117913, 0.3037086417, 0.7654259326, 1.995405065", \
                        "0.07214657685, 0.0797566427, 0.09758384206, 0.1476064753, 0.3072463517, 0.7679266948, 1.9966852");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.05013197735, 0.05655741281, 0.07291495635, 0.1088478314, 0.1788610471, 0.3392491487, 0.78548866", \
                        "0.0501331884, 0.05655770718, 0.07291553589, 0.1088477433, 0.178859588, 0.3392482657, 0.7854882728", \
                        "0.05013213595, 0.0565575599, 0.07291711666, 0.1088488368, 0.178860707, 0.3392473064, 0.7854885721", \
                        "0.05013245434, 0.05655767999, 0.07291891376, 0.1088645917, 0.1788783147, 0.3392517744, 0.7854889583", \
                        "0.050133218, 0.05655875642, 0.07294882645, 0.10893943, 0.1789583413, 0.3392773624, 0.7854915275", \
                        "0.05224473775, 0.05909924604, 0.07478926108, 0.1101699619, 0.1798128845, 0.3396395969, 0.7855670518", \
                        "0.07479294174, 0.08296222471, 0.1003171189, 0.1368916196, 0.2042471482, 0.3554231214, 0.7904237918");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.1279186223, 0.137377168, 0.1590088502, 0.2096035046, 0.3370619564, 0.6707377498, 1.55241327", \
                        "0.1329546839, 0.1424133949, 0.1640454124, 0.214642249, 0.3421188753, 0.6758046735, 1.557469601", \
                        "0.1434841412, 0.1529428346, 0.174573415, 0.2251569119, 0.3526380454, 0.686356847, 1.568023073", \
                        "0.1668855914, 0.1763297228, 0.1979182776, 0.2484060289, 0.3758365476, 0.7096587154, 1.591404266", \
                        "0.2163151202, 0.2260795335, 0.2481341726, 0.2987688392, 0.4261261111, 0.7600854108, 1.642033992", \
                        "0.2986274151, 0.3093952196, 0.3328884834, 0.3849553521, 0.5132092643, 0.8474792584, 1.72963374", \
                        "0.4130295982, 0.4264519832, 0.453770261, 0.5090774614, 0.637784036, 0.9725465434, 1.8555154");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.3497426736, 0.3613438282, 0.3846402169, 0.4274885463, 0.5059245471, 0.6632324612, 1.033724229", \
                        "0.3533397358, 0.3649467428, 0.3882550044, 0.431123731, 0.5095752542, 0.6668918572, 1.03738747", \
                        "0.363937924, 0.3755312083, 0.3988254039, 0.441688297, 0.5201463331, 0.6774715033, 1.047970791", \
                        "0.390245838, 0.401829946, 0.4251025315, 0.4679325945, 0.5463690531, 0.7036945065, 1.074195438", \
                        "0.4523413337, 0.4639241346, 0.4871913429, 0.5299926329, 0.608399963, 0.7657374269, 1.136253464", \
                        "0.5973648799, 0.6089516186, 0.6322209792, 0.675011727, 0.7534548386, 0.910887513, 1.281468889", \
                        "0.8776148595, 0.8912294824, 0.9181699457, 0.9663083326, 1.051255537, 1.214677463, 1.587516674");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.03264720115, 0.04155466156, 0.06467573936, 0.1275964095, 0.3008307366, 0.7649315529, 1.995418673", \
                        "0.03264568234, 0.04155186204, 0.06467506267, 0.1275967733, 0.300831401, 0.7649361642, 1.995418637", \
                        "0.03264592236, 0.04155570091, 0.06467252044, 0.1275980911, 0.3008321284, 0.7649373193, 1.995421682", \
                        "0.03263721907, 0.04155095673, 0.06468346287, 0.127609122, 0.3008318265, 0.7649372696, 1.995422003", \
                        "0.03440226864, 0.0432806477, 0.06602072422, 0.1281583704, 0.3008871895, 0.7649382265, 1.99542264", \
                        "0.03969273377, 0.04833889446, 0.07050468074, 0.1313490406, 0.3026702979, 0.7653951213, 1.995443476", \
                        "0.0527631873, 0.06118396572, 0.08166038252, 0.1380588116, 0.3046573248, 0.7672862982, 1.996424934");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.05006048014, 0.05648125843, 0.07010705245, 0.09876444336, 0.1630439354, 0.3256525947, 0.7803917278", \
                        "0.05005861015, 0.05647987488, 0.07010785242, 0.09876508044, 0.1630435226, 0.3256527781, 0.7803890628", \
                        "0.05006038934, 0.05648119873, 0.07010874702, 0.09876483671, 0.1630450478, 0.3256519944, 0.7803924188", \
                        "0.05005935491, 0.05648033365, 0.07010851468, 0.09877056353, 0.163049685, 0.3256530281, 0.7803930423", \
                        "0.05006184005, 0.05648312501, 0.07011421192, 0.09879800995, 0.1630802845, 0.3256628895, 0.7803963809", \
                        "0.05061461251, 0.05698028897, 0.0705429237, 0.09914588245, 0.1632981078, 0.3257383917, 0.7804082509", \
                        "0.06296345418, 0.06980633547, 0.08400814349, 0.1129922262, 0.1763897151, 0.3352249154, 0.7833820073");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.2185976619, 0.2280898815, 0.2497494399, 0.3002763199, 0.427589675, 0.7612931722, 1.643142804", \
                        "0.223045924, 0.2325379119, 0.254197649, 0.3047254082, 0.4320426222, 0.7657446716, 1.647594054", \
                        "0.2363335609, 0.2458252294, 0.2674847539, 0.3180145671, 0.4453399772, 0.779037939, 1.660877143", \
                        "0.2701777486, 0.2796691072, 0.3013284005, 0.3518623602, 0.4792030119, 0.8129049726, 1.69472029", \
                        "0.3483750343, 0.3578670615, 0.3795263493, 0.430058531, 0.557417697, 0.8911523942, 1.772944413", \
                        "0.4909792718, 0.5004909339, 0.5221345695, 0.5725373499, 0.6998866038, 1.033685876, 1.915511738", \
                        "0.7242859301, 0.7339638832, 0.7558421987, 0.8064189263, 0.9335616731, 1.266856791, 2.148759539");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.3438043292, 0.355392613, 0.3786448514, 0.4213985489, 0.4997210101, 0.656974592, 1.027420928", \
                        "0.3504896856, 0.3620936523, 0.3853814018, 0.4281799453, 0.5065406595, 0.6638368925, 1.03435613", \
                        "0.3629354177, 0.3745399049, 0.3978465249, 0.4406893986, 0.5190891854, 0.6764100262, 1.046956301", \
                        "0.3863609359, 0.3979615476, 0.4212619243, 0.4641131972, 0.5425361945, 0.6998703745, 1.070423683", \
                        "0.4208576008, 0.4324568553, 0.4557557787, 0.4986108277, 0.5770385753, 0.7343697325, 1.104919073", \
                        "0.4699795903, 0.4813971859, 0.5043418017, 0.5465817631, 0.6244722804, 0.7815757538, 1.152094104", \
                        "0.5267712868, 0.5382937565, 0.5614406551, 0.6040241925, 0.6820029111, 0.83846334, 1.206932641");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.03288987712, 0.04178428438, 0.06485722353, 0.1276780487, 0.3008109104, 0.7648910789, 1.995367836", \
                        "0.03288130873, 0.04178223661, 0.06485789771, 0.1276775143, 0.3008116929, 0.7648945237, 1.995375055", \
                        "0.03288102572, 0.04178148574, 0.06485353706, 0.127675677, 0.3008119509, 0.7648945408, 1.995377975", \
                        "0.03287844037, 0.04177745922, 0.064850242, 0.1276752965, 0.3008101676, 0.7648908975, 1.995375857", \
                        "0.03289175327, 0.04178234551, 0.06486027221, 0.1276789336, 0.3008114737, 0.7648944594, 1.995379039", \
                        "0.03309175113, 0.0419395002, 0.06486720646, 0.1276056934, 0.3008101444, 0.7648968765, 1.995379891", \
                        "0.03399370819, 0.04282190342, 0.06566398057, 0.1279692935, 0.3004418178, 0.764296596, 1.995352058");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
                    values ("0.05009670419, 0.05651770472, 0.07014162539, 0.09879972205, 0.1630406615, 0.3255575021, 0.7802276222", \
                        "0.05012367983, 0.05654684129, 0.07017517988, 0.0988377806, 0.1630910484, 0.3256369108, 0.7803695828", \
                        "0.0501320544, 0.05655582457, 0.07018575275, 0.09884629737, 0.1631059995, 0.325660486, 0.7804155015", \
                        "0.05013252647, 0.05655631195, 0.07018575473, 0.09884805559, 0.163104492, 0.3256628394, 0.7804219739", \
                        "0.05013124723, 0.05655639058, 0.07018319958, 0.09883513084, 0.1630933849, 0.3256600485, 0.7804221962", \
                        "0.04913422575, 0.0554722933, 0.06893409083, 0.09750645908, 0.1621693118, 0.3253113944, 0.7803632462", \
                        "0.04972278763, 0.05611069738, 0.06967059533, 0.09819525538, 0.1621255964, 0.3237883212, 0.7774657547");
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
                    values ("0.2041666667, 0.8333333333, 2.5");
                }
                fall_constraint ("wacor_pulse_3") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.2891276042, 0.8333333333, 2.5");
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
                    values ("0.0953125, 0.2403076172, 0.3886230469", \
                        "-0.007543945312, 0.1277832031, 0.2576253255", \
                        "-0.0672648112, 0.06202799479, 0.1828979492");
                }
                fall_constraint ("wacor_constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.1484375, 0.3833496094, 0.7715983073", \
                        "0.0003662109375, 0.2319905599, 0.6113850911", \
                        "-0.1438598633, 0.08729654948, 0.4581665039");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("wacor_constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.04296875, -0.1747314453, -0.2861612956", \
                        "0.04230957031, -0.08409830729, -0.1913289388", \
                        "0.09587809245, -0.02699788411, -0.1336547852");
                }
                fall_constraint ("wacor_constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.034765625, -0.2559082031, -0.5505859375", \
                        "0.0978515625, -0.1267089844, -0.4497111003", \
                        "0.228507487, 0.001940917969, -0.3273925781");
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
                    values ("0.3319425975, 0.33982938, 0.3586677469, 0.4056371021, 0.5265760444, 0.8404847938, 1.660705168", \
                        "0.3371258566, 0.3450130289, 0.3638514272, 0.410820023, 0.5317553356, 0.8456622778, 1.665881572", \
                        "0.349153142, 0.3570404001, 0.3758789038, 0.4228459546, 0.543773225, 0.8576726878, 1.677887261", \
                        "0.3771079674, 0.3849958404, 0.4038349248, 0.4507975297, 0.5717040946, 0.8855821582, 1.705781952", \
                        "0.4361824583, 0.4440710501, 0.4629109903, 0.5098678215, 0.6307435516, 0.9445900931, 1.764769071", \
                        "0.5308217551, 0.538710418, 0.5575487428, 0.6044899334, 0.7253270188, 1.039140062, 1.859305155", \
                        "0.6668638285, 0.6747646023, 0.6936068161, 0.7405368327, 0.8613421179, 1.175137271, 1.995298909");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.3527559792, 0.3584182966, 0.3702527182, 0.3942424576, 0.4466951557, 0.5766597777, 0.9150107458", \
                        "0.3578951347, 0.3635586588, 0.375395684, 0.3993819659, 0.4518400814, 0.5818086853, 0.9201737048", \
                        "0.369776786, 0.3754387849, 0.3872767266, 0.4112630598, 0.4637162222, 0.5936859917, 0.93209909", \
                        "0.3972845187, 0.4029485828, 0.4147835735, 0.4387700619, 0.4912251809, 0.621194607, 0.9597036492", \
                        "0.4554873439, 0.4611510815, 0.4729897482, 0.4969759701, 0.5494313212, 0.6794005208, 1.018086661", \
                        "0.5481789333, 0.5538511805, 0.5656864048, 0.5896771189, 0.6421302151, 0.7721004684, 1.111032313", \
                        "0.6804142286, 0.6860814126, 0.6979249551, 0.7219181201, 0.7743686029, 0.9043398419, 1.243491877");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.02729878179, 0.0355152478, 0.05810787908, 0.1203701664, 0.2865421085, 0.7229841776, 1.867615181", \
                        "0.02730355452, 0.03551355566, 0.05811327112, 0.1204172577, 0.2865582102, 0.7229843322, 1.867615227", \
                        "0.02730376935, 0.03551321224, 0.05811425143, 0.1204164148, 0.2865614608, 0.7229843122, 1.867615222", \
                        "0.02730755683, 0.03551928179, 0.0581139974, 0.1204148735, 0.2865424929, 0.7229843982, 1.86761523", \
                        "0.0273071577, 0.03552388816, 0.05811968184, 0.1204178319, 0.2865428992, 0.7229844794, 1.867615219", \
                        "0.02734322434, 0.03555240581, 0.05813742323, 0.1204257903, 0.2865650262, 0.7229920863, 1.867615195", \
                        "0.02742767481, 0.03561798389, 0.05817593511, 0.1204291093, 0.2865488274, 0.7229930572, 1.867615083");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.01931925453, 0.02321322448, 0.03236846147, 0.05487741043, 0.1147190782, 0.2795480403, 0.7188854133", \
                        "0.01931882647, 0.02321547252, 0.03236502174, 0.05487728319, 0.1147272491, 0.2795521516, 0.7188854469", \
                        "0.0193185511, 0.02321572148, 0.03236851253, 0.05487817446, 0.1147246468, 0.2795480275, 0.7188854391", \
                        "0.01932409073, 0.02321223869, 0.03237046219, 0.0548773483, 0.1147248944, 0.279546903, 0.718885382", \
                        "0.01931954482, 0.02321879922, 0.03236944957, 0.05487897548, 0.1147263533, 0.2795535107, 0.7188853447", \
                        "0.01933111591, 0.0232188112, 0.03237407064, 0.05487783408, 0.1147281413, 0.2795539584, 0.7188877897", \
                        "0.01933719595, 0.02323255806, 0.03238417514, 0.05488630693, 0.1147298477, 0.2795499618, 0.7188884981");
                }
            }
        }
    }
}
