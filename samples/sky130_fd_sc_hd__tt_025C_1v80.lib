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
    capacitive_load_unit (1.0, "pf");
    default_max_transition : 1.5;
    default_input_pin_cap : 0.0;
    default_output_pin_cap : 0.0;
    default_inout_pin_cap : 0.0;
    default_fanout_load : 1.0;
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0;
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    voltage_map ("VSS", 0.0);
    voltage_map ("KAPWR", 1.8);
    voltage_map ("LOWLVPWR", 1.8);
    voltage_map ("VGND", 0.0);
    voltage_map ("VNB", 0.0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VPWR", 1.8);
    voltage_map ("VPWRIN", 1.8);
    operating_conditions ("tt_025C_1v80") {
        process : 1.0;
        voltage : 1.8;
        temperature : 25.0;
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
            capacitance : 0.0026176305626621856;
        }
        pin ("B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0026890570406972684;
        }
        pin ("C") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0025682598154144996;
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
                    values ("0.03288134409024562, 0.038512057984944066, 0.05254795624156846, 0.08768672699209142, 0.17705287342098583, 0.40648482621172505, 0.9973155273153091", \
                        "0.03819180706018682, 0.04385228858113356, 0.058057115193898924, 0.09352423348100448, 0.1831965032841281, 0.4128139911702147, 1.0037309929687672", \
                        "0.05176942921745497, 0.05729551995814072, 0.07140203468110158, 0.10705214771620733, 0.1971344537370169, 0.4270809441994459, 1.0181739255104336", \
                        "0.0810262786625585, 0.08839819098593489, 0.10401042108554033, 0.1392914073564319, 0.22952157262321998, 0.459900040343607, 1.0513102986817138", \
                        "0.1286010556551152, 0.14066767577289427, 0.16628069758681308, 0.2143141568462516, 0.30554477559159104, 0.5359514365234298, 1.1277356670400849", \
                        "0.20627839846683493, 0.2256640646894302, 0.2672793267866301, 0.34589029507191454, 0.47802123646271316, 0.7129526250099616, 1.3044544304528474", \
                        "0.34050136298048733, 0.3698292333460616, 0.43422705397503414, 0.5599092505530734, 0.7757036899771618, 1.1145433307944457, 1.714132140055313");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.03031245490821232, 0.035347218845526, 0.04811157041955055, 0.08055540322584015, 0.1636444184463902, 0.3774211758792843, 0.9281580001087092", \
                        "0.03381262392894394, 0.038929391393861444, 0.05185375659488103, 0.08449854886364541, 0.16774060866424984, 0.3815988722662929, 0.9323717183297451", \
                        "0.042981983099665534, 0.04802980773660829, 0.060977662502023314, 0.09382645717015693, 0.17730341568954902, 0.3913123836683211, 0.9421575288023272", \
                        "0.05725186173631277, 0.06485500487553675, 0.08164713739715561, 0.11604916506693573, 0.19961352531613707, 0.413796087860802, 0.9647531205838151", \
                        "0.07172861776791693, 0.08335560215519675, 0.10883938584884757, 0.1593008306779775, 0.25215761741965853, 0.46602779048690535, 1.0169732519292098", \
                        "0.0767653885854015, 0.09454636712593925, 0.13357020654085608, 0.2105263761873193, 0.34868192282410654, 0.5883733225070601, 1.1380909057306883", \
                        "0.04763237200937285, 0.07430451226422005, 0.13315204372476708, 0.2502147233083641, 0.4607964997890251, 0.8163514665164191, 1.4209696594724035");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.029486597257972504, 0.03678824459458673, 0.05559660171069433, 0.10406579944534397, 0.22900142508041507, 0.5509796725233945, 1.3807628390835325", \
                        "0.029492864165318718, 0.03678745631152745, 0.05559460707313807, 0.10406577897853024, 0.2290011554655344, 0.5509795302115943, 1.3807627408431542", \
                        "0.03072588103370651, 0.037263772680075836, 0.055595656255338896, 0.10406485777796676, 0.2290013351016234, 0.550979658098638, 1.3807628366024738", \
                        "0.044826138022905325, 0.04910836355605212, 0.06256674196860665, 0.10504266793827295, 0.2290013151870813, 0.55097967177782, 1.380762808254753", \
                        "0.07476473629437053, 0.08180929915512732, 0.09697652914439654, 0.12883986619329432, 0.23317716285394466, 0.5509796956265506, 1.3807628300985553", \
                        "0.12501366598980415, 0.13691568988233233, 0.16184526215345874, 0.20805677258730657, 0.29227314247004454, 0.5601323850465653, 1.3807628291433711", \
                        "0.20632440902839236, 0.225891260900214, 0.268007734442919, 0.34619899535364684, 0.47385634699543694, 0.6925689251462681, 1.3956360676618225");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.028102082992040155, 0.03455878839869961, 0.05115807335651049, 0.09383370384293463, 0.2037202440378505, 0.48685981076645785, 1.2165144703629145", \
                        "0.02797266869600932, 0.03449760256394289, 0.051147396561390814, 0.0938337224698725, 0.20371962905340985, 0.4868598147568187, 1.2165145877190593", \
                        "0.030491778420669323, 0.03608160493340848, 0.05142105770921674, 0.09381860037074571, 0.20372028679822207, 0.48685978730647317, 1.216514505381861", \
                        "0.043171061321522645, 0.04916550360723966, 0.06263582944287154, 0.098031649928197, 0.20370423339416757, 0.4868594978378435, 1.2165144527067406", \
                        "0.0676002108256811, 0.07545629949530223, 0.09298282299772226, 0.13006258256696598, 0.21744347885909507, 0.48685723852372165, 1.2165145727811475", \
                        "0.11059983118555183, 0.12238440370265212, 0.14791984403459552, 0.19833406587649874, 0.2949213039041261, 0.5188292123038342, 1.2165144599314774", \
                        "0.18489194339233792, 0.20275728589945596, 0.24162968594272538, 0.3174515960305952, 0.45307825322898687, 0.6984900173131595, 1.2806764642490742");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.04276316576116473, 0.048234586929359544, 0.06207349666759485, 0.09709895818568035, 0.18645261593678505, 0.41592187136251363, 1.0067918717105102", \
                        "0.0480698797159205, 0.05362855164847036, 0.06764235597115718, 0.10292099295561012, 0.19250077371792298, 0.42210060875321115, 1.0130316883481243", \
                        "0.061456247265226874, 0.06700399561122475, 0.0810756617816045, 0.11657960481194497, 0.2064903009076874, 0.43634477849269176, 1.0274088469799305", \
                        "0.09356940257318166, 0.09967385395827115, 0.1136394010506146, 0.1489863062543242, 0.23906621910659245, 0.4692595801198356, 1.0605652049786565", \
                        "0.1495679375160887, 0.15949218403380935, 0.1815386998457326, 0.22526251171298253, 0.3153149093822341, 0.5455279020584353, 1.1371041477322164", \
                        "0.2405754295618896, 0.2566532656192003, 0.29257485021232094, 0.3640242459826807, 0.4897135288270493, 0.7227901620155691, 1.314044641291403", \
                        "0.39345721974694314, 0.4183201032486421, 0.4747865410554982, 0.5897331038720185, 0.7950391818386155, 1.1262197713724045, 1.7240031109333969");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.03806805752260901, 0.04307567105383255, 0.055797372835617094, 0.08820032525377197, 0.1712636124368532, 0.3850280773340348, 0.9357597594554705", \
                        "0.04184867720256431, 0.04694195208199922, 0.05981513480715228, 0.09239587017251752, 0.17559077557782463, 0.3894247478349778, 0.9401871687095019", \
                        "0.0503206420900617, 0.05550104715500783, 0.06853219359408079, 0.10136764823236855, 0.18480416165204872, 0.39878369190211427, 0.9496139541043924", \
                        "0.06499637521704711, 0.07176154012455026, 0.08733329309920816, 0.12180561314721708, 0.20571256399968682, 0.4200285329338391, 0.9710325234675987", \
                        "0.08284344720972665, 0.09313614963662174, 0.11590070929149895, 0.1619022423069159, 0.2534911540740223, 0.468741553488073, 1.020253066412195", \
                        "0.0931136392626302, 0.10951661755720753, 0.1454523689747678, 0.21612769882669036, 0.34353200504560666, 0.5797997217672267, 1.1331782895491436", \
                        "0.07044732259504792, 0.09629896511254082, 0.1529327543193724, 0.26407098299030685, 0.4608416872301883, 0.7913097535859653, 1.3905377415122886");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.036539585179566805, 0.04387811062309935, 0.06276858481898351, 0.11138722971466847, 0.23651722279746976, 0.5587183167744498, 1.3887290183694778", \
                        "0.03653896766109178, 0.04387754778330895, 0.06276791004325302, 0.11138723709476908, 0.23651687032866237, 0.5587185654416256, 1.3887291089820069", \
                        "0.03658591380992209, 0.043873308519514036, 0.06276850904837687, 0.11138657343160528, 0.2365170852863751, 0.5587186407676198, 1.388729093257818", \
                        "0.046383828278887054, 0.05178675940721882, 0.06710476666768975, 0.11172950949189887, 0.23651748700635172, 0.5587186339682813, 1.3887290300837187", \
                        "0.07703692639670504, 0.08382067353756295, 0.09868969029000871, 0.13215273956456722, 0.2396866898077881, 0.5587183649370777, 1.3887290644233634", \
                        "0.1295376834523684, 0.14070274958635096, 0.16455821192594516, 0.20992158350444076, 0.2953127941569387, 0.5668773373351705, 1.3887291076612607", \
                        "0.21382015528883197, 0.23273921949114992, 0.2734145828956811, 0.349560560790887, 0.47588972514719907, 0.695927056103374, 1.4027982853870462");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.02813859783333105, 0.03458062219528909, 0.051162972966353325, 0.09383263002581592, 0.20372030872172867, 0.48685947458009243, 1.2165147851875506", \
                        "0.028149558407438838, 0.0345867921651231, 0.05116385952580378, 0.09383364651454425, 0.20372007588688296, 0.4868598298973268, 1.216514528070403", \
                        "0.029501447469931788, 0.03547354759456532, 0.05132717618558205, 0.09383535669516105, 0.2037196482737922, 0.48685972628983304, 1.2165145835145659", \
                        "0.03906233485700562, 0.04472566310035329, 0.058422534045593076, 0.09658745801270784, 0.20372312453282923, 0.4868597451495765, 1.2165145420736059", \
                        "0.060525737181077906, 0.0672123467491625, 0.0828873307543911, 0.11907842247027843, 0.21275535818070052, 0.486861382510345, 1.2165145799375545", \
                        "0.10136043678349645, 0.11063561154152678, 0.13162882213427549, 0.17587043914015488, 0.2693461901280649, 0.5081348173023085, 1.2165145039565919", \
                        "0.1752180947750131, 0.1886012681031847, 0.21906192090305243, 0.28172161240224525, 0.40117720523428185, 0.6402946623342072, 1.259216588148289");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.04807659841191088, 0.05366991348364663, 0.0677511056248838, 0.10315635868717797, 0.19294820175092764, 0.42279185410427506, 1.0139287544853277", \
                        "0.05373357022417849, 0.059372473532039886, 0.07354200857796599, 0.10905784331219814, 0.19894978841495606, 0.42885057329919285, 1.0200132780146112", \
                        "0.0674685615220937, 0.07313491380107641, 0.08737653198230601, 0.1230364713308088, 0.2131000642859487, 0.4431231904640854, 1.0343497672440984", \
                        "0.10065832414504708, 0.10616763208708167, 0.12024570269093665, 0.15586985688830698, 0.24604304290562048, 0.4762300376954337, 1.0675716346126427", \
                        "0.1628572580962194, 0.17174253564140793, 0.19186832630513598, 0.23292638365026572, 0.3227396082770933, 0.5528738321164006, 1.1443082567824083", \
                        "0.2641373808364539, 0.27845473427889256, 0.31106669104628965, 0.3778131847803998, 0.49873254260064626, 0.7306013245043107, 1.3216176322322633", \
                        "0.4324212760965886, 0.45474110894037684, 0.5062613452671905, 0.6137264364545736, 0.8109380218609975, 1.1357375030541021, 1.7320533348844742");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.04066851328057845, 0.045655637372093445, 0.05834885692011939, 0.090724082807878, 0.17376965944949008, 0.3875253142579255, 0.938253903397065", \
                        "0.04447239251075435, 0.04953850691535101, 0.06237113828438395, 0.0949107850869584, 0.17807954172616336, 0.39190067657606503, 0.9426577923894387", \
                        "0.05210583903093032, 0.05723156826806661, 0.0701960150731299, 0.10296034345927786, 0.18634634417146362, 0.400299650105421, 0.951118895049939", \
                        "0.06522056891514749, 0.07126277658059041, 0.08576299881630714, 0.11961344616977447, 0.2033254561428136, 0.41753714153043464, 0.9684946323796438", \
                        "0.08251973868476836, 0.09106960889878499, 0.11038107951901477, 0.1516675972600642, 0.24127792941803392, 0.4560796438436235, 1.0073911023611468", \
                        "0.09317239907489902, 0.10696134054340749, 0.13739611475321997, 0.19801341572832593, 0.31192218574881725, 0.5439391176964526, 1.0963922380933149", \
                        "0.06838493848333127, 0.09119527845168117, 0.14102704936596208, 0.2383470356258829, 0.4102949299641434, 0.7081104970147442, 1.29977944381512");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.04308317183364918, 0.050446084455652816, 0.06936819820136741, 0.11801874229709451, 0.24324444327905437, 0.5656292771208007, 1.3958800974911327", \
                        "0.04307888972686009, 0.05044749636767486, 0.06936753935557917, 0.11801558539382487, 0.24324465837166948, 0.5656292162974407, 1.39588010017138", \
                        "0.04296489365916174, 0.05040472731098256, 0.0693603061019949, 0.11801563312074927, 0.2432449951557312, 0.5656290177295246, 1.395880160336218", \
                        "0.04965625402804042, 0.05569510292638973, 0.07211510967967254, 0.11808594490072899, 0.24324520419445655, 0.5656291714697728, 1.3958801342950298", \
                        "0.07959965473312773, 0.08615258421814065, 0.10070582998608402, 0.1357657826552698, 0.2457295902674444, 0.5656289566992184, 1.395880154723418", \
                        "0.1334081913174256, 0.144006518533413, 0.16703123455361624, 0.21171656881034573, 0.29832620718294905, 0.5730351999893224, 1.3958801652960664", \
                        "0.2207677550174757, 0.23875515969765043, 0.27784399321572884, 0.3522231213927861, 0.47760314491992595, 0.6990612443589059, 1.4093193954702739");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.028139156918144424, 0.03458370604584464, 0.051160097603329, 0.09383410897168945, 0.20372085529825631, 0.4868598496081809, 1.2165151941339845", \
                        "0.028147578380214058, 0.03458716634406187, 0.05116239808808107, 0.0938335937864132, 0.20372013035506725, 0.4868594968444464, 1.216514533612665", \
                        "0.028791398918054316, 0.03497622245398936, 0.05123536838006131, 0.09383468457792635, 0.20372040609374847, 0.48685978051046735, 1.2165144791408893", \
                        "0.035091721557518295, 0.04096241886830761, 0.05575611775902157, 0.09571137010208129, 0.20372560956845395, 0.4868597521975116, 1.216514562628258", \
                        "0.05222838219077416, 0.05840328938909263, 0.07362360098692476, 0.11143032044681093, 0.21067410470631276, 0.48692121182918024, 1.2165145433243931", \
                        "0.08907881296267654, 0.09697214359631116, 0.11530006532377894, 0.15619969918143037, 0.2520301797243894, 0.504377921416523, 1.216556315441761", \
                        "0.1614284576747288, 0.1721775898871214, 0.19716690972181639, 0.25033428485361925, 0.35869745746101156, 0.6029077151068024, 1.2537137461310812");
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
            capacitance : 0.020133693120553145;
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
                    values ("0.017020822314598363, 0.01829178255407522, 0.022683007833799423, 0.03739143329197494, 0.08675152141499778, 0.25930347187375363, 0.8734927534650746", \
                        "0.02298366357869302, 0.024156714079068383, 0.02830299970357182, 0.04273202448133532, 0.09232810260179598, 0.2653000902525945, 0.8796882603166915", \
                        "0.035425261942482855, 0.03713100872185656, 0.042358724557070106, 0.056556546757189206, 0.10587266016662462, 0.2792281781290855, 0.8939684982315254", \
                        "0.05480291384707981, 0.05761755243449542, 0.06622075080864237, 0.08797156066178347, 0.1385717031688115, 0.3117831234485322, 0.9269461591639238", \
                        "0.0862903795922134, 0.090818481838351, 0.1047912904432724, 0.1404931040545007, 0.2141423520173894, 0.38808482971406527, 1.0032419050126127", \
                        "0.14188307332874864, 0.1485900374207711, 0.16974968588681785, 0.22614057899650955, 0.3463864872778628, 0.56640352850194, 1.1801380416974012", \
                        "0.25009024090412324, 0.2594978180063096, 0.2895752600723238, 0.3727146865008269, 0.5621740206318662, 0.920155089217038, 1.5908369081644518");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values ("0.010139499404338606, 0.01067577535700938, 0.012535990199239394, 0.01872137053707561, 0.03970591068104029, 0.11373590357087286, 0.377690050679086", \
                        "0.013522096507820689, 0.014322432525175469, 0.016796040959022266, 0.023350531960418683, 0.044466899032020175, 0.11857820322322869, 0.3825601695472566", \
                        "0.01715684777474786, 0.01842022819441495, 0.02234888936747221, 0.032572808758044726, 0.055577396331197945, 0.12976295392515907, 0.39378466217224395", \
                        "0.019572089666426744, 0.02158807629319776, 0.027832831357359065, 0.0440435343687941, 0.07883460984931745, 0.155707819611528, 0.41969665409182555", \
                        "0.01591774321007692, 0.019136637043760684, 0.029091389900508875, 0.0548670069065373, 0.10988323736817153, 0.215374355094483, 0.4796529141243289", \
                        "-0.006370375472538986, -0.0012833554588820369, 0.014457731296067517, 0.05529887478344097, 0.14258187901619193, 0.30828261901007437, 0.6190126996174069", \
                        "-0.07757003951688758, -0.0697669372561483, -0.04543845476525942, 0.018392026211054246, 0.15624862680200088, 0.4184788402153064, 0.895382294349191");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values ("0.010424855969564141, 0.011909697295535185, 0.017208192937749445, 0.036153203702954446, 0.10381344834578704, 0.34537985835659013, 1.207828009270558", \
                        "0.010602301082027227, 0.011910472934403228, 0.017212319254484545, 0.03615663309273305, 0.10381320068586906, 0.3453797849248951, 1.2078281216407587", \
                        "0.01708955491525736, 0.017862563364191442, 0.021149753608498516, 0.03682438941667426, 0.1038140291274726, 0.3453798659116865, 1.2078281464860265", \
                        "0.02822191898284185, 0.029975395283738916, 0.03532879051437956, 0.048879706512276196, 0.10497694800883992, 0.3453798081636068, 1.207828129957444", \
                        "0.047453635602337084, 0.05039670993137815, 0.05925231386436585, 0.08099102337484487, 0.12892301964932604, 0.3453797666896848, 1.2078280881357797", \
                        "0.07830174273323989, 0.08302548779048037, 0.09769389187278597, 0.13466641046608094, 0.20748119627469652, 0.3803084190193969, 1.2078281353424984", \
                        "0.1334003185947785, 0.13997434618732874, 0.16126248417299405, 0.2199642474160305, 0.3435301436032541, 0.5587971704294256, 1.235493778057471");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values ("0.004116099692433095, 0.00469170100363514, 0.0067878324209124236, 0.014319077632591212, 0.04125795609807401, 0.1374747283220397, 0.48099795778517135", \
                        "0.006487727262511061, 0.007025843440175747, 0.008550741047211069, 0.0147689784319193, 0.041258665851504624, 0.1374747759219718, 0.4809979536023054", \
                        "0.010947227855396266, 0.011762806223822676, 0.01423614177323384, 0.020833404001703224, 0.04251028573806978, 0.13747457030939017, 0.4809980434117509", \
                        "0.019208947609454418, 0.02047033754941418, 0.024314716987033705, 0.034192086818153576, 0.05625622584921203, 0.13830867318386234, 0.4809980770109812", \
                        "0.03412131028621139, 0.03613363478700711, 0.04224547713274225, 0.057662182122245366, 0.090666347646883, 0.16226043674221183, 0.4809980697412193", \
                        "0.06190330054768898, 0.06505034208945115, 0.07465448849522331, 0.09893862469488642, 0.15002650192287, 0.24979477961447305, 0.5096656913101418", \
                        "0.115394673307057, 0.1201729213368167, 0.13501307006177254, 0.17318651253096573, 0.2534551224763788, 0.4063376103293818, 0.6983110906078754");
                }
            }
        }
    }
}
