library ("dual_tt_025C_1v80_0v50") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, "pf");
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  operating_conditions ("tt_025C_1v80_0v50") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_025C_1v80_0v50";
  voltage_map ("VDDL", 0.5);
  voltage_map ("VPWR", 1.8);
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
      value : 0.0005479896;
    }
    leakage_power () {
      when : "A";
      value : 0.001436982;
    }
    cell_leakage_power : 0.000992486;
    pin ("A") {
      direction : input;
      related_power_pin : "VDDL";
      related_ground_pin : "VGND";
      capacitance : 0.003245046;
      rise_capacitance : 0.003244807;
      fall_capacitance : 0.003245046;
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
          values ("51.22615, 57.34533, 69.32076, 91.26393, 128.6556, 202.7134, 330.3422", \
                  "54.49594, 60.63045, 72.68343, 94.80896, 132.4715, 206.8394, 334.7014", \
                  "64.98817, 71.06844, 83.05615, 105.1653, 142.9296, 217.5761, 345.772", \
                  "94.8236, 100.8032, 112.6556, 134.6182, 172.274, 246.9202, 375.3035", \
                  "173.4804, 180.4437, 192.2694, 213.9367, 251.3292, 325.7419, 454.0124", \
                  "317.4415, 335.0582, 364.5301, 406.6625, 458.1001, 533.2807, 661.1258", \
                  "529.5024, 569.6804, 638.0321, 738.725, 865.5464, 1033.618, 1213.43");
        }
        rise_transition ("inv_lv_x1_7x7") {
          values ("42.45234, 50.13239, 65.50078, 94.31368, 144.2527, 244.1323, 417.0018", \
                  "42.44933, 50.1325, 65.49869, 94.31034, 144.2555, 244.1344, 417.003", \
                  "42.44933, 50.13244, 65.49869, 94.31043, 144.2508, 244.1382, 417.0059", \
                  "42.44923, 50.13266, 65.49902, 94.31076, 144.2509, 244.1362, 417.0109", \
                  "59.85385, 64.02687, 74.19026, 97.35062, 144.2505, 244.1325, 417.0124", \
                  "154.4108, 159.3231, 166.6714, 175.5101, 194.0057, 261.4192, 417.3322", \
                  "364.2067, 380.0989, 404.871, 435.8267, 466.7689, 496.6672, 554.1891");
        }
        cell_fall ("inv_lv_x1_7x7") {
          values ("6.830011, 7.267414, 8.127663, 9.716052, 12.44196, 17.86481, 27.22911", \
                  "12.34898, 12.78834, 13.65193, 15.2449, 17.97538, 23.40247, 32.77019", \
                  "25.88104, 26.48875, 27.48946, 29.08285, 31.81656, 37.2486, 46.62107", \
                  "54.85503, 56.47768, 59.13572, 62.85518, 67.33201, 73.27213, 82.64394", \
                  "112.0151, 116.3011, 123.3057, 133.0855, 144.7805, 159.6596, 175.2129", \
                  "216.2456, 227.1335, 245.0412, 270.1823, 300.3403, 338.7051, 378.673", \
                  "391.0346, 416.8476, 460.0771, 522.1005, 598.0951, 696.2962, 799.5406");
        }
        fall_transition ("inv_lv_x1_7x7") {
          values ("3.411702, 4.02162, 5.241458, 7.528583, 11.49299, 19.4218, 33.14468", \
                  "3.411707, 4.021696, 5.241366, 7.5285, 11.49299, 19.42174, 33.14481", \
                  "5.263158, 5.557589, 6.305153, 8.043278, 11.57857, 19.42187, 33.14482", \
                  "14.37469, 14.71481, 15.26099, 15.9898, 17.17907, 21.96736, 33.53934", \
                  "39.53563, 40.19545, 41.23994, 42.59635, 44.08036, 45.76179, 48.94567", \
                  "105.111, 106.8367, 109.3975, 112.5095, 115.6449, 118.9424, 121.8383", \
                  "261.7323, 268.3204, 278.0987, 289.6825, 300.6175, 310.836, 318.4103");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VDDL";
        rise_power ("inv_lv_x1_7x7") {
          values ("0.0006163994, 0.0006199951, 0.0006250406, 0.0006303752, 0.0006347031, 0.0006380426, 0.0006399762", \
                  "0.0005995879, 0.0006035426, 0.0006098787, 0.0006175269, 0.0006249454, 0.0006316128, 0.0006359746", \
                  "0.0005833458, 0.0005871377, 0.0005930982, 0.0006010884, 0.0006100063, 0.0006199234, 0.0006277797", \
                  "0.0005693061, 0.0005724501, 0.0005775968, 0.0005846867, 0.0005930117, 0.0006034216, 0.0006136679", \
                  "0.0005606232, 0.0005627069, 0.0005663699, 0.0005717512, 0.0005784687, 0.0005873513, 0.0005969099", \
                  "0.0005657941, 0.0005662137, 0.0005672319, 0.0005692182, 0.000572412, 0.0005774998, 0.0005841911", \
                  "0.0006089734, 0.0006070037, 0.0006036539, 0.0005993179, 0.0005949516, 0.00059104, 0.0005891196");
        }
        fall_power ("inv_lv_x1_7x7") {
          values ("-1.862018e-05, -1.745524e-05, -1.606346e-05, -1.477875e-05, -1.382862e-05, -1.313401e-05, -1.274145e-05", \
                  "-2.675725e-05, -2.444227e-05, -2.148893e-05, -1.857982e-05, -1.631671e-05, -1.460099e-05, -1.359935e-05", \
                  "-4.040707e-05, -3.691268e-05, -3.197176e-05, -2.651969e-05, -2.184247e-05, -1.801385e-05, -1.565204e-05", \
                  "-5.696175e-05, -5.338124e-05, -4.765477e-05, -4.02324e-05, -3.266902e-05, -2.543577e-05, -2.041062e-05", \
                  "-6.77663e-05, -6.543381e-05, -6.133181e-05, -5.514792e-05, -4.741115e-05, -3.795964e-05, -2.971554e-05", \
                  "-6.094744e-05, -6.070548e-05, -5.993309e-05, -5.806504e-05, -5.464954e-05, -4.862599e-05, -4.105246e-05", \
                  "-9.240979e-06, -1.186687e-05, -1.606754e-05, -2.15503e-05, -2.717094e-05, -3.225895e-05, -3.461869e-05");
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
      value : 0.9008177;
    }
    leakage_power () {
      when : "A";
      value : 0.3712637;
    }
    cell_leakage_power : 0.6360407;
    pin ("A") {
      direction : input;
      related_power_pin : "VDDL";
      related_ground_pin : "VGND";
      input_signal_level : "VDDL";
      level_shifter_data_pin : true;
      capacitance : 0.002822084;
      rise_capacitance : 0.002822084;
      fall_capacitance : 0.002688363;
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
          values ("31.62321, 31.65801, 31.72839, 31.86196, 32.0947, 32.4654, 33.23123", \
                  "37.13652, 37.17306, 37.24318, 37.37673, 37.61002, 37.9807, 38.74625", \
                  "50.91856, 50.95612, 51.02621, 51.15992, 51.39273, 51.7632, 52.52968", \
                  "86.80947, 86.84665, 86.91643, 87.05019, 87.28379, 87.654, 88.42197", \
                  "177.681, 177.7181, 177.7945, 177.9402, 178.2011, 178.6036, 179.3882", \
                  "367.3177, 367.3693, 367.4689, 367.6619, 368.0183, 368.5922, 369.588", \
                  "728.6348, 728.7081, 728.8422, 729.1086, 729.5882, 730.3648, 731.7708");
        }
        rise_transition ("lsup_x1_7x7") {
          values ("0.1954243, 0.232078, 0.2977648, 0.4223802, 0.641494, 1.067824, 2.070553", \
                  "0.1966711, 0.2350015, 0.2976322, 0.4222704, 0.6410116, 1.067666, 2.07666", \
                  "0.1996138, 0.2351106, 0.2978005, 0.4224712, 0.6410983, 1.062958, 2.083224", \
                  "0.1990592, 0.2315642, 0.2984654, 0.4226693, 0.6409312, 1.063296, 2.074992", \
                  "0.239818, 0.2757382, 0.3408424, 0.4774805, 0.7174571, 1.138117, 2.136473", \
                  "0.4384335, 0.4867095, 0.5654658, 0.7400672, 1.073778, 1.608914, 2.592964", \
                  "0.8494607, 0.9073546, 1.017461, 1.229617, 1.667059, 2.401873, 3.712842");
        }
        cell_fall ("lsup_x1_7x7") {
          values ("144.3442, 144.4, 144.5027, 144.6835, 144.9862, 145.4317, 146.1482", \
                  "148.8734, 148.9349, 149.0345, 149.2176, 149.5202, 149.9627, 150.6785", \
                  "160.4742, 160.5185, 160.619, 160.8017, 161.1045, 161.5502, 162.2596", \
                  "191.2458, 191.2965, 191.3966, 191.5796, 191.8827, 192.3255, 193.0355", \
                  "270.7556, 270.8112, 270.9117, 271.0949, 271.3986, 271.8407, 272.5539", \
                  "430.3788, 430.4608, 430.5614, 430.7497, 431.0606, 431.5129, 432.2452", \
                  "666.3109, 666.407, 666.5182, 666.7351, 667.089, 667.6117, 668.4531");
        }
        fall_transition ("lsup_x1_7x7") {
          values ("0.5190461, 0.563662, 0.6231642, 0.7405162, 0.9327717, 1.214571, 1.679099", \
                  "0.5253264, 0.561029, 0.6213713, 0.7399114, 0.9331686, 1.220976, 1.685725", \
                  "0.5202447, 0.5605888, 0.6238919, 0.7367152, 0.9364643, 1.222834, 1.681359", \
                  "0.5299745, 0.5566394, 0.6211314, 0.739694, 0.9363657, 1.211905, 1.681435", \
                  "0.5280334, 0.5615668, 0.6188351, 0.7366345, 0.937131, 1.213405, 1.688504", \
                  "0.5514455, 0.5790208, 0.6445549, 0.7613815, 0.9591724, 1.257539, 1.734309", \
                  "0.6896009, 0.7180559, 0.7930739, 0.934672, 1.157535, 1.497765, 2.031416");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power ("lsup_x1_7x7") {
          values ("0.09111707, 0.1001981, 0.09925384, 0.09837695, 0.09722836, 0.09604199, 0.09531234", \
                  "0.09859354, 0.100686, 0.09969541, 0.09880675, 0.09768635, 0.09643375, 0.09570999", \
                  "0.09913595, 0.1016893, 0.1005771, 0.09959104, 0.09845837, 0.09723024, 0.09649059", \
                  "0.1002744, 0.103429, 0.1021573, 0.1011638, 0.1000474, 0.09876968, 0.09803657", \
                  "0.1286043, 0.1322775, 0.1311003, 0.1296377, 0.1280365, 0.1260018, 0.1247188", \
                  "0.298305, 0.3036713, 0.3013755, 0.2990835, 0.2959098, 0.2918926, 0.2870474", \
                  "0.7327643, 0.7419975, 0.7372977, 0.7336801, 0.7283494, 0.7209629, 0.712103");
        }
        fall_power ("lsup_x1_7x7") {
          values ("0.5624485, 0.6031393, 0.6005692, 0.5973323, 0.5916923, 0.5840995, 0.5772532", \
                  "0.5961141, 0.6037051, 0.6009803, 0.5976932, 0.5920487, 0.5844788, 0.5776322", \
                  "0.5953893, 0.604429, 0.6015231, 0.5981224, 0.5925782, 0.5849246, 0.5781573", \
                  "0.5964975, 0.6058961, 0.6030644, 0.5995118, 0.5939378, 0.5862571, 0.5804785", \
                  "0.5984572, 0.6101602, 0.6071264, 0.6031747, 0.598458, 0.5910074, 0.5831038", \
                  "0.6302413, 0.6414587, 0.6382537, 0.6351252, 0.6292672, 0.6217661, 0.6140625", \
                  "0.7947084, 0.8084747, 0.804286, 0.8008968, 0.7934811, 0.7836116, 0.7734359");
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
      value : 0.001950501;
    }
    leakage_power () {
      when : "!A&SLEEP";
      value : 0.002963178;
    }
    leakage_power () {
      when : "A&!SLEEP";
      value : 0.002272368;
    }
    leakage_power () {
      when : "A&SLEEP";
      value : 0.003148323;
    }
    cell_leakage_power : 0.002583592;
    pin ("A") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      input_signal_level : "VPWR";
      isolation_cell_data_pin : true;
      capacitance : 0.002146208;
      rise_capacitance : 0.002146208;
      fall_capacitance : 0.002131484;
      max_transition : 1500;
    }
    pin ("SLEEP") {
      direction : input;
      related_power_pin : "VDDL";
      related_ground_pin : "VGND";
      isolation_cell_enable_pin : true;
      capacitance : 0.002684937;
      rise_capacitance : 0.002684781;
      fall_capacitance : 0.002684937;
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
          values ("91.19015, 97.41571, 109.6429, 132.0196, 169.9825, 244.6694, 372.6711", \
                  "89.28396, 95.43046, 107.5414, 129.7909, 167.6909, 242.448, 370.65", \
                  "83.69925, 89.86757, 101.9919, 124.2755, 162.2142, 237.0696, 365.431", \
                  "65.79353, 72.02994, 84.24725, 106.5886, 144.5995, 219.5273, 347.974", \
                  "14.03413, 20.22453, 32.37621, 54.69018, 92.67638, 167.6048, 296.1486", \
                  "-123.3422, -117.1837, -105.0898, -82.85255, -44.94661, 29.91725, 158.4507", \
                  "-509.8695, -503.7352, -491.7311, -469.615, -431.8675, -357.1906, -228.7927");
        }
        rise_transition ("inv_lv_x1_7x7") {
          values ("50.45811, 58.12719, 73.47299, 102.2646, 152.1908, 252.062, 424.9286", \
                  "50.45601, 58.12301, 73.46907, 102.2645, 152.1942, 252.064, 424.9298", \
                  "50.45355, 58.12156, 73.46841, 102.2616, 152.1899, 252.0692, 424.9327", \
                  "50.50093, 58.17818, 73.53625, 102.3358, 152.1996, 252.0671, 424.9369", \
                  "50.43797, 58.10271, 73.44461, 102.2313, 152.1488, 252.1181, 425.0015", \
                  "50.56245, 58.21385, 73.53614, 102.3037, 152.2089, 252.0626, 424.9143", \
                  "51.62768, 59.1782, 74.33064, 102.8945, 152.6076, 252.274, 425.0159");
        }
        cell_fall ("inv_lv_x1_7x7") {
          values ("182.3392, 184.56, 188.3088, 193.7809, 200.7788, 210.8121, 223.8489", \
                  "185.6896, 187.8899, 191.6047, 197.0429, 204.0135, 214.0289, 227.0603", \
                  "199.5705, 201.7233, 205.4183, 210.8531, 217.8076, 227.8132, 240.8363", \
                  "238.3881, 240.5601, 244.2669, 249.6895, 256.6464, 266.647, 279.665", \
                  "340.9052, 343.0846, 346.7925, 352.2143, 359.1681, 369.1726, 382.2032", \
                  "608.429, 610.608, 614.2947, 619.7033, 626.6682, 636.6775, 649.7303", \
                  "1321.146, 1323.308, 1327, 1332.384, 1339.389, 1349.477, 1362.599");
        }
        fall_transition ("inv_lv_x1_7x7") {
          values ("32.03384, 32.68421, 33.85209, 35.76765, 38.76968, 44.71588, 55.80052", \
                  "32.03523, 32.6856, 33.85436, 35.77193, 38.77774, 44.72658, 55.80719", \
                  "32.03603, 32.69295, 33.86652, 35.77719, 38.78836, 44.7316, 55.81216", \
                  "32.03658, 32.69422, 33.87215, 35.78795, 38.78828, 44.72343, 55.80596", \
                  "32.03902, 32.71493, 33.88555, 35.8083, 38.80593, 44.73891, 55.81904", \
                  "32.06802, 32.79267, 33.96367, 35.92383, 38.9201, 44.83695, 55.89038", \
                  "32.35649, 33.13445, 34.38631, 36.64581, 39.48005, 45.29835, 56.14692");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VDDL";
        rise_power ("inv_lv_x1_7x7") {
          values ("0.0008918611, 0.0008970381, 0.0009044847, 0.0009139496, 0.0009236128, 0.0009326987, 0.0009378455", \
                  "0.0008875335, 0.0008919356, 0.0008982085, 0.0009064763, 0.0009155987, 0.0009255319, 0.0009327858", \
                  "0.0008801429, 0.0008842822, 0.0008908165, 0.0008996182, 0.0009092232, 0.0009203716, 0.0009292822", \
                  "0.0008753632, 0.0008796766, 0.0008864396, 0.000895466, 0.0009055808, 0.000916969, 0.0009261193", \
                  "0.0008690039, 0.0008732172, 0.0008798343, 0.0008885602, 0.0008983178, 0.0009094954, 0.0009191251", \
                  "0.0008549633, 0.000858651, 0.0008646738, 0.0008727147, 0.0008818215, 0.0008926495, 0.0009028739", \
                  "0.0008359368, 0.0008394506, 0.0008448409, 0.0008521095, 0.0008605346, 0.0008707887, 0.0008809577");
        }
        fall_power ("inv_lv_x1_7x7") {
          values ("0.001623118, 0.00166178, 0.001670126, 0.001680653, 0.001691529, 0.001702637, 0.001707886", \
                  "0.001619625, 0.001633081, 0.001641057, 0.001651141, 0.001661533, 0.001672218, 0.001677339", \
                  "0.00160485, 0.001619087, 0.00162699, 0.00163692, 0.001647255, 0.001658141, 0.001663487", \
                  "0.001594826, 0.001610221, 0.001618066, 0.001627944, 0.0016383, 0.001649893, 0.001656058", \
                  "0.00158642, 0.001603875, 0.001611663, 0.001621244, 0.001631393, 0.001643075, 0.001650206", \
                  "0.001580745, 0.001600638, 0.001607657, 0.001616175, 0.001625104, 0.001635956, 0.00164362", \
                  "0.001575045, 0.001595605, 0.001601246, 0.001608191, 0.001615837, 0.001626054, 0.001634559");
        }
      }
      timing () {
        related_pin : "SLEEP";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("inv_lv_x1_7x7") {
          values ("201.2171, 207.3699, 219.4691, 241.7068, 279.5992, 354.4207, 482.8891", \
                  "205.1726, 211.3322, 223.4323, 245.6699, 283.5663, 358.3883, 486.8562", \
                  "216.0117, 222.1642, 234.2636, 256.5006, 294.3922, 369.2189, 497.6878", \
                  "245.8822, 252.0383, 264.1356, 286.3703, 324.2559, 399.068, 527.5297", \
                  "325.5398, 331.6798, 343.7734, 366.0026, 403.8832, 478.6909, 607.1485", \
                  "529.7139, 535.8746, 547.9195, 570.0852, 607.9018, 682.6399, 811.0091", \
                  "916.3152, 922.4273, 934.2851, 956.1892, 993.7372, 1068.295, 1196.612");
        }
        rise_transition ("inv_lv_x1_7x7") {
          values ("50.46395, 58.12963, 73.47429, 102.2651, 152.1908, 252.062, 424.9286", \
                  "50.45883, 58.12492, 73.46999, 102.2648, 152.1942, 252.064, 424.9297", \
                  "50.45951, 58.12573, 73.4712, 102.2617, 152.1889, 252.0691, 424.9327", \
                  "50.45925, 58.12636, 73.4706, 102.2618, 152.1886, 252.062, 424.9391", \
                  "50.45923, 58.12774, 73.46858, 102.2605, 152.1887, 252.0606, 424.9379", \
                  "50.46594, 58.12685, 73.47432, 102.2607, 152.1909, 252.0582, 424.9328", \
                  "51.41996, 58.904, 74.02225, 102.5673, 152.3227, 252.0945, 424.9327");
        }
        cell_fall ("inv_lv_x1_7x7") {
          values ("177.4855, 179.6226, 183.2286, 188.4987, 195.2585, 205.002, 217.7347", \
                  "182.783, 184.9186, 188.5202, 193.7892, 200.547, 210.2904, 223.0248", \
                  "195.9293, 198.0534, 201.6509, 206.915, 213.6714, 223.4129, 236.1461", \
                  "230.841, 232.9811, 236.5786, 241.839, 248.5889, 258.3309, 271.0637", \
                  "316.9607, 319.109, 322.7022, 327.9576, 334.7089, 344.4529, 357.1893", \
                  "500.4653, 502.5659, 506.1531, 511.4082, 518.1629, 527.912, 540.6588", \
                  "877.8054, 880.0433, 883.7763, 889.2486, 896.244, 906.3057, 919.2933");
        }
        fall_transition ("inv_lv_x1_7x7") {
          values ("30.84797, 31.49156, 32.65148, 34.56195, 37.56187, 43.49154, 54.50859", \
                  "30.84823, 31.49261, 32.65348, 34.56534, 37.56581, 43.49784, 54.51386", \
                  "30.84883, 31.50211, 32.66352, 34.57776, 37.58252, 43.51344, 54.52672", \
                  "30.85071, 31.50524, 32.66221, 34.5834, 37.58853, 43.52241, 54.53099", \
                  "30.85562, 31.52042, 32.6841, 34.59396, 37.60649, 43.54089, 54.53908", \
                  "30.92538, 31.62388, 32.80026, 34.73074, 37.70578, 43.59208, 54.5973", \
                  "32.33373, 33.16672, 34.28896, 36.20033, 39.07108, 44.88281, 55.53083");
        }
      }
      internal_power () {
        related_pin : "SLEEP";
        related_pg_pin : "VDDL";
        rise_power ("inv_lv_x1_7x7") {
          values ("0.00207497, 0.002078912, 0.002085142, 0.002093356, 0.002102513, 0.00211318, 0.00212316", \
                  "0.002066296, 0.002070284, 0.002076531, 0.00208478, 0.002093952, 0.002104622, 0.002114594", \
                  "0.002054182, 0.002058252, 0.002064494, 0.002072707, 0.002081879, 0.002092618, 0.002102571", \
                  "0.002039384, 0.002043404, 0.002049638, 0.002057844, 0.002066832, 0.002077687, 0.002087745", \
                  "0.002021808, 0.002025611, 0.002031804, 0.002039947, 0.002049009, 0.00205956, 0.002069465", \
                  "0.002004204, 0.002007975, 0.00201376, 0.002021394, 0.002029919, 0.002039885, 0.002049276", \
                  "0.002006414, 0.002009812, 0.002015057, 0.002022243, 0.002030431, 0.002040359, 0.002050065");
        }
        fall_power ("inv_lv_x1_7x7") {
          values ("0.001215381, 0.001220033, 0.001227663, 0.001238095, 0.001249247, 0.001259788, 0.001266259", \
                  "0.001208747, 0.001213321, 0.001220892, 0.001231276, 0.001242365, 0.001252857, 0.001259331", \
                  "0.001192945, 0.001197384, 0.001204908, 0.001215181, 0.001226121, 0.001236443, 0.001242865", \
                  "0.001168664, 0.001173148, 0.001180617, 0.00119078, 0.001201578, 0.001211798, 0.001218226", \
                  "0.001145047, 0.001149534, 0.001156894, 0.001166889, 0.001177611, 0.001188037, 0.001194797", \
                  "0.001132344, 0.00113635, 0.001143256, 0.001152571, 0.001162681, 0.001173155, 0.001180675", \
                  "0.001148657, 0.001152212, 0.001158121, 0.001166213, 0.001175284, 0.001185508, 0.001194225");
        }
      }
    }
  }
}
