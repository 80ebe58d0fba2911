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
            capacitance : 0.002646329433;
        }
        pin ("B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0027251772;
        }
        pin ("C") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002604239623;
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
                    values ("0.02831318211, 0.03310634365, 0.04505166943, 0.07487439605, 0.1505607008, 0.3447236572, 0.8446462519", \
                        "0.0334611594, 0.03824607522, 0.05029193699, 0.0803941789, 0.1563768964, 0.3507302734, 0.850743557", \
                        "0.04672592968, 0.05134064575, 0.06319966918, 0.0933519925, 0.1696692775, 0.3643391421, 0.864531762", \
                        "0.07220450257, 0.07920832904, 0.09416666951, 0.124512629, 0.200747443, 0.3957352663, 0.8962188568", \
                        "0.112677189, 0.1237975947, 0.1477465384, 0.1932970608, 0.2741084644, 0.4687337038, 0.9694046173", \
                        "0.1807257576, 0.1973981966, 0.2341759108, 0.3063096639, 0.4310641666, 0.6393324445, 1.139014999", \
                        "0.305881171, 0.3296917356, 0.3828863565, 0.4908201258, 0.6868248881, 1.006433337, 1.533559254");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.0255034515, 0.02970913725, 0.04036101079, 0.06738723691, 0.1365293876, 0.3143638143, 0.7724736309", \
                        "0.0287403168, 0.03299985728, 0.04377335519, 0.07097381856, 0.1402587966, 0.3181722834, 0.776317438", \
                        "0.03669617733, 0.04141954273, 0.05220377105, 0.07950358108, 0.148966578, 0.3270100566, 0.7852206892", \
                        "0.04614739706, 0.05318061394, 0.06872871811, 0.1000648674, 0.1693998236, 0.3475087141, 0.8057887946", \
                        "0.05169132101, 0.06221067673, 0.08549151703, 0.1320240471, 0.2174422805, 0.3953671194, 0.8534222687", \
                        "0.04198743939, 0.05736139814, 0.09159484332, 0.1607761947, 0.2876498514, 0.5075651262, 0.9643789363", \
                        "-0.01119244691, 0.01107532276, 0.06068365965, 0.1614228989, 0.3490952537, 0.6751615018, 1.225323726");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.02521489839, 0.03143287761, 0.04744940206, 0.08872766378, 0.1951304028, 0.4693474841, 1.176043703", \
                        "0.02521766929, 0.03143106389, 0.0474486029, 0.0887258295, 0.1951304026, 0.4693473693, 1.17604377", \
                        "0.02785017127, 0.03299592086, 0.04761932062, 0.08872666592, 0.1951300007, 0.4693475764, 1.176043674", \
                        "0.04324549736, 0.04772356249, 0.05804042298, 0.09174147923, 0.1951302721, 0.4693471806, 1.176043695", \
                        "0.07062584152, 0.07777023374, 0.09292226357, 0.1219462077, 0.2046298232, 0.4693474036, 1.176043764", \
                        "0.1142139306, 0.1258063217, 0.1508632985, 0.197807722, 0.2772339175, 0.4903153335, 1.176043795", \
                        "0.1888560707, 0.2055944754, 0.2434129864, 0.3192811661, 0.4490118846, 0.6536616642, 1.21515242");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.02386367137, 0.02929601038, 0.04324072888, 0.07909593821, 0.1714229501, 0.4093292695, 1.022423554", \
                        "0.02365245394, 0.0291519533, 0.04321325712, 0.07909405556, 0.1714231235, 0.4093293887, 1.022423558", \
                        "0.02804019846, 0.03241674628, 0.04456516971, 0.07898502445, 0.1714228556, 0.4093296677, 1.022423551", \
                        "0.0405022661, 0.04589734475, 0.05840376403, 0.08678459149, 0.1717971865, 0.4093297552, 1.022423469", \
                        "0.0633659631, 0.07078647302, 0.08721210727, 0.121187128, 0.1936721394, 0.4104257285, 1.022423394", \
                        "0.1030322496, 0.1137877592, 0.1375902293, 0.1853153086, 0.2750413451, 0.4606914298, 1.023708264", \
                        "0.1752939398, 0.1907334212, 0.2249087966, 0.2940183726, 0.4222804462, 0.651042779, 1.129405756");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.03681502045, 0.04146128927, 0.05319950344, 0.0828614288, 0.1584751617, 0.3526201347, 0.8525430551", \
                        "0.04190231317, 0.0466124928, 0.05849603114, 0.0883927205, 0.1642361011, 0.3585197003, 0.8585087421", \
                        "0.0549176743, 0.05957810757, 0.07144264504, 0.1014746483, 0.1776003688, 0.3721310277, 0.8722564482", \
                        "0.08429724278, 0.09009849042, 0.1030313972, 0.132743433, 0.2088548033, 0.4036338783, 0.9039776061", \
                        "0.1322837787, 0.1415365769, 0.162270289, 0.2038000903, 0.282377801, 0.476834607, 0.977282693", \
                        "0.2108735554, 0.2250503968, 0.2573527266, 0.3233856462, 0.4422247527, 0.6476379939, 1.147101976", \
                        "0.3505806188, 0.3709976477, 0.418200909, 0.5178955014, 0.7050679414, 1.017581306, 1.541886201");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.03229048296, 0.03647654055, 0.04709230605, 0.07408068789, 0.1431977679, 0.3210198187, 0.7791244387", \
                        "0.03564568694, 0.03990512082, 0.05065476489, 0.07780983528, 0.1470550502, 0.3249463149, 0.7830814276", \
                        "0.04301187323, 0.0475806828, 0.05852232908, 0.08591860887, 0.1554049043, 0.3334460756, 0.791652318", \
                        "0.05322650015, 0.0595189306, 0.07374045253, 0.104360044, 0.1744050891, 0.3528169452, 0.8112160536", \
                        "0.06097700776, 0.07059381467, 0.0919161207, 0.1347950724, 0.2169590436, 0.3971243, 0.8561316689", \
                        "0.05335617539, 0.06802986595, 0.1005647804, 0.1656982386, 0.2842635597, 0.4964564601, 0.958921573", \
                        "0.003280437339, 0.02499727489, 0.07332273429, 0.1707440981, 0.3494361717, 0.6558996582, 1.190980362");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.03177660284, 0.03802658323, 0.05411925629, 0.09553134035, 0.2021106066, 0.4765269647, 1.183426526", \
                        "0.03177400478, 0.03802278316, 0.05411709077, 0.09552804006, 0.2021107323, 0.4765269379, 1.183426602", \
                        "0.03263974492, 0.03840283608, 0.05411830045, 0.09552793501, 0.2021102383, 0.4765271275, 1.183426502", \
                        "0.04560616097, 0.0497508498, 0.06168973301, 0.09744550587, 0.2021106648, 0.476526861, 1.183426461", \
                        "0.07469353019, 0.08131463561, 0.09571830326, 0.1246407096, 0.2101952458, 0.476527161, 1.183426595", \
                        "0.1211082412, 0.1320571709, 0.1558178564, 0.2011326607, 0.2797761872, 0.496111873, 1.183426447", \
                        "0.1952810187, 0.2122500168, 0.2500259477, 0.3246940419, 0.452465143, 0.6564558548, 1.221337385");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.02391685862, 0.02932568786, 0.04324919691, 0.07909467903, 0.1714232089, 0.4093296933, 1.022424634", \
                        "0.0239535091, 0.02933993448, 0.04325244551, 0.07909435855, 0.1714231083, 0.4093296873, 1.022423531", \
                        "0.02644042179, 0.0312256537, 0.04410717603, 0.07911441152, 0.1714229976, 0.409329524, 1.022423481", \
                        "0.03717939406, 0.04200859119, 0.05394526033, 0.08416204619, 0.1717731937, 0.4093296485, 1.022423552", \
                        "0.05879431557, 0.06486058803, 0.07895759318, 0.1105452056, 0.1865746017, 0.4102658911, 1.022423534", \
                        "0.0982072932, 0.1065156673, 0.1257345389, 0.1666079434, 0.2501484479, 0.4448104505, 1.023606566", \
                        "0.1694947589, 0.1810764589, 0.2080134234, 0.2654186156, 0.3773417199, 0.5929036868, 1.096341504");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.04153291157, 0.04626550975, 0.05817560941, 0.08811097593, 0.1640427967, 0.3584492824, 0.8585400423", \
                        "0.04694079572, 0.05171725192, 0.06371173911, 0.09376396373, 0.1698000617, 0.3642721512, 0.8643922678", \
                        "0.06019140771, 0.06497045855, 0.07699866158, 0.1071558457, 0.1833452766, 0.3779376205, 0.8781242113", \
                        "0.09151205843, 0.09675902221, 0.1087857993, 0.1387651989, 0.2149461847, 0.4096422135, 0.9099252119", \
                        "0.145335857, 0.1536210933, 0.1725363446, 0.2114755758, 0.2888246766, 0.483195568, 0.9834336306", \
                        "0.2327265473, 0.2454920898, 0.2750240711, 0.3368463704, 0.4511491269, 0.6543776555, 1.153602193", \
                        "0.3847417387, 0.4032359742, 0.4466833083, 0.5404649821, 0.7205404321, 1.026953159, 1.548794958");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.03476230353, 0.03893004678, 0.04951903956, 0.07648168622, 0.145582683, 0.3233945415, 0.7814971592", \
                        "0.03803598724, 0.04227112356, 0.0529846707, 0.08010270091, 0.1493236991, 0.3272030639, 0.785333475", \
                        "0.0444683874, 0.04882816716, 0.059663736, 0.08697573382, 0.1564012727, 0.334410904, 0.7926037099", \
                        "0.05369299369, 0.05914245522, 0.07195109273, 0.1013533983, 0.1711702471, 0.3494462373, 0.8077849214", \
                        "0.06119499689, 0.06929987868, 0.08748406001, 0.125201357, 0.20353983, 0.3832926328, 0.8420352651", \
                        "0.05218232048, 0.06495559113, 0.09329250818, 0.1501153546, 0.2551952781, 0.4584557606, 0.9203446266", \
                        "-0.004922987605, 0.01499021871, 0.05898871991, 0.1466093665, 0.3052989332, 0.5792130512, 1.09637235");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.03782871831, 0.04410630399, 0.06023242313, 0.1016845005, 0.2083634562, 0.4829513893, 1.190068797", \
                        "0.03782146741, 0.04410499942, 0.06023081328, 0.1016840534, 0.2083626317, 0.4829514223, 1.190068792", \
                        "0.03795479163, 0.04404678933, 0.06021328628, 0.1016843775, 0.2083644687, 0.482951084, 1.190068738", \
                        "0.04807659166, 0.05278733085, 0.06579812155, 0.1029268121, 0.2083643422, 0.4829511789, 1.190068731", \
                        "0.0781216002, 0.08439419184, 0.09828549037, 0.1275207312, 0.2153896278, 0.4829513988, 1.190068814", \
                        "0.1268013766, 0.1371370686, 0.159824166, 0.2039116534, 0.2822087712, 0.5014265287, 1.190068815", \
                        "0.202743742, 0.2191759324, 0.2559390418, 0.3290368477, 0.4552437196, 0.6589770925, 1.226996928");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.02392068379, 0.0293249764, 0.04324596776, 0.07909615547, 0.1714226648, 0.4093293837, 1.022423865", \
                        "0.02393615849, 0.02933629494, 0.04325145624, 0.07909561073, 0.1714230215, 0.4093293379, 1.022423557", \
                        "0.02525491899, 0.03031590727, 0.04367274817, 0.0791048287, 0.1714230037, 0.4093294727, 1.022423503", \
                        "0.03293402134, 0.0377680714, 0.05014078384, 0.08243913781, 0.1717611229, 0.4093297368, 1.022423467", \
                        "0.05168197945, 0.05706536542, 0.07010434064, 0.1016762069, 0.1824119844, 0.4104710167, 1.022423555", \
                        "0.08918094204, 0.09612101786, 0.1125079252, 0.14897888, 0.2307123946, 0.4364098664, 1.024433319", \
                        "0.1628124978, 0.1716266689, 0.1930028231, 0.2407351769, 0.3394649515, 0.5501380278, 1.080688418");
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
            capacitance : 0.02036356719;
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
                    values ("0.01486674645, 0.01592325577, 0.01960525539, 0.03206335791, 0.07395934226, 0.2200633674, 0.7397737317", \
                        "0.02074026218, 0.02170280242, 0.02514598464, 0.03726988183, 0.07927698366, 0.2257735461, 0.745690904", \
                        "0.03132386024, 0.03294512567, 0.03793319115, 0.05074549865, 0.09232884026, 0.2390799217, 0.7593368619", \
                        "0.04769192725, 0.05028290091, 0.05829152638, 0.07886187066, 0.1239773946, 0.2703201311, 0.7908830544", \
                        "0.07578004503, 0.0796009759, 0.09165721668, 0.1239354894, 0.1933190184, 0.3438463996, 0.8640050307", \
                        "0.130070054, 0.1353219876, 0.1521589779, 0.1991428447, 0.3075300265, 0.5151764021, 1.034026032", \
                        "0.2423674965, 0.2493988517, 0.2722120708, 0.3372151457, 0.4957581425, 0.823631062, 1.430212167");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values ("0.009005792547, 0.009472088997, 0.01107448998, 0.01644752112, 0.03467137996, 0.09888454197, 0.3277880195", \
                        "0.01138796299, 0.01214969599, 0.01452995141, 0.0207216385, 0.03903458968, 0.1033201524, 0.3322500912", \
                        "0.01308731564, 0.01428553549, 0.01801761813, 0.02780721746, 0.04928218307, 0.1135827645, 0.3425385591", \
                        "0.01183770208, 0.01368577242, 0.01945970501, 0.03469998952, 0.06797093086, 0.1374740072, 0.3663139762", \
                        "0.001691542915, 0.00452015681, 0.01334501653, 0.03670633997, 0.08828881429, 0.1892946297, 0.4214499226", \
                        "-0.03209881574, -0.02782721007, -0.0144600958, 0.02103857561, 0.1000038558, 0.2562577892, 0.5501998076", \
                        "-0.1241234788, -0.1179005226, -0.09820285551, -0.04501843385, 0.0747123226, 0.3146080725, 0.7676994314");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values ("0.008978823833, 0.0102365621, 0.0147577162, 0.03088762884, 0.08851018346, 0.294243514, 1.028759437", \
                        "0.00988678179, 0.01088545705, 0.01480575825, 0.03088911313, 0.08851156123, 0.2942436023, 1.028759445", \
                        "0.01658652149, 0.01770892598, 0.0205912788, 0.03274221411, 0.08851159424, 0.2942434488, 1.02875929", \
                        "0.02679833328, 0.02855158383, 0.03389966955, 0.04747305749, 0.09179313908, 0.294243364, 1.028759415", \
                        "0.04300764773, 0.04580981304, 0.054551144, 0.07664530955, 0.1218963932, 0.2959431806, 1.02875932", \
                        "0.07119058146, 0.07504060427, 0.08754758784, 0.1223771627, 0.1964351399, 0.3462613472, 1.028759438", \
                        "0.1282437075, 0.132955705, 0.1488580689, 0.1966997716, 0.3138009787, 0.5323417554, 1.085448102");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values ("0.003846612997, 0.004282750394, 0.005942611596, 0.01249143664, 0.03593873153, 0.1196962073, 0.4187310553", \
                        "0.006367006662, 0.006881071277, 0.008500530476, 0.01350246734, 0.03594154635, 0.1196953365, 0.4187311965", \
                        "0.01077102308, 0.01156279148, 0.01396035713, 0.0203223985, 0.03841238585, 0.1196959298, 0.4187311947", \
                        "0.0185949946, 0.01982336578, 0.0235802849, 0.03325636214, 0.05462928408, 0.1223772823, 0.4187311971", \
                        "0.03299323749, 0.03483944125, 0.04054432214, 0.05538068711, 0.08774127686, 0.1535280861, 0.4190120713", \
                        "0.06089318493, 0.06363148624, 0.07214102558, 0.09442750547, 0.1436598096, 0.241525904, 0.4645787597", \
                        "0.1175147537, 0.1212900126, 0.1335052098, 0.1668284744, 0.2409309452, 0.3898396624, 0.6754657945");
                }
            }
        }
    }
}
