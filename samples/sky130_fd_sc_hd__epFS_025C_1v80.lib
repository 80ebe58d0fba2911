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
            capacitance : 0.00262580566;
        }
        pin ("B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002704627634;
        }
        pin ("C") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002583937111;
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
                    values ("0.03415630757, 0.04006641048, 0.05477237522, 0.09147554047, 0.1846344351, 0.4236526712, 1.039085749", \
                        "0.03940999426, 0.04533499199, 0.06020574496, 0.09728342106, 0.1908155641, 0.4300676019, 1.045610819", \
                        "0.0531752332, 0.05892941511, 0.07364489184, 0.1108755421, 0.2048755699, 0.4445319489, 1.060298495", \
                        "0.08396345218, 0.09130176924, 0.1068744137, 0.1436195273, 0.2377044301, 0.4778506225, 1.094008275", \
                        "0.1361258816, 0.1479916366, 0.1733188554, 0.2211027595, 0.3151600472, 0.5552285988, 1.171804454", \
                        "0.2266665732, 0.2452178646, 0.2854897847, 0.3626733774, 0.4938768268, 0.7357771664, 1.351886057", \
                        "0.3958483251, 0.4231736384, 0.4836647429, 0.6038292395, 0.8148772728, 1.151215693, 1.769960049");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.0267932038, 0.03121534145, 0.04243095284, 0.07095336648, 0.1440184328, 0.33201731, 0.8163508546", \
                        "0.03008275065, 0.03456462567, 0.04590868173, 0.07459476512, 0.1477848731, 0.3358504513, 0.820213348", \
                        "0.03817995388, 0.04305400643, 0.05436269336, 0.08319305123, 0.1565625724, 0.3447453597, 0.8291649396", \
                        "0.04780717766, 0.05513959126, 0.07129519599, 0.1037072248, 0.177056737, 0.3653415964, 0.8498347169", \
                        "0.05207650857, 0.06327469042, 0.08786226624, 0.1365336737, 0.2251970317, 0.4132468798, 0.8976334617", \
                        "0.03561253371, 0.05246991652, 0.0896857512, 0.1636543397, 0.2969021138, 0.5254230559, 1.008633495", \
                        "-0.03889089244, -0.01400049105, 0.0411572521, 0.1519164781, 0.3537641713, 0.6965720137, 1.268357917");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.03032435411, 0.03783014811, 0.05717578814, 0.1070298834, 0.2355337517, 0.5667104273, 1.420197368", \
                        "0.03032112919, 0.03782890216, 0.05717543393, 0.107029894, 0.2355343678, 0.566710274, 1.420197264", \
                        "0.03124847539, 0.03808673873, 0.05717488233, 0.1070286382, 0.2355343541, 0.5667104173, 1.42019737", \
                        "0.04417498828, 0.04881413756, 0.06309258635, 0.10756856, 0.2355344249, 0.5667102091, 1.42019738", \
                        "0.07298140875, 0.08017698161, 0.09558771851, 0.128781284, 0.2383455122, 0.5667104259, 1.420197381", \
                        "0.1193316113, 0.1313776865, 0.1568457607, 0.204106374, 0.2913851694, 0.5727677652, 1.420197344", \
                        "0.1941904485, 0.2130328968, 0.2543771752, 0.333357994, 0.4640417005, 0.6912260008, 1.429080679");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.02527480549, 0.03101356666, 0.04575043749, 0.08362780248, 0.1811608018, 0.4324786568, 1.080130249", \
                        "0.02506227759, 0.03089950531, 0.0457228102, 0.0836271771, 0.1811610265, 0.4324786537, 1.080130252", \
                        "0.02899256691, 0.03370959332, 0.0467679035, 0.08355626251, 0.1811610509, 0.4324786818, 1.080130273", \
                        "0.04157306098, 0.04722190649, 0.06035474566, 0.09051232352, 0.1812976707, 0.4324785741, 1.080130268", \
                        "0.06528087465, 0.07289787072, 0.08977630792, 0.1249716933, 0.2016631355, 0.4330099165, 1.080130265", \
                        "0.1061759445, 0.1175978887, 0.142464368, 0.1914581983, 0.2837906602, 0.4800136824, 1.080543075", \
                        "0.1772712599, 0.1942891703, 0.2315330606, 0.3050285828, 0.4371222157, 0.6720985002, 1.178530085");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.04481052685, 0.05051252203, 0.0649307725, 0.1014104343, 0.1944574752, 0.4334388513, 1.048864563", \
                        "0.05003825794, 0.05583156288, 0.07044658261, 0.1072296027, 0.200558138, 0.4397081886, 1.05521367", \
                        "0.0635732273, 0.06933424789, 0.08397937533, 0.1209894639, 0.2147032222, 0.4541687374, 1.069843848", \
                        "0.09677628332, 0.1027990101, 0.1171444565, 0.1539130483, 0.2477641738, 0.4876179, 1.103591959", \
                        "0.1572135736, 0.1669741318, 0.1887622417, 0.2322216868, 0.3254648029, 0.5652587847, 1.181535503", \
                        "0.2602426073, 0.2757285965, 0.3106351082, 0.380872755, 0.5056767485, 0.7460954174, 1.361884982", \
                        "0.4465395038, 0.4697537365, 0.522982091, 0.6332271725, 0.8342080284, 1.162955718, 1.780275604");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.0339212045, 0.038321603, 0.04950217022, 0.07798998453, 0.1510331632, 0.3390214656, 0.8233501228", \
                        "0.03728221259, 0.04175379253, 0.05306326667, 0.08169919198, 0.1548511268, 0.3428964002, 0.8272500732", \
                        "0.04451651709, 0.04920767569, 0.06069803219, 0.0895646775, 0.1629267904, 0.3510965102, 0.8355078232", \
                        "0.05450379007, 0.06095165029, 0.07558256746, 0.1073768625, 0.1812279837, 0.3697154704, 0.8542865818", \
                        "0.06121199525, 0.07115351467, 0.0931312701, 0.1372202776, 0.2224205404, 0.412313562, 0.8974035983", \
                        "0.04761714255, 0.06323791635, 0.09764123361, 0.165691149, 0.288174743, 0.508308211, 0.9961467674", \
                        "-0.02376694466, 0.0001128669938, 0.05289350686, 0.1579007383, 0.346468147, 0.6639528174, 1.219891224");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.03844317581, 0.04600367958, 0.06545280205, 0.1154873977, 0.2442197831, 0.5756484092, 1.429388718", \
                        "0.0384405763, 0.04600014026, 0.0654537993, 0.1154891431, 0.2442197228, 0.5756485325, 1.429388789", \
                        "0.03843576528, 0.04600342408, 0.06545187715, 0.1154902816, 0.2442196392, 0.5756482186, 1.429388732", \
                        "0.04711432551, 0.05283515693, 0.06894388384, 0.1155738085, 0.2442190699, 0.5756485187, 1.429388717", \
                        "0.07701066327, 0.08373030631, 0.09851150687, 0.133479046, 0.2462068185, 0.575648529, 1.429388758", \
                        "0.1268327829, 0.1379251908, 0.1618202724, 0.2074973713, 0.2958545593, 0.5808931353, 1.429388744", \
                        "0.2049829035, 0.2231655853, 0.2629554963, 0.3393197997, 0.4676967062, 0.6960268254, 1.437645366");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.02532686754, 0.03104348257, 0.04575678277, 0.08362783243, 0.1811607567, 0.4324786284, 1.080130945", \
                        "0.02535732687, 0.03105664624, 0.045758516, 0.0836280479, 0.1811609017, 0.4324786256, 1.080130234", \
                        "0.02756374183, 0.03270726268, 0.0464570851, 0.08364153435, 0.1811608862, 0.4324785121, 1.080130153", \
                        "0.03808677966, 0.04318372723, 0.05577003288, 0.0881655733, 0.1813752979, 0.4324786463, 1.080130164", \
                        "0.06008841392, 0.06635023078, 0.08095830504, 0.114017207, 0.1949758829, 0.4331393658, 1.08013021", \
                        "0.1007457646, 0.1094948906, 0.1294524834, 0.1714889837, 0.2581764575, 0.464948816, 1.080860686", \
                        "0.1733587267, 0.1858612108, 0.2146410502, 0.2747923747, 0.3896869676, 0.6126219322, 1.147406011");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.05088409211, 0.0566672744, 0.0712595788, 0.1080332191, 0.2014346585, 0.4407017124, 1.056308443", \
                        "0.05653840075, 0.06237680887, 0.07707566228, 0.1139880951, 0.2075198069, 0.4468629799, 1.062504912", \
                        "0.07045594531, 0.07631316999, 0.09107863212, 0.1281481226, 0.2218849183, 0.4613834604, 1.07710829", \
                        "0.1042364379, 0.1099369503, 0.124563493, 0.1615576738, 0.2553913438, 0.4950824301, 1.110951367", \
                        "0.1710335206, 0.179735597, 0.1995547875, 0.240252864, 0.3335950854, 0.5731782956, 1.189147299", \
                        "0.2841259899, 0.2979146075, 0.3295762495, 0.3951023832, 0.5150350514, 0.7545376484, 1.369943884", \
                        "0.4849019533, 0.505757092, 0.5543758778, 0.6575050911, 0.8504838217, 1.172746619, 1.788877345");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.03645302988, 0.04083358883, 0.05199033663, 0.08045525392, 0.1534845648, 0.3414641672, 0.8257913335", \
                        "0.0397463227, 0.04419759622, 0.05547208465, 0.08407572414, 0.1572067764, 0.3452421123, 0.8295917377", \
                        "0.04602824175, 0.05058660766, 0.06199112253, 0.09078610047, 0.1640995054, 0.352244422, 0.8366453315", \
                        "0.05478964375, 0.0603972157, 0.07368964645, 0.1044331567, 0.1780758021, 0.3664499424, 0.8509712823", \
                        "0.06121488199, 0.0694835663, 0.0880419935, 0.1268001163, 0.2085886465, 0.3981740831, 0.8830382268", \
                        "0.04723570737, 0.06053795807, 0.08995535334, 0.1485565398, 0.2566515533, 0.4688814826, 0.956311708", \
                        "-0.02903087924, -0.007557861972, 0.03962477688, 0.1326014778, 0.2982190533, 0.5809782312, 1.121655322");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.04581041488, 0.05341992183, 0.07294465655, 0.1230756564, 0.2519728162, 0.5836416205, 1.437667357", \
                        "0.04580758249, 0.05341778709, 0.07294461999, 0.1230712498, 0.2519725575, 0.5836413519, 1.437667426", \
                        "0.04575448354, 0.05339906729, 0.07294297533, 0.1230714988, 0.2519723455, 0.5836416861, 1.43766741", \
                        "0.05140365225, 0.05777215953, 0.07500619907, 0.1230617125, 0.2519725238, 0.5836416655, 1.437667387", \
                        "0.08052874283, 0.08695324259, 0.1011627471, 0.1382373487, 0.2534166421, 0.5836416764, 1.437667415", \
                        "0.1326326652, 0.143044919, 0.1658433288, 0.2104139205, 0.3000880338, 0.5882746964, 1.43766746", \
                        "0.2145064297, 0.2317647824, 0.269877392, 0.3440317942, 0.4707220862, 0.7004301303, 1.445433012");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.02533236901, 0.03104428322, 0.04575336135, 0.0836265587, 0.1811616016, 0.4324780797, 1.080130116", \
                        "0.02534651545, 0.03105343107, 0.04575858758, 0.08362689228, 0.1811605009, 0.4324782164, 1.080130142", \
                        "0.02648737467, 0.03189492212, 0.04608108107, 0.08363491575, 0.1811603851, 0.4324783437, 1.080130132", \
                        "0.03376945846, 0.03892983035, 0.0521525251, 0.0866604925, 0.1813964357, 0.4324786537, 1.080130263", \
                        "0.05234574568, 0.05794548912, 0.07161216358, 0.1051123149, 0.1913469132, 0.4333838146, 1.080130205", \
                        "0.0902998555, 0.09760612362, 0.114673836, 0.1525059748, 0.238455106, 0.4577906341, 1.08167491", \
                        "0.164090738, 0.1737641979, 0.1967561662, 0.2468648743, 0.3488832673, 0.569436656, 1.134708373");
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
            capacitance : 0.02019928559;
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
                    values ("0.01746496598, 0.01878122775, 0.02336197958, 0.03874463013, 0.09031619458, 0.2701582846, 0.9099464109", \
                        "0.02351684516, 0.02473235527, 0.02904659176, 0.04408386215, 0.09585821971, 0.2761979314, 0.9162377131", \
                        "0.03665544245, 0.0383543743, 0.04356653962, 0.05815095599, 0.1095450171, 0.2902756154, 0.9307442891", \
                        "0.05803213295, 0.06079695979, 0.06928633176, 0.09089321209, 0.1428725207, 0.3233358586, 0.964271451", \
                        "0.09532869016, 0.09963355001, 0.1130407678, 0.147908207, 0.2209877103, 0.4011345024, 1.041944102", \
                        "0.1670070797, 0.173183423, 0.1927963577, 0.2461093058, 0.3634006389, 0.5833447212, 1.222337522", \
                        "0.3150465258, 0.3236163665, 0.3510689726, 0.4276054557, 0.6069982084, 0.9583086596, 1.641785344");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values ("0.009353209936, 0.009832597211, 0.0115088696, 0.017098173, 0.03612150402, 0.1032882068, 0.3427945136", \
                        "0.01189945507, 0.01268116729, 0.01511137939, 0.02141113605, 0.04053509705, 0.1077671353, 0.3472961092", \
                        "0.01364438315, 0.01488847997, 0.0187523152, 0.02881279218, 0.0508452901, 0.118117021, 0.3576721803", \
                        "0.01179908264, 0.01377064274, 0.01989577602, 0.03585656182, 0.07015369649, 0.1421440614, 0.3816320423", \
                        "-0.001095004647, 0.002001935967, 0.01162046521, 0.03675872176, 0.09092186206, 0.1949480693, 0.4371036944", \
                        "-0.04334909087, -0.03854872765, -0.02361730845, 0.01553050029, 0.1006041942, 0.2638919486, 0.5661856535", \
                        "-0.1583682167, -0.1511302562, -0.1284603671, -0.06836479531, 0.06376961158, 0.3202995232, 0.7906324733");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values ("0.01070432907, 0.01223257589, 0.01769777613, 0.03718087816, 0.1067727407, 0.3552405217, 1.242325878", \
                        "0.01074583457, 0.01223732192, 0.01769859575, 0.03718361422, 0.1067741522, 0.3552403606, 1.242325836", \
                        "0.01680935032, 0.01759337575, 0.02114055702, 0.03760625919, 0.1067740246, 0.3552403522, 1.24232583", \
                        "0.02760512693, 0.02938865059, 0.03481158385, 0.04853844902, 0.1074588676, 0.3552402976, 1.242325765", \
                        "0.0451153514, 0.04807371164, 0.05705123697, 0.07927128472, 0.1287926052, 0.3552402306, 1.24232583", \
                        "0.07320383281, 0.07768809706, 0.09182648528, 0.1287736511, 0.2032907058, 0.3843215084, 1.242325829", \
                        "0.1247199806, 0.1307723327, 0.1504887461, 0.206133514, 0.3298177458, 0.5499955709, 1.261735333");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values ("0.00393627948, 0.004390852837, 0.006149838676, 0.01297354458, 0.03731827866, 0.124271739, 0.4347202836", \
                        "0.006383332691, 0.006902138008, 0.008538671858, 0.01382267317, 0.03732149008, 0.1242722284, 0.4347200029", \
                        "0.0107932923, 0.0115647398, 0.01399920823, 0.02049244085, 0.03946267683, 0.1242712251, 0.4347202614", \
                        "0.01879659941, 0.02005549699, 0.02386811048, 0.03362834152, 0.05531924308, 0.1264114818, 0.4347202953", \
                        "0.03318839781, 0.03516297422, 0.04118946769, 0.05648389456, 0.08910827626, 0.1562139931, 0.4347621597", \
                        "0.05998166479, 0.06303879353, 0.07239276863, 0.09625889067, 0.1469652604, 0.2454315225, 0.4765354768", \
                        "0.1115035507, 0.1161078178, 0.1304538094, 0.1676284187, 0.2467127552, 0.3985272586, 0.6859337433");
                }
            }
        }
    }
}
