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
  default_max_transition : 1.5;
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
      capacitance : 0.003146407;
      rise_capacitance : 0.003144682;
      fall_capacitance : 0.003146407;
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
          values ("173.9403, 193.8813, 233.205, 306.0047, 431.1578, 680.3843, 1110.965", \
                  "175.9362, 196.2081, 236.0261, 309.3947, 435.0404, 684.6672, 1115.488", \
                  "183.789, 204.2689, 244.5661, 318.6689, 445.1004, 695.4911, 1126.836", \
                  "210.5673, 230.9808, 271.2948, 345.7069, 472.8621, 724.2927, 1156.577", \
                  "288.295, 308.5234, 348.5696, 422.7236, 549.8879, 801.8332, 1235.031", \
                  "498.1757, 518.0901, 557.6616, 631.2732, 757.9507, 1009.569, 1442.886", \
                  "969.7136, 1012.727, 1084.695, 1188.223, 1320.498, 1571.125, 2003.778");
        }
        rise_transition ("inv_lv_x1_7x7") {
          values ("146.1373, 171.5243, 222.2992, 317.5037, 482.5263, 812.5732, 1383.81", \
                  "146.1515, 171.5364, 222.3085, 317.5101, 482.5306, 812.5758, 1383.811", \
                  "146.1444, 171.5286, 222.3262, 317.5264, 482.5412, 812.5821, 1383.815", \
                  "146.1408, 171.5171, 222.2996, 317.5334, 482.5688, 812.5981, 1383.824", \
                  "146.1291, 171.5182, 222.294, 317.5233, 482.5769, 812.6159, 1383.846", \
                  "162.5344, 182.4784, 226.2883, 317.5028, 482.5704, 812.6273, 1383.85", \
                  "373.5198, 385.108, 403.2396, 439.1846, 542.1321, 820.3507, 1383.869");
        }
        cell_fall ("inv_lv_x1_7x7") {
          values ("17.61963, 19.38981, 22.89274, 29.39222, 40.57885, 62.86842, 101.3869", \
                  "23.15454, 24.93396, 28.44688, 34.95462, 46.14663, 68.43614, 106.9567", \
                  "37.01551, 38.8072, 42.33734, 48.86457, 60.07366, 82.37956, 120.9004", \
                  "73.16238, 74.95814, 78.50333, 85.0549, 96.29183, 118.6249, 157.1666", \
                  "159.1965, 163.1137, 169.5762, 178.7066, 190.3924, 212.7513, 251.323", \
                  "335.8443, 346.3466, 363.5994, 387.8213, 416.9693, 454.2277, 495.513", \
                  "683.733, 711.7463, 757.8111, 822.4229, 899.9314, 998.4558, 1101.151");
        }
        fall_transition ("inv_lv_x1_7x7") {
          values ("14.32961, 16.79368, 21.72083, 30.95964, 46.97193, 78.99902, 134.4319", \
                  "14.32994, 16.79372, 21.72097, 30.95967, 46.97338, 78.99871, 134.4304", \
                  "14.32994, 16.7937, 21.72122, 30.95958, 46.97348, 78.99921, 134.4293", \
                  "15.57679, 17.61556, 22.01089, 30.95953, 46.9733, 79.0013, 134.4291", \
                  "35.23412, 36.14271, 37.59575, 41.55699, 52.18407, 79.71813, 134.4302", \
                  "97.28594, 99.03706, 101.821, 105.467, 109.4225, 117.1846, 150.2893", \
                  "269.3828, 273.0964, 278.7706, 285.9624, 293.5269, 301.7331, 308.8473");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VDDL";
        rise_power ("inv_lv_x1_7x7") {
          values ("0.0006326266, 0.0006340461, 0.0006357969, 0.000637427, 0.0006386099, 0.0006394368, 0.0006398753", \
                  "0.0006236038, 0.0006261546, 0.000629545, 0.0006329973, 0.0006357085, 0.0006377441, 0.0006388919", \
                  "0.000610119, 0.0006135165, 0.0006185737, 0.0006244093, 0.0006295754, 0.0006339238, 0.0006366247", \
                  "0.000594722, 0.0005980782, 0.0006034965, 0.0006106582, 0.0006182596, 0.0006257793, 0.0006312812", \
                  "0.0005802732, 0.0005833197, 0.0005882369, 0.0005950318, 0.0006029505, 0.0006123687, 0.0006209104", \
                  "0.000568483, 0.0005710172, 0.0005751362, 0.0005808943, 0.0005880287, 0.0005969038, 0.0006060037", \
                  "0.0005630702, 0.0005645674, 0.0005671575, 0.0005711778, 0.0005763617, 0.0005836657, 0.0005914789");
        }
        fall_power ("inv_lv_x1_7x7") {
          values ("-4.352684e-06, -3.947207e-06, -3.561382e-06, -3.211325e-06, -2.94941e-06, -2.754312e-06, -2.659349e-06", \
                  "-6.851564e-06, -6.074281e-06, -5.136706e-06, -4.249721e-06, -3.628491e-06, -3.148407e-06, -2.865382e-06", \
                  "-1.244373e-05, -1.081903e-05, -8.766491e-06, -6.775789e-06, -5.251886e-06, -4.100863e-06, -3.43957e-06", \
                  "-2.304804e-05, -2.029157e-05, -1.650125e-05, -1.246668e-05, -9.121424e-06, -6.466878e-06, -4.823757e-06", \
                  "-3.771993e-05, -3.446767e-05, -2.943129e-05, -2.322325e-05, -1.724433e-05, -1.182184e-05, -8.183667e-06", \
                  "-5.086272e-05, -4.820215e-05, -4.377307e-05, -3.74887e-05, -3.01747e-05, -2.195165e-05, -1.53077e-05", \
                  "-5.568775e-05, -5.434789e-05, -5.189644e-05, -4.794803e-05, -4.254716e-05, -3.499009e-05, -2.690609e-05");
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
      value : 0.05467549;
    }
    leakage_power () {
      when : "A";
      value : 0.02751331;
    }
    cell_leakage_power : 0.0410944;
    pin ("A") {
      direction : input;
      related_power_pin : "VDDL";
      related_ground_pin : "VGND";
      input_signal_level : "VDDL";
      level_shifter_data_pin : true;
      capacitance : 0.00267902;
      rise_capacitance : 0.00267902;
      fall_capacitance : 0.00252528;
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
          values ("175.6948, 175.8282, 176.0672, 176.508, 177.2426, 178.2827, 179.8927", \
                  "181.2851, 181.4051, 181.6443, 182.0874, 182.8172, 183.856, 185.469", \
                  "195.2512, 195.3547, 195.5944, 196.0386, 196.7661, 197.8128, 199.4246", \
                  "231.5529, 231.6678, 231.9087, 232.3491, 233.0793, 234.1257, 235.7326", \
                  "325.7489, 325.8621, 326.1057, 326.5441, 327.2731, 328.3185, 329.9343", \
                  "570.2419, 570.3594, 570.6002, 571.0365, 571.7687, 572.8103, 574.4305", \
                  "1199.138, 1199.267, 1199.532, 1200.04, 1200.886, 1202.128, 1204.036");
        }
        rise_transition ("lsup_x1_7x7") {
          values ("0.8599511, 0.9602572, 1.14452, 1.468455, 1.97559, 2.662405, 3.871079", \
                  "0.8565932, 0.9773785, 1.141895, 1.471461, 1.979369, 2.683674, 3.897733", \
                  "0.8597967, 0.9680425, 1.148211, 1.471639, 1.983295, 2.66905, 3.906884", \
                  "0.8563188, 0.9698255, 1.144159, 1.472703, 1.979625, 2.675871, 3.905274", \
                  "0.8577401, 0.9689225, 1.144127, 1.473424, 1.980011, 2.689505, 3.891444", \
                  "0.859326, 0.9598294, 1.145757, 1.473323, 1.982249, 2.69459, 3.901433", \
                  "1.067486, 1.185575, 1.387162, 1.761536, 2.381265, 3.206005, 4.549112");
        }
        cell_fall ("lsup_x1_7x7") {
          values ("344.9016, 345.0455, 345.2912, 345.7187, 346.3978, 347.3385, 348.7669", \
                  "349.6153, 349.7612, 349.9995, 350.4257, 351.112, 352.045, 353.4809", \
                  "361.3017, 361.4475, 361.6864, 362.1177, 362.8007, 363.7338, 365.1568", \
                  "392.0495, 392.1476, 392.4017, 392.823, 393.5035, 394.4418, 395.8715", \
                  "472.6632, 472.7637, 473.003, 473.4339, 474.1098, 475.0485, 476.473", \
                  "680.2182, 680.3738, 680.6179, 681.0444, 681.729, 682.66, 684.0854", \
                  "1113.115, 1113.276, 1113.515, 1113.965, 1114.666, 1115.618, 1117.083");
        }
        fall_transition ("lsup_x1_7x7") {
          values ("1.267609, 1.331337, 1.447934, 1.66554, 2.014349, 2.514279, 3.315528", \
                  "1.312104, 1.346682, 1.461386, 1.675595, 2.026457, 2.532067, 3.331767", \
                  "1.304151, 1.339655, 1.460345, 1.66365, 2.03074, 2.537667, 3.357407", \
                  "1.268974, 1.351543, 1.450065, 1.666891, 2.031928, 2.528822, 3.356709", \
                  "1.298591, 1.357192, 1.462375, 1.672132, 2.025834, 2.541125, 3.334045", \
                  "1.267142, 1.34821, 1.463352, 1.672824, 2.032455, 2.524947, 3.322627", \
                  "1.308124, 1.398804, 1.503067, 1.724863, 2.079001, 2.594543, 3.448168");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power ("lsup_x1_7x7") {
          values ("0.08094527, 0.08473762, 0.08387586, 0.08299487, 0.08199617, 0.08094628, 0.08011292", \
                  "0.08403418, 0.08486864, 0.084013, 0.08312528, 0.08212454, 0.08106344, 0.08020356", \
                  "0.08408661, 0.08530833, 0.08431332, 0.08352296, 0.08233976, 0.08126521, 0.08039015", \
                  "0.0842151, 0.08581597, 0.0845968, 0.08370507, 0.08258009, 0.08151541, 0.08062433", \
                  "0.08451829, 0.08711995, 0.08519307, 0.08472419, 0.08334722, 0.082012, 0.08122196", \
                  "0.08517486, 0.08908154, 0.0871044, 0.08522628, 0.08431033, 0.08326901, 0.08221791", \
                  "0.1137256, 0.1168369, 0.1155988, 0.1143345, 0.1129008, 0.1115075, 0.1100351");
        }
        fall_power ("lsup_x1_7x7") {
          values ("0.2028964, 0.2138011, 0.2123661, 0.2106873, 0.2082557, 0.2055867, 0.2037512", \
                  "0.2104291, 0.213928, 0.212491, 0.2108012, 0.20835, 0.2056749, 0.2038325", \
                  "0.2106892, 0.2144125, 0.212768, 0.2110559, 0.2086537, 0.2060582, 0.2041736", \
                  "0.2104225, 0.2151919, 0.2133459, 0.2116433, 0.2089917, 0.206403, 0.2046474", \
                  "0.2110683, 0.2160668, 0.2141972, 0.2123969, 0.209928, 0.2079484, 0.2054635", \
                  "0.2115523, 0.2179055, 0.2165779, 0.2142858, 0.2124792, 0.2103902, 0.2073449", \
                  "0.2216758, 0.2297382, 0.2289173, 0.2271066, 0.2241027, 0.2202973, 0.2193344");
        }
      }
    }
  }
}
