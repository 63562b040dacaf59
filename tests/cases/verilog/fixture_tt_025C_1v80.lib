library ("fixture_tt_025C_1v80") {
    /* Written fixture for tests/test_verilog.py, not characterised.
       Every table entry 0.CAKRL00 is unique: cell C (1 we_nand2_1, 2 we_aoi21_1),
       arc or pin A in Liberty order, table kind K (1 cell_rise, 2 rise_transition,
       3 cell_fall, 4 fall_transition, 5 rise_power, 6 fall_power, 7 and 8 input
       rise and fall power), row R and column L from 1. The slew axis is the
       characteriser's, and the load axis ends at the output's max_capacitance. */
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000, "pf");
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000;
        process : 1.0000000;
        temperature : 25.000000;
        tree_type : "balanced_tree";
    }
    default_wire_load_mode : top;
    power_lut_template ("power_inputs_1") {
        variable_1 : "input_transition_time";
        index_1("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    cell ("we_nand2_1") {
        area : 3.7536000;
        cell_leakage_power : 0.0011620;
        leakage_power () {
            value : 0.0003120;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.0004230;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.0005340;
            when : "A&!B";
        }
        leakage_power () {
            value : 0.0033790;
            when : "A&B";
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
            capacitance : 0.0023900;
            direction : "input";
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    values("0.1180100, 0.1180200, 0.1180300, 0.1180400, 0.1180500, 0.1180600, 0.1180700");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    values("0.1170100, 0.1170200, 0.1170300, 0.1170400, 0.1170500, 0.1170600, 0.1170700");
                }
            }
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            capacitance : 0.0023700;
            direction : "input";
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    values("0.1280100, 0.1280200, 0.1280300, 0.1280400, 0.1280500, 0.1280600, 0.1280700");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    values("0.1270100, 0.1270200, 0.1270300, 0.1270400, 0.1270500, 0.1270600, 0.1270700");
                }
            }
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!(A&B)";
            max_capacitance : 0.0741677;
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2("0.0005000, 0.0011504, 0.0026468, 0.0060897, 0.0140109, 0.0322360, 0.0741677");
                    values("0.1151100, 0.1151200, 0.1151300, 0.1151400, 0.1151500, 0.1151600, 0.1151700", \
                        "0.1152100, 0.1152200, 0.1152300, 0.1152400, 0.1152500, 0.1152600, 0.1152700", \
                        "0.1153100, 0.1153200, 0.1153300, 0.1153400, 0.1153500, 0.1153600, 0.1153700", \
                        "0.1154100, 0.1154200, 0.1154300, 0.1154400, 0.1154500, 0.1154600, 0.1154700", \
                        "0.1155100, 0.1155200, 0.1155300, 0.1155400, 0.1155500, 0.1155600, 0.1155700", \
                        "0.1156100, 0.1156200, 0.1156300, 0.1156400, 0.1156500, 0.1156600, 0.1156700", \
                        "0.1157100, 0.1157200, 0.1157300, 0.1157400, 0.1157500, 0.1157600, 0.1157700");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2("0.0005000, 0.0011504, 0.0026468, 0.0060897, 0.0140109, 0.0322360, 0.0741677");
                    values("0.1161100, 0.1161200, 0.1161300, 0.1161400, 0.1161500, 0.1161600, 0.1161700", \
                        "0.1162100, 0.1162200, 0.1162300, 0.1162400, 0.1162500, 0.1162600, 0.1162700", \
                        "0.1163100, 0.1163200, 0.1163300, 0.1163400, 0.1163500, 0.1163600, 0.1163700", \
                        "0.1164100, 0.1164200, 0.1164300, 0.1164400, 0.1164500, 0.1164600, 0.1164700", \
                        "0.1165100, 0.1165200, 0.1165300, 0.1165400, 0.1165500, 0.1165600, 0.1165700", \
                        "0.1166100, 0.1166200, 0.1166300, 0.1166400, 0.1166500, 0.1166600, 0.1166700", \
                        "0.1167100, 0.1167200, 0.1167300, 0.1167400, 0.1167500, 0.1167600, 0.1167700");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2("0.0005000, 0.0011504, 0.0026468, 0.0060897, 0.0140109, 0.0322360, 0.0741677");
                    values("0.1251100, 0.1251200, 0.1251300, 0.1251400, 0.1251500, 0.1251600, 0.1251700", \
                        "0.1252100, 0.1252200, 0.1252300, 0.1252400, 0.1252500, 0.1252600, 0.1252700", \
                        "0.1253100, 0.1253200, 0.1253300, 0.1253400, 0.1253500, 0.1253600, 0.1253700", \
                        "0.1254100, 0.1254200, 0.1254300, 0.1254400, 0.1254500, 0.1254600, 0.1254700", \
                        "0.1255100, 0.1255200, 0.1255300, 0.1255400, 0.1255500, 0.1255600, 0.1255700", \
                        "0.1256100, 0.1256200, 0.1256300, 0.1256400, 0.1256500, 0.1256600, 0.1256700", \
                        "0.1257100, 0.1257200, 0.1257300, 0.1257400, 0.1257500, 0.1257600, 0.1257700");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2("0.0005000, 0.0011504, 0.0026468, 0.0060897, 0.0140109, 0.0322360, 0.0741677");
                    values("0.1261100, 0.1261200, 0.1261300, 0.1261400, 0.1261500, 0.1261600, 0.1261700", \
                        "0.1262100, 0.1262200, 0.1262300, 0.1262400, 0.1262500, 0.1262600, 0.1262700", \
                        "0.1263100, 0.1263200, 0.1263300, 0.1263400, 0.1263500, 0.1263600, 0.1263700", \
                        "0.1264100, 0.1264200, 0.1264300, 0.1264400, 0.1264500, 0.1264600, 0.1264700", \
                        "0.1265100, 0.1265200, 0.1265300, 0.1265400, 0.1265500, 0.1265600, 0.1265700", \
                        "0.1266100, 0.1266200, 0.1266300, 0.1266400, 0.1266500, 0.1266600, 0.1266700", \
                        "0.1267100, 0.1267200, 0.1267300, 0.1267400, 0.1267500, 0.1267600, 0.1267700");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2("0.0005000, 0.0011504, 0.0026468, 0.0060897, 0.0140109, 0.0322360, 0.0741677");
                    values("0.1111100, 0.1111200, 0.1111300, 0.1111400, 0.1111500, 0.1111600, 0.1111700", \
                        "0.1112100, 0.1112200, 0.1112300, 0.1112400, 0.1112500, 0.1112600, 0.1112700", \
                        "0.1113100, 0.1113200, 0.1113300, 0.1113400, 0.1113500, 0.1113600, 0.1113700", \
                        "0.1114100, 0.1114200, 0.1114300, 0.1114400, 0.1114500, 0.1114600, 0.1114700", \
                        "0.1115100, 0.1115200, 0.1115300, 0.1115400, 0.1115500, 0.1115600, 0.1115700", \
                        "0.1116100, 0.1116200, 0.1116300, 0.1116400, 0.1116500, 0.1116600, 0.1116700", \
                        "0.1117100, 0.1117200, 0.1117300, 0.1117400, 0.1117500, 0.1117600, 0.1117700");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2("0.0005000, 0.0011504, 0.0026468, 0.0060897, 0.0140109, 0.0322360, 0.0741677");
                    values("0.1121100, 0.1121200, 0.1121300, 0.1121400, 0.1121500, 0.1121600, 0.1121700", \
                        "0.1122100, 0.1122200, 0.1122300, 0.1122400, 0.1122500, 0.1122600, 0.1122700", \
                        "0.1123100, 0.1123200, 0.1123300, 0.1123400, 0.1123500, 0.1123600, 0.1123700", \
                        "0.1124100, 0.1124200, 0.1124300, 0.1124400, 0.1124500, 0.1124600, 0.1124700", \
                        "0.1125100, 0.1125200, 0.1125300, 0.1125400, 0.1125500, 0.1125600, 0.1125700", \
                        "0.1126100, 0.1126200, 0.1126300, 0.1126400, 0.1126500, 0.1126600, 0.1126700", \
                        "0.1127100, 0.1127200, 0.1127300, 0.1127400, 0.1127500, 0.1127600, 0.1127700");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2("0.0005000, 0.0011504, 0.0026468, 0.0060897, 0.0140109, 0.0322360, 0.0741677");
                    values("0.1131100, 0.1131200, 0.1131300, 0.1131400, 0.1131500, 0.1131600, 0.1131700", \
                        "0.1132100, 0.1132200, 0.1132300, 0.1132400, 0.1132500, 0.1132600, 0.1132700", \
                        "0.1133100, 0.1133200, 0.1133300, 0.1133400, 0.1133500, 0.1133600, 0.1133700", \
                        "0.1134100, 0.1134200, 0.1134300, 0.1134400, 0.1134500, 0.1134600, 0.1134700", \
                        "0.1135100, 0.1135200, 0.1135300, 0.1135400, 0.1135500, 0.1135600, 0.1135700", \
                        "0.1136100, 0.1136200, 0.1136300, 0.1136400, 0.1136500, 0.1136600, 0.1136700", \
                        "0.1137100, 0.1137200, 0.1137300, 0.1137400, 0.1137500, 0.1137600, 0.1137700");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2("0.0005000, 0.0011504, 0.0026468, 0.0060897, 0.0140109, 0.0322360, 0.0741677");
                    values("0.1141100, 0.1141200, 0.1141300, 0.1141400, 0.1141500, 0.1141600, 0.1141700", \
                        "0.1142100, 0.1142200, 0.1142300, 0.1142400, 0.1142500, 0.1142600, 0.1142700", \
                        "0.1143100, 0.1143200, 0.1143300, 0.1143400, 0.1143500, 0.1143600, 0.1143700", \
                        "0.1144100, 0.1144200, 0.1144300, 0.1144400, 0.1144500, 0.1144600, 0.1144700", \
                        "0.1145100, 0.1145200, 0.1145300, 0.1145400, 0.1145500, 0.1145600, 0.1145700", \
                        "0.1146100, 0.1146200, 0.1146300, 0.1146400, 0.1146500, 0.1146600, 0.1146700", \
                        "0.1147100, 0.1147200, 0.1147300, 0.1147400, 0.1147500, 0.1147600, 0.1147700");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2("0.0005000, 0.0011504, 0.0026468, 0.0060897, 0.0140109, 0.0322360, 0.0741677");
                    values("0.1211100, 0.1211200, 0.1211300, 0.1211400, 0.1211500, 0.1211600, 0.1211700", \
                        "0.1212100, 0.1212200, 0.1212300, 0.1212400, 0.1212500, 0.1212600, 0.1212700", \
                        "0.1213100, 0.1213200, 0.1213300, 0.1213400, 0.1213500, 0.1213600, 0.1213700", \
                        "0.1214100, 0.1214200, 0.1214300, 0.1214400, 0.1214500, 0.1214600, 0.1214700", \
                        "0.1215100, 0.1215200, 0.1215300, 0.1215400, 0.1215500, 0.1215600, 0.1215700", \
                        "0.1216100, 0.1216200, 0.1216300, 0.1216400, 0.1216500, 0.1216600, 0.1216700", \
                        "0.1217100, 0.1217200, 0.1217300, 0.1217400, 0.1217500, 0.1217600, 0.1217700");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2("0.0005000, 0.0011504, 0.0026468, 0.0060897, 0.0140109, 0.0322360, 0.0741677");
                    values("0.1221100, 0.1221200, 0.1221300, 0.1221400, 0.1221500, 0.1221600, 0.1221700", \
                        "0.1222100, 0.1222200, 0.1222300, 0.1222400, 0.1222500, 0.1222600, 0.1222700", \
                        "0.1223100, 0.1223200, 0.1223300, 0.1223400, 0.1223500, 0.1223600, 0.1223700", \
                        "0.1224100, 0.1224200, 0.1224300, 0.1224400, 0.1224500, 0.1224600, 0.1224700", \
                        "0.1225100, 0.1225200, 0.1225300, 0.1225400, 0.1225500, 0.1225600, 0.1225700", \
                        "0.1226100, 0.1226200, 0.1226300, 0.1226400, 0.1226500, 0.1226600, 0.1226700", \
                        "0.1227100, 0.1227200, 0.1227300, 0.1227400, 0.1227500, 0.1227600, 0.1227700");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2("0.0005000, 0.0011504, 0.0026468, 0.0060897, 0.0140109, 0.0322360, 0.0741677");
                    values("0.1231100, 0.1231200, 0.1231300, 0.1231400, 0.1231500, 0.1231600, 0.1231700", \
                        "0.1232100, 0.1232200, 0.1232300, 0.1232400, 0.1232500, 0.1232600, 0.1232700", \
                        "0.1233100, 0.1233200, 0.1233300, 0.1233400, 0.1233500, 0.1233600, 0.1233700", \
                        "0.1234100, 0.1234200, 0.1234300, 0.1234400, 0.1234500, 0.1234600, 0.1234700", \
                        "0.1235100, 0.1235200, 0.1235300, 0.1235400, 0.1235500, 0.1235600, 0.1235700", \
                        "0.1236100, 0.1236200, 0.1236300, 0.1236400, 0.1236500, 0.1236600, 0.1236700", \
                        "0.1237100, 0.1237200, 0.1237300, 0.1237400, 0.1237500, 0.1237600, 0.1237700");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2("0.0005000, 0.0011504, 0.0026468, 0.0060897, 0.0140109, 0.0322360, 0.0741677");
                    values("0.1241100, 0.1241200, 0.1241300, 0.1241400, 0.1241500, 0.1241600, 0.1241700", \
                        "0.1242100, 0.1242200, 0.1242300, 0.1242400, 0.1242500, 0.1242600, 0.1242700", \
                        "0.1243100, 0.1243200, 0.1243300, 0.1243400, 0.1243500, 0.1243600, 0.1243700", \
                        "0.1244100, 0.1244200, 0.1244300, 0.1244400, 0.1244500, 0.1244600, 0.1244700", \
                        "0.1245100, 0.1245200, 0.1245300, 0.1245400, 0.1245500, 0.1245600, 0.1245700", \
                        "0.1246100, 0.1246200, 0.1246300, 0.1246400, 0.1246500, 0.1246600, 0.1246700", \
                        "0.1247100, 0.1247200, 0.1247300, 0.1247400, 0.1247500, 0.1247600, 0.1247700");
                }
            }
        }
    }
    cell ("we_aoi21_1") {
        leakage_power () {
            value : 0.00001010;
            when : "!A1&!A2&B1";
        }
        leakage_power () {
            value : 0.00000110;
            when : "!A1&!A2&!B1";
        }
        leakage_power () {
            value : 0.00011210;
            when : "!A1&A2&B1";
        }
        leakage_power () {
            value : 0.00010310;
            when : "!A1&A2&!B1";
        }
        leakage_power () {
            value : 0.00101410;
            when : "A1&!A2&B1";
        }
        leakage_power () {
            value : 0.00100510;
            when : "A1&!A2&!B1";
        }
        leakage_power () {
            value : 0.00111610;
            when : "A1&A2&B1";
        }
        leakage_power () {
            value : 0.00110710;
            when : "A1&A2&!B1";
        }
        area : 5.0048000;
        cell_leakage_power : 0.0016520;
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
        pin ("A1") {
            capacitance : 0.0023520;
            direction : "input";
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    values("0.2180100, 0.2180200, 0.2180300, 0.2180400, 0.2180500, 0.2180600, 0.2180700");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    values("0.2170100, 0.2170200, 0.2170300, 0.2170400, 0.2170500, 0.2170600, 0.2170700");
                }
            }
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("A2") {
            capacitance : 0.0023210;
            direction : "input";
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    values("0.2280100, 0.2280200, 0.2280300, 0.2280400, 0.2280500, 0.2280600, 0.2280700");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    values("0.2270100, 0.2270200, 0.2270300, 0.2270400, 0.2270500, 0.2270600, 0.2270700");
                }
            }
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B1") {
            capacitance : 0.0023230;
            direction : "input";
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    values("0.2380100, 0.2380200, 0.2380300, 0.2380400, 0.2380500, 0.2380600, 0.2380700");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    values("0.2370100, 0.2370200, 0.2370300, 0.2370400, 0.2370500, 0.2370600, 0.2370700");
                }
            }
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!((A2&A1)|B1)";
            max_capacitance : 0.0741677;
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2("0.0005000, 0.0011504, 0.0026468, 0.0060897, 0.0140109, 0.0322360, 0.0741677");
                    values("0.2161100, 0.2161200, 0.2161300, 0.2161400, 0.2161500, 0.2161600, 0.2161700", \
                        "0.2162100, 0.2162200, 0.2162300, 0.2162400, 0.2162500, 0.2162600, 0.2162700", \
                        "0.2163100, 0.2163200, 0.2163300, 0.2163400, 0.2163500, 0.2163600, 0.2163700", \
                        "0.2164100, 0.2164200, 0.2164300, 0.2164400, 0.2164500, 0.2164600, 0.2164700", \
                        "0.2165100, 0.2165200, 0.2165300, 0.2165400, 0.2165500, 0.2165600, 0.2165700", \
                        "0.2166100, 0.2166200, 0.2166300, 0.2166400, 0.2166500, 0.2166600, 0.2166700", \
                        "0.2167100, 0.2167200, 0.2167300, 0.2167400, 0.2167500, 0.2167600, 0.2167700");
                }
                related_pin : "A1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2("0.0005000, 0.0011504, 0.0026468, 0.0060897, 0.0140109, 0.0322360, 0.0741677");
                    values("0.2151100, 0.2151200, 0.2151300, 0.2151400, 0.2151500, 0.2151600, 0.2151700", \
                        "0.2152100, 0.2152200, 0.2152300, 0.2152400, 0.2152500, 0.2152600, 0.2152700", \
                        "0.2153100, 0.2153200, 0.2153300, 0.2153400, 0.2153500, 0.2153600, 0.2153700", \
                        "0.2154100, 0.2154200, 0.2154300, 0.2154400, 0.2154500, 0.2154600, 0.2154700", \
                        "0.2155100, 0.2155200, 0.2155300, 0.2155400, 0.2155500, 0.2155600, 0.2155700", \
                        "0.2156100, 0.2156200, 0.2156300, 0.2156400, 0.2156500, 0.2156600, 0.2156700", \
                        "0.2157100, 0.2157200, 0.2157300, 0.2157400, 0.2157500, 0.2157600, 0.2157700");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2("0.0005000, 0.0011504, 0.0026468, 0.0060897, 0.0140109, 0.0322360, 0.0741677");
                    values("0.2261100, 0.2261200, 0.2261300, 0.2261400, 0.2261500, 0.2261600, 0.2261700", \
                        "0.2262100, 0.2262200, 0.2262300, 0.2262400, 0.2262500, 0.2262600, 0.2262700", \
                        "0.2263100, 0.2263200, 0.2263300, 0.2263400, 0.2263500, 0.2263600, 0.2263700", \
                        "0.2264100, 0.2264200, 0.2264300, 0.2264400, 0.2264500, 0.2264600, 0.2264700", \
                        "0.2265100, 0.2265200, 0.2265300, 0.2265400, 0.2265500, 0.2265600, 0.2265700", \
                        "0.2266100, 0.2266200, 0.2266300, 0.2266400, 0.2266500, 0.2266600, 0.2266700", \
                        "0.2267100, 0.2267200, 0.2267300, 0.2267400, 0.2267500, 0.2267600, 0.2267700");
                }
                related_pin : "A2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2("0.0005000, 0.0011504, 0.0026468, 0.0060897, 0.0140109, 0.0322360, 0.0741677");
                    values("0.2251100, 0.2251200, 0.2251300, 0.2251400, 0.2251500, 0.2251600, 0.2251700", \
                        "0.2252100, 0.2252200, 0.2252300, 0.2252400, 0.2252500, 0.2252600, 0.2252700", \
                        "0.2253100, 0.2253200, 0.2253300, 0.2253400, 0.2253500, 0.2253600, 0.2253700", \
                        "0.2254100, 0.2254200, 0.2254300, 0.2254400, 0.2254500, 0.2254600, 0.2254700", \
                        "0.2255100, 0.2255200, 0.2255300, 0.2255400, 0.2255500, 0.2255600, 0.2255700", \
                        "0.2256100, 0.2256200, 0.2256300, 0.2256400, 0.2256500, 0.2256600, 0.2256700", \
                        "0.2257100, 0.2257200, 0.2257300, 0.2257400, 0.2257500, 0.2257600, 0.2257700");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2("0.0005000, 0.0011504, 0.0026468, 0.0060897, 0.0140109, 0.0322360, 0.0741677");
                    values("0.2361100, 0.2361200, 0.2361300, 0.2361400, 0.2361500, 0.2361600, 0.2361700", \
                        "0.2362100, 0.2362200, 0.2362300, 0.2362400, 0.2362500, 0.2362600, 0.2362700", \
                        "0.2363100, 0.2363200, 0.2363300, 0.2363400, 0.2363500, 0.2363600, 0.2363700", \
                        "0.2364100, 0.2364200, 0.2364300, 0.2364400, 0.2364500, 0.2364600, 0.2364700", \
                        "0.2365100, 0.2365200, 0.2365300, 0.2365400, 0.2365500, 0.2365600, 0.2365700", \
                        "0.2366100, 0.2366200, 0.2366300, 0.2366400, 0.2366500, 0.2366600, 0.2366700", \
                        "0.2367100, 0.2367200, 0.2367300, 0.2367400, 0.2367500, 0.2367600, 0.2367700");
                }
                related_pin : "B1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2("0.0005000, 0.0011504, 0.0026468, 0.0060897, 0.0140109, 0.0322360, 0.0741677");
                    values("0.2351100, 0.2351200, 0.2351300, 0.2351400, 0.2351500, 0.2351600, 0.2351700", \
                        "0.2352100, 0.2352200, 0.2352300, 0.2352400, 0.2352500, 0.2352600, 0.2352700", \
                        "0.2353100, 0.2353200, 0.2353300, 0.2353400, 0.2353500, 0.2353600, 0.2353700", \
                        "0.2354100, 0.2354200, 0.2354300, 0.2354400, 0.2354500, 0.2354600, 0.2354700", \
                        "0.2355100, 0.2355200, 0.2355300, 0.2355400, 0.2355500, 0.2355600, 0.2355700", \
                        "0.2356100, 0.2356200, 0.2356300, 0.2356400, 0.2356500, 0.2356600, 0.2356700", \
                        "0.2357100, 0.2357200, 0.2357300, 0.2357400, 0.2357500, 0.2357600, 0.2357700");
                }
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2("0.0005000, 0.0011504, 0.0026468, 0.0060897, 0.0140109, 0.0322360, 0.0741677");
                    values("0.2131100, 0.2131200, 0.2131300, 0.2131400, 0.2131500, 0.2131600, 0.2131700", \
                        "0.2132100, 0.2132200, 0.2132300, 0.2132400, 0.2132500, 0.2132600, 0.2132700", \
                        "0.2133100, 0.2133200, 0.2133300, 0.2133400, 0.2133500, 0.2133600, 0.2133700", \
                        "0.2134100, 0.2134200, 0.2134300, 0.2134400, 0.2134500, 0.2134600, 0.2134700", \
                        "0.2135100, 0.2135200, 0.2135300, 0.2135400, 0.2135500, 0.2135600, 0.2135700", \
                        "0.2136100, 0.2136200, 0.2136300, 0.2136400, 0.2136500, 0.2136600, 0.2136700", \
                        "0.2137100, 0.2137200, 0.2137300, 0.2137400, 0.2137500, 0.2137600, 0.2137700");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2("0.0005000, 0.0011504, 0.0026468, 0.0060897, 0.0140109, 0.0322360, 0.0741677");
                    values("0.2111100, 0.2111200, 0.2111300, 0.2111400, 0.2111500, 0.2111600, 0.2111700", \
                        "0.2112100, 0.2112200, 0.2112300, 0.2112400, 0.2112500, 0.2112600, 0.2112700", \
                        "0.2113100, 0.2113200, 0.2113300, 0.2113400, 0.2113500, 0.2113600, 0.2113700", \
                        "0.2114100, 0.2114200, 0.2114300, 0.2114400, 0.2114500, 0.2114600, 0.2114700", \
                        "0.2115100, 0.2115200, 0.2115300, 0.2115400, 0.2115500, 0.2115600, 0.2115700", \
                        "0.2116100, 0.2116200, 0.2116300, 0.2116400, 0.2116500, 0.2116600, 0.2116700", \
                        "0.2117100, 0.2117200, 0.2117300, 0.2117400, 0.2117500, 0.2117600, 0.2117700");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2("0.0005000, 0.0011504, 0.0026468, 0.0060897, 0.0140109, 0.0322360, 0.0741677");
                    values("0.2141100, 0.2141200, 0.2141300, 0.2141400, 0.2141500, 0.2141600, 0.2141700", \
                        "0.2142100, 0.2142200, 0.2142300, 0.2142400, 0.2142500, 0.2142600, 0.2142700", \
                        "0.2143100, 0.2143200, 0.2143300, 0.2143400, 0.2143500, 0.2143600, 0.2143700", \
                        "0.2144100, 0.2144200, 0.2144300, 0.2144400, 0.2144500, 0.2144600, 0.2144700", \
                        "0.2145100, 0.2145200, 0.2145300, 0.2145400, 0.2145500, 0.2145600, 0.2145700", \
                        "0.2146100, 0.2146200, 0.2146300, 0.2146400, 0.2146500, 0.2146600, 0.2146700", \
                        "0.2147100, 0.2147200, 0.2147300, 0.2147400, 0.2147500, 0.2147600, 0.2147700");
                }
                related_pin : "A1";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2("0.0005000, 0.0011504, 0.0026468, 0.0060897, 0.0140109, 0.0322360, 0.0741677");
                    values("0.2121100, 0.2121200, 0.2121300, 0.2121400, 0.2121500, 0.2121600, 0.2121700", \
                        "0.2122100, 0.2122200, 0.2122300, 0.2122400, 0.2122500, 0.2122600, 0.2122700", \
                        "0.2123100, 0.2123200, 0.2123300, 0.2123400, 0.2123500, 0.2123600, 0.2123700", \
                        "0.2124100, 0.2124200, 0.2124300, 0.2124400, 0.2124500, 0.2124600, 0.2124700", \
                        "0.2125100, 0.2125200, 0.2125300, 0.2125400, 0.2125500, 0.2125600, 0.2125700", \
                        "0.2126100, 0.2126200, 0.2126300, 0.2126400, 0.2126500, 0.2126600, 0.2126700", \
                        "0.2127100, 0.2127200, 0.2127300, 0.2127400, 0.2127500, 0.2127600, 0.2127700");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2("0.0005000, 0.0011504, 0.0026468, 0.0060897, 0.0140109, 0.0322360, 0.0741677");
                    values("0.2231100, 0.2231200, 0.2231300, 0.2231400, 0.2231500, 0.2231600, 0.2231700", \
                        "0.2232100, 0.2232200, 0.2232300, 0.2232400, 0.2232500, 0.2232600, 0.2232700", \
                        "0.2233100, 0.2233200, 0.2233300, 0.2233400, 0.2233500, 0.2233600, 0.2233700", \
                        "0.2234100, 0.2234200, 0.2234300, 0.2234400, 0.2234500, 0.2234600, 0.2234700", \
                        "0.2235100, 0.2235200, 0.2235300, 0.2235400, 0.2235500, 0.2235600, 0.2235700", \
                        "0.2236100, 0.2236200, 0.2236300, 0.2236400, 0.2236500, 0.2236600, 0.2236700", \
                        "0.2237100, 0.2237200, 0.2237300, 0.2237400, 0.2237500, 0.2237600, 0.2237700");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2("0.0005000, 0.0011504, 0.0026468, 0.0060897, 0.0140109, 0.0322360, 0.0741677");
                    values("0.2211100, 0.2211200, 0.2211300, 0.2211400, 0.2211500, 0.2211600, 0.2211700", \
                        "0.2212100, 0.2212200, 0.2212300, 0.2212400, 0.2212500, 0.2212600, 0.2212700", \
                        "0.2213100, 0.2213200, 0.2213300, 0.2213400, 0.2213500, 0.2213600, 0.2213700", \
                        "0.2214100, 0.2214200, 0.2214300, 0.2214400, 0.2214500, 0.2214600, 0.2214700", \
                        "0.2215100, 0.2215200, 0.2215300, 0.2215400, 0.2215500, 0.2215600, 0.2215700", \
                        "0.2216100, 0.2216200, 0.2216300, 0.2216400, 0.2216500, 0.2216600, 0.2216700", \
                        "0.2217100, 0.2217200, 0.2217300, 0.2217400, 0.2217500, 0.2217600, 0.2217700");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2("0.0005000, 0.0011504, 0.0026468, 0.0060897, 0.0140109, 0.0322360, 0.0741677");
                    values("0.2241100, 0.2241200, 0.2241300, 0.2241400, 0.2241500, 0.2241600, 0.2241700", \
                        "0.2242100, 0.2242200, 0.2242300, 0.2242400, 0.2242500, 0.2242600, 0.2242700", \
                        "0.2243100, 0.2243200, 0.2243300, 0.2243400, 0.2243500, 0.2243600, 0.2243700", \
                        "0.2244100, 0.2244200, 0.2244300, 0.2244400, 0.2244500, 0.2244600, 0.2244700", \
                        "0.2245100, 0.2245200, 0.2245300, 0.2245400, 0.2245500, 0.2245600, 0.2245700", \
                        "0.2246100, 0.2246200, 0.2246300, 0.2246400, 0.2246500, 0.2246600, 0.2246700", \
                        "0.2247100, 0.2247200, 0.2247300, 0.2247400, 0.2247500, 0.2247600, 0.2247700");
                }
                related_pin : "A2";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2("0.0005000, 0.0011504, 0.0026468, 0.0060897, 0.0140109, 0.0322360, 0.0741677");
                    values("0.2221100, 0.2221200, 0.2221300, 0.2221400, 0.2221500, 0.2221600, 0.2221700", \
                        "0.2222100, 0.2222200, 0.2222300, 0.2222400, 0.2222500, 0.2222600, 0.2222700", \
                        "0.2223100, 0.2223200, 0.2223300, 0.2223400, 0.2223500, 0.2223600, 0.2223700", \
                        "0.2224100, 0.2224200, 0.2224300, 0.2224400, 0.2224500, 0.2224600, 0.2224700", \
                        "0.2225100, 0.2225200, 0.2225300, 0.2225400, 0.2225500, 0.2225600, 0.2225700", \
                        "0.2226100, 0.2226200, 0.2226300, 0.2226400, 0.2226500, 0.2226600, 0.2226700", \
                        "0.2227100, 0.2227200, 0.2227300, 0.2227400, 0.2227500, 0.2227600, 0.2227700");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2("0.0005000, 0.0011504, 0.0026468, 0.0060897, 0.0140109, 0.0322360, 0.0741677");
                    values("0.2331100, 0.2331200, 0.2331300, 0.2331400, 0.2331500, 0.2331600, 0.2331700", \
                        "0.2332100, 0.2332200, 0.2332300, 0.2332400, 0.2332500, 0.2332600, 0.2332700", \
                        "0.2333100, 0.2333200, 0.2333300, 0.2333400, 0.2333500, 0.2333600, 0.2333700", \
                        "0.2334100, 0.2334200, 0.2334300, 0.2334400, 0.2334500, 0.2334600, 0.2334700", \
                        "0.2335100, 0.2335200, 0.2335300, 0.2335400, 0.2335500, 0.2335600, 0.2335700", \
                        "0.2336100, 0.2336200, 0.2336300, 0.2336400, 0.2336500, 0.2336600, 0.2336700", \
                        "0.2337100, 0.2337200, 0.2337300, 0.2337400, 0.2337500, 0.2337600, 0.2337700");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2("0.0005000, 0.0011504, 0.0026468, 0.0060897, 0.0140109, 0.0322360, 0.0741677");
                    values("0.2311100, 0.2311200, 0.2311300, 0.2311400, 0.2311500, 0.2311600, 0.2311700", \
                        "0.2312100, 0.2312200, 0.2312300, 0.2312400, 0.2312500, 0.2312600, 0.2312700", \
                        "0.2313100, 0.2313200, 0.2313300, 0.2313400, 0.2313500, 0.2313600, 0.2313700", \
                        "0.2314100, 0.2314200, 0.2314300, 0.2314400, 0.2314500, 0.2314600, 0.2314700", \
                        "0.2315100, 0.2315200, 0.2315300, 0.2315400, 0.2315500, 0.2315600, 0.2315700", \
                        "0.2316100, 0.2316200, 0.2316300, 0.2316400, 0.2316500, 0.2316600, 0.2316700", \
                        "0.2317100, 0.2317200, 0.2317300, 0.2317400, 0.2317500, 0.2317600, 0.2317700");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2("0.0005000, 0.0011504, 0.0026468, 0.0060897, 0.0140109, 0.0322360, 0.0741677");
                    values("0.2341100, 0.2341200, 0.2341300, 0.2341400, 0.2341500, 0.2341600, 0.2341700", \
                        "0.2342100, 0.2342200, 0.2342300, 0.2342400, 0.2342500, 0.2342600, 0.2342700", \
                        "0.2343100, 0.2343200, 0.2343300, 0.2343400, 0.2343500, 0.2343600, 0.2343700", \
                        "0.2344100, 0.2344200, 0.2344300, 0.2344400, 0.2344500, 0.2344600, 0.2344700", \
                        "0.2345100, 0.2345200, 0.2345300, 0.2345400, 0.2345500, 0.2345600, 0.2345700", \
                        "0.2346100, 0.2346200, 0.2346300, 0.2346400, 0.2346500, 0.2346600, 0.2346700", \
                        "0.2347100, 0.2347200, 0.2347300, 0.2347400, 0.2347500, 0.2347600, 0.2347700");
                }
                related_pin : "B1";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2("0.0005000, 0.0011504, 0.0026468, 0.0060897, 0.0140109, 0.0322360, 0.0741677");
                    values("0.2321100, 0.2321200, 0.2321300, 0.2321400, 0.2321500, 0.2321600, 0.2321700", \
                        "0.2322100, 0.2322200, 0.2322300, 0.2322400, 0.2322500, 0.2322600, 0.2322700", \
                        "0.2323100, 0.2323200, 0.2323300, 0.2323400, 0.2323500, 0.2323600, 0.2323700", \
                        "0.2324100, 0.2324200, 0.2324300, 0.2324400, 0.2324500, 0.2324600, 0.2324700", \
                        "0.2325100, 0.2325200, 0.2325300, 0.2325400, 0.2325500, 0.2325600, 0.2325700", \
                        "0.2326100, 0.2326200, 0.2326300, 0.2326400, 0.2326500, 0.2326600, 0.2326700", \
                        "0.2327100, 0.2327200, 0.2327300, 0.2327400, 0.2327500, 0.2327600, 0.2327700");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
