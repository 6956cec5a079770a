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
