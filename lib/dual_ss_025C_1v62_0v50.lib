library ("dual_ss_025C_1v62_0v50") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, "pf");
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.62;
  operating_conditions ("ss_025C_1v62_0v50") {
    process : 1;
    temperature : 25;
    voltage : 1.62;
  }
  default_operating_conditions : "ss_025C_1v62_0v50";
  voltage_map ("VDDL", 0.5);
  voltage_map ("VPWR", 1.62);
  voltage_map ("VGND", 0);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 1500;
  lu_table_template ("inv_lv_x1_7x7") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 13, 33, 85, 220, 570, 1500");
    index_2 ("0.0005, 0.0009, 0.0017, 0.0032, 0.0058, 0.011, 0.02");
  }
  power_lut_template ("inv_lv_x1_7x7") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 13, 33, 85, 220, 570, 1500");
    index_2 ("0.0005, 0.0009, 0.0017, 0.0032, 0.0058, 0.011, 0.02");
  }
  lu_table_template ("lsup_x1_7x7") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 13, 33, 85, 220, 570, 1500");
    index_2 ("0.001, 0.0022, 0.0046, 0.01, 0.022, 0.046, 0.1");
  }
  power_lut_template ("lsup_x1_7x7") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 13, 33, 85, 220, 570, 1500");
    index_2 ("0.001, 0.0022, 0.0046, 0.01, 0.022, 0.046, 0.1");
  }
  cell ("tap_dw") {
    area : 1.2512;
    dont_touch : true;
    dont_use : true;
    pg_pin ("VPWR") {
      voltage_name : "VPWR";
      pg_type : "primary_power";
    }
    pg_pin ("VGND") {
      voltage_name : "VGND";
      pg_type : "primary_ground";
    }
  }
  cell ("inv_lv_x1") {
    area : 25.024;
    pg_pin ("VDDL") {
      voltage_name : "VDDL";
      pg_type : "primary_power";
    }
    pg_pin ("VPWR") {
      voltage_name : "VPWR";
      pg_type : "nwell";
      physical_connection : "device_layer";
    }
    pg_pin ("VGND") {
      voltage_name : "VGND";
      pg_type : "primary_ground";
    }
    leakage_power () {
      when : "!A";
      value : 0.0001091497;
    }
    leakage_power () {
      when : "A";
      value : 0.000125594;
    }
    cell_leakage_power : 0.0001173718;
    pin ("A") {
      direction : input;
      related_power_pin : "VDDL";
      related_ground_pin : "VGND";
      capacitance : 0.003142394;
      rise_capacitance : 0.003140672;
      fall_capacitance : 0.003142394;
      max_transition : 1500;
    }
    pin ("Y") {
      direction : output;
      function : "!A";
      related_power_pin : "VDDL";
      related_ground_pin : "VGND";
      max_capacitance : 0.02;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("inv_lv_x1_7x7") {
          values ("174.0344, 193.9765, 233.3014, 306.1024, 431.2567, 680.4842, 1111.066", \
                  "176.0279, 196.3013, 236.1209, 309.4912, 435.1385, 684.7666, 1115.588", \
                  "183.8782, 204.3591, 244.6589, 318.7632, 445.1968, 695.5895, 1126.935", \
                  "210.6523, 231.0671, 271.3829, 345.7975, 472.9567, 724.3888, 1156.676", \
                  "288.3763, 308.6059, 348.6537, 422.8101, 549.9772, 801.9254, 1235.126", \
                  "498.2546, 518.1692, 557.7422, 631.3557, 758.0356, 1009.656, 1442.977", \
                  "969.8736, 1012.872, 1084.815, 1188.318, 1320.579, 1571.209, 2003.864");
        }
        rise_transition ("inv_lv_x1_7x7") {
          values ("146.1862, 171.5732, 222.3481, 317.5525, 482.5752, 812.6221, 1383.858", \
                  "146.2003, 171.5852, 222.3574, 317.559, 482.5794, 812.6247, 1383.86", \
                  "146.1936, 171.5776, 222.3757, 317.5752, 482.5901, 812.6309, 1383.864", \
                  "146.1903, 171.5659, 222.3489, 317.5822, 482.6178, 812.6469, 1383.873", \
                  "146.1779, 171.5671, 222.3427, 317.5722, 482.6258, 812.6648, 1383.895", \
                  "162.5485, 182.5006, 226.3223, 317.5516, 482.6193, 812.6736, 1383.899", \
                  "373.4818, 385.067, 403.1978, 439.1627, 542.1381, 820.3874, 1383.918");
        }
        cell_fall ("inv_lv_x1_7x7") {
          values ("17.62751, 19.39779, 22.90086, 29.40048, 40.58724, 62.87692, 101.3955", \
                  "23.16236, 24.9419, 28.45497, 34.96286, 46.15499, 68.44462, 106.9653", \
                  "37.02324, 38.81503, 42.34533, 48.87276, 60.08199, 82.38802, 120.909", \
                  "73.16987, 74.96577, 78.51116, 85.06292, 96.30005, 118.6333, 157.1751", \
                  "159.2126, 163.128, 169.5882, 178.7159, 190.4004, 212.7595, 251.3314", \
                  "335.883, 346.381, 363.6277, 387.843, 416.985, 454.2381, 495.5213", \
                  "683.8256, 711.8282, 757.8785, 822.4738, 899.9681, 998.48, 1101.167");
        }
        fall_transition ("inv_lv_x1_7x7") {
          values ("14.33434, 16.79843, 21.72554, 30.96436, 46.97668, 79.00376, 134.4366", \
                  "14.33467, 16.79844, 21.7257, 30.96442, 46.97813, 79.00345, 134.4352", \
                  "14.33467, 16.79844, 21.726, 30.96431, 46.97821, 79.00396, 134.4341", \
                  "15.57808, 17.61777, 22.01416, 30.96422, 46.97805, 79.00604, 134.4339", \
                  "35.22643, 36.13498, 37.5887, 41.55342, 52.18385, 79.7214, 134.4349", \
                  "97.26861, 99.02005, 101.8047, 105.4527, 109.41, 117.1779, 150.2886", \
                  "269.3487, 273.063, 278.7377, 285.9329, 293.5019, 301.7138, 308.8327");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VDDL";
        rise_power ("inv_lv_x1_7x7") {
          values ("0.0006349815, 0.0006364028, 0.0006381548, 0.0006397862, 0.0006409701, 0.0006417977, 0.0006422365", \
                  "0.0006259505, 0.0006285046, 0.0006318977, 0.0006353528, 0.0006380662, 0.0006401035, 0.0006412523", \
                  "0.0006124563, 0.0006158563, 0.0006209187, 0.0006267569, 0.0006319273, 0.0006362794, 0.0006389827", \
                  "0.0005970472, 0.0006004041, 0.0006058304, 0.0006129942, 0.0006206054, 0.0006281278, 0.0006336345", \
                  "0.0005825835, 0.000585633, 0.0005905539, 0.0005973546, 0.0006052804, 0.0006147063, 0.000623255", \
                  "0.0005707835, 0.0005733173, 0.0005774402, 0.0005832038, 0.000590345, 0.0005992194, 0.000608336", \
                  "0.0005653573, 0.0005668493, 0.000569448, 0.0005734751, 0.0005786649, 0.0005859763, 0.0005937976");
        }
        fall_power ("inv_lv_x1_7x7") {
          values ("-6.336655e-06, -5.932853e-06, -5.546608e-06, -5.196206e-06, -4.934037e-06, -4.738827e-06, -4.643672e-06", \
                  "-8.842563e-06, -8.062457e-06, -7.123851e-06, -6.208209e-06, -5.613948e-06, -5.13331e-06, -4.849983e-06", \
                  "-1.443898e-05, -1.281265e-05, -1.075787e-05, -8.765044e-06, -7.239312e-06, -6.086936e-06, -5.424616e-06", \
                  "-2.505517e-05, -2.229598e-05, -1.850162e-05, -1.44626e-05, -1.111349e-05, -8.455705e-06, -6.8112e-06", \
                  "-3.97447e-05, -3.648887e-05, -3.144696e-05, -2.523196e-05, -1.92461e-05, -1.381714e-05, -1.017456e-05", \
                  "-5.290557e-05, -5.024177e-05, -4.580738e-05, -3.951544e-05, -3.219261e-05, -2.39595e-05, -1.730742e-05", \
                  "-5.774538e-05, -5.640292e-05, -5.394738e-05, -4.999272e-05, -4.458388e-05, -3.701614e-05, -2.892138e-05");
        }
      }
    }
  }
  cell ("lsup_x1") {
    area : 40.0384;
    is_level_shifter : true;
    level_shifter_type : LH;
    pg_pin ("VDDL") {
      voltage_name : "VDDL";
      pg_type : "primary_power";
    }
    pg_pin ("VPWR") {
      voltage_name : "VPWR";
      pg_type : "primary_power";
    }
    pg_pin ("VGND") {
      voltage_name : "VGND";
      pg_type : "primary_ground";
    }
    leakage_power () {
      when : "!A";
      value : 0.05467555;
    }
    leakage_power () {
      when : "A";
      value : 0.02751322;
    }
    cell_leakage_power : 0.04109438;
    pin ("A") {
      direction : input;
      related_power_pin : "VDDL";
      related_ground_pin : "VGND";
      input_signal_level : "VDDL";
      level_shifter_data_pin : true;
      capacitance : 0.002684024;
      rise_capacitance : 0.002684024;
      fall_capacitance : 0.002527583;
      max_transition : 1500;
    }
    pin ("X") {
      direction : output;
      function : "A";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("lsup_x1_7x7") {
          values ("175.4587, 175.5929, 175.8316, 176.2721, 177.0073, 178.0469, 179.6557", \
                  "181.0481, 181.1708, 181.4083, 181.8488, 182.5811, 183.6259, 185.2346", \
                  "195.0135, 195.1166, 195.3584, 195.801, 196.5268, 197.5746, 199.1844", \
                  "231.3135, 231.4273, 231.6694, 232.1103, 232.8416, 233.886, 235.4922", \
                  "325.513, 325.6279, 325.87, 326.3098, 327.0414, 328.0872, 329.6931", \
                  "570.0268, 570.1406, 570.3869, 570.8214, 571.5541, 572.602, 574.211", \
                  "1198.911, 1199.04, 1199.303, 1199.81, 1200.656, 1201.897, 1203.807");
        }
        rise_transition ("lsup_x1_7x7") {
          values ("0.8574987, 0.9634164, 1.14279, 1.469196, 1.974957, 2.661659, 3.869431", \
                  "0.8563619, 0.9639227, 1.146368, 1.473104, 1.981626, 2.677035, 3.889463", \
                  "0.8580229, 0.9675858, 1.146597, 1.469529, 1.982065, 2.675939, 3.910898", \
                  "0.8583251, 0.9685952, 1.142698, 1.470213, 1.979181, 2.672778, 3.908549", \
                  "0.8538949, 0.9710779, 1.143438, 1.471542, 1.979272, 2.680998, 3.900994", \
                  "0.8572116, 0.9694389, 1.146514, 1.46933, 1.979101, 2.680886, 3.888321", \
                  "1.066487, 1.178384, 1.385887, 1.761007, 2.378741, 3.203957, 4.56814");
        }
        cell_fall ("lsup_x1_7x7") {
          values ("344.1566, 344.3027, 344.5465, 344.9731, 345.6522, 346.5924, 348.0191", \
                  "348.8363, 349.0142, 349.2639, 349.6811, 350.361, 351.304, 352.7269", \
                  "360.5628, 360.7016, 360.9457, 361.3731, 362.0526, 362.9929, 364.3977", \
                  "391.3025, 391.4022, 391.6503, 392.0752, 392.7562, 393.6907, 395.1163", \
                  "471.8974, 472.0039, 472.2505, 472.6769, 473.3578, 474.2789, 475.7148", \
                  "679.5077, 679.6639, 679.9104, 680.3313, 681.0142, 681.9465, 683.379", \
                  "1111.662, 1111.824, 1112.066, 1112.511, 1113.195, 1114.164, 1115.601");
        }
        fall_transition ("lsup_x1_7x7") {
          values ("1.260608, 1.329321, 1.447895, 1.65967, 2.006945, 2.508617, 3.307698", \
                  "1.264218, 1.332873, 1.453556, 1.672309, 2.026653, 2.528738, 3.319948", \
                  "1.298382, 1.34203, 1.456945, 1.664608, 2.018075, 2.537055, 3.337427", \
                  "1.264586, 1.342069, 1.44697, 1.666325, 2.026325, 2.523404, 3.347784", \
                  "1.258922, 1.347513, 1.458246, 1.670766, 2.024077, 2.535762, 3.339361", \
                  "1.265, 1.342064, 1.448369, 1.671739, 2.02931, 2.528445, 3.352112", \
                  "1.298505, 1.392217, 1.499112, 1.716895, 2.080006, 2.592074, 3.439457");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power ("lsup_x1_7x7") {
          values ("0.08071321, 0.08446779, 0.08360815, 0.08272887, 0.08173096, 0.08068247, 0.07985019", \
                  "0.08377339, 0.08458577, 0.08374043, 0.08286594, 0.08185455, 0.08079728, 0.07994483", \
                  "0.08382375, 0.08504961, 0.08405182, 0.08327114, 0.08206754, 0.08100776, 0.08013374", \
                  "0.08395214, 0.08523733, 0.08435396, 0.08346934, 0.08231176, 0.08123855, 0.080368", \
                  "0.08425317, 0.08564975, 0.08499421, 0.08459653, 0.08317429, 0.08173106, 0.08100081", \
                  "0.08490486, 0.08811328, 0.08598215, 0.08494708, 0.08406169, 0.0829646, 0.08195028", \
                  "0.1142072, 0.1165224, 0.1158534, 0.1140958, 0.1127466, 0.1112628, 0.1098704");
        }
        fall_power ("lsup_x1_7x7") {
          values ("0.2020579, 0.2129569, 0.2115223, 0.2098475, 0.2074234, 0.2047642, 0.2029393", \
                  "0.2095036, 0.2130825, 0.2116474, 0.2099631, 0.2075224, 0.2048531, 0.2030208", \
                  "0.2098132, 0.2134511, 0.2119789, 0.2102807, 0.2078464, 0.2051867, 0.2033579", \
                  "0.209568, 0.2144593, 0.2124223, 0.2108745, 0.2081572, 0.2055812, 0.2038568", \
                  "0.2098385, 0.2154862, 0.2133641, 0.2114425, 0.2090425, 0.206532, 0.2046966", \
                  "0.2107, 0.2173504, 0.2164246, 0.2134368, 0.2121187, 0.208603, 0.2066335", \
                  "0.2205849, 0.2281925, 0.2265516, 0.225549, 0.2219, 0.2209216, 0.2176988");
        }
      }
    }
  }
  cell ("isolo_x1") {
    area : 27.5264;
    is_isolation_cell : true;
    pg_pin ("VDDL") {
      voltage_name : "VDDL";
      pg_type : "primary_power";
    }
    pg_pin ("VPWR") {
      voltage_name : "VPWR";
      pg_type : "primary_power";
    }
    pg_pin ("VGND") {
      voltage_name : "VGND";
      pg_type : "primary_ground";
    }
    leakage_power () {
      when : "!A&!SLEEP";
      value : 0.0002294933;
    }
    leakage_power () {
      when : "!A&SLEEP";
      value : 0.0002705419;
    }
    leakage_power () {
      when : "A&!SLEEP";
      value : 0.00029935;
    }
    leakage_power () {
      when : "A&SLEEP";
      value : 0.0003060781;
    }
    cell_leakage_power : 0.0002763658;
    pin ("A") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      input_signal_level : "VPWR";
      isolation_cell_data_pin : true;
      capacitance : 0.002093292;
      rise_capacitance : 0.002093292;
      fall_capacitance : 0.002072893;
      max_transition : 1500;
    }
    pin ("SLEEP") {
      direction : input;
      related_power_pin : "VDDL";
      related_ground_pin : "VGND";
      isolation_cell_enable_pin : true;
      capacitance : 0.002623079;
      rise_capacitance : 0.002623079;
      fall_capacitance : 0.002622903;
      max_transition : 1500;
    }
    pin ("X") {
      direction : output;
      function : "A & !SLEEP";
      related_power_pin : "VDDL";
      related_ground_pin : "VGND";
      max_capacitance : 0.02;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("inv_lv_x1_7x7") {
          values ("329.3186, 350.2368, 391.3371, 466.8319, 595.17, 847.5359, 1279.712", \
                  "329.2742, 350.1597, 391.22, 466.5729, 594.6223, 846.6624, 1278.766", \
                  "326.6318, 347.3929, 388.1503, 463.0668, 590.7134, 842.6881, 1275.175", \
                  "314.2149, 334.8845, 375.5184, 450.4656, 578.3144, 830.708, 1263.82", \
                  "277.615, 298.3706, 339.1847, 414.2808, 542.2901, 794.884, 1228.087", \
                  "164.6971, 185.4772, 226.3387, 301.5056, 429.6426, 682.5582, 1116.17", \
                  "-144.863, -124.1773, -83.47667, -8.525696, 119.3592, 372.0775, 806.1225");
        }
        rise_transition ("inv_lv_x1_7x7") {
          values ("173.4173, 198.7606, 249.4786, 344.6273, 509.6073, 839.6221, 1410.841", \
                  "173.429, 198.771, 249.487, 344.6333, 509.6114, 839.6245, 1410.842", \
                  "173.4494, 198.7978, 249.5084, 344.6486, 509.6216, 839.6307, 1410.846", \
                  "173.4409, 198.7562, 249.4886, 344.6646, 509.6471, 839.6463, 1410.855", \
                  "173.457, 198.7369, 249.4681, 344.6589, 509.6564, 839.6644, 1410.878", \
                  "173.4831, 198.8484, 249.6105, 344.9496, 510.0622, 840.0413, 1411.044", \
                  "173.6313, 198.9637, 249.6639, 344.8162, 509.8288, 839.9351, 1411.366");
        }
        cell_fall ("inv_lv_x1_7x7") {
          values ("626.8402, 633.8253, 645.678, 663.2192, 686.2217, 720.7283, 768.4263", \
                  "622.5866, 629.5727, 641.4328, 658.9898, 682.0093, 716.5326, 764.2487", \
                  "628.2442, 635.1728, 646.9572, 664.4326, 687.39, 721.8724, 769.5745", \
                  "661.9625, 668.6612, 680.3731, 697.781, 720.6802, 755.1192, 802.7975", \
                  "761.2713, 767.8787, 779.6069, 797.0196, 819.9368, 854.3538, 902.0257", \
                  "1025.163, 1031.784, 1043.514, 1060.922, 1083.829, 1118.275, 1165.979", \
                  "1732, 1738.78, 1750.487, 1767.867, 1790.76, 1825.235, 1872.983");
        }
        fall_transition ("inv_lv_x1_7x7") {
          values ("101.9081, 104.1059, 108.1762, 115.2153, 127.0619, 151.9955, 199.3549", \
                  "101.9085, 104.1064, 108.177, 115.2196, 127.0765, 152.0178, 199.3702", \
                  "101.9189, 104.1155, 108.1851, 115.2298, 127.0928, 152.0278, 199.3665", \
                  "101.9163, 104.1322, 108.2027, 115.2568, 127.1168, 152.0606, 199.3949", \
                  "101.921, 104.1557, 108.2398, 115.2778, 127.1337, 152.048, 199.3845", \
                  "101.9272, 104.1618, 108.279, 115.3453, 127.1942, 152.0898, 199.4012", \
                  "101.9612, 104.3819, 108.5278, 115.6179, 127.463, 152.3315, 199.5104");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VDDL";
        rise_power ("inv_lv_x1_7x7") {
          values ("0.0009170446, 0.0009213491, 0.000928211, 0.0009374425, 0.000947449, 0.0009567679, 0.0009612745", \
                  "0.0009169569, 0.0009211509, 0.000927899, 0.0009367075, 0.0009458646, 0.0009542506, 0.0009585732", \
                  "0.0009157165, 0.0009195054, 0.0009253113, 0.0009328092, 0.000940806, 0.0009490547, 0.0009545387", \
                  "0.0009090366, 0.0009123203, 0.0009184842, 0.0009257504, 0.0009344514, 0.0009440047, 0.0009513499", \
                  "0.0009042192, 0.0009078633, 0.0009139334, 0.0009220619, 0.0009310666, 0.0009410865, 0.0009485383", \
                  "0.0008992037, 0.0009029549, 0.0009089177, 0.0009168583, 0.0009257768, 0.0009358019, 0.0009441056", \
                  "0.0008880248, 0.000891552, 0.0008970947, 0.0009045208, 0.0009129303, 0.0009228579, 0.000931782");
        }
        fall_power ("inv_lv_x1_7x7") {
          values ("0.001641244, 0.00167833, 0.001686027, 0.00169553, 0.001705524, 0.001716404, 0.001721736", \
                  "0.001633658, 0.001647388, 0.001655085, 0.001664554, 0.001674332, 0.001684765, 0.001689775", \
                  "0.001605433, 0.001619196, 0.00162665, 0.001635816, 0.001645233, 0.001655281, 0.001660129", \
                  "0.001587816, 0.001602043, 0.0016093, 0.001618232, 0.001627485, 0.00163757, 0.001642563", \
                  "0.001577142, 0.001592114, 0.001599623, 0.001608551, 0.001617905, 0.001628505, 0.00163416", \
                  "0.001568934, 0.001586186, 0.001593335, 0.001602063, 0.001611238, 0.001622079, 0.001628608", \
                  "0.001563171, 0.001583188, 0.001589891, 0.001597854, 0.001606079, 0.001616214, 0.00162316");
        }
      }
      timing () {
        related_pin : "SLEEP";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("inv_lv_x1_7x7") {
          values ("691.9075, 712.5768, 753.2402, 828.0933, 955.8043, 1208.223, 1641.879", \
                  "695.8686, 716.5348, 757.187, 832.0255, 959.7305, 1212.142, 1645.794", \
                  "706.086, 726.7657, 767.4333, 842.2957, 970.0086, 1222.419, 1656.067", \
                  "734.4758, 755.1277, 795.7934, 870.6697, 998.407, 1250.822, 1684.475", \
                  "812.8637, 833.4934, 874.149, 948.9989, 1076.719, 1329.147, 1762.789", \
                  "1022.447, 1043.08, 1083.735, 1158.571, 1286.267, 1538.693, 1972.273", \
                  "1585.46, 1606.243, 1646.85, 1721.614, 1849.212, 2101.528, 2535.054");
        }
        rise_transition ("inv_lv_x1_7x7") {
          values ("173.422, 198.764, 249.4804, 344.6279, 509.6074, 839.6221, 1410.841", \
                  "173.4338, 198.7744, 249.4888, 344.6339, 509.6115, 839.6245, 1410.842", \
                  "173.4533, 198.8007, 249.5098, 344.6491, 509.6216, 839.6307, 1410.846", \
                  "173.415, 198.7595, 249.4774, 344.6652, 509.6479, 839.6465, 1410.855", \
                  "173.4163, 198.7623, 249.4765, 344.6286, 509.6532, 839.6828, 1410.879", \
                  "173.418, 198.7676, 249.4758, 344.6283, 509.6368, 839.6984, 1410.895", \
                  "173.4198, 198.7823, 249.4953, 344.6284, 509.6056, 839.6912, 1410.904");
        }
        cell_fall ("inv_lv_x1_7x7") {
          values ("612.0753, 618.8177, 630.2759, 647.2677, 669.6206, 703.3101, 750.0859", \
                  "617.6033, 624.3447, 635.8038, 652.7966, 675.1505, 708.84, 755.6157", \
                  "631.189, 637.9258, 649.3728, 666.354, 688.6948, 722.3741, 769.1459", \
                  "666.0201, 672.6887, 684.1254, 701.095, 723.4344, 757.108, 803.872", \
                  "757.0502, 763.7075, 775.1483, 792.1122, 814.4459, 848.1233, 894.8941", \
                  "994.746, 1001.454, 1012.882, 1029.84, 1052.173, 1085.847, 1132.622", \
                  "1546.116, 1552.771, 1564.205, 1581.124, 1603.453, 1637.158, 1683.947");
        }
        fall_transition ("inv_lv_x1_7x7") {
          values ("98.50893, 100.6876, 104.7353, 111.7623, 123.598, 148.4121, 195.3908", \
                  "98.50998, 100.6884, 104.7348, 111.7594, 123.5918, 148.4041, 195.3845", \
                  "98.51737, 100.6942, 104.7407, 111.7612, 123.5914, 148.3942, 195.3681", \
                  "98.51722, 100.7171, 104.7537, 111.7951, 123.6378, 148.4352, 195.4104", \
                  "98.51709, 100.7333, 104.7747, 111.8154, 123.673, 148.4797, 195.4335", \
                  "98.52182, 100.7751, 104.8209, 111.8643, 123.7018, 148.5039, 195.4689", \
                  "98.5926, 100.864, 104.9805, 112.018, 123.8242, 148.6688, 195.5497");
        }
      }
      internal_power () {
        related_pin : "SLEEP";
        related_pg_pin : "VDDL";
        rise_power ("inv_lv_x1_7x7") {
          values ("0.002062737, 0.002066297, 0.002071905, 0.002079322, 0.002087602, 0.002097227, 0.002106146", \
                  "0.002060026, 0.002063585, 0.002069162, 0.002076537, 0.0020848, 0.002094406, 0.002103314", \
                  "0.00205439, 0.002057972, 0.002063574, 0.002071003, 0.002079277, 0.002088872, 0.002097765", \
                  "0.002044222, 0.00204783, 0.002053449, 0.002061025, 0.002069353, 0.002078932, 0.002087829", \
                  "0.0020312, 0.002034748, 0.002040371, 0.002047795, 0.00205626, 0.002066021, 0.002074849", \
                  "0.002015168, 0.002018607, 0.002024191, 0.002031577, 0.002039936, 0.002049633, 0.002058354", \
                  "0.001996965, 0.002000537, 0.002005983, 0.002013139, 0.002021062, 0.002030457, 0.002038861");
        }
        fall_power ("inv_lv_x1_7x7") {
          values ("0.001243018, 0.00124724, 0.001254115, 0.001263452, 0.001273495, 0.001283126, 0.001289153", \
                  "0.001241703, 0.001245899, 0.001252769, 0.001262108, 0.001272158, 0.00128181, 0.00128778", \
                  "0.001237669, 0.001241851, 0.001248694, 0.00125801, 0.001268037, 0.001277678, 0.001283642", \
                  "0.001227291, 0.001231351, 0.001238145, 0.001247378, 0.001257312, 0.00126682, 0.001272733", \
                  "0.001207464, 0.001211421, 0.001218185, 0.001227355, 0.001237146, 0.001246507, 0.001252398", \
                  "0.001184704, 0.001188667, 0.001195382, 0.001204471, 0.001214205, 0.001223651, 0.001229708", \
                  "0.001166277, 0.001169891, 0.001176359, 0.001185033, 0.001194403, 0.001203935, 0.00121061");
        }
      }
    }
  }
}
