library ("sky130_fd_sc_hd__tt_025C_1v80") {
    /* wacor corner=tt netlist_kind=extracted: written by wacor.liberty from Wacor's own characterisation; header from sky130_fd_sc_hd__tt_025C_1v80 */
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
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        voltage : 1.8;
        temperature : 25;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_1v80";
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
            capacitance : 0.002617630563;
        }
        pin ("B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002689057041;
        }
        pin ("C") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002568259815;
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
                    values ("0.03288134409, 0.03851205798, 0.05254795624, 0.08768672699, 0.1770528734, 0.4064848262, 0.9973155273", \
                        "0.03819180706, 0.04385228858, 0.05805711519, 0.09352423348, 0.1831965033, 0.4128139912, 1.003730993", \
                        "0.05176942922, 0.05729551996, 0.07140203468, 0.1070521477, 0.1971344537, 0.4270809442, 1.018173926", \
                        "0.08102627866, 0.08839819099, 0.1040104211, 0.1392914074, 0.2295215726, 0.4599000403, 1.051310299", \
                        "0.1286010557, 0.1406676758, 0.1662806976, 0.2143141568, 0.3055447756, 0.5359514365, 1.127735667", \
                        "0.2062783985, 0.2256640647, 0.2672793268, 0.3458902951, 0.4780212365, 0.712952625, 1.30445443", \
                        "0.340501363, 0.3698292333, 0.434227054, 0.5599092506, 0.77570369, 1.114543331, 1.71413214");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.03031245491, 0.03534721885, 0.04811157042, 0.08055540323, 0.1636444184, 0.3774211759, 0.9281580001", \
                        "0.03381262393, 0.03892939139, 0.05185375659, 0.08449854886, 0.1677406087, 0.3815988723, 0.9323717183", \
                        "0.0429819831, 0.04802980774, 0.0609776625, 0.09382645717, 0.1773034157, 0.3913123837, 0.9421575288", \
                        "0.05725186174, 0.06485500488, 0.0816471374, 0.1160491651, 0.1996135253, 0.4137960879, 0.9647531206", \
                        "0.07172861777, 0.08335560216, 0.1088393858, 0.1593008307, 0.2521576174, 0.4660277905, 1.016973252", \
                        "0.07676538859, 0.09454636713, 0.1335702065, 0.2105263762, 0.3486819228, 0.5883733225, 1.138090906", \
                        "0.04763237201, 0.07430451226, 0.1331520437, 0.2502147233, 0.4607964998, 0.8163514665, 1.420969659");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.02948659726, 0.03678824459, 0.05559660171, 0.1040657994, 0.2290014251, 0.5509796725, 1.380762839", \
                        "0.02949286417, 0.03678745631, 0.05559460707, 0.104065779, 0.2290011555, 0.5509795302, 1.380762741", \
                        "0.03072588103, 0.03726377268, 0.05559565626, 0.1040648578, 0.2290013351, 0.5509796581, 1.380762837", \
                        "0.04482613802, 0.04910836356, 0.06256674197, 0.1050426679, 0.2290013152, 0.5509796718, 1.380762808", \
                        "0.07476473629, 0.08180929916, 0.09697652914, 0.1288398662, 0.2331771629, 0.5509796956, 1.38076283", \
                        "0.125013666, 0.1369156899, 0.1618452622, 0.2080567726, 0.2922731425, 0.560132385, 1.380762829", \
                        "0.206324409, 0.2258912609, 0.2680077344, 0.3461989954, 0.473856347, 0.6925689251, 1.395636068");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.02810208299, 0.0345587884, 0.05115807336, 0.09383370384, 0.203720244, 0.4868598108, 1.21651447", \
                        "0.0279726687, 0.03449760256, 0.05114739656, 0.09383372247, 0.2037196291, 0.4868598148, 1.216514588", \
                        "0.03049177842, 0.03608160493, 0.05142105771, 0.09381860037, 0.2037202868, 0.4868597873, 1.216514505", \
                        "0.04317106132, 0.04916550361, 0.06263582944, 0.09803164993, 0.2037042334, 0.4868594978, 1.216514453", \
                        "0.06760021083, 0.0754562995, 0.092982823, 0.1300625826, 0.2174434789, 0.4868572385, 1.216514573", \
                        "0.1105998312, 0.1223844037, 0.147919844, 0.1983340659, 0.2949213039, 0.5188292123, 1.21651446", \
                        "0.1848919434, 0.2027572859, 0.2416296859, 0.317451596, 0.4530782532, 0.6984900173, 1.280676464");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.04276316576, 0.04823458693, 0.06207349667, 0.09709895819, 0.1864526159, 0.4159218714, 1.006791872", \
                        "0.04806987972, 0.05362855165, 0.06764235597, 0.102920993, 0.1925007737, 0.4221006088, 1.013031688", \
                        "0.06145624727, 0.06700399561, 0.08107566178, 0.1165796048, 0.2064903009, 0.4363447785, 1.027408847", \
                        "0.09356940257, 0.09967385396, 0.1136394011, 0.1489863063, 0.2390662191, 0.4692595801, 1.060565205", \
                        "0.1495679375, 0.159492184, 0.1815386998, 0.2252625117, 0.3153149094, 0.5455279021, 1.137104148", \
                        "0.2405754296, 0.2566532656, 0.2925748502, 0.364024246, 0.4897135288, 0.722790162, 1.314044641", \
                        "0.3934572197, 0.4183201032, 0.4747865411, 0.5897331039, 0.7950391818, 1.126219771, 1.724003111");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.03806805752, 0.04307567105, 0.05579737284, 0.08820032525, 0.1712636124, 0.3850280773, 0.9357597595", \
                        "0.0418486772, 0.04694195208, 0.05981513481, 0.09239587017, 0.1755907756, 0.3894247478, 0.9401871687", \
                        "0.05032064209, 0.05550104716, 0.06853219359, 0.1013676482, 0.1848041617, 0.3987836919, 0.9496139541", \
                        "0.06499637522, 0.07176154012, 0.0873332931, 0.1218056131, 0.205712564, 0.4200285329, 0.9710325235", \
                        "0.08284344721, 0.09313614964, 0.1159007093, 0.1619022423, 0.2534911541, 0.4687415535, 1.020253066", \
                        "0.09311363926, 0.1095166176, 0.145452369, 0.2161276988, 0.343532005, 0.5797997218, 1.13317829", \
                        "0.0704473226, 0.09629896511, 0.1529327543, 0.264070983, 0.4608416872, 0.7913097536, 1.390537742");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.03653958518, 0.04387811062, 0.06276858482, 0.1113872297, 0.2365172228, 0.5587183168, 1.388729018", \
                        "0.03653896766, 0.04387754778, 0.06276791004, 0.1113872371, 0.2365168703, 0.5587185654, 1.388729109", \
                        "0.03658591381, 0.04387330852, 0.06276850905, 0.1113865734, 0.2365170853, 0.5587186408, 1.388729093", \
                        "0.04638382828, 0.05178675941, 0.06710476667, 0.1117295095, 0.236517487, 0.558718634, 1.38872903", \
                        "0.0770369264, 0.08382067354, 0.09868969029, 0.1321527396, 0.2396866898, 0.5587183649, 1.388729064", \
                        "0.1295376835, 0.1407027496, 0.1645582119, 0.2099215835, 0.2953127942, 0.5668773373, 1.388729108", \
                        "0.2138201553, 0.2327392195, 0.2734145829, 0.3495605608, 0.4758897251, 0.6959270561, 1.402798285");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.02813859783, 0.0345806222, 0.05116297297, 0.09383263003, 0.2037203087, 0.4868594746, 1.216514785", \
                        "0.02814955841, 0.03458679217, 0.05116385953, 0.09383364651, 0.2037200759, 0.4868598299, 1.216514528", \
                        "0.02950144747, 0.03547354759, 0.05132717619, 0.0938353567, 0.2037196483, 0.4868597263, 1.216514584", \
                        "0.03906233486, 0.0447256631, 0.05842253405, 0.09658745801, 0.2037231245, 0.4868597451, 1.216514542", \
                        "0.06052573718, 0.06721234675, 0.08288733075, 0.1190784225, 0.2127553582, 0.4868613825, 1.21651458", \
                        "0.1013604368, 0.1106356115, 0.1316288221, 0.1758704391, 0.2693461901, 0.5081348173, 1.216514504", \
                        "0.1752180948, 0.1886012681, 0.2190619209, 0.2817216124, 0.4011772052, 0.6402946623, 1.259216588");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.04807659841, 0.05366991348, 0.06775110562, 0.1031563587, 0.1929482018, 0.4227918541, 1.013928754", \
                        "0.05373357022, 0.05937247353, 0.07354200858, 0.1090578433, 0.1989497884, 0.4288505733, 1.020013278", \
                        "0.06746856152, 0.0731349138, 0.08737653198, 0.1230364713, 0.2131000643, 0.4431231905, 1.034349767", \
                        "0.1006583241, 0.1061676321, 0.1202457027, 0.1558698569, 0.2460430429, 0.4762300377, 1.067571635", \
                        "0.1628572581, 0.1717425356, 0.1918683263, 0.2329263837, 0.3227396083, 0.5528738321, 1.144308257", \
                        "0.2641373808, 0.2784547343, 0.311066691, 0.3778131848, 0.4987325426, 0.7306013245, 1.321617632", \
                        "0.4324212761, 0.4547411089, 0.5062613453, 0.6137264365, 0.8109380219, 1.135737503, 1.732053335");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.04066851328, 0.04565563737, 0.05834885692, 0.09072408281, 0.1737696594, 0.3875253143, 0.9382539034", \
                        "0.04447239251, 0.04953850692, 0.06237113828, 0.09491078509, 0.1780795417, 0.3919006766, 0.9426577924", \
                        "0.05210583903, 0.05723156827, 0.07019601507, 0.1029603435, 0.1863463442, 0.4002996501, 0.951118895", \
                        "0.06522056892, 0.07126277658, 0.08576299882, 0.1196134462, 0.2033254561, 0.4175371415, 0.9684946324", \
                        "0.08251973868, 0.0910696089, 0.1103810795, 0.1516675973, 0.2412779294, 0.4560796438, 1.007391102", \
                        "0.09317239907, 0.1069613405, 0.1373961148, 0.1980134157, 0.3119221857, 0.5439391177, 1.096392238", \
                        "0.06838493848, 0.09119527845, 0.1410270494, 0.2383470356, 0.41029493, 0.708110497, 1.299779444");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.04308317183, 0.05044608446, 0.0693681982, 0.1180187423, 0.2432444433, 0.5656292771, 1.395880097", \
                        "0.04307888973, 0.05044749637, 0.06936753936, 0.1180155854, 0.2432446584, 0.5656292163, 1.3958801", \
                        "0.04296489366, 0.05040472731, 0.0693603061, 0.1180156331, 0.2432449952, 0.5656290177, 1.39588016", \
                        "0.04965625403, 0.05569510293, 0.07211510968, 0.1180859449, 0.2432452042, 0.5656291715, 1.395880134", \
                        "0.07959965473, 0.08615258422, 0.10070583, 0.1357657827, 0.2457295903, 0.5656289567, 1.395880155", \
                        "0.1334081913, 0.1440065185, 0.1670312346, 0.2117165688, 0.2983262072, 0.5730352, 1.395880165", \
                        "0.220767755, 0.2387551597, 0.2778439932, 0.3522231214, 0.4776031449, 0.6990612444, 1.409319395");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.02813915692, 0.03458370605, 0.0511600976, 0.09383410897, 0.2037208553, 0.4868598496, 1.216515194", \
                        "0.02814757838, 0.03458716634, 0.05116239809, 0.09383359379, 0.2037201304, 0.4868594968, 1.216514534", \
                        "0.02879139892, 0.03497622245, 0.05123536838, 0.09383468458, 0.2037204061, 0.4868597805, 1.216514479", \
                        "0.03509172156, 0.04096241887, 0.05575611776, 0.0957113701, 0.2037256096, 0.4868597522, 1.216514563", \
                        "0.05222838219, 0.05840328939, 0.07362360099, 0.1114303204, 0.2106741047, 0.4869212118, 1.216514543", \
                        "0.08907881296, 0.0969721436, 0.1153000653, 0.1561996992, 0.2520301797, 0.5043779214, 1.216556315", \
                        "0.1614284577, 0.1721775899, 0.1971669097, 0.2503342849, 0.3586974575, 0.6029077151, 1.253713746");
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
            capacitance : 0.02013369312;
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
                    values ("0.01702082231, 0.01829178255, 0.02268300783, 0.03739143329, 0.08675152141, 0.2593034719, 0.8734927535", \
                        "0.02298366358, 0.02415671408, 0.0283029997, 0.04273202448, 0.0923281026, 0.2653000903, 0.8796882603", \
                        "0.03542526194, 0.03713100872, 0.04235872456, 0.05655654676, 0.1058726602, 0.2792281781, 0.8939684982", \
                        "0.05480291385, 0.05761755243, 0.06622075081, 0.08797156066, 0.1385717032, 0.3117831234, 0.9269461592", \
                        "0.08629037959, 0.09081848184, 0.1047912904, 0.1404931041, 0.214142352, 0.3880848297, 1.003241905", \
                        "0.1418830733, 0.1485900374, 0.1697496859, 0.226140579, 0.3463864873, 0.5664035285, 1.180138042", \
                        "0.2500902409, 0.259497818, 0.2895752601, 0.3727146865, 0.5621740206, 0.9201550892, 1.590836908");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values ("0.0101394994, 0.01067577536, 0.0125359902, 0.01872137054, 0.03970591068, 0.1137359036, 0.3776900507", \
                        "0.01352209651, 0.01432243253, 0.01679604096, 0.02335053196, 0.04446689903, 0.1185782032, 0.3825601695", \
                        "0.01715684777, 0.01842022819, 0.02234888937, 0.03257280876, 0.05557739633, 0.1297629539, 0.3937846622", \
                        "0.01957208967, 0.02158807629, 0.02783283136, 0.04404353437, 0.07883460985, 0.1557078196, 0.4196966541", \
                        "0.01591774321, 0.01913663704, 0.0290913899, 0.05486700691, 0.1098832374, 0.2153743551, 0.4796529141", \
                        "-0.006370375473, -0.001283355459, 0.0144577313, 0.05529887478, 0.142581879, 0.308282619, 0.6190126996", \
                        "-0.07757003952, -0.06976693726, -0.04543845477, 0.01839202621, 0.1562486268, 0.4184788402, 0.8953822943");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values ("0.01042485597, 0.0119096973, 0.01720819294, 0.0361532037, 0.1038134483, 0.3453798584, 1.207828009", \
                        "0.01060230108, 0.01191047293, 0.01721231925, 0.03615663309, 0.1038132007, 0.3453797849, 1.207828122", \
                        "0.01708955492, 0.01786256336, 0.02114975361, 0.03682438942, 0.1038140291, 0.3453798659, 1.207828146", \
                        "0.02822191898, 0.02997539528, 0.03532879051, 0.04887970651, 0.104976948, 0.3453798082, 1.20782813", \
                        "0.0474536356, 0.05039670993, 0.05925231386, 0.08099102337, 0.1289230196, 0.3453797667, 1.207828088", \
                        "0.07830174273, 0.08302548779, 0.09769389187, 0.1346664105, 0.2074811963, 0.380308419, 1.207828135", \
                        "0.1334003186, 0.1399743462, 0.1612624842, 0.2199642474, 0.3435301436, 0.5587971704, 1.235493778");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values ("0.004116099692, 0.004691701004, 0.006787832421, 0.01431907763, 0.0412579561, 0.1374747283, 0.4809979578", \
                        "0.006487727263, 0.00702584344, 0.008550741047, 0.01476897843, 0.04125866585, 0.1374747759, 0.4809979536", \
                        "0.01094722786, 0.01176280622, 0.01423614177, 0.020833404, 0.04251028574, 0.1374745703, 0.4809980434", \
                        "0.01920894761, 0.02047033755, 0.02431471699, 0.03419208682, 0.05625622585, 0.1383086732, 0.480998077", \
                        "0.03412131029, 0.03613363479, 0.04224547713, 0.05766218212, 0.09066634765, 0.1622604367, 0.4809980697", \
                        "0.06190330055, 0.06505034209, 0.0746544885, 0.09893862469, 0.1500265019, 0.2497947796, 0.5096656913", \
                        "0.1153946733, 0.1201729213, 0.1350130701, 0.1731865125, 0.2534551225, 0.4063376103, 0.6983110906");
                }
            }
        }
    }
}
