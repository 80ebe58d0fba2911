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
    operating_conditions ("epSS_025C_1v80") {
        process : 1.0;
        voltage : 1.8;
        temperature : 25.0;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "epSS_025C_1v80";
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
            capacitance : 0.002597461081263516;
        }
        pin ("B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002663396650236529;
        }
        pin ("C") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002542654099398579;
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
                    values ("0.03987427563752999, 0.04680979062299821, 0.06412102327345039, 0.1076221626120182, 0.21844068682565126, 0.5031320118676423, 1.2363653038322393", \
                        "0.0452968050170959, 0.05231262533202146, 0.06986607959263487, 0.11374596925453799, 0.2248880694672407, 0.5097666893707202, 1.2430853714103813", \
                        "0.0590961479567565, 0.0660125997418294, 0.08356742700623727, 0.12776614381764403, 0.23938944522283412, 0.5246136817635706, 1.2581090864108508", \
                        "0.09172567539599898, 0.09958317695321402, 0.1169232663831196, 0.16093335233807374, 0.27291812537362276, 0.5586677953264411, 1.292502832917462", \
                        "0.14816872704280568, 0.16115338837728008, 0.18857539873014326, 0.23977319224320243, 0.3513143340661249, 0.6374079850083348, 1.3717469816331467", \
                        "0.24135102283364263, 0.26299166433168863, 0.30868412760516717, 0.3935163338705051, 0.5347313236878919, 0.8201993945607592, 1.5547509918234772", \
                        "0.39788075873328965, 0.4328417254361416, 0.5077333930453193, 0.6485592832130876, 0.8826627579474359, 1.245064955753117, 1.9781674553125637");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.03679023003207838, 0.04294852107718925, 0.05858992995978914, 0.09842422757162099, 0.2005485017683149, 0.4633725008310867, 1.1405144369288875", \
                        "0.040460934886240564, 0.04672674138977386, 0.06256002118029512, 0.1026154330055547, 0.20489915537170317, 0.4678057751427601, 1.1449837518998391", \
                        "0.0499265856876932, 0.05620112495646312, 0.07218320943761206, 0.11252587636764434, 0.2150839411968986, 0.4781536243184207, 1.1554074639131204", \
                        "0.0687873067268119, 0.07709640954509427, 0.09547820417035278, 0.13596775405609937, 0.23878018946369703, 0.5020943326166093, 1.1794841289629385", \
                        "0.09198714233816314, 0.10474278624408996, 0.13264090221502386, 0.18784586776726667, 0.2942528429788707, 0.5575613485277501, 1.235069666538116", \
                        "0.11262698445840469, 0.13261558405702978, 0.1760519665678655, 0.2607699097241848, 0.4120757861451379, 0.6868268257570053, 1.363701556783027", \
                        "0.1088250358418573, 0.14008966456199684, 0.20812128584512973, 0.3404322080919182, 0.573296607812052, 0.963014241813193, 1.6628018308533097");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.036210212945780265, 0.045216063385265216, 0.06841375022419016, 0.12823662505427746, 0.28240555500006687, 0.679722070720462, 1.7036617197323116", \
                        "0.03621074355186888, 0.045216249380214596, 0.06841454960729772, 0.1282362209815972, 0.2824059484022663, 0.6797222607595681, 1.7036616753957512", \
                        "0.03631953317653575, 0.04521290282507338, 0.0684144669888381, 0.12823611119281036, 0.28240554588578715, 0.6797222888212199, 1.7036616806436258", \
                        "0.04690709899313404, 0.05315439310499927, 0.0718585198692055, 0.12823551342393197, 0.2824058800778923, 0.6797222355155724, 1.7036617847723998", \
                        "0.07912279321775745, 0.08647543582358405, 0.10255893580099933, 0.14390212537934222, 0.2829202635191177, 0.6797222695249803, 1.7036616724953244", \
                        "0.13566143103329611, 0.14763007017415403, 0.17282747772790097, 0.22071704957201285, 0.32464587055699, 0.6808485203735202, 1.7036617790174289", \
                        "0.22983950324643632, 0.2507459537163485, 0.29418240986577227, 0.3728142404789776, 0.503780139156154, 0.7738176326054879, 1.7043471564065213");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.0339552295345756, 0.04183130094239058, 0.06206098461716403, 0.11409137588166572, 0.2480579706652811, 0.5932270366210076, 1.4827332377085787", \
                        "0.03389028151519655, 0.041800865978601956, 0.062057103502467494, 0.11409121908929185, 0.24805830448343874, 0.5932272136457857, 1.4827331830537906", \
                        "0.03484323396009006, 0.042132061236471556, 0.06185219020843474, 0.11408810251438142, 0.24805833352859105, 0.5932271640728018, 1.482733226220532", \
                        "0.047030684775966676, 0.05385431343684809, 0.06947474959111803, 0.11561475671095323, 0.2480580995791026, 0.5932270438051007, 1.4827332577945411", \
                        "0.07246188113725234, 0.08104493632959685, 0.10049050258210052, 0.14213954227100048, 0.2547517702436334, 0.5932272138682543, 1.4827332362251386", \
                        "0.11963542413297999, 0.1322015225844957, 0.15944948278867427, 0.21409607655016716, 0.32200832171942523, 0.6091519951821631, 1.4827332579781454", \
                        "0.20135688263903967, 0.22110137723847462, 0.2632424436810653, 0.343974662770103, 0.4896925132162651, 0.7633147747788027, 1.5123885526093634");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.05190939864299482, 0.058668552772661996, 0.07579327796694312, 0.11922166641188046, 0.2300925571953337, 0.5148937184999268, 1.2482239676725957", \
                        "0.05738639224822943, 0.06425339653904608, 0.08158455714184551, 0.12528208061959956, 0.23638283529255394, 0.521310172969849, 1.2546987659731632", \
                        "0.07105019370905998, 0.07795110867391696, 0.09541747208134667, 0.13942685099639116, 0.2509043513980857, 0.5360952779917052, 1.2696160450026766", \
                        "0.10474283987219449, 0.11150065095185521, 0.12880734315432688, 0.17281950062697168, 0.28462768915218756, 0.5702296374118186, 1.3040095294866902", \
                        "0.17036474143708846, 0.18102984084130203, 0.20463594541282754, 0.2517668204057976, 0.3633179196533033, 0.6491998702726967, 1.3833608007393532", \
                        "0.2789586175131582, 0.2966556137201023, 0.33580428184790934, 0.41274898862915416, 0.5470773315021283, 0.8323208396621187, 1.5666020439890584", \
                        "0.45959869715001134, 0.48855597036363957, 0.5531158052048212, 0.6809021934643689, 0.9032570341276066, 1.257463076428432, 1.9903604388884086");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.04591894009191872, 0.05204533456981698, 0.06763995122889552, 0.10743180880991225, 0.20952987803725026, 0.4723413029755153, 1.1494787485368765", \
                        "0.05003373948818373, 0.05626091333770293, 0.07202562805703899, 0.1120070691932513, 0.2142410135296488, 0.4771230743917493, 1.1542906465714275", \
                        "0.05915265259012169, 0.06546417168203095, 0.08141578864868249, 0.12167997739313047, 0.22416411200181702, 0.48719118457862887, 1.1644253074655984", \
                        "0.07740917495808511, 0.08496551243677, 0.10274666774060395, 0.14352841579795703, 0.24646691493757, 0.5098116989943493, 1.187206782941972", \
                        "0.10430739870156107, 0.11537505651528508, 0.13996378474728546, 0.19071024538957265, 0.2975997146315214, 0.56173104378242, 1.2395623725703482", \
                        "0.13268635148572355, 0.15049952346227846, 0.18940568637975677, 0.265778486107031, 0.40512508885650456, 0.6806141656535625, 1.3598801641249114", \
                        "0.1407037441673883, 0.17004050521603956, 0.23357193479451868, 0.35613586179401363, 0.5701323594578093, 0.9318664589233234, 1.635225068532663");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.04435315804590402, 0.053409754975314, 0.07672072585771537, 0.1367169097262419, 0.2911210356619194, 0.6887080910010523, 1.7129226490188851", \
                        "0.04435208775397873, 0.05340676294828698, 0.07672025792789541, 0.13671727243721352, 0.2911210599558372, 0.6887079003214094, 1.7129227147618928", \
                        "0.044350456920143236, 0.053409377854951375, 0.07671860335215645, 0.13671796980768172, 0.29112089385268497, 0.6887079734675537, 1.7129227208880473", \
                        "0.05007200952011419, 0.057549881859486486, 0.07823487499315611, 0.136718669745844, 0.2911207786740712, 0.6887079495907761, 1.7129226676708549", \
                        "0.08035712969115, 0.08764757440689884, 0.10358447975589287, 0.14887393934913767, 0.29128783776120715, 0.6887080231047203, 1.7129227180971056", \
                        "0.13753377641193992, 0.14909639478214906, 0.17387890287714952, 0.2217080843064473, 0.3292594200118775, 0.6894701884374431, 1.7129227275277172", \
                        "0.23476286767921212, 0.25463717603267977, 0.29655962000423125, 0.37403672643304453, 0.5048480110495416, 0.7787887780476253, 1.7134275542586586");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.03398562622468505, 0.04184534898914502, 0.06206404308246999, 0.11409137520256188, 0.24805819832018988, 0.5932265522691544, 1.4827332299434628", \
                        "0.03399131158678728, 0.041843623720258225, 0.062066073546453666, 0.11409210151518474, 0.24805835600486228, 0.5932271407467938, 1.482733379122591", \
                        "0.03439737012946356, 0.04201915989558405, 0.06209028770706639, 0.11409157637198432, 0.24805848501225358, 0.5932271405923816, 1.4827332305222758", \
                        "0.04267025741538457, 0.04915332783995682, 0.06656368749859398, 0.11520354356773245, 0.2480578153583673, 0.5932271997842287, 1.4827332298735576", \
                        "0.06358470852270871, 0.07120532428458556, 0.08935138421910456, 0.13240013272432485, 0.25258163211951445, 0.5932271857637201, 1.4827332245090583", \
                        "0.10591309818959668, 0.11616294494574886, 0.13935893415702574, 0.1889848690336512, 0.2988338742030119, 0.6038784703504143, 1.4827332447394235", \
                        "0.18448496464713182, 0.19952138847924222, 0.23303590962453344, 0.3009451584851006, 0.432501310323174, 0.7116892521756661, 1.5026577308769486");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.058311034425795084, 0.06523502112147846, 0.08268599845952941, 0.12661083821797295, 0.2380576061410422, 0.5233610850878077, 1.257077231222142", \
                        "0.06415005543246198, 0.07112484109658684, 0.08866473420487637, 0.1326991895301374, 0.24423682328432658, 0.5295901122079766, 1.2633300766244566", \
                        "0.0782893661716796, 0.08531052459719547, 0.10295590234929548, 0.1471684474361327, 0.2588891147509264, 0.5443660979552356, 1.2781678418273812", \
                        "0.11222171950482518, 0.11917831070963071, 0.13679612876081557, 0.181081559125132, 0.2929984696916284, 0.5786805136813672, 1.3126072468779362", \
                        "0.18390437828364883, 0.19348360634141276, 0.21510228412202076, 0.2604569495580727, 0.37224187839525874, 0.6580522087429379, 1.3921523034375387", \
                        "0.30375983257511036, 0.31947523047996373, 0.35498042956440995, 0.42690471629400745, 0.5564373390158712, 0.8417426761745721, 1.5757889706874695", \
                        "0.5029934139606136, 0.5286798544660143, 0.5870904412773159, 0.7061513610715342, 0.9196987512983766, 1.2673460816918822, 2.00011962549197");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.04877945144665643, 0.05488389579554179, 0.0704483013070177, 0.11021144714342622, 0.2122921171367451, 0.47509542196531895, 1.1522293920105666", \
                        "0.053034065644002946, 0.059230100432870296, 0.07494808958931053, 0.11488411381893487, 0.21708920974715762, 0.479957307371029, 1.1571190762711219", \
                        "0.061603009116312134, 0.0678756574986963, 0.08376637787546069, 0.12396388647172227, 0.22640076859812394, 0.4894037709500772, 1.1666278260108747", \
                        "0.0778954823471455, 0.0848934114846891, 0.10188294624170356, 0.14243947315584177, 0.24522870269526614, 0.508492916263349, 1.1858519957628728", \
                        "0.10328073388004712, 0.11250027520659436, 0.13371528740065158, 0.18086971133774435, 0.2868130387459433, 0.5506099786003172, 1.228290546254462", \
                        "0.13237873391615607, 0.14708929210399477, 0.17959259774394107, 0.24487106321564017, 0.3729094828600343, 0.6467166843954631, 1.3253151514345982", \
                        "0.14212906973805525, 0.16710843392700261, 0.2214410193091524, 0.3267365766097201, 0.5122877992404643, 0.8463928694234466, 1.5476175105972652");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.051912211094778886, 0.06100399510764033, 0.08435271693721935, 0.14438845238220951, 0.29890301592821217, 0.696710327352225, 1.7212146880263608", \
                        "0.05191165587601807, 0.06100373539646663, 0.08435270557444112, 0.14438872112938503, 0.29890340349940875, 0.696710165997217, 1.7212146117679388", \
                        "0.051887996369500936, 0.06099455409529957, 0.08435070952686492, 0.14439017728241602, 0.2989031047115726, 0.6967102858380498, 1.721214664987015", \
                        "0.05501284904088698, 0.06314011398155985, 0.08491159645864754, 0.14438651422066723, 0.29890333060671215, 0.6967103076165839, 1.721214677082989", \
                        "0.08264090946680233, 0.08975229449695757, 0.10609929726145925, 0.1540860297712606, 0.2989355500866171, 0.6967102316268023, 1.7212146076723815", \
                        "0.14001630794612221, 0.15117812989225965, 0.1754671000413054, 0.22304506346188907, 0.33378634806431856, 0.6972482257715003, 1.7212146735050697", \
                        "0.2392928012346456, 0.25820257160994914, 0.2987500940820896, 0.37519467028728326, 0.5059172748209524, 0.7834485725125878, 1.72160299031949");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
                    values ("0.03398677133535085, 0.04184721292399759, 0.062064124295341624, 0.11409202146330928, 0.24805841470140153, 0.5932272222072814, 1.4827333202482427", \
                        "0.03399314638880561, 0.04184510231832781, 0.06206639170733353, 0.11409206724048915, 0.24805833860596668, 0.5932271987665942, 1.4827331478992218", \
                        "0.034145403152214045, 0.04192303718271811, 0.06207752891830541, 0.11409220913051524, 0.2480582334759569, 0.5932269432273809, 1.4827332577103114", \
                        "0.039258844041943436, 0.046298952136971855, 0.06488126161855458, 0.11484680122259322, 0.24805819490480902, 0.5932271639636963, 1.4827331762402804", \
                        "0.054660966919831765, 0.06205764412706321, 0.08057844793205557, 0.12694479337480818, 0.2518650036168587, 0.593227208792249, 1.4827332583591633", \
                        "0.09111361379181387, 0.10001687136246794, 0.12083798054316014, 0.16875846366801767, 0.28570160389953414, 0.6032065403859178, 1.4827331961559167", \
                        "0.16444994379221523, 0.1769037180532721, 0.2051061160576944, 0.26413022116214835, 0.38805523346605514, 0.6843704710253088, 1.5032513123285418");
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
            capacitance : 0.019971973870012625;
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
                    values ("0.02025050863243873, 0.021847796744477045, 0.0273459347578235, 0.045550719200055066, 0.10662401213244266, 0.3206416854212711, 1.0828370342622486", \
                        "0.02624498830704134, 0.02773253764115626, 0.03296448598935348, 0.05095589872825068, 0.11240173386525017, 0.32687621096917874, 1.089269564327004", \
                        "0.04046778458926898, 0.04228093144952365, 0.04754905303523794, 0.06503258243593267, 0.1263410896179895, 0.3413277584062583, 1.1040913610569982", \
                        "0.06369050825751703, 0.06671016621140878, 0.0759130791210729, 0.09908018304724764, 0.15994136039668472, 0.375014641155093, 1.1383009856943869", \
                        "0.10167721568302723, 0.10674876194523202, 0.12219500171882088, 0.16085271306852206, 0.2394708996625586, 0.4537884293429559, 1.217363192271986", \
                        "0.16537783882052182, 0.17354525566239407, 0.19876340839708456, 0.26299136182585386, 0.39374061558187157, 0.6375893769378671, 1.4003993724610804", \
                        "0.28107775566489795, 0.293320277508516, 0.331814508526705, 0.4338109242259488, 0.6497941566585216, 1.0368379285704605, 1.8245442151113944");
                }
                cell_fall ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values ("0.01165207562749522, 0.012301195623538494, 0.014518637721757561, 0.021876375392658902, 0.04690628595512659, 0.1353446990445253, 0.4507378541475767", \
                        "0.01586843055179011, 0.016713136408038478, 0.019322212434687173, 0.026766228371377605, 0.05196503642187795, 0.1404901924747102, 0.45591188945783756", \
                        "0.02129185748719973, 0.02264014428720568, 0.02682954640748767, 0.03767489745426954, 0.0637225954797078, 0.15236368555239277, 0.467833688221528", \
                        "0.027164674877489615, 0.02934679873950679, 0.03607851489341687, 0.053436685332808376, 0.09039824386025296, 0.17984712521026328, 0.49533936600000966", \
                        "0.029931928197542874, 0.03351646003829495, 0.04452224069272578, 0.07259199491396029, 0.13156243888837, 0.24379556613629288, 0.5589011784842135", \
                        "0.01872193620582021, 0.02463694942136192, 0.04276751453765405, 0.08875433147516834, 0.18402801515141612, 0.36131994006092255, 0.7062325838006133", \
                        "-0.03412044153383561, -0.024572682661262536, 0.004835396148821952, 0.07994190422255046, 0.23546958763762163, 0.5201112725605963, 1.02905220182147");
                }
                rise_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values ("0.012680414477093106, 0.014517733864730464, 0.021061803840756056, 0.04444070361549196, 0.1279300243007863, 0.426020047223182, 1.4902679330596962", \
                        "0.012674191828469348, 0.014517730533671882, 0.021059781070958898, 0.044440128907998325, 0.12792965836491718, 0.42601991003341866, 1.4902680403994795", \
                        "0.017032790638771732, 0.018208845438995962, 0.023074329913092082, 0.04444037689425396, 0.12793030179820444, 0.4260199218012997, 1.490268046328425", \
                        "0.02958898734265144, 0.03143020817065688, 0.03710817404676342, 0.05278037312095877, 0.127930787681704, 0.42601982567160623, 1.4902680137152324", \
                        "0.051349431567627744, 0.054336323435347035, 0.0633001632636554, 0.0857372617463131, 0.14398137833052907, 0.42601975196622105, 1.4902679403336494", \
                        "0.08770396879232119, 0.09288591838951439, 0.10841992966708205, 0.14581239623664632, 0.2204506332537385, 0.4440584008476981, 1.4902680366286214", \
                        "0.14740205373605983, 0.15570723860709276, 0.18151014668001875, 0.24644183790873309, 0.371326662722392, 0.5949919966961406, 1.4959414268097695");
                }
                fall_transition ("wacor_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547");
                    values ("0.004842897704110966, 0.005541440182297571, 0.00802063031256026, 0.017002581715972992, 0.049073930536965044, 0.16359478644462278, 0.5724616103723855", \
                        "0.006714800882298675, 0.007178298071500504, 0.00902364262276836, 0.01705477038517266, 0.04907573088877108, 0.1635946435779602, 0.5724615733254828", \
                        "0.011307139422666746, 0.012137650123986925, 0.0147793293683372, 0.021758148942686396, 0.04941907898476402, 0.16359456131712682, 0.5724614739745945", \
                        "0.0199682972905436, 0.02128284259971799, 0.02530110986975988, 0.035716787834292676, 0.059910806583381104, 0.16359524039507772, 0.5724616870419938", \
                        "0.03594237710335638, 0.03806211281014059, 0.04446413678542896, 0.060536508035589034, 0.095280691684409, 0.17993753716724917, 0.5724617407401622", \
                        "0.06546573151884534, 0.06895297347937906, 0.07939678104681927, 0.10503659295002714, 0.15821642859025223, 0.2632813817219956, 0.5864875676312262", \
                        "0.12040353893550185, 0.12610022790294184, 0.14328621401498734, 0.18539582208755984, 0.2697421382503031, 0.4288844922833901, 0.7406276780832481");
                }
            }
        }
    }
}
