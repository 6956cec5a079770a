/* fo16__tt_025C_1v80, written by fo16/char from ngspice runs on the extracted netlists; do not edit */
library ("fo16__tt_025C_1v80") {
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
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8;
        process : 1.0;
        temperature : 25.0;
        tree_type : "balanced_tree";
    }
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    voltage_map ("VPWR", 1.8);
    voltage_map ("VPB", 1.8);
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
        cell_leakage_power : 0.6674517850;
        leakage_power () {
            when : "!A";
            value : 0.0014035700;
        }
        leakage_power () {
            when : "A";
            value : 1.3335000000;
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
            capacitance : 0.0093362778;
            rise_capacitance : 0.0093470000;
            fall_capacitance : 0.0093255556;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.7440000000;
            max_transition : 1.5;
            power_down_function : "(!VPWR + VGND)";
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7x7") {
                    index_1 ("0.0100000000, 0.0230510000, 0.0531330000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016890000, 0.0057080000, 0.0192900000, 0.0651700000, 0.2202000000, 0.7440000000");
                    values ( \
                        "0.0077998570, 0.0081349481, 0.0089771864, 0.0101793951, 0.0109958333, 0.0113151647, 0.0114144621", \
                        "0.0074945234, 0.0076585957, 0.0081612391, 0.0091890603, 0.0103784138, 0.0110878080, 0.0113102859", \
                        "0.0078041168, 0.0078336841, 0.0079758476, 0.0085782114, 0.0097926311, 0.0106384710, 0.0111372997", \
                        "0.0092131364, 0.0091228441, 0.0089370228, 0.0087950399, 0.0091608041, 0.0102443173, 0.0109776007", \
                        "0.0133363782, 0.0130608079, 0.0124289435, 0.0113669698, 0.0102470083, 0.0100828102, 0.0107538788", \
                        "0.0241452791, 0.0235586050, 0.0221389175, 0.0196146454, 0.0161041887, 0.0127346396, 0.0113403581", \
                        "0.0507221578, 0.0497506977, 0.0471459172, 0.0419694397, 0.0343761644, 0.0249019754, 0.0167697634" );
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.0100000000, 0.0230510000, 0.0531330000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016890000, 0.0057080000, 0.0192900000, 0.0651700000, 0.2202000000, 0.7440000000");
                    values ( \
                        "0.0080018175, 0.0083503791, 0.0090920078, 0.0098821535, 0.0102642374, 0.0104017697, 0.0104387407", \
                        "0.0070701875, 0.0073711563, 0.0081361135, 0.0093139252, 0.0100396981, 0.0102543488, 0.0103433631", \
                        "0.0065181157, 0.0066806792, 0.0072146387, 0.0082539059, 0.0094918373, 0.0100804116, 0.0102266814", \
                        "0.0069908184, 0.0069254872, 0.0069633091, 0.0075853252, 0.0088341603, 0.0097666066, 0.0102133365", \
                        "0.0103317398, 0.0098580637, 0.0088765417, 0.0080211460, 0.0084462940, 0.0094563344, 0.0101012027", \
                        "0.0206462952, 0.0196635448, 0.0171832762, 0.0130108144, 0.0100048562, 0.0095683958, 0.0100638569", \
                        "0.0469932509, 0.0454926585, 0.0412939029, 0.0322457208, 0.0201938922, 0.0133492534, 0.0112897584" );
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230510000, 0.0531330000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016890000, 0.0057080000, 0.0192900000, 0.0651700000, 0.2202000000, 0.7440000000");
                    values ( \
                        "0.0130903000, 0.0149588000, 0.0210788000, 0.0405016000, 0.1035860000, 0.3147550000, 1.0274000000", \
                        "0.0181823000, 0.0201113000, 0.0258599000, 0.0450917000, 0.1083830000, 0.3197690000, 1.0325100000", \
                        "0.0251736000, 0.0283870000, 0.0369337000, 0.0568167000, 0.1198370000, 0.3314470000, 1.0443300000", \
                        "0.0347480000, 0.0396845000, 0.0530144000, 0.0827678000, 0.1475210000, 0.3589210000, 1.0719700000", \
                        "0.0493571000, 0.0562815000, 0.0757180000, 0.1215410000, 0.2118440000, 0.4231230000, 1.1357400000", \
                        "0.0749148000, 0.0842290000, 0.1108170000, 0.1768020000, 0.3162380000, 0.5744450000, 1.2839400000", \
                        "0.1237790000, 0.1358530000, 0.1712820000, 0.2616310000, 0.4651870000, 0.8651850000, 1.6307100000" );
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230510000, 0.0531330000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016890000, 0.0057080000, 0.0192900000, 0.0651700000, 0.2202000000, 0.7440000000");
                    values ( \
                        "0.0098022500, 0.0108568000, 0.0142298000, 0.0248090000, 0.0594784000, 0.1760170000, 0.5695460000", \
                        "0.0130642000, 0.0146137000, 0.0187767000, 0.0294675000, 0.0642369000, 0.1808350000, 0.5743820000", \
                        "0.0165982000, 0.0190442000, 0.0256155000, 0.0402879000, 0.0753665000, 0.1920050000, 0.5855780000", \
                        "0.0195016000, 0.0232671000, 0.0334616000, 0.0564833000, 0.1015480000, 0.2181180000, 0.6116960000", \
                        "0.0191074000, 0.0248128000, 0.0402839000, 0.0756802000, 0.1458580000, 0.2786870000, 0.6718720000", \
                        "0.0084664300, 0.0169128000, 0.0400363000, 0.0934841000, 0.2014600000, 0.4023310000, 0.8113180000", \
                        "-0.0283607000, -0.0165316000, 0.0168516000, 0.0962249000, 0.2594160000, 0.5693790000, 1.1309000000" );
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230510000, 0.0531330000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016890000, 0.0057080000, 0.0192900000, 0.0651700000, 0.2202000000, 0.7440000000");
                    values ( \
                        "0.0082353300, 0.0106277000, 0.0186999000, 0.0459772000, 0.1380660000, 0.4492240000, 1.5005300000", \
                        "0.0104380000, 0.0121331000, 0.0189679000, 0.0459760000, 0.1380920000, 0.4492260000, 1.5005300000", \
                        "0.0174231000, 0.0197702000, 0.0255255000, 0.0474891000, 0.1380790000, 0.4492340000, 1.5005400000", \
                        "0.0279256000, 0.0315741000, 0.0411401000, 0.0622446000, 0.1398390000, 0.4492310000, 1.5005400000", \
                        "0.0450679000, 0.0505756000, 0.0657499000, 0.0991202000, 0.1676260000, 0.4493300000, 1.5005400000", \
                        "0.0776676000, 0.0847435000, 0.1057780000, 0.1579110000, 0.2583520000, 0.4908440000, 1.5005400000", \
                        "0.1480060000, 0.1559480000, 0.1815860000, 0.2530370000, 0.4120520000, 0.6952970000, 1.5397900000" );
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230510000, 0.0531330000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016890000, 0.0057080000, 0.0192900000, 0.0651700000, 0.2202000000, 0.7440000000");
                    values ( \
                        "0.0040844800, 0.0051509300, 0.0090693100, 0.0223650000, 0.0672314000, 0.2188930000, 0.7313310000", \
                        "0.0064895800, 0.0075249100, 0.0104007000, 0.0225022000, 0.0672996000, 0.2189120000, 0.7313360000", \
                        "0.0108759000, 0.0124442000, 0.0166468000, 0.0268705000, 0.0675638000, 0.2189630000, 0.7313630000", \
                        "0.0187833000, 0.0211979000, 0.0276393000, 0.0421488000, 0.0757517000, 0.2189920000, 0.7313570000", \
                        "0.0339877000, 0.0375132000, 0.0470100000, 0.0688700000, 0.1129810000, 0.2295180000, 0.7313500000", \
                        "0.0649936000, 0.0698804000, 0.0835027000, 0.1154120000, 0.1815260000, 0.3077360000, 0.7373940000", \
                        "0.1324180000, 0.1381460000, 0.1562060000, 0.2020770000, 0.2990720000, 0.4890100000, 0.8693920000" );
                }
            }
        }
    }

    cell ("fo16_buf_8") {
        area : 15.014400;
        cell_leakage_power : 1.6686235000;
        leakage_power () {
            when : "!A";
            value : 2.6676900000;
        }
        leakage_power () {
            when : "A";
            value : 0.6695570000;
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
            capacitance : 0.0048607417;
            rise_capacitance : 0.0048604833;
            fall_capacitance : 0.0048610000;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 1.4900000000;
            max_transition : 1.5;
            power_down_function : "(!VPWR + VGND)";
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7x7") {
                    index_1 ("0.0100000000, 0.0230510000, 0.0531330000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018970000, 0.0071950000, 0.0272900000, 0.1035000000, 0.3928000000, 1.4900000000");
                    values ( \
                        "0.0528019143, 0.0528755281, 0.0532512250, 0.0545951787, 0.0576323722, 0.0597164709, 0.0604376310", \
                        "0.0525539098, 0.0526327297, 0.0530161813, 0.0543283983, 0.0586019107, 0.0593972128, 0.0601751256", \
                        "0.0521770418, 0.0522563043, 0.0526105359, 0.0533874806, 0.0567537546, 0.0590212728, 0.0598966952", \
                        "0.0522659530, 0.0522800394, 0.0523945123, 0.0530914695, 0.0549690662, 0.0573945548, 0.0590937733", \
                        "0.0536611190, 0.0535728216, 0.0533846963, 0.0533550558, 0.0544993928, 0.0569561589, 0.0587133185", \
                        "0.0583342462, 0.0580701795, 0.0574436642, 0.0565349140, 0.0562984988, 0.0578731267, 0.0598841882", \
                        "0.0722744750, 0.0716624683, 0.0701939130, 0.0679807140, 0.0657845042, 0.0654267047, 0.0670138051" );
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.0100000000, 0.0230510000, 0.0531330000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018970000, 0.0071950000, 0.0272900000, 0.1035000000, 0.3928000000, 1.4900000000");
                    values ( \
                        "0.0516711592, 0.0516059387, 0.0518197677, 0.0536209941, 0.0565442457, 0.0582291065, 0.0587879045", \
                        "0.0512666046, 0.0512166386, 0.0514345251, 0.0534093011, 0.0520123018, 0.0578840466, 0.0583778022", \
                        "0.0508415793, 0.0507837484, 0.0509624252, 0.0532371108, 0.0465571352, 0.0570439485, 0.0577070975", \
                        "0.0506200304, 0.0505348027, 0.0505998783, 0.0515334187, 0.0538836594, 0.0563240773, 0.0575961384", \
                        "0.0530154533, 0.0526717056, 0.0520364795, 0.0523020112, 0.0545158172, 0.0570991526, 0.0583041013", \
                        "0.0613817877, 0.0606501516, 0.0587146025, 0.0566592585, 0.0574848695, 0.0599633649, 0.0616552225", \
                        "0.0804661599, 0.0793830740, 0.0761293848, 0.0703341050, 0.0681498207, 0.0696696172, 0.0715182140" );
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230510000, 0.0531330000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018970000, 0.0071950000, 0.0272900000, 0.1035000000, 0.3928000000, 1.4900000000");
                    values ( \
                        "0.0592312000, 0.0609776000, 0.0666208000, 0.0832996000, 0.1370790000, 0.3347100000, 1.0813100000", \
                        "0.0639480000, 0.0656943000, 0.0713367000, 0.0880262000, 0.1417520000, 0.3393930000, 1.0859900000", \
                        "0.0750397000, 0.0767855000, 0.0824226000, 0.0990837000, 0.1528580000, 0.3504950000, 1.0971400000", \
                        "0.0997470000, 0.1015880000, 0.1074010000, 0.1240640000, 0.1775400000, 0.3752700000, 1.1220500000", \
                        "0.1352200000, 0.1376080000, 0.1450290000, 0.1641280000, 0.2184020000, 0.4158330000, 1.1626700000", \
                        "0.1765850000, 0.1795720000, 0.1891660000, 0.2136550000, 0.2712640000, 0.4682180000, 1.2148300000", \
                        "0.2151800000, 0.2187010000, 0.2304930000, 0.2627190000, 0.3317670000, 0.5291750000, 1.2753500000" );
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230510000, 0.0531330000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018970000, 0.0071950000, 0.0272900000, 0.1035000000, 0.3928000000, 1.4900000000");
                    values ( \
                        "0.0845405000, 0.0864090000, 0.0924237000, 0.1085380000, 0.1476990000, 0.2611140000, 0.6736330000", \
                        "0.0892007000, 0.0910676000, 0.0970764000, 0.1131910000, 0.1523070000, 0.2657250000, 0.6782400000", \
                        "0.1006720000, 0.1025350000, 0.1085330000, 0.1246280000, 0.1636900000, 0.2771170000, 0.6896300000", \
                        "0.1286300000, 0.1304860000, 0.1364530000, 0.1524860000, 0.1916780000, 0.3051900000, 0.7177500000", \
                        "0.1848420000, 0.1869700000, 0.1937730000, 0.2116130000, 0.2527150000, 0.3667460000, 0.7792730000", \
                        "0.2663000000, 0.2689310000, 0.2774370000, 0.3000910000, 0.3494190000, 0.4687530000, 0.8811400000", \
                        "0.3832710000, 0.3864350000, 0.3968770000, 0.4253250000, 0.4884670000, 0.6207780000, 1.0341700000" );
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230510000, 0.0531330000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018970000, 0.0071950000, 0.0272900000, 0.1035000000, 0.3928000000, 1.4900000000");
                    values ( \
                        "0.0152943000, 0.0166387000, 0.0214156000, 0.0394096000, 0.1132080000, 0.4031220000, 1.5042200000", \
                        "0.0152972000, 0.0166408000, 0.0214185000, 0.0394495000, 0.1132370000, 0.4031300000, 1.5042300000", \
                        "0.0152959000, 0.0166420000, 0.0214234000, 0.0394615000, 0.1132870000, 0.4031670000, 1.5042300000", \
                        "0.0169976000, 0.0182321000, 0.0227043000, 0.0400707000, 0.1134580000, 0.4031210000, 1.5042200000", \
                        "0.0232977000, 0.0248291000, 0.0296468000, 0.0453502000, 0.1149310000, 0.4031870000, 1.5042400000", \
                        "0.0323459000, 0.0343981000, 0.0407999000, 0.0572181000, 0.1198360000, 0.4039320000, 1.5042300000", \
                        "0.0464197000, 0.0488685000, 0.0572536000, 0.0788671000, 0.1353350000, 0.4062400000, 1.5049600000" );
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230510000, 0.0531330000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0018970000, 0.0071950000, 0.0272900000, 0.1035000000, 0.3928000000, 1.4900000000");
                    values ( \
                        "0.0167907000, 0.0179824000, 0.0219301000, 0.0333542000, 0.0684351000, 0.2027030000, 0.7372390000", \
                        "0.0167935000, 0.0179898000, 0.0219342000, 0.0334096000, 0.0685058000, 0.2027120000, 0.7372390000", \
                        "0.0167854000, 0.0179897000, 0.0219301000, 0.0334333000, 0.0687809000, 0.2028240000, 0.7372530000", \
                        "0.0168317000, 0.0180477000, 0.0220129000, 0.0335620000, 0.0688205000, 0.2028310000, 0.7372560000", \
                        "0.0221814000, 0.0233761000, 0.0273244000, 0.0384486000, 0.0718838000, 0.2032650000, 0.7372550000", \
                        "0.0335866000, 0.0349306000, 0.0395029000, 0.0524493000, 0.0851534000, 0.2090430000, 0.7375580000", \
                        "0.0510349000, 0.0524572000, 0.0576091000, 0.0732730000, 0.1105820000, 0.2236310000, 0.7404370000" );
                }
            }
        }
    }

    cell ("fo16_ebufn_8") {
        area : 30.028800;
        cell_leakage_power : 1.9031275000;
        leakage_power () {
            when : "!A&!TE_B";
            value : 1.3353000000;
        }
        leakage_power () {
            when : "!A&TE_B";
            value : 2.2676900000;
        }
        leakage_power () {
            when : "A&!TE_B";
            value : 2.0016700000;
        }
        leakage_power () {
            when : "A&TE_B";
            value : 2.0078500000;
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
            capacitance : 0.0088958333;
            rise_capacitance : 0.0089325000;
            fall_capacitance : 0.0088591667;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("TE_B") {
            direction : "input";
            capacitance : 0.0082045833;
            rise_capacitance : 0.0081735556;
            fall_capacitance : 0.0082356111;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Z") {
            direction : "output";
            function : "A";
            three_state : "TE_B";
            capacitance : 0.0032346389;
            rise_capacitance : 0.0032345500;
            fall_capacitance : 0.0032347278;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.7440000000;
            max_transition : 1.5;
            power_down_function : "(!VPWR + VGND)";
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7x7") {
                    index_1 ("0.0100000000, 0.0230510000, 0.0531330000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016890000, 0.0057080000, 0.0192900000, 0.0651700000, 0.2202000000, 0.7440000000");
                    values ( \
                        "0.0420741763, 0.0423372344, 0.0429292196, 0.0438691238, 0.0444776228, 0.0446381620, 0.0446534758", \
                        "0.0414007989, 0.0416481177, 0.0422187942, 0.0437873421, 0.0452223730, 0.0449412433, 0.0440228570", \
                        "0.0401287784, 0.0403438751, 0.0408386459, 0.0416715397, 0.0426391212, 0.0428585508, 0.0434533552", \
                        "0.0388859443, 0.0390667223, 0.0394921937, 0.0402798670, 0.0412042533, 0.0418874643, 0.0420222636", \
                        "0.0387461723, 0.0388846718, 0.0392277151, 0.0399022627, 0.0408973387, 0.0417725439, 0.0421587820", \
                        "0.0424219021, 0.0425162775, 0.0427717659, 0.0433157877, 0.0441997519, 0.0451925498, 0.0458028641", \
                        "0.0578383101, 0.0579017265, 0.0580835929, 0.0585021349, 0.0592622707, 0.0602587019, 0.0610887459" );
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.0100000000, 0.0230510000, 0.0531330000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016890000, 0.0057080000, 0.0192900000, 0.0651700000, 0.2202000000, 0.7440000000");
                    values ( \
                        "0.0358096717, 0.0361396064, 0.0366647568, 0.0382900405, 0.0393077810, 0.0397393266, 0.0399179633", \
                        "0.0351976050, 0.0353735464, 0.0359784922, 0.0366630309, 0.0378705801, 0.0388583013, 0.0391787480", \
                        "0.0346087109, 0.0348515425, 0.0354758994, 0.0373223414, 0.0388646964, 0.0374707486, 0.0392791520", \
                        "0.0349260623, 0.0350381455, 0.0354219119, 0.0363807406, 0.0377637202, 0.0380934493, 0.0394702224", \
                        "0.0378229491, 0.0377659219, 0.0377974230, 0.0382927333, 0.0394617925, 0.0404533488, 0.0409393052", \
                        "0.0462240921, 0.0459349934, 0.0454813156, 0.0453789903, 0.0460923445, 0.0471105870, 0.0477745340", \
                        "0.0661334019, 0.0656949177, 0.0648646158, 0.0642416101, 0.0645134018, 0.0654877231, 0.0663076388" );
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230510000, 0.0531330000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016890000, 0.0057080000, 0.0192900000, 0.0651700000, 0.2202000000, 0.7440000000");
                    values ( \
                        "0.0595632000, 0.0625642000, 0.0708851000, 0.0927112000, 0.1564910000, 0.3675290000, 1.0801100000", \
                        "0.0632964000, 0.0662945000, 0.0745954000, 0.0964692000, 0.1602940000, 0.3713600000, 1.0839400000", \
                        "0.0710425000, 0.0740174000, 0.0822747000, 0.1041330000, 0.1683120000, 0.3794750000, 1.0920900000", \
                        "0.0873907000, 0.0905311000, 0.0991343000, 0.1213540000, 0.1855520000, 0.3968980000, 1.1096100000", \
                        "0.1121800000, 0.1159290000, 0.1258270000, 0.1497390000, 0.2150230000, 0.4266360000, 1.1394500000", \
                        "0.1394720000, 0.1445770000, 0.1576800000, 0.1860940000, 0.2537930000, 0.4660250000, 1.1791100000", \
                        "0.1590960000, 0.1664970000, 0.1852050000, 0.2240910000, 0.3011030000, 0.5160110000, 1.2299900000" );
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230510000, 0.0531330000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016890000, 0.0057080000, 0.0192900000, 0.0651700000, 0.2202000000, 0.7440000000");
                    values ( \
                        "0.0640879000, 0.0670317000, 0.0751918000, 0.0950960000, 0.1437530000, 0.2852480000, 0.7552370000", \
                        "0.0671122000, 0.0700310000, 0.0781400000, 0.0979803000, 0.1466320000, 0.2881210000, 0.7581160000", \
                        "0.0768979000, 0.0797763000, 0.0877839000, 0.1075670000, 0.1563020000, 0.2978290000, 0.7678410000", \
                        "0.1005770000, 0.1035450000, 0.1116810000, 0.1316400000, 0.1806610000, 0.3223460000, 0.7924040000", \
                        "0.1367350000, 0.1401550000, 0.1494260000, 0.1711440000, 0.2229010000, 0.3662670000, 0.8362620000", \
                        "0.1886840000, 0.1927610000, 0.2039570000, 0.2299340000, 0.2852720000, 0.4312390000, 0.9030610000", \
                        "0.2706060000, 0.2756980000, 0.2897040000, 0.3223460000, 0.3878800000, 0.5378530000, 1.0106800000" );
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230510000, 0.0531330000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016890000, 0.0057080000, 0.0192900000, 0.0651700000, 0.2202000000, 0.7440000000");
                    values ( \
                        "0.0131109000, 0.0156451000, 0.0236128000, 0.0492768000, 0.1389410000, 0.4495550000, 1.5009000000", \
                        "0.0131371000, 0.0156695000, 0.0236465000, 0.0493721000, 0.1389720000, 0.4495630000, 1.5009000000", \
                        "0.0132742000, 0.0158298000, 0.0237920000, 0.0494003000, 0.1389900000, 0.4495760000, 1.5009100000", \
                        "0.0144922000, 0.0170274000, 0.0249180000, 0.0500886000, 0.1391250000, 0.4495800000, 1.5009100000", \
                        "0.0182257000, 0.0207976000, 0.0285424000, 0.0529111000, 0.1403870000, 0.4496860000, 1.5009100000", \
                        "0.0266270000, 0.0294825000, 0.0375116000, 0.0602104000, 0.1430070000, 0.4504480000, 1.5009500000", \
                        "0.0416307000, 0.0453196000, 0.0551247000, 0.0787629000, 0.1539220000, 0.4532210000, 1.5018200000" );
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230510000, 0.0531330000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016890000, 0.0057080000, 0.0192900000, 0.0651700000, 0.2202000000, 0.7440000000");
                    values ( \
                        "0.0132955000, 0.0154016000, 0.0215407000, 0.0386403000, 0.0895316000, 0.2651060000, 0.8756820000", \
                        "0.0133011000, 0.0154108000, 0.0215526000, 0.0387554000, 0.0895975000, 0.2651220000, 0.8756840000", \
                        "0.0133266000, 0.0154423000, 0.0216152000, 0.0388108000, 0.0898403000, 0.2651580000, 0.8757030000", \
                        "0.0148002000, 0.0168596000, 0.0228272000, 0.0395106000, 0.0900340000, 0.2652230000, 0.8756960000", \
                        "0.0197315000, 0.0219497000, 0.0279747000, 0.0442738000, 0.0946107000, 0.2664720000, 0.8756960000", \
                        "0.0274831000, 0.0300361000, 0.0371680000, 0.0539432000, 0.1005260000, 0.2715750000, 0.8770480000", \
                        "0.0392222000, 0.0422072000, 0.0507110000, 0.0708382000, 0.1158780000, 0.2755490000, 0.8810830000" );
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
                cell_rise ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230510000, 0.0531330000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016890000, 0.0057080000, 0.0192900000, 0.0651700000, 0.2202000000, 0.7440000000");
                    values ( \
                        "0.0925155000, 0.0953992000, 0.1034610000, 0.1248680000, 0.1882390000, 0.3991110000, 1.1116600000", \
                        "0.0971146000, 0.0999986000, 0.1080610000, 0.1294790000, 0.1928300000, 0.4036930000, 1.1162400000", \
                        "0.1086600000, 0.1115450000, 0.1196100000, 0.1410790000, 0.2045700000, 0.4153870000, 1.1279100000", \
                        "0.1332010000, 0.1361010000, 0.1441960000, 0.1657040000, 0.2293630000, 0.4401910000, 1.1527200000", \
                        "0.1707660000, 0.1737490000, 0.1820080000, 0.2037110000, 0.2673920000, 0.4782230000, 1.1907500000", \
                        "0.2248460000, 0.2280350000, 0.2366780000, 0.2588190000, 0.3227650000, 0.5335920000, 1.2461200000", \
                        "0.3052150000, 0.3089650000, 0.3186700000, 0.3419340000, 0.4065520000, 0.6175690000, 1.3300600000" );
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230510000, 0.0531330000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016890000, 0.0057080000, 0.0192900000, 0.0651700000, 0.2202000000, 0.7440000000");
                    values ( \
                        "0.0720646000, 0.0749125000, 0.0827959000, 0.1023710000, 0.1510320000, 0.2924300000, 0.7623290000", \
                        "0.0764860000, 0.0793318000, 0.0872154000, 0.1067760000, 0.1553980000, 0.2967970000, 0.7666830000", \
                        "0.0866119000, 0.0894547000, 0.0973360000, 0.1169230000, 0.1655930000, 0.3069750000, 0.7768460000", \
                        "0.1078260000, 0.1107890000, 0.1188740000, 0.1386760000, 0.1874720000, 0.3288710000, 0.7987480000", \
                        "0.1412860000, 0.1447410000, 0.1540810000, 0.1762440000, 0.2279680000, 0.3704160000, 0.8402060000", \
                        "0.1926280000, 0.1970000000, 0.2086110000, 0.2350600000, 0.2922490000, 0.4384210000, 0.9088560000", \
                        "0.2772610000, 0.2828940000, 0.2977300000, 0.3310180000, 0.3986390000, 0.5519400000, 1.0233700000" );
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230510000, 0.0531330000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016890000, 0.0057080000, 0.0192900000, 0.0651700000, 0.2202000000, 0.7440000000");
                    values ( \
                        "0.0143847000, 0.0169694000, 0.0248758000, 0.0500976000, 0.1391010000, 0.4495560000, 1.5009000000", \
                        "0.0143996000, 0.0169546000, 0.0248692000, 0.0501113000, 0.1391240000, 0.4495650000, 1.5009000000", \
                        "0.0144030000, 0.0169816000, 0.0248826000, 0.0501859000, 0.1392400000, 0.4495940000, 1.5009000000", \
                        "0.0145000000, 0.0170751000, 0.0249643000, 0.0501571000, 0.1391980000, 0.4495810000, 1.5009100000", \
                        "0.0150569000, 0.0176079000, 0.0254289000, 0.0505647000, 0.1393700000, 0.4495990000, 1.5009100000", \
                        "0.0164513000, 0.0189015000, 0.0265090000, 0.0513197000, 0.1397110000, 0.4496210000, 1.5009100000", \
                        "0.0197859000, 0.0221992000, 0.0294100000, 0.0531616000, 0.1405900000, 0.4497460000, 1.5008900000" );
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230510000, 0.0531330000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016890000, 0.0057080000, 0.0192900000, 0.0651700000, 0.2202000000, 0.7440000000");
                    values ( \
                        "0.0145653000, 0.0167642000, 0.0231107000, 0.0402253000, 0.0904339000, 0.2652440000, 0.8756820000", \
                        "0.0145646000, 0.0167716000, 0.0230981000, 0.0402908000, 0.0905140000, 0.2652640000, 0.8756870000", \
                        "0.0145606000, 0.0167661000, 0.0230928000, 0.0402982000, 0.0907226000, 0.2653170000, 0.8756980000", \
                        "0.0155136000, 0.0176533000, 0.0237914000, 0.0407031000, 0.0909994000, 0.2653330000, 0.8757110000", \
                        "0.0188323000, 0.0211862000, 0.0278468000, 0.0452950000, 0.0948578000, 0.2660950000, 0.8757120000", \
                        "0.0256581000, 0.0283378000, 0.0357479000, 0.0541195000, 0.1028390000, 0.2704940000, 0.8762900000", \
                        "0.0359672000, 0.0391490000, 0.0479759000, 0.0692091000, 0.1185800000, 0.2776490000, 0.8785780000" );
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
                cell_rise ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230510000, 0.0531330000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016890000, 0.0057080000, 0.0192900000, 0.0651700000, 0.2202000000, 0.7440000000");
                    values ( \
                        "0.0260100000, 0.0260100000, 0.0260100000, 0.0260100000, 0.0260100000, 0.0260100000, 0.0260100000", \
                        "0.0309500000, 0.0309500000, 0.0309500000, 0.0309500000, 0.0309500000, 0.0309500000, 0.0309500000", \
                        "0.0424100000, 0.0424100000, 0.0424100000, 0.0424100000, 0.0424100000, 0.0424100000, 0.0424100000", \
                        "0.0602000000, 0.0602000000, 0.0602000000, 0.0602000000, 0.0602000000, 0.0602000000, 0.0602000000", \
                        "0.0791800000, 0.0791800000, 0.0791800000, 0.0791800000, 0.0791800000, 0.0791800000, 0.0791800000", \
                        "0.0995000000, 0.0995000000, 0.0995000000, 0.0995000000, 0.0995000000, 0.0995000000, 0.0995000000", \
                        "0.1064700000, 0.1064700000, 0.1064700000, 0.1064700000, 0.1064700000, 0.1064700000, 0.1064700000" );
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230510000, 0.0531330000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016890000, 0.0057080000, 0.0192900000, 0.0651700000, 0.2202000000, 0.7440000000");
                    values ( \
                        "0.0633030000, 0.0633030000, 0.0633030000, 0.0633020000, 0.0633030000, 0.0633030000, 0.0633030000", \
                        "0.0682280000, 0.0682280000, 0.0682280000, 0.0682280000, 0.0682280000, 0.0682280000, 0.0682280000", \
                        "0.0787320000, 0.0787320000, 0.0787320000, 0.0787320000, 0.0787320000, 0.0787320000, 0.0787330000", \
                        "0.0980250000, 0.0980250000, 0.0980250000, 0.0980250000, 0.0980250000, 0.0980260000, 0.0980260000", \
                        "0.1204990000, 0.1204990000, 0.1204990000, 0.1204990000, 0.1204990000, 0.1204990000, 0.1205000000", \
                        "0.1491550000, 0.1491550000, 0.1491550000, 0.1491550000, 0.1491550000, 0.1491550000, 0.1491550000", \
                        "0.1706000000, 0.1706000000, 0.1706000000, 0.1706000000, 0.1706000000, 0.1706000000, 0.1706000000" );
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
        cell_leakage_power : 0.6869830000;
        leakage_power () {
            when : "!A";
            value : 1.0163000000;
        }
        leakage_power () {
            when : "A";
            value : 0.3576660000;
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
            capacitance : 0.0081726111;
            rise_capacitance : 0.0082455556;
            fall_capacitance : 0.0080996667;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.3650000000;
            max_transition : 1.5;
            power_down_function : "(!VPWR + VGND)";
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7x7") {
                    index_1 ("0.0100000000, 0.0230510000, 0.0531330000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0015000000, 0.0045020000, 0.0135100000, 0.0405400000, 0.1216000000, 0.3650000000");
                    values ( \
                        "0.0334593174, 0.0335836258, 0.0338429222, 0.0341137052, 0.0350646239, 0.0358468756, 0.0362371723", \
                        "0.0332219292, 0.0332923895, 0.0334428712, 0.0339645589, 0.0348915172, 0.0354423158, 0.0359245079", \
                        "0.0340886865, 0.0341371143, 0.0343739565, 0.0347696659, 0.0353964394, 0.0363245658, 0.0367501827", \
                        "0.0372651008, 0.0373262320, 0.0375055428, 0.0377101894, 0.0386596627, 0.0396148884, 0.0413219372", \
                        "0.0445486120, 0.0445496180, 0.0446097855, 0.0448554329, 0.0454705458, 0.0461922903, 0.0467375609", \
                        "0.0594123336, 0.0593598963, 0.0593060154, 0.0593498000, 0.0597080252, 0.0603414023, 0.0609212524", \
                        "0.0898708605, 0.0897664092, 0.0896016985, 0.0894661210, 0.0896161568, 0.0901254837, 0.0906885329" );
                }
                fall_power ("energy_7x7") {
                    index_1 ("0.0100000000, 0.0230510000, 0.0531330000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0015000000, 0.0045020000, 0.0135100000, 0.0405400000, 0.1216000000, 0.3650000000");
                    values ( \
                        "0.0300275491, 0.0301380097, 0.0303845042, 0.0307779279, 0.0316229573, 0.0321875182, 0.0323950023", \
                        "0.0295671109, 0.0296195194, 0.0297418072, 0.0298534815, 0.0311822702, 0.0308984025, 0.0318385797", \
                        "0.0293711068, 0.0293635689, 0.0294140732, 0.0299893309, 0.0303024943, 0.0305482301, 0.0310140258", \
                        "0.0302731535, 0.0302381024, 0.0303362528, 0.0309987561, 0.0309221908, 0.0316189546, 0.0311768376", \
                        "0.0338440912, 0.0337771370, 0.0337685138, 0.0343139270, 0.0345976399, 0.0346411978, 0.0356100638", \
                        "0.0428176798, 0.0426174101, 0.0424063717, 0.0425030141, 0.0429132833, 0.0434107591, 0.0436665473", \
                        "0.0606859944, 0.0603092078, 0.0597315466, 0.0594526930, 0.0596822015, 0.0601999817, 0.0605981259" );
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230510000, 0.0531330000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0015000000, 0.0045020000, 0.0135100000, 0.0405400000, 0.1216000000, 0.3650000000");
                    values ( \
                        "0.0938440000, 0.0988981000, 0.1111950000, 0.1401260000, 0.2158900000, 0.4389900000, 1.1085800000", \
                        "0.0993359000, 0.1044150000, 0.1167500000, 0.1456250000, 0.2214540000, 0.4445550000, 1.1141300000", \
                        "0.1127420000, 0.1178470000, 0.1302360000, 0.1592780000, 0.2351640000, 0.4582640000, 1.1278300000", \
                        "0.1445590000, 0.1496830000, 0.1621020000, 0.1911820000, 0.2669770000, 0.4902050000, 1.1598400000", \
                        "0.2138330000, 0.2193550000, 0.2324220000, 0.2620330000, 0.3378780000, 0.5610640000, 1.2308500000", \
                        "0.3360970000, 0.3427660000, 0.3580560000, 0.3902560000, 0.4676610000, 0.6912010000, 1.3609400000", \
                        "0.5598850000, 0.5677180000, 0.5858150000, 0.6220920000, 0.7017020000, 0.9251060000, 1.5956200000" );
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230510000, 0.0531330000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0015000000, 0.0045020000, 0.0135100000, 0.0405400000, 0.1216000000, 0.3650000000");
                    values ( \
                        "0.1497800000, 0.1552640000, 0.1683040000, 0.1959140000, 0.2532020000, 0.3898770000, 0.7806740000", \
                        "0.1543440000, 0.1598390000, 0.1728800000, 0.2004730000, 0.2577940000, 0.3944630000, 0.7852370000", \
                        "0.1663090000, 0.1718110000, 0.1848660000, 0.2124630000, 0.2696320000, 0.4062520000, 0.7969380000", \
                        "0.1977500000, 0.2032610000, 0.2163450000, 0.2439680000, 0.3012130000, 0.4378220000, 0.8284610000", \
                        "0.2753890000, 0.2808890000, 0.2939500000, 0.3215660000, 0.3788890000, 0.5155380000, 0.9061290000", \
                        "0.4357120000, 0.4420270000, 0.4568120000, 0.4873030000, 0.5479880000, 0.6861360000, 1.0766300000", \
                        "0.7191180000, 0.7266980000, 0.7444580000, 0.7807000000, 0.8489840000, 0.9941990000, 1.3880400000" );
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230510000, 0.0531330000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0015000000, 0.0045020000, 0.0135100000, 0.0405400000, 0.1216000000, 0.3650000000");
                    values ( \
                        "0.0216042000, 0.0257096000, 0.0369834000, 0.0698432000, 0.1756640000, 0.5060380000, 1.5002400000", \
                        "0.0217298000, 0.0258399000, 0.0371082000, 0.0700294000, 0.1757540000, 0.5060400000, 1.5002300000", \
                        "0.0218351000, 0.0259447000, 0.0372259000, 0.0701949000, 0.1758820000, 0.5060820000, 1.5002400000", \
                        "0.0219134000, 0.0260404000, 0.0373386000, 0.0703385000, 0.1759270000, 0.5061160000, 1.5002400000", \
                        "0.0247125000, 0.0287846000, 0.0397464000, 0.0717443000, 0.1762270000, 0.5061080000, 1.5002500000", \
                        "0.0308641000, 0.0354462000, 0.0465623000, 0.0771806000, 0.1789780000, 0.5066760000, 1.5002200000", \
                        "0.0374808000, 0.0430337000, 0.0555609000, 0.0852415000, 0.1821030000, 0.5077520000, 1.5010900000" );
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230510000, 0.0531330000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0015000000, 0.0045020000, 0.0135100000, 0.0405400000, 0.1216000000, 0.3650000000");
                    values ( \
                        "0.0233446000, 0.0270195000, 0.0360504000, 0.0569645000, 0.1101040000, 0.2702520000, 0.7787960000", \
                        "0.0234061000, 0.0270838000, 0.0361091000, 0.0571060000, 0.1102190000, 0.2702760000, 0.7787980000", \
                        "0.0234714000, 0.0271453000, 0.0361721000, 0.0572606000, 0.1105610000, 0.2703430000, 0.7788210000", \
                        "0.0235312000, 0.0272019000, 0.0362392000, 0.0573008000, 0.1104940000, 0.2703750000, 0.7788250000", \
                        "0.0236694000, 0.0273564000, 0.0364200000, 0.0575054000, 0.1106850000, 0.2704110000, 0.7788170000", \
                        "0.0301813000, 0.0339879000, 0.0432119000, 0.0641704000, 0.1158990000, 0.2719930000, 0.7788740000", \
                        "0.0404505000, 0.0447814000, 0.0552054000, 0.0776640000, 0.1290540000, 0.2813150000, 0.7819490000" );
                }
            }
        }
    }

    cell ("fo16_tie_1") {
        area : 7.507200;
        cell_leakage_power : 3.747000e-08;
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
