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
            capacitance : 0.002612079527;
        }
        pin ("B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002676586593;
        }
        pin ("C") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002555553754;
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
                    values ("0.03158316527, 0.03693574202, 0.05031920013, 0.08393712314, 0.1695990661, 0.3896486004, 0.9563875276", \
                        "0.03694087196, 0.04233802713, 0.05588200922, 0.08977520579, 0.1756798608, 0.3958730498, 0.9626777502", \
                        "0.05034009005, 0.05562847324, 0.06912227674, 0.1032073034, 0.1894545974, 0.409906261, 0.9768454669", \
                        "0.07794624494, 0.08534132322, 0.1010446077, 0.1349165562, 0.2213430286, 0.4421559237, 1.009343005", \
                        "0.1208835194, 0.1331048975, 0.1589345999, 0.2071541862, 0.2958567186, 0.5167599443, 1.084260307", \
                        "0.1859070853, 0.2060130667, 0.2487291729, 0.3284647755, 0.4613138906, 0.6900061185, 1.257348805", \
                        "0.2852205213, 0.3166665834, 0.3849189033, 0.515463115, 0.7350784964, 1.07588756, 1.658117208");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.03471726363, 0.04052710362, 0.05524717206, 0.09264097262, 0.1883809414, 0.4346811788, 1.06919852", \
                        "0.03840228082, 0.04431565093, 0.05923397365, 0.09687512748, 0.192803838, 0.4392049516, 1.073766994", \
                        "0.04812942643, 0.05399690328, 0.06901225543, 0.1069261898, 0.2031571923, 0.4497509275, 1.08440536", \
                        "0.06732234398, 0.07523850766, 0.09278676796, 0.1308871985, 0.2273076992, 0.474160112, 1.108972495", \
                        "0.09265485466, 0.104717424, 0.131157474, 0.1836587144, 0.2841295244, 0.5308150173, 1.165722351", \
                        "0.1210345641, 0.1396894076, 0.1804293704, 0.2603853474, 0.4040105279, 0.6633081945, 1.29722164", \
                        "0.1412912287, 0.1698175851, 0.2323699436, 0.3554757739, 0.574669614, 0.9443834364, 1.603800121");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.02873142631, 0.0358371031, 0.05415493418, 0.1013577495, 0.2230315866, 0.5366032095, 1.344721708", \
                        "0.0287269059, 0.03583702436, 0.05415380522, 0.1013580592, 0.2230313307, 0.5366033383, 1.344721661", \
                        "0.03034700421, 0.03659597026, 0.05415427646, 0.1013564383, 0.2230316277, 0.5366032906, 1.344721691", \
                        "0.04533926193, 0.04960547886, 0.06231359836, 0.1029183548, 0.223031572, 0.5366034125, 1.344721605", \
                        "0.07648646047, 0.08343624005, 0.09847170009, 0.1294074788, 0.228917172, 0.5366034307, 1.344721621", \
                        "0.1305668598, 0.1422390664, 0.1666182011, 0.21208693, 0.2942721348, 0.5496561739, 1.344721701", \
                        "0.2195457194, 0.239567304, 0.2817930283, 0.3585432141, 0.4837668789, 0.6965552658, 1.367466284");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.03166445975, 0.0390419584, 0.05800265277, 0.1067713042, 0.232352255, 0.5559203013, 1.389761388", \
                        "0.03159242192, 0.03900755454, 0.05799795367, 0.1067711211, 0.2323525209, 0.5559200638, 1.389761074", \
                        "0.03284139398, 0.03956829166, 0.05782627607, 0.1067680103, 0.2323525882, 0.555920293, 1.389761094", \
                        "0.04507408678, 0.05151764463, 0.06605425444, 0.1087170276, 0.2323514672, 0.5559201535, 1.389761125", \
                        "0.07011090389, 0.07827621035, 0.0966600211, 0.135895856, 0.240056228, 0.5559200007, 1.389761125", \
                        "0.1152741912, 0.1274060583, 0.1536828699, 0.205967441, 0.3081269853, 0.5740560708, 1.389761124", \
                        "0.1934318959, 0.2121318895, 0.2524915154, 0.3305052802, 0.4706299803, 0.7297350068, 1.424177717");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.04054378183, 0.04578531543, 0.05904859497, 0.09264625885, 0.178390134, 0.3985635919, 0.9654145281", \
                        "0.04591735983, 0.05123397856, 0.06464738248, 0.09844768258, 0.1843652429, 0.4046366269, 0.9715329989", \
                        "0.05915534806, 0.0644791931, 0.07796587071, 0.111972383, 0.1981633729, 0.4186319346, 0.985628895", \
                        "0.0899815033, 0.0961492545, 0.1099117989, 0.1438317171, 0.2301980876, 0.4509469121, 1.018131327", \
                        "0.1412518851, 0.151349654, 0.1736755488, 0.2177001943, 0.3049121287, 0.5257236323, 1.093132577", \
                        "0.220023583, 0.2366706258, 0.2735528371, 0.3461295577, 0.4726583127, 0.6992005057, 1.266398979", \
                        "0.3395341389, 0.3661249597, 0.4257978363, 0.5450282212, 0.7540364262, 1.087292841, 1.667411387");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.04326190482, 0.04903752671, 0.06370599293, 0.1010503564, 0.1967591508, 0.4430445936, 1.077555911", \
                        "0.04743477107, 0.05331240751, 0.06816289548, 0.105723709, 0.2015950626, 0.4479668566, 1.082516256", \
                        "0.05705395813, 0.06299583094, 0.07801325028, 0.1158677611, 0.2120262309, 0.4585738584, 1.093205996", \
                        "0.07654062724, 0.08374982611, 0.100622249, 0.1390678423, 0.2357124977, 0.4826323041, 1.117461626", \
                        "0.1062380088, 0.1169193747, 0.1406184519, 0.1891942795, 0.2900903959, 0.5378914543, 1.173237816", \
                        "0.1426985899, 0.1597988053, 0.1971876565, 0.270663268, 0.4043097306, 0.6643726599, 1.30138061", \
                        "0.1746312565, 0.2022713041, 0.2624130252, 0.3792382123, 0.5844434801, 0.9311294482, 1.59441076");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.0348109158, 0.04194438309, 0.06032347325, 0.1076449272, 0.2294825082, 0.5432499523, 1.351573513", \
                        "0.03481377073, 0.04194776055, 0.06032306875, 0.1076440669, 0.2294823097, 0.5432501252, 1.351573695", \
                        "0.03503444102, 0.04193573638, 0.06032355717, 0.1076407543, 0.2294826365, 0.5432500921, 1.351573699", \
                        "0.04594712685, 0.05106406309, 0.06564187243, 0.1083913968, 0.2294823546, 0.5432500478, 1.351573629", \
                        "0.07710934069, 0.08400433427, 0.09906344151, 0.1314640557, 0.2341828437, 0.5432500863, 1.351573672", \
                        "0.1319407179, 0.1432016031, 0.1671248007, 0.212513176, 0.296012274, 0.5551308374, 1.351573641", \
                        "0.222911029, 0.2423812542, 0.2835483806, 0.3592241919, 0.4842497643, 0.6985952898, 1.37333836");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.03168823051, 0.03905169152, 0.05800463932, 0.1067714128, 0.2323518844, 0.5559197521, 1.389761059", \
                        "0.03169568448, 0.03905625134, 0.05800529498, 0.1067703442, 0.2323522097, 0.5559201776, 1.389761019", \
                        "0.03223884746, 0.03927654323, 0.05803470815, 0.1067711123, 0.2323525379, 0.5559202717, 1.389761125", \
                        "0.04062359336, 0.04677446329, 0.06281853515, 0.1080277057, 0.2323526273, 0.5559202707, 1.389761002", \
                        "0.06137392537, 0.06859657502, 0.08568281985, 0.1258813866, 0.2372803838, 0.5559200531, 1.389761001", \
                        "0.1023452844, 0.1122087975, 0.134452393, 0.1816182173, 0.2846094387, 0.5675616494, 1.389761102", \
                        "0.1775226394, 0.191914356, 0.2241954677, 0.2897373394, 0.4154416432, 0.6776322591, 1.411774289");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.04509283604, 0.05048462406, 0.06403644, 0.09805597229, 0.1842703272, 0.4048611955, 0.9720470611", \
                        "0.050732595, 0.05616293772, 0.06978449689, 0.1038897592, 0.1901750426, 0.4108061935, 0.9780104398", \
                        "0.06427364107, 0.06973470704, 0.08342744741, 0.1176581655, 0.2040799504, 0.4248037065, 0.9920547787", \
                        "0.09658181628, 0.102216533, 0.1156633195, 0.1498771832, 0.2364044733, 0.4572592452, 1.02459718", \
                        "0.1538359071, 0.1629244942, 0.1833951707, 0.2248657999, 0.3115023255, 0.5323348628, 1.099747601", \
                        "0.2427868668, 0.2576474719, 0.2912229046, 0.3591972459, 0.4811428765, 0.706211676, 1.273309121", \
                        "0.3783088704, 0.4021595454, 0.4565872855, 0.5681463053, 0.7691830827, 1.096305472, 1.674728532");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.04598554961, 0.05173692015, 0.06637136145, 0.1036832621, 0.1993713908, 0.4456461964, 1.080153716", \
                        "0.05030238692, 0.05614746423, 0.0709474244, 0.1084571861, 0.2042946752, 0.4506495936, 1.085192134", \
                        "0.05929977612, 0.0652010566, 0.08015277477, 0.1179309429, 0.2140326665, 0.4605502752, 1.095169648", \
                        "0.07697074058, 0.08359546089, 0.09963884949, 0.1378022335, 0.2342682883, 0.4810885625, 1.1158725", \
                        "0.1057048302, 0.1146366117, 0.1350378866, 0.1798322546, 0.2796236724, 0.5270315862, 1.162197879", \
                        "0.1430343384, 0.1573179738, 0.1888613136, 0.2520176805, 0.3741386099, 0.6320598421, 1.268288709", \
                        "0.1756340187, 0.1996006819, 0.2518185583, 0.3533312195, 0.5325146576, 0.8512395862, 1.511315045");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.04064092212, 0.04777706009, 0.06613669667, 0.1134195199, 0.2352822255, 0.5491740467, 1.357693693", \
                        "0.04063565868, 0.04777635574, 0.06613568073, 0.1134196171, 0.235282334, 0.5491739895, 1.357693745", \
                        "0.04041401515, 0.04767111583, 0.06612026721, 0.113419264, 0.2352826884, 0.5491740496, 1.357693734", \
                        "0.04834540616, 0.05406480781, 0.06971305879, 0.1137517298, 0.2352830568, 0.5491740881, 1.357693804", \
                        "0.07880017795, 0.0855240311, 0.1003771951, 0.1340596648, 0.2391587937, 0.5491740851, 1.357693765", \
                        "0.1338939194, 0.1447342921, 0.168132451, 0.2132703595, 0.2979303309, 0.5601647695, 1.357693817", \
                        "0.2267397194, 0.2453483893, 0.2852179475, 0.3598159073, 0.4847140547, 0.7005791254, 1.378693018");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.03168950044, 0.03905582916, 0.05800547999, 0.1067711233, 0.2323522331, 0.5559199656, 1.389761124", \
                        "0.03169614543, 0.03905498284, 0.05800382477, 0.1067715838, 0.2323521845, 0.555920322, 1.389761238", \
                        "0.03189765415, 0.03914903122, 0.05801912668, 0.1067712836, 0.2323525775, 0.5559202628, 1.389761126", \
                        "0.03717020283, 0.04378699, 0.06101648429, 0.1076358979, 0.2323518984, 0.5559200859, 1.389761124", \
                        "0.05282918943, 0.05976611656, 0.07702395939, 0.1201443772, 0.2363945693, 0.5559201844, 1.389761022", \
                        "0.08858076466, 0.09715613871, 0.1170452134, 0.1621328218, 0.2708963278, 0.5663840044, 1.389761118", \
                        "0.1596931714, 0.1716369098, 0.1988189373, 0.2556088897, 0.3728888743, 0.6488436979, 1.411292815");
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
            capacitance : 0.02008887151;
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
                    values ("0.01656026553, 0.01777499641, 0.02198081374, 0.03601078, 0.0832113214, 0.248637746, 0.8377636673", \
                        "0.02243359772, 0.02355766493, 0.02753769595, 0.04135834894, 0.08880205082, 0.2545706625, 0.8438489834", \
                        "0.03414059381, 0.03584951752, 0.04108521531, 0.05493878365, 0.1021915847, 0.268314323, 0.8578710775", \
                        "0.05151427676, 0.05436585138, 0.06305261996, 0.08490345082, 0.1342418687, 0.300312644, 0.8902337761", \
                        "0.0773845395, 0.08210068925, 0.09653019797, 0.1328728578, 0.2069415547, 0.3750382347, 0.9650272594", \
                        "0.1170054524, 0.1242827698, 0.1470195852, 0.2061979422, 0.3288038164, 0.5492961188, 1.138198417", \
                        "0.1843811186, 0.1948092152, 0.2280001349, 0.3183646997, 0.5170737246, 0.8803766581, 1.539704933");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values ("0.011104451, 0.01171381969, 0.01381746053, 0.02079554327, 0.04438699656, 0.1275408561, 0.4239945483", \
                        "0.01530004225, 0.01611498167, 0.01865566836, 0.02573421983, 0.0494964389, 0.1327522657, 0.4292409137", \
                        "0.02092463452, 0.02221886187, 0.02623038971, 0.03667329974, 0.06141366201, 0.1447862602, 0.4413313682", \
                        "0.02787510122, 0.02993658204, 0.0363133076, 0.05282989929, 0.08830143164, 0.1726824349, 0.4692359426", \
                        "0.03420315072, 0.03753685016, 0.04781046536, 0.07421071458, 0.1302495746, 0.2377873049, 0.5337702411", \
                        "0.03350885537, 0.03888880937, 0.05546034928, 0.09795887998, 0.1874139734, 0.3561662301, 0.6836154891", \
                        "0.009346340954, 0.01779179186, 0.04397629368, 0.1118065625, 0.2553199205, 0.5234240717, 1.009182665");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values ("0.01015415899, 0.01159964582, 0.01676154727, 0.03521818291, 0.1011095079, 0.336367967, 1.176298789", \
                        "0.01048988293, 0.01173773898, 0.01676951176, 0.03521685355, 0.1011092867, 0.3363680836, 1.176298803", \
                        "0.01721068977, 0.01821216869, 0.02125428338, 0.03619734627, 0.1011094853, 0.3363678715, 1.176298805", \
                        "0.02880898476, 0.03054027578, 0.03585912219, 0.04942084991, 0.1028942869, 0.3363678702, 1.176298656", \
                        "0.04967274056, 0.05258065016, 0.06127505798, 0.08267251772, 0.1295550846, 0.336668488, 1.176298653", \
                        "0.08384507404, 0.08875208871, 0.1037094773, 0.1402518434, 0.2116816364, 0.3778284523, 1.176298746", \
                        "0.143210741, 0.1503918492, 0.1733819956, 0.2345295378, 0.3565527512, 0.5682135796, 1.214047489");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values ("0.004566628338, 0.005230372767, 0.007590875521, 0.01611729679, 0.04654778626, 0.1552198738, 0.5432138572", \
                        "0.006624395035, 0.007099707013, 0.008789014005, 0.01625064482, 0.04654864644, 0.155220689, 0.5432140703", \
                        "0.01120395164, 0.01202936322, 0.01455024334, 0.02124958783, 0.04705473095, 0.1552206617, 0.5432140722", \
                        "0.01970310867, 0.02097538324, 0.02488597228, 0.03497095281, 0.05803726572, 0.1552874874, 0.5432140697", \
                        "0.0352068472, 0.03725741066, 0.04346572229, 0.05910434805, 0.09281345045, 0.1728867653, 0.5432140312", \
                        "0.06411376251, 0.06738105056, 0.07727375565, 0.1020133039, 0.1538232405, 0.2558394777, 0.5597510771", \
                        "0.119624467, 0.1246655634, 0.1402055402, 0.1796347483, 0.2612094086, 0.4164368955, 0.7172850876");
                }
            }
        }
    }
}
