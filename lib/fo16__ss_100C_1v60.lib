/* fo16__ss_100C_1v60, written by fo16/char from ngspice runs on the extracted netlists; do not edit */
library ("fo16__ss_100C_1v60") {
    technology ("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0, "pf");
    default_cell_leakage_power : 0.0;
    default_fanout_load : 1.0;
    default_inout_pin_cap : 0.0;
    default_input_pin_cap : 0.0;
    default_output_pin_cap : 0.0;
    default_max_transition : 1.5;
    default_operating_conditions : "ss_100C_1v60";
    operating_conditions ("ss_100C_1v60") {
        voltage : 1.6;
        process : 1.0;
        temperature : 100.0;
        tree_type : "balanced_tree";
    }
    nom_process : 1.0;
    nom_temperature : 100.0;
    nom_voltage : 1.6;
    voltage_map ("VPWR", 1.6);
    voltage_map ("VPB", 1.6);
    voltage_map ("VGND", 0.0);
    voltage_map ("VNB", 0.0);
    slew_derate_from_library : 1.0;
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    lu_table_template ("delay_7x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("energy_7x7") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }

    cell ("fo16_inv_4") {
        area : 7.507200;
        cell_leakage_power : 3.1463402500;
        leakage_power () {
            when : "!A";
            value : 0.0175005000;
        }
        leakage_power () {
            when : "A";
            value : 6.2751800000;
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0091790937;
            rise_capacitance : 0.0091934375;
            fall_capacitance : 0.0091647500;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.5840000000;
            max_transition : 1.5;
            power_down_function : "(!VPWR + VGND)";
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7x7") {
                    index_1 ("0.0100000000, 0.0230510000, 0.0531330000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016230000, 0.0052660000, 0.0170900000, 0.0554500000, 0.1800000000, 0.5840000000");
                    values ( \
                        "0.0071247064, 0.0074107895, 0.0080172832, 0.0087229654, 0.0091380663, 0.0092922957, 0.0093403467", \
                        "0.0066590570, 0.0068439519, 0.0073299233, 0.0082361979, 0.0088098285, 0.0091773782, 0.0092813850", \
                        "0.0065413811, 0.0066210322, 0.0068717153, 0.0074867806, 0.0082996396, 0.0088847513, 0.0091863879", \
                        "0.0069426023, 0.0069396400, 0.0069670269, 0.0072053974, 0.0077790091, 0.0086421137, 0.0090886903", \
                        "0.0084227704, 0.0083288579, 0.0081224617, 0.0078348309, 0.0077585160, 0.0082569116, 0.0088865033", \
                        "0.0126013824, 0.0123603795, 0.0117951663, 0.0107994834, 0.0095414949, 0.0087319854, 0.0088222747", \
                        "0.0233109344, 0.0228420859, 0.0216791564, 0.0194798521, 0.0162870602, 0.0126922107, 0.0102546116" );
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.0100000000, 0.0230510000, 0.0531330000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016230000, 0.0052660000, 0.0170900000, 0.0554500000, 0.1800000000, 0.5840000000");
                    values ( \
                        "0.0067271420, 0.0070107360, 0.0075391705, 0.0081017569, 0.0083316497, 0.0084407547, 0.0084678518", \
                        "0.0059215122, 0.0061790152, 0.0067931864, 0.0074965076, 0.0081518117, 0.0083648217, 0.0084140102", \
                        "0.0053059660, 0.0054795910, 0.0059703074, 0.0069133725, 0.0077305325, 0.0082274847, 0.0083347567", \
                        "0.0051997622, 0.0052609291, 0.0054864715, 0.0061826165, 0.0071677022, 0.0079528087, 0.0082846310", \
                        "0.0061701792, 0.0060733250, 0.0059268372, 0.0059810408, 0.0066367453, 0.0076258778, 0.0081575910", \
                        "0.0098705760, 0.0095250980, 0.0087480499, 0.0076582038, 0.0070324732, 0.0073873109, 0.0080083361", \
                        "0.0202282773, 0.0195500794, 0.0178401108, 0.0146559224, 0.0110535933, 0.0089059309, 0.0084238193" );
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230510000, 0.0531330000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016230000, 0.0052660000, 0.0170900000, 0.0554500000, 0.1800000000, 0.5840000000");
                    values ( \
                        "0.0168266000, 0.0191564000, 0.0262972000, 0.0478417000, 0.1152140000, 0.3322940000, 1.0357600000", \
                        "0.0219907000, 0.0241509000, 0.0310658000, 0.0526415000, 0.1203200000, 0.3375920000, 1.0411400000", \
                        "0.0314724000, 0.0347890000, 0.0433816000, 0.0646619000, 0.1323620000, 0.3498890000, 1.0535800000", \
                        "0.0433987000, 0.0488180000, 0.0628332000, 0.0930162000, 0.1611000000, 0.3787450000, 1.0826400000", \
                        "0.0576346000, 0.0660753000, 0.0884025000, 0.1374600000, 0.2287070000, 0.4457260000, 1.1495900000", \
                        "0.0747597000, 0.0869491000, 0.1200500000, 0.1965620000, 0.3442910000, 0.6023790000, 1.3046200000", \
                        "0.0951882000, 0.1121520000, 0.1588950000, 0.2708570000, 0.5017080000, 0.9142410000, 1.6652700000" );
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230510000, 0.0531330000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016230000, 0.0052660000, 0.0170900000, 0.0554500000, 0.1800000000, 0.5840000000");
                    values ( \
                        "0.0135271000, 0.0150049000, 0.0195130000, 0.0331015000, 0.0758518000, 0.2138800000, 0.6613110000", \
                        "0.0184347000, 0.0199856000, 0.0245148000, 0.0382659000, 0.0812016000, 0.2193170000, 0.6667770000", \
                        "0.0260342000, 0.0286324000, 0.0354487000, 0.0506179000, 0.0936705000, 0.2319140000, 0.6794290000", \
                        "0.0365015000, 0.0406530000, 0.0515478000, 0.0755276000, 0.1229770000, 0.2613450000, 0.7089470000", \
                        "0.0500380000, 0.0566272000, 0.0739285000, 0.1121240000, 0.1848410000, 0.3293430000, 0.7768800000", \
                        "0.0658723000, 0.0761408000, 0.1032250000, 0.1634970000, 0.2791040000, 0.4838430000, 0.9339200000", \
                        "0.0813532000, 0.0967868000, 0.1380330000, 0.2314210000, 0.4135370000, 0.7382090000, 1.2984500000" );
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230510000, 0.0531330000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016230000, 0.0052660000, 0.0170900000, 0.0554500000, 0.1800000000, 0.5840000000");
                    values ( \
                        "0.0112171000, 0.0140845000, 0.0233805000, 0.0535606000, 0.1513830000, 0.4690000000, 1.4992500000", \
                        "0.0118673000, 0.0143016000, 0.0233927000, 0.0536041000, 0.1514020000, 0.4690030000, 1.4992500000", \
                        "0.0197038000, 0.0216887000, 0.0276465000, 0.0539244000, 0.1514130000, 0.4690060000, 1.4992600000", \
                        "0.0322679000, 0.0358370000, 0.0450295000, 0.0660307000, 0.1519790000, 0.4690180000, 1.4992600000", \
                        "0.0535187000, 0.0594683000, 0.0745913000, 0.1062340000, 0.1754120000, 0.4690420000, 1.4992600000", \
                        "0.0884808000, 0.0976535000, 0.1221190000, 0.1750720000, 0.2696140000, 0.5032900000, 1.4992600000", \
                        "0.1533470000, 0.1659490000, 0.2012890000, 0.2849550000, 0.4430920000, 0.7058880000, 1.5313200000" );
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230510000, 0.0531330000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016230000, 0.0052660000, 0.0170900000, 0.0554500000, 0.1800000000, 0.5840000000");
                    values ( \
                        "0.0062019500, 0.0078470400, 0.0131345000, 0.0303976000, 0.0863316000, 0.2680130000, 0.8573480000", \
                        "0.0073164400, 0.0085847700, 0.0132763000, 0.0305294000, 0.0863555000, 0.2680200000, 0.8573530000", \
                        "0.0124767000, 0.0141119000, 0.0185137000, 0.0320929000, 0.0864785000, 0.2681070000, 0.8573670000", \
                        "0.0216180000, 0.0241858000, 0.0308499000, 0.0458773000, 0.0899294000, 0.2680920000, 0.8573600000", \
                        "0.0384545000, 0.0424812000, 0.0528354000, 0.0754587000, 0.1202140000, 0.2710870000, 0.8573790000", \
                        "0.0703716000, 0.0765764000, 0.0926106000, 0.1275640000, 0.1949810000, 0.3273660000, 0.8574780000", \
                        "0.1328840000, 0.1421270000, 0.1666920000, 0.2209410000, 0.3248570000, 0.5144240000, 0.9425450000" );
                }
            }
        }
    }

    cell ("fo16_buf_8") {
        area : 15.014400;
        cell_leakage_power : 7.8688500000;
        leakage_power () {
            when : "!A";
            value : 12.5615000000;
        }
        leakage_power () {
            when : "A";
            value : 3.1762000000;
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0047715969;
            rise_capacitance : 0.0047788875;
            fall_capacitance : 0.0047643063;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 1.1700000000;
            max_transition : 1.5;
            power_down_function : "(!VPWR + VGND)";
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7x7") {
                    index_1 ("0.0100000000, 0.0230510000, 0.0531330000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018220000, 0.0066380000, 0.0241900000, 0.0881300000, 0.3211000000, 1.1700000000");
                    values ( \
                        "0.0426019253, 0.0426977273, 0.0430346625, 0.0442456739, 0.0462715806, 0.0476914724, 0.0481957926", \
                        "0.0424522315, 0.0425322479, 0.0428776872, 0.0445728098, 0.0465727571, 0.0474702402, 0.0480327313", \
                        "0.0421618495, 0.0422607607, 0.0425957776, 0.0438669049, 0.0445890508, 0.0468172100, 0.0477478323", \
                        "0.0418379272, 0.0419090178, 0.0421694574, 0.0431287686, 0.0448327611, 0.0465354156, 0.0472396718", \
                        "0.0420695283, 0.0420764511, 0.0421407155, 0.0425469591, 0.0438212106, 0.0456705948, 0.0467934818", \
                        "0.0437672120, 0.0436933347, 0.0435307990, 0.0434204301, 0.0439710262, 0.0454941581, 0.0469113058", \
                        "0.0491863444, 0.0489635872, 0.0484381714, 0.0476306610, 0.0471113555, 0.0477660133, 0.0491626612" );
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.0100000000, 0.0230510000, 0.0531330000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018220000, 0.0066380000, 0.0241900000, 0.0881300000, 0.3211000000, 1.1700000000");
                    values ( \
                        "0.0404805260, 0.0405407368, 0.0409615706, 0.0424452234, 0.0447695743, 0.0462910181, 0.0468046574", \
                        "0.0402858359, 0.0403616413, 0.0407577371, 0.0417683659, 0.0466054327, 0.0463194665, 0.0465931812", \
                        "0.0399967098, 0.0400888183, 0.0404463765, 0.0408824327, 0.0504132096, 0.0454465912, 0.0461079731", \
                        "0.0397044931, 0.0397648259, 0.0400866377, 0.0413399937, 0.0436102950, 0.0451878529, 0.0463842024", \
                        "0.0398743680, 0.0398677417, 0.0399764900, 0.0407370746, 0.0429484504, 0.0452565941, 0.0457623663", \
                        "0.0425408458, 0.0423468589, 0.0419496835, 0.0418573357, 0.0431129235, 0.0452288863, 0.0466453457", \
                        "0.0501714899, 0.0497144625, 0.0485392078, 0.0469488984, 0.0467991106, 0.0483939555, 0.0500496451" );
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230510000, 0.0531330000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018220000, 0.0066380000, 0.0241900000, 0.0881300000, 0.3211000000, 1.1700000000");
                    values ( \
                        "0.0849067000, 0.0871847000, 0.0943685000, 0.1146550000, 0.1740420000, 0.3780260000, 1.1174100000", \
                        "0.0902040000, 0.0924823000, 0.0996656000, 0.1199530000, 0.1793030000, 0.3832880000, 1.1226600000", \
                        "0.1025840000, 0.1048620000, 0.1120430000, 0.1323290000, 0.1916300000, 0.3956150000, 1.1349900000", \
                        "0.1316760000, 0.1339400000, 0.1410770000, 0.1612500000, 0.2205290000, 0.4246150000, 1.1641200000", \
                        "0.1889110000, 0.1916040000, 0.1997860000, 0.2213930000, 0.2811350000, 0.4851520000, 1.2248300000", \
                        "0.2720900000, 0.2757080000, 0.2866930000, 0.3137370000, 0.3775150000, 0.5816800000, 1.3210700000", \
                        "0.3873810000, 0.3920590000, 0.4066620000, 0.4432890000, 0.5187440000, 0.7241620000, 1.4633000000" );
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230510000, 0.0531330000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018220000, 0.0066380000, 0.0241900000, 0.0881300000, 0.3211000000, 1.1700000000");
                    values ( \
                        "0.1171530000, 0.1195400000, 0.1270160000, 0.1469410000, 0.1952870000, 0.3307310000, 0.8015530000", \
                        "0.1221410000, 0.1245260000, 0.1320000000, 0.1519240000, 0.2002310000, 0.3356770000, 0.8064950000", \
                        "0.1340830000, 0.1364660000, 0.1439320000, 0.1638560000, 0.2120770000, 0.3475270000, 0.8183440000", \
                        "0.1627670000, 0.1651430000, 0.1725860000, 0.1924340000, 0.2407440000, 0.3762740000, 0.8471410000", \
                        "0.2282400000, 0.2307170000, 0.2384310000, 0.2586090000, 0.3072480000, 0.4430590000, 0.9140450000", \
                        "0.3311110000, 0.3342960000, 0.3441280000, 0.3692210000, 0.4247770000, 0.5649530000, 1.0356200000", \
                        "0.4676390000, 0.4717140000, 0.4845300000, 0.5175340000, 0.5872190000, 0.7390330000, 1.2118000000" );
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230510000, 0.0531330000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018220000, 0.0066380000, 0.0241900000, 0.0881300000, 0.3211000000, 1.1700000000");
                    values ( \
                        "0.0218068000, 0.0235284000, 0.0293855000, 0.0496443000, 0.1268630000, 0.4224130000, 1.5048300000", \
                        "0.0218225000, 0.0235297000, 0.0293786000, 0.0496901000, 0.1268810000, 0.4224190000, 1.5048300000", \
                        "0.0218160000, 0.0235249000, 0.0293843000, 0.0497030000, 0.1270510000, 0.4224290000, 1.5048300000", \
                        "0.0219031000, 0.0236314000, 0.0295055000, 0.0498070000, 0.1270760000, 0.4224160000, 1.5048200000", \
                        "0.0279620000, 0.0296134000, 0.0350261000, 0.0536073000, 0.1281530000, 0.4224570000, 1.5048400000", \
                        "0.0399544000, 0.0420979000, 0.0485351000, 0.0662425000, 0.1342580000, 0.4233320000, 1.5048400000", \
                        "0.0578240000, 0.0607761000, 0.0697539000, 0.0912496000, 0.1509950000, 0.4265280000, 1.5056700000" );
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230510000, 0.0531330000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018220000, 0.0066380000, 0.0241900000, 0.0881300000, 0.3211000000, 1.1700000000");
                    values ( \
                        "0.0230222000, 0.0245735000, 0.0295210000, 0.0439781000, 0.0881561000, 0.2495810000, 0.8657070000", \
                        "0.0230254000, 0.0245741000, 0.0295218000, 0.0440055000, 0.0882252000, 0.2495900000, 0.8657090000", \
                        "0.0230219000, 0.0245738000, 0.0295240000, 0.0440544000, 0.0885531000, 0.2496070000, 0.8657270000", \
                        "0.0230264000, 0.0245839000, 0.0295538000, 0.0441325000, 0.0885470000, 0.2496450000, 0.8657320000", \
                        "0.0256215000, 0.0271051000, 0.0318221000, 0.0457330000, 0.0892795000, 0.2498260000, 0.8657340000", \
                        "0.0380590000, 0.0397738000, 0.0451497000, 0.0596837000, 0.1009480000, 0.2542230000, 0.8657890000", \
                        "0.0588769000, 0.0609342000, 0.0675236000, 0.0851020000, 0.1268370000, 0.2693720000, 0.8691570000" );
                }
            }
        }
    }

    cell ("fo16_ebufn_8") {
        area : 30.028800;
        cell_leakage_power : 9.1636425000;
        leakage_power () {
            when : "!A&!TE_B";
            value : 6.3024800000;
        }
        leakage_power () {
            when : "!A&TE_B";
            value : 11.2771000000;
        }
        leakage_power () {
            when : "A&!TE_B";
            value : 9.4345600000;
        }
        leakage_power () {
            when : "A&TE_B";
            value : 9.6404300000;
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0087654688;
            rise_capacitance : 0.0087946250;
            fall_capacitance : 0.0087363125;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("TE_B") {
            direction : "input";
            capacitance : 0.0080636250;
            rise_capacitance : 0.0080233125;
            fall_capacitance : 0.0081039375;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Z") {
            direction : "output";
            function : "A";
            three_state : "TE_B";
            capacitance : 0.0034497906;
            rise_capacitance : 0.0034486250;
            fall_capacitance : 0.0034509562;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.5840000000;
            max_transition : 1.5;
            power_down_function : "(!VPWR + VGND)";
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7x7") {
                    index_1 ("0.0100000000, 0.0230510000, 0.0531330000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016230000, 0.0052660000, 0.0170900000, 0.0554500000, 0.1800000000, 0.5840000000");
                    values ( \
                        "0.0340502173, 0.0342267247, 0.0346320349, 0.0350995667, 0.0357303765, 0.0357739602, 0.0357794003", \
                        "0.0336251325, 0.0337974200, 0.0342190452, 0.0346293358, 0.0352669238, 0.0354251012, 0.0353216224", \
                        "0.0328117140, 0.0329692791, 0.0333318263, 0.0338724498, 0.0343818529, 0.0333548804, 0.0351854625", \
                        "0.0316598949, 0.0317975444, 0.0321158756, 0.0326118755, 0.0333743341, 0.0337716890, 0.0338522187", \
                        "0.0310002698, 0.0311152032, 0.0313849972, 0.0318869588, 0.0325525164, 0.0330962368, 0.0333064501", \
                        "0.0318109810, 0.0318975125, 0.0321110596, 0.0325310067, 0.0331781847, 0.0338109505, 0.0341900957", \
                        "0.0369253501, 0.0369816416, 0.0371291103, 0.0374501506, 0.0379987704, 0.0386753972, 0.0392104202" );
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.0100000000, 0.0230510000, 0.0531330000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016230000, 0.0052660000, 0.0170900000, 0.0554500000, 0.1800000000, 0.5840000000");
                    values ( \
                        "0.0291706317, 0.0295153963, 0.0300887248, 0.0313964823, 0.0320917669, 0.0325201194, 0.0326931043", \
                        "0.0287484685, 0.0290480223, 0.0295713741, 0.0307824135, 0.0315355509, 0.0316973376, 0.0322095154", \
                        "0.0283097251, 0.0285360393, 0.0291375807, 0.0309711862, 0.0309794017, 0.0312379768, 0.0316296034", \
                        "0.0280369537, 0.0281796090, 0.0286043886, 0.0284534097, 0.0296878122, 0.0312874478, 0.0316824299", \
                        "0.0287873509, 0.0288340877, 0.0290186102, 0.0295727973, 0.0305661608, 0.0314158970, 0.0318538121", \
                        "0.0322036124, 0.0321124412, 0.0319974992, 0.0320979648, 0.0327516440, 0.0336263602, 0.0341928717", \
                        "0.0410460677, 0.0408036414, 0.0403274927, 0.0398777729, 0.0399773145, 0.0406622965, 0.0413100848" );
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230510000, 0.0531330000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016230000, 0.0052660000, 0.0170900000, 0.0554500000, 0.1800000000, 0.5840000000");
                    values ( \
                        "0.0931941000, 0.0971763000, 0.1078540000, 0.1342540000, 0.2042790000, 0.4214780000, 1.1249100000", \
                        "0.0978934000, 0.1018740000, 0.1125420000, 0.1389370000, 0.2089290000, 0.4261290000, 1.1295400000", \
                        "0.1073590000, 0.1113200000, 0.1219350000, 0.1483510000, 0.2186550000, 0.4359340000, 1.1393400000", \
                        "0.1283860000, 0.1323470000, 0.1429720000, 0.1694420000, 0.2398770000, 0.4573540000, 1.1608700000", \
                        "0.1701610000, 0.1746020000, 0.1862720000, 0.2142280000, 0.2857280000, 0.5034360000, 1.2070900000", \
                        "0.2363790000, 0.2420040000, 0.2563130000, 0.2882280000, 0.3629090000, 0.5819340000, 1.2857000000", \
                        "0.3282920000, 0.3363480000, 0.3564050000, 0.3981100000, 0.4814360000, 0.7026840000, 1.4076900000" );
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230510000, 0.0531330000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016230000, 0.0052660000, 0.0170900000, 0.0554500000, 0.1800000000, 0.5840000000");
                    values ( \
                        "0.0937006000, 0.0977109000, 0.1085280000, 0.1343480000, 0.1955900000, 0.3661030000, 0.9079160000", \
                        "0.0965141000, 0.1005020000, 0.1112850000, 0.1370510000, 0.1982990000, 0.3688250000, 0.9106390000", \
                        "0.1057120000, 0.1096590000, 0.1203510000, 0.1460630000, 0.2072740000, 0.3778310000, 0.9196600000", \
                        "0.1304220000, 0.1342790000, 0.1447880000, 0.1703810000, 0.2318350000, 0.4025620000, 0.9444680000", \
                        "0.1753280000, 0.1794900000, 0.1906950000, 0.2178530000, 0.2818020000, 0.4532710000, 0.9952620000", \
                        "0.2355870000, 0.2405460000, 0.2537140000, 0.2837700000, 0.3509830000, 0.5276300000, 1.0706300000", \
                        "0.3112490000, 0.3173200000, 0.3335570000, 0.3705550000, 0.4457320000, 0.6250600000, 1.1723400000" );
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230510000, 0.0531330000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016230000, 0.0052660000, 0.0170900000, 0.0554500000, 0.1800000000, 0.5840000000");
                    values ( \
                        "0.0194317000, 0.0226853000, 0.0323148000, 0.0609159000, 0.1544380000, 0.4699500000, 1.5002100000", \
                        "0.0194444000, 0.0226933000, 0.0323261000, 0.0610203000, 0.1544600000, 0.4699570000, 1.5002100000", \
                        "0.0195268000, 0.0227964000, 0.0324478000, 0.0610811000, 0.1545680000, 0.4699820000, 1.5002000000", \
                        "0.0199504000, 0.0232051000, 0.0328082000, 0.0612783000, 0.1545570000, 0.4699580000, 1.5002200000", \
                        "0.0230833000, 0.0263941000, 0.0359930000, 0.0640102000, 0.1556630000, 0.4700160000, 1.5002200000", \
                        "0.0308274000, 0.0342908000, 0.0439950000, 0.0710199000, 0.1595530000, 0.4710850000, 1.5002100000", \
                        "0.0472822000, 0.0513482000, 0.0622328000, 0.0888875000, 0.1702510000, 0.4736890000, 1.5013100000" );
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230510000, 0.0531330000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016230000, 0.0052660000, 0.0170900000, 0.0554500000, 0.1800000000, 0.5840000000");
                    values ( \
                        "0.0193420000, 0.0222098000, 0.0303559000, 0.0525766000, 0.1169100000, 0.3295140000, 1.0401400000", \
                        "0.0193568000, 0.0222283000, 0.0303750000, 0.0526734000, 0.1169510000, 0.3295260000, 1.0401400000", \
                        "0.0193804000, 0.0222590000, 0.0304260000, 0.0527541000, 0.1171210000, 0.3295870000, 1.0401600000", \
                        "0.0195797000, 0.0224798000, 0.0306843000, 0.0529803000, 0.1172750000, 0.3295450000, 1.0401600000", \
                        "0.0238837000, 0.0267709000, 0.0349621000, 0.0574836000, 0.1203980000, 0.3300720000, 1.0401600000", \
                        "0.0328328000, 0.0360408000, 0.0444885000, 0.0656911000, 0.1276720000, 0.3366280000, 1.0405500000", \
                        "0.0465576000, 0.0503702000, 0.0605547000, 0.0836968000, 0.1413720000, 0.3415610000, 1.0471400000" );
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
                cell_rise ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230510000, 0.0531330000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016230000, 0.0052660000, 0.0170900000, 0.0554500000, 0.1800000000, 0.5840000000");
                    values ( \
                        "0.1366390000, 0.1405090000, 0.1509560000, 0.1770640000, 0.2468800000, 0.4639280000, 1.1673200000", \
                        "0.1414490000, 0.1453190000, 0.1557710000, 0.1818610000, 0.2516560000, 0.4686990000, 1.1720800000", \
                        "0.1531770000, 0.1570480000, 0.1675030000, 0.1936440000, 0.2635010000, 0.4804940000, 1.1838700000", \
                        "0.1803620000, 0.1842360000, 0.1946990000, 0.2208660000, 0.2907590000, 0.5077510000, 1.2111300000", \
                        "0.2268630000, 0.2307990000, 0.2413830000, 0.2677440000, 0.3378080000, 0.5548240000, 1.2581900000", \
                        "0.2901770000, 0.2942500000, 0.3051130000, 0.3318170000, 0.4021690000, 0.6192420000, 1.3226100000", \
                        "0.3698520000, 0.3743040000, 0.3858980000, 0.4135200000, 0.4845790000, 0.7018580000, 1.4052000000" );
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230510000, 0.0531330000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016230000, 0.0052660000, 0.0170900000, 0.0554500000, 0.1800000000, 0.5840000000");
                    values ( \
                        "0.1037790000, 0.1076060000, 0.1179720000, 0.1432680000, 0.2044220000, 0.3747890000, 0.9164490000", \
                        "0.1083820000, 0.1122090000, 0.1225830000, 0.1478330000, 0.2089790000, 0.3793510000, 0.9209990000", \
                        "0.1189450000, 0.1227690000, 0.1331430000, 0.1584340000, 0.2195730000, 0.3899180000, 0.9315590000", \
                        "0.1416890000, 0.1455200000, 0.1558950000, 0.1812150000, 0.2424360000, 0.4127930000, 0.9544340000", \
                        "0.1821170000, 0.1864590000, 0.1980280000, 0.2253590000, 0.2884300000, 0.4591730000, 1.0007800000", \
                        "0.2386390000, 0.2440110000, 0.2580260000, 0.2898430000, 0.3591590000, 0.5346930000, 1.0765400000", \
                        "0.3122650000, 0.3194660000, 0.3379610000, 0.3782000000, 0.4586130000, 0.6418890000, 1.1863800000" );
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230510000, 0.0531330000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016230000, 0.0052660000, 0.0170900000, 0.0554500000, 0.1800000000, 0.5840000000");
                    values ( \
                        "0.0215464000, 0.0248285000, 0.0343797000, 0.0624240000, 0.1548890000, 0.4699640000, 1.5002100000", \
                        "0.0215466000, 0.0248264000, 0.0343849000, 0.0624763000, 0.1549080000, 0.4699730000, 1.5002000000", \
                        "0.0215498000, 0.0248329000, 0.0343902000, 0.0624774000, 0.1550150000, 0.4699840000, 1.5002200000", \
                        "0.0215751000, 0.0248558000, 0.0344000000, 0.0625363000, 0.1550060000, 0.4699780000, 1.5002100000", \
                        "0.0220111000, 0.0252632000, 0.0347981000, 0.0628477000, 0.1551640000, 0.4700080000, 1.5002100000", \
                        "0.0230188000, 0.0262369000, 0.0356489000, 0.0634872000, 0.1555180000, 0.4700630000, 1.5002200000", \
                        "0.0257207000, 0.0288365000, 0.0379175000, 0.0651839000, 0.1564850000, 0.4702200000, 1.5002100000" );
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230510000, 0.0531330000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016230000, 0.0052660000, 0.0170900000, 0.0554500000, 0.1800000000, 0.5840000000");
                    values ( \
                        "0.0211902000, 0.0242056000, 0.0326370000, 0.0548686000, 0.1182660000, 0.3297620000, 1.0401400000", \
                        "0.0211948000, 0.0242081000, 0.0326382000, 0.0549680000, 0.1183230000, 0.3297670000, 1.0401500000", \
                        "0.0211842000, 0.0242053000, 0.0326404000, 0.0549648000, 0.1184060000, 0.3298400000, 1.0401600000", \
                        "0.0212334000, 0.0242459000, 0.0326683000, 0.0549823000, 0.1185680000, 0.3297950000, 1.0401700000", \
                        "0.0248089000, 0.0279439000, 0.0365922000, 0.0589263000, 0.1208050000, 0.3302000000, 1.0401700000", \
                        "0.0322840000, 0.0357436000, 0.0450712000, 0.0683216000, 0.1304540000, 0.3351490000, 1.0403500000", \
                        "0.0463162000, 0.0504773000, 0.0613671000, 0.0864643000, 0.1475310000, 0.3440720000, 1.0438500000" );
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
                cell_rise ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230510000, 0.0531330000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016230000, 0.0052660000, 0.0170900000, 0.0554500000, 0.1800000000, 0.5840000000");
                    values ( \
                        "0.0365900000, 0.0365900000, 0.0365900000, 0.0365900000, 0.0365900000, 0.0365900000, 0.0365900000", \
                        "0.0422000000, 0.0422000000, 0.0422000000, 0.0422000000, 0.0422000000, 0.0422000000, 0.0422000000", \
                        "0.0561500000, 0.0561500000, 0.0561500000, 0.0561500000, 0.0561500000, 0.0561500000, 0.0561500000", \
                        "0.0813700000, 0.0813700000, 0.0813700000, 0.0813700000, 0.0813700000, 0.0813700000, 0.0813700000", \
                        "0.1195700000, 0.1195700000, 0.1195700000, 0.1195700000, 0.1195700000, 0.1195700000, 0.1195700000", \
                        "0.1757500000, 0.1757500000, 0.1757500000, 0.1757500000, 0.1757500000, 0.1757500000, 0.1757500000", \
                        "0.2513600000, 0.2513600000, 0.2513600000, 0.2513600000, 0.2513600000, 0.2513600000, 0.2513600000" );
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230510000, 0.0531330000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016230000, 0.0052660000, 0.0170900000, 0.0554500000, 0.1800000000, 0.5840000000");
                    values ( \
                        "0.0881590000, 0.0881580000, 0.0881580000, 0.0881580000, 0.0881580000, 0.0881580000, 0.0881590000", \
                        "0.0932390000, 0.0932390000, 0.0932390000, 0.0932400000, 0.0932400000, 0.0932400000, 0.0932400000", \
                        "0.1066280000, 0.1066280000, 0.1066280000, 0.1066280000, 0.1066280000, 0.1066280000, 0.1066280000", \
                        "0.1333740000, 0.1333740000, 0.1333740000, 0.1333740000, 0.1333740000, 0.1333750000, 0.1333750000", \
                        "0.1769710000, 0.1769710000, 0.1769710000, 0.1769710000, 0.1769710000, 0.1769710000, 0.1769720000", \
                        "0.2413050000, 0.2413050000, 0.2413050000, 0.2413050000, 0.2413050000, 0.2413050000, 0.2413050000", \
                        "0.3334700000, 0.3334700000, 0.3334700000, 0.3334700000, 0.3334700000, 0.3334700000, 0.3334700000" );
                }
                rise_transition ("scalar") {
                    values ("0.0");
                }
                fall_transition ("scalar") {
                    values ("0.0");
                }
            }
        }
    }

    cell ("fo16_schmitt_2") {
        area : 30.028800;
        cell_leakage_power : 4.3097050000;
        leakage_power () {
            when : "!A";
            value : 5.6432500000;
        }
        leakage_power () {
            when : "A";
            value : 2.9761600000;
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0080369062;
            rise_capacitance : 0.0081303750;
            fall_capacitance : 0.0079434375;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.2870000000;
            max_transition : 1.5;
            power_down_function : "(!VPWR + VGND)";
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7x7") {
                    index_1 ("0.0100000000, 0.0230510000, 0.0531330000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0014410000, 0.0041550000, 0.0119800000, 0.0345300000, 0.0995600000, 0.2870000000");
                    values ( \
                        "0.0259049471, 0.0260081878, 0.0260916123, 0.0267550777, 0.0274530848, 0.0280270910, 0.0284068348", \
                        "0.0255566516, 0.0256517235, 0.0257448233, 0.0264362316, 0.0268380807, 0.0277401935, 0.0280445491", \
                        "0.0254767062, 0.0255550800, 0.0258192792, 0.0259295059, 0.0267390108, 0.0275256214, 0.0282235623", \
                        "0.0264336449, 0.0264958353, 0.0269309211, 0.0270790427, 0.0275889182, 0.0280204702, 0.0279103381", \
                        "0.0294049739, 0.0294455287, 0.0294539138, 0.0294760290, 0.0306835150, 0.0299467824, 0.0310279605", \
                        "0.0361065902, 0.0361032051, 0.0361296926, 0.0362804125, 0.0366685944, 0.0372065745, 0.0376988216", \
                        "0.0503839479, 0.0503428631, 0.0502826467, 0.0502829645, 0.0504788446, 0.0509107211, 0.0513899787" );
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.0100000000, 0.0230510000, 0.0531330000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0014410000, 0.0041550000, 0.0119800000, 0.0345300000, 0.0995600000, 0.2870000000");
                    values ( \
                        "0.0234075411, 0.0236767177, 0.0242317201, 0.0248189722, 0.0254689852, 0.0258892528, 0.0261185978", \
                        "0.0232319329, 0.0234439480, 0.0238726012, 0.0242893586, 0.0250907561, 0.0255959487, 0.0257258060", \
                        "0.0232434865, 0.0233665963, 0.0236312157, 0.0236004499, 0.0247388823, 0.0251643499, 0.0254692522", \
                        "0.0237752604, 0.0238208850, 0.0237897836, 0.0243934496, 0.0249350286, 0.0252851799, 0.0248250344", \
                        "0.0257469025, 0.0257650906, 0.0259435791, 0.0261419329, 0.0267630106, 0.0270871657, 0.0272840380", \
                        "0.0308385704, 0.0308086335, 0.0308093314, 0.0309820353, 0.0313566148, 0.0317637387, 0.0319595537", \
                        "0.0420591006, 0.0419480661, 0.0418085164, 0.0417952775, 0.0420507396, 0.0424328183, 0.0426918729" );
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230510000, 0.0531330000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0014410000, 0.0041550000, 0.0119800000, 0.0345300000, 0.0995600000, 0.2870000000");
                    values ( \
                        "0.1450540000, 0.1519680000, 0.1680570000, 0.2033960000, 0.2865600000, 0.5146930000, 1.1722600000", \
                        "0.1506350000, 0.1575760000, 0.1737350000, 0.2091740000, 0.2924570000, 0.5206100000, 1.1781600000", \
                        "0.1643560000, 0.1713320000, 0.1875770000, 0.2230430000, 0.3064610000, 0.5346590000, 1.1921700000", \
                        "0.1976310000, 0.2046370000, 0.2209420000, 0.2565400000, 0.3399530000, 0.5682380000, 1.2258100000", \
                        "0.2762390000, 0.2832460000, 0.2995600000, 0.3351390000, 0.4185590000, 0.6469570000, 1.3046800000", \
                        "0.4357070000, 0.4439800000, 0.4625100000, 0.5008230000, 0.5861070000, 0.8145400000, 1.4723500000", \
                        "0.7263440000, 0.7366000000, 0.7592680000, 0.8033480000, 0.8931790000, 1.1232300000, 1.7814900000" );
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230510000, 0.0531330000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0014410000, 0.0041550000, 0.0119800000, 0.0345300000, 0.0995600000, 0.2870000000");
                    values ( \
                        "0.2106200000, 0.2178760000, 0.2347130000, 0.2700200000, 0.3422980000, 0.5095260000, 0.9672670000", \
                        "0.2158610000, 0.2231370000, 0.2400320000, 0.2753930000, 0.3477360000, 0.5149740000, 0.9726820000", \
                        "0.2280570000, 0.2353570000, 0.2522890000, 0.2876270000, 0.3599150000, 0.5270990000, 0.9847170000", \
                        "0.2590080000, 0.2663270000, 0.2833220000, 0.3187440000, 0.3910620000, 0.5582080000, 1.0157400000", \
                        "0.3358050000, 0.3431560000, 0.3601610000, 0.3955970000, 0.4679240000, 0.6350900000, 1.0925300000", \
                        "0.5099850000, 0.5178360000, 0.5357890000, 0.5725710000, 0.6458870000, 0.8133980000, 1.2707200000", \
                        "0.8222920000, 0.8318270000, 0.8534070000, 0.8965540000, 0.9788840000, 1.1543300000, 1.6138700000" );
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230510000, 0.0531330000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0014410000, 0.0041550000, 0.0119800000, 0.0345300000, 0.0995600000, 0.2870000000");
                    values ( \
                        "0.0322450000, 0.0374666000, 0.0509224000, 0.0869845000, 0.1957760000, 0.5295690000, 1.5024900000", \
                        "0.0323928000, 0.0376157000, 0.0510826000, 0.0872284000, 0.1959270000, 0.5296000000, 1.5025000000", \
                        "0.0325517000, 0.0377790000, 0.0512701000, 0.0875244000, 0.1961200000, 0.5296710000, 1.5024800000", \
                        "0.0326701000, 0.0379201000, 0.0514261000, 0.0877005000, 0.1963150000, 0.5297150000, 1.5025200000", \
                        "0.0329410000, 0.0382209000, 0.0517639000, 0.0879560000, 0.1964310000, 0.5297590000, 1.5025000000", \
                        "0.0409697000, 0.0463236000, 0.0594554000, 0.0941000000, 0.1992940000, 0.5299670000, 1.5025100000", \
                        "0.0523143000, 0.0587751000, 0.0730900000, 0.1064820000, 0.2067170000, 0.5328300000, 1.5031300000" );
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230510000, 0.0531330000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0014410000, 0.0041550000, 0.0119800000, 0.0345300000, 0.0995600000, 0.2870000000");
                    values ( \
                        "0.0328892000, 0.0378236000, 0.0496780000, 0.0770231000, 0.1453330000, 0.3433850000, 0.9461880000", \
                        "0.0330004000, 0.0379323000, 0.0497915000, 0.0772309000, 0.1454260000, 0.3434230000, 0.9461880000", \
                        "0.0331027000, 0.0380299000, 0.0498845000, 0.0773618000, 0.1457210000, 0.3434750000, 0.9462060000", \
                        "0.0331948000, 0.0381250000, 0.0499976000, 0.0774468000, 0.1457660000, 0.3435240000, 0.9461990000", \
                        "0.0332979000, 0.0382337000, 0.0501276000, 0.0776310000, 0.1458510000, 0.3435770000, 0.9462170000", \
                        "0.0375585000, 0.0425338000, 0.0543357000, 0.0810558000, 0.1476630000, 0.3440470000, 0.9462380000", \
                        "0.0499933000, 0.0555570000, 0.0684266000, 0.0965936000, 0.1633010000, 0.3548670000, 0.9485450000" );
                }
            }
        }
    }

    cell ("fo16_tie_1") {
        area : 7.507200;
        cell_leakage_power : 2.220450e-08;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("HI") {
            direction : "output";
            function : "1";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("LO") {
            direction : "output";
            function : "0";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }

    cell ("fo16_tap_1") {
        area : 2.502400;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
    }
}
