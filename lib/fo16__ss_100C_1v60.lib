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
