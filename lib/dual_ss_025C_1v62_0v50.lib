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
      value : 0.0002294939;
    }
    leakage_power () {
      when : "!A&SLEEP";
      value : 0.0002705416;
    }
    leakage_power () {
      when : "A&!SLEEP";
      value : 0.0002993483;
    }
    leakage_power () {
      when : "A&SLEEP";
      value : 0.0003060778;
    }
    cell_leakage_power : 0.0002763654;
    pin ("A") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      input_signal_level : "VPWR";
      isolation_cell_data_pin : true;
      capacitance : 0.002072389;
      rise_capacitance : 0.002072389;
      fall_capacitance : 0.002052036;
      max_transition : 1500;
    }
    pin ("SLEEP") {
      direction : input;
      related_power_pin : "VDDL";
      related_ground_pin : "VGND";
      isolation_cell_enable_pin : true;
      capacitance : 0.002607913;
      rise_capacitance : 0.002607913;
      fall_capacitance : 0.002607738;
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
          values ("329.1952, 350.1067, 391.1967, 466.6727, 594.9658, 847.2409, 1279.35", \
                  "329.1309, 350.0031, 391.0438, 466.3695, 594.3745, 846.3522, 1278.415", \
                  "326.4075, 347.155, 387.8966, 462.7975, 590.4303, 842.3835, 1274.847", \
                  "313.9455, 334.6108, 375.2348, 450.1823, 578.0244, 830.3996, 1263.485", \
                  "277.2581, 298.0074, 338.8163, 413.9069, 541.9099, 794.4864, 1227.663", \
                  "164.3574, 185.1251, 225.9665, 301.1009, 429.1888, 682.0673, 1115.657", \
                  "-145.4104, -124.7366, -84.04641, -9.10605, 118.7583, 371.4408, 805.42");
        }
        rise_transition ("inv_lv_x1_7x7") {
          values ("174.2244, 199.5682, 250.2867, 345.4357, 510.4158, 840.4307, 1411.649", \
                  "174.2361, 199.5785, 250.295, 345.4417, 510.4199, 840.4332, 1411.651", \
                  "174.2574, 199.6054, 250.3162, 345.4568, 510.4301, 840.4394, 1411.655", \
                  "174.2485, 199.5647, 250.2964, 345.4736, 510.4558, 840.4548, 1411.664", \
                  "174.2665, 199.5442, 250.2764, 345.4672, 510.4653, 840.4726, 1411.687", \
                  "174.2335, 199.5908, 250.3361, 345.6417, 510.7689, 840.7809, 1411.839", \
                  "174.4181, 199.7447, 250.4396, 345.5806, 510.5719, 840.6357, 1412.03");
        }
        cell_fall ("inv_lv_x1_7x7") {
          values ("621.1894, 628.0916, 639.8157, 657.1882, 680.0074, 714.3198, 761.873", \
                  "617.2479, 624.1537, 635.8853, 653.2736, 676.1097, 710.4395, 758.0112", \
                  "623.2653, 630.1127, 641.7678, 659.0814, 681.8568, 716.1463, 763.7044", \
                  "657.2335, 663.8606, 675.4429, 692.6875, 715.3951, 749.6459, 797.1835", \
                  "756.6601, 763.2067, 774.798, 792.0529, 814.769, 849.0087, 896.5421", \
                  "1020.641, 1027.175, 1038.775, 1056.026, 1078.746, 1113, 1160.568", \
                  "1727.531, 1734.241, 1745.832, 1763.027, 1785.743, 1820.021, 1867.615");
        }
        fall_transition ("inv_lv_x1_7x7") {
          values ("101.5575, 103.7419, 107.7954, 114.8262, 126.6923, 151.6979, 199.1762", \
                  "101.5581, 103.7426, 107.7964, 114.8308, 126.7069, 151.7193, 199.1902", \
                  "101.5677, 103.7512, 107.8047, 114.8417, 126.7211, 151.7278, 199.1857", \
                  "101.5669, 103.7733, 107.8184, 114.8664, 126.758, 151.7622, 199.217", \
                  "101.5678, 103.7866, 107.859, 114.904, 126.7593, 151.7604, 199.2034", \
                  "101.5716, 103.8398, 107.8733, 114.9476, 126.793, 151.7739, 199.2236", \
                  "101.6342, 103.9623, 108.0732, 115.1073, 127.1357, 151.9906, 199.3276");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VDDL";
        rise_power ("inv_lv_x1_7x7") {
          values ("0.0008790119, 0.0008832994, 0.0008901323, 0.0008993077, 0.0009091787, 0.0009182293, 0.0009225435", \
                  "0.0008789505, 0.0008831043, 0.0008897968, 0.0008985254, 0.0009075493, 0.0009157509, 0.0009199542", \
                  "0.0008776011, 0.0008813529, 0.000887114, 0.0008945689, 0.0009025243, 0.0009107089, 0.0009161228", \
                  "0.0008709655, 0.0008742445, 0.0008800243, 0.0008876494, 0.0008963297, 0.0009058269, 0.000913092", \
                  "0.0008662413, 0.0008698712, 0.0008759222, 0.000884033, 0.0008930159, 0.00090298, 0.0009103529", \
                  "0.0008613468, 0.000865052, 0.0008709961, 0.0008789252, 0.0008878126, 0.0008977935, 0.0009060307", \
                  "0.0008502759, 0.0008537772, 0.0008593059, 0.0008667262, 0.0008751121, 0.0008850289, 0.0008939165");
        }
        fall_power ("inv_lv_x1_7x7") {
          values ("0.001665881, 0.001702791, 0.001710475, 0.001719947, 0.001729855, 0.001740568, 0.001745775", \
                  "0.001659068, 0.001672811, 0.001680495, 0.00168993, 0.001699622, 0.001709914, 0.001714829", \
                  "0.001631917, 0.001645695, 0.001653137, 0.001662283, 0.001671631, 0.001681568, 0.001686343", \
                  "0.00161505, 0.001629304, 0.00163655, 0.001645466, 0.001654654, 0.001664654, 0.001669588", \
                  "0.001604753, 0.00162, 0.001627246, 0.001636157, 0.001645472, 0.001656005, 0.001661595", \
                  "0.001596807, 0.001614067, 0.001621212, 0.001629914, 0.001639055, 0.001649833, 0.001656313", \
                  "0.001591223, 0.00161126, 0.001617945, 0.001625885, 0.001634063, 0.001644157, 0.001651066");
        }
      }
      timing () {
        related_pin : "SLEEP";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("inv_lv_x1_7x7") {
          values ("692.9142, 713.5776, 754.234, 829.0814, 956.7901, 1209.209, 1642.87", \
                  "696.8766, 717.535, 758.1806, 833.0161, 960.7185, 1213.132, 1646.788", \
                  "707.1266, 727.7884, 768.439, 843.2921, 971.0019, 1223.415, 1657.068", \
                  "735.4951, 756.1396, 796.8001, 871.6685, 999.4042, 1251.819, 1685.477", \
                  "813.8823, 834.5027, 875.1554, 950.0005, 1077.717, 1330.147, 1763.793", \
                  "1023.463, 1044.086, 1084.737, 1159.567, 1287.263, 1539.689, 1973.273", \
                  "1586.493, 1607.272, 1647.878, 1722.631, 1850.234, 2102.551, 2536.077");
        }
        rise_transition ("inv_lv_x1_7x7") {
          values ("174.2292, 199.5716, 250.2885, 345.4363, 510.4159, 840.4307, 1411.649", \
                  "174.2409, 199.582, 250.2968, 345.4423, 510.42, 840.4332, 1411.651", \
                  "174.2617, 199.6083, 250.3177, 345.4574, 510.4302, 840.4394, 1411.655", \
                  "174.2216, 199.5668, 250.2848, 345.4738, 510.4557, 840.4548, 1411.664", \
                  "174.2233, 199.57, 250.2846, 345.4367, 510.4622, 840.4934, 1411.687", \
                  "174.2236, 199.5746, 250.2859, 345.4362, 510.4453, 840.5071, 1411.704", \
                  "174.2247, 199.5925, 250.3028, 345.4398, 510.4163, 840.4986, 1411.713");
        }
        cell_fall ("inv_lv_x1_7x7") {
          values ("608.5587, 615.2227, 626.5578, 643.3887, 665.5674, 699.072, 745.7075", \
                  "614.0859, 620.7496, 632.0848, 648.9166, 671.0963, 704.6009, 751.2358", \
                  "627.6738, 634.3343, 645.6592, 662.4778, 684.6456, 718.1376, 764.7715", \
                  "662.5171, 669.1091, 680.4206, 697.2311, 719.3938, 752.8743, 799.5041", \
                  "753.5626, 760.133, 771.4441, 788.2504, 810.4142, 843.904, 890.5335", \
                  "991.2983, 997.9149, 1009.221, 1026.026, 1048.167, 1081.669, 1128.316", \
                  "1543.032, 1549.627, 1560.918, 1577.695, 1599.854, 1633.364, 1680.018");
        }
        fall_transition ("inv_lv_x1_7x7") {
          values ("98.15889, 100.3244, 104.3554, 111.3731, 123.2247, 148.1064, 195.2023", \
                  "98.16005, 100.3253, 104.3549, 111.37, 123.2186, 148.0985, 195.1959", \
                  "98.16763, 100.3322, 104.3594, 111.3737, 123.2189, 148.0893, 195.1794", \
                  "98.16931, 100.3549, 104.3744, 111.4045, 123.2621, 148.1368, 195.2263", \
                  "98.16949, 100.3471, 104.4098, 111.426, 123.2999, 148.1498, 195.2314", \
                  "98.16946, 100.4088, 104.4198, 111.4778, 123.3313, 148.1955, 195.2779", \
                  "98.22888, 100.5036, 104.6683, 111.6884, 123.5209, 148.3854, 195.3039");
        }
      }
      internal_power () {
        related_pin : "SLEEP";
        related_pg_pin : "VDDL";
        rise_power ("inv_lv_x1_7x7") {
          values ("0.002025117, 0.002028662, 0.002034253, 0.002041653, 0.002049925, 0.002059549, 0.002068477", \
                  "0.002022408, 0.002025943, 0.002031507, 0.002038874, 0.002047127, 0.002056735, 0.002065652", \
                  "0.002016882, 0.002020408, 0.00202596, 0.002033359, 0.002041626, 0.002051223, 0.002060123", \
                  "0.002006646, 0.002010238, 0.002015836, 0.002023396, 0.002031714, 0.002041294, 0.0020502", \
                  "0.001993642, 0.001997169, 0.00200278, 0.002010189, 0.002018646, 0.002028406, 0.002037244", \
                  "0.001977604, 0.001981051, 0.001986622, 0.001993991, 0.002002344, 0.00201204, 0.00202077", \
                  "0.001959404, 0.00196297, 0.001968394, 0.001975537, 0.00198346, 0.001992854, 0.002001262");
        }
        fall_power ("inv_lv_x1_7x7") {
          values ("0.001275665, 0.001279883, 0.001286757, 0.001296092, 0.001306124, 0.001315728, 0.001321714", \
                  "0.00127435, 0.001278546, 0.001285413, 0.00129475, 0.001304789, 0.001314413, 0.001320342", \
                  "0.001270332, 0.001274517, 0.001281361, 0.001290672, 0.001300691, 0.001310299, 0.001316225", \
                  "0.001260005, 0.001264065, 0.001270857, 0.00128009, 0.001290005, 0.001299459, 0.001305345", \
                  "0.001240227, 0.00124416, 0.001250923, 0.001260086, 0.001269865, 0.001279194, 0.00128504", \
                  "0.001217454, 0.001221387, 0.001228111, 0.001237183, 0.001246902, 0.00125631, 0.001262334", \
                  "0.001198946, 0.00120256, 0.001209023, 0.001217683, 0.001227032, 0.001236541, 0.001243184");
        }
      }
    }
  }
}
