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
      capacitance : 0.003249057;
      rise_capacitance : 0.003248817;
      fall_capacitance : 0.003249057;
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
          values ("51.20012, 57.31893, 69.29373, 91.23623, 128.6273, 202.6846, 330.3131", \
                  "54.47095, 60.60514, 72.65743, 94.78216, 132.4439, 206.8111, 334.6726", \
                  "64.96433, 71.04412, 83.03126, 105.1396, 142.903, 217.5486, 345.7438", \
                  "94.80063, 100.7799, 112.6318, 134.5938, 172.2487, 246.8939, 375.2764", \
                  "173.4522, 180.4186, 192.2464, 213.9132, 251.305, 325.7169, 453.9866", \
                  "317.3792, 335.0026, 364.4836, 406.6263, 458.0734, 533.2576, 661.1012", \
                  "529.381, 569.5691, 637.9373, 738.6493, 865.4873, 1033.579, 1213.404");
        }
        rise_transition ("inv_lv_x1_7x7") {
          values ("42.43756, 50.11758, 65.48595, 94.29888, 144.238, 244.1175, 416.987", \
                  "42.43454, 50.11777, 65.48388, 94.29556, 144.2407, 244.1196, 416.9883", \
                  "42.43449, 50.11763, 65.48389, 94.29564, 144.236, 244.1233, 416.991", \
                  "42.43449, 50.11784, 65.48421, 94.296, 144.2361, 244.1214, 416.9961", \
                  "59.85839, 64.02826, 74.1873, 97.34212, 144.2357, 244.1177, 416.9976", \
                  "154.4201, 159.3346, 166.6851, 175.525, 194.0116, 261.4156, 417.3187", \
                  "364.192, 380.0919, 404.8727, 435.8374, 466.7834, 496.6853, 554.1957");
        }
        cell_fall ("inv_lv_x1_7x7") {
          values ("6.82816, 7.265534, 8.125742, 9.714091, 12.43996, 17.86278, 27.22705", \
                  "12.34716, 12.7865, 13.65004, 15.24296, 17.97339, 23.40045, 32.76814", \
                  "25.8785, 26.48644, 27.48751, 29.08095, 31.8146, 37.2466, 46.61903", \
                  "54.84883, 56.47216, 59.13116, 62.85168, 67.32946, 73.27017, 82.64193", \
                  "112.0004, 116.2881, 123.295, 133.0774, 144.7746, 159.6557, 175.2104", \
                  "216.2121, 227.104, 245.017, 270.1639, 300.3271, 338.6963, 378.6672", \
                  "390.9628, 416.7834, 460.0241, 522.0599, 598.0658, 696.2767, 799.5278");
        }
        fall_transition ("inv_lv_x1_7x7") {
          values ("3.410527, 4.020445, 5.240287, 7.527408, 11.49182, 19.42063, 33.14351", \
                  "3.410537, 4.020516, 5.240198, 7.527337, 11.49182, 19.42057, 33.14364", \
                  "5.263959, 5.558268, 6.305394, 8.042942, 11.57769, 19.4207, 33.14365", \
                  "14.37738, 14.71745, 15.26354, 15.99211, 17.18055, 21.96759, 33.53858", \
                  "39.54127, 40.20097, 41.24529, 42.60122, 44.0846, 45.76509, 48.94746", \
                  "105.119, 106.8453, 109.4064, 112.518, 115.6527, 118.9488, 121.8432", \
                  "261.7333, 268.3243, 278.1059, 289.6923, 300.6286, 310.8463, 318.4189");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VDDL";
        rise_power ("inv_lv_x1_7x7") {
          values ("0.0006138486, 0.0006174415, 0.0006224829, 0.0006278135, 0.0006321388, 0.0006354756, 0.0006374077", \
                  "0.0005970495, 0.0006010498, 0.000607333, 0.000614975, 0.0006223885, 0.0006290507, 0.0006334092", \
                  "0.0005808567, 0.0005846101, 0.0005905659, 0.0005985501, 0.0006074605, 0.0006173699, 0.0006252209", \
                  "0.0005667944, 0.0005699358, 0.0005750781, 0.0005821621, 0.0005904802, 0.0006008817, 0.0006111201", \
                  "0.000558122, 0.000560204, 0.0005638637, 0.0005692396, 0.0005759507, 0.0005848252, 0.0005943756", \
                  "0.0005633015, 0.0005637212, 0.0005647362, 0.0005667182, 0.0005699064, 0.0005749911, 0.0005816704", \
                  "0.0006064915, 0.0006045201, 0.0006011678, 0.0005968368, 0.0005924518, 0.0005885393, 0.000586612");
        }
        fall_power ("inv_lv_x1_7x7") {
          values ("-1.642062e-05, -1.52569e-05, -1.386648e-05, -1.258303e-05, -1.163387e-05, -1.094001e-05, -1.054789e-05", \
                  "-2.454949e-05, -2.223685e-05, -1.92863e-05, -1.638006e-05, -1.411935e-05, -1.240535e-05, -1.140483e-05", \
                  "-3.81841e-05, -3.469429e-05, -2.975798e-05, -2.431122e-05, -1.963885e-05, -1.581439e-05, -1.345522e-05", \
                  "-5.472089e-05, -5.114384e-05, -4.542304e-05, -3.800835e-05, -3.045308e-05, -2.322784e-05, -1.820836e-05", \
                  "-6.550983e-05, -6.31771e-05, -5.908031e-05, -5.290404e-05, -4.517692e-05, -3.573632e-05, -2.750204e-05", \
                  "-5.867367e-05, -5.843405e-05, -5.766555e-05, -5.580347e-05, -5.239816e-05, -4.638283e-05, -3.882094e-05", \
                  "-6.957031e-06, -9.584746e-06, -1.378832e-05, -1.927539e-05, -2.490162e-05, -2.999774e-05, -3.236719e-05");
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
      value : 0.9008182;
    }
    leakage_power () {
      when : "A";
      value : 0.3712637;
    }
    cell_leakage_power : 0.6360409;
    pin ("A") {
      direction : input;
      related_power_pin : "VDDL";
      related_ground_pin : "VGND";
      input_signal_level : "VDDL";
      level_shifter_data_pin : true;
      capacitance : 0.002817022;
      rise_capacitance : 0.002817022;
      fall_capacitance : 0.00268551;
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
          values ("31.64, 31.67466, 31.74509, 31.87906, 32.11132, 32.48184, 33.24783", \
                  "37.15342, 37.18982, 37.25992, 37.39394, 37.6265, 37.99727, 38.76292", \
                  "50.9347, 50.97198, 51.04253, 51.17616, 51.40875, 51.7793, 52.54662", \
                  "86.8237, 86.86099, 86.93055, 87.06421, 87.29759, 87.66811, 88.43543", \
                  "177.6922, 177.7305, 177.8065, 177.9526, 178.2135, 178.6157, 179.4017", \
                  "367.3369, 367.3921, 367.4909, 367.684, 368.0398, 368.6141, 369.6107", \
                  "728.8482, 728.9198, 729.0556, 729.3205, 729.8003, 730.5785, 731.9788");
        }
        rise_transition ("lsup_x1_7x7") {
          values ("0.1951004, 0.2343876, 0.2977468, 0.4220572, 0.6410713, 1.065844, 2.071741", \
                  "0.1971672, 0.2349644, 0.2976131, 0.4220282, 0.640883, 1.068353, 2.076858", \
                  "0.1984816, 0.2345754, 0.2978238, 0.4224725, 0.6412699, 1.06295, 2.084397", \
                  "0.1972623, 0.2322742, 0.2986026, 0.422531, 0.6415057, 1.063157, 2.080938", \
                  "0.2398548, 0.2756773, 0.3401745, 0.477186, 0.7173996, 1.137931, 2.136518", \
                  "0.4433166, 0.488135, 0.565171, 0.7403133, 1.073817, 1.609667, 2.583946", \
                  "0.8680968, 0.9121066, 1.012281, 1.230389, 1.668677, 2.398689, 3.712103");
        }
        cell_fall ("lsup_x1_7x7") {
          values ("144.6727, 144.7305, 144.8298, 145.0143, 145.3178, 145.7628, 146.4776", \
                  "149.2019, 149.2633, 149.3641, 149.5469, 149.8504, 150.293, 151.0051", \
                  "160.8004, 160.8497, 160.9503, 161.1316, 161.437, 161.8828, 162.5933", \
                  "191.577, 191.6319, 191.7339, 191.9147, 192.2177, 192.6623, 193.3743", \
                  "271.0954, 271.1524, 271.2524, 271.4345, 271.7388, 272.1837, 272.8962", \
                  "431.1098, 431.1899, 431.291, 431.4826, 431.7929, 432.2444, 432.9754", \
                  "668.2159, 668.3039, 668.4263, 668.6348, 669.0035, 669.5204, 670.3696");
        }
        fall_transition ("lsup_x1_7x7") {
          values ("0.521563, 0.5578069, 0.6238754, 0.741234, 0.9382141, 1.216301, 1.678965", \
                  "0.5273164, 0.5609239, 0.6264707, 0.7371744, 0.9370061, 1.218681, 1.697126", \
                  "0.5241537, 0.5627497, 0.6253427, 0.7391127, 0.9381697, 1.22506, 1.681711", \
                  "0.5310997, 0.5619766, 0.6260384, 0.7421638, 0.9352602, 1.216707, 1.696126", \
                  "0.5302298, 0.559732, 0.6213848, 0.7422009, 0.9377064, 1.224886, 1.683428", \
                  "0.5537619, 0.5825606, 0.6437611, 0.761365, 0.9651239, 1.248993, 1.738807", \
                  "0.6908855, 0.7299697, 0.8010162, 0.9448193, 1.175818, 1.515999, 2.054692");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power ("lsup_x1_7x7") {
          values ("0.09128533, 0.1004394, 0.09949166, 0.09860935, 0.09746505, 0.09627577, 0.09554748", \
                  "0.09881927, 0.1009244, 0.09993632, 0.09902457, 0.09792245, 0.09667396, 0.0959522", \
                  "0.09936579, 0.1018238, 0.1007989, 0.09983663, 0.09870054, 0.09747747, 0.09673509", \
                  "0.1005172, 0.1036958, 0.102409, 0.1014249, 0.1003009, 0.09902065, 0.09828773", \
                  "0.1288243, 0.1325059, 0.1313663, 0.1298749, 0.1282752, 0.1262396, 0.1249644", \
                  "0.3005463, 0.3040671, 0.3018375, 0.2996082, 0.2964131, 0.2923795, 0.2875136", \
                  "0.7388049, 0.7446986, 0.7399465, 0.7363915, 0.7310734, 0.7235774, 0.7148533");
        }
        fall_power ("lsup_x1_7x7") {
          values ("0.5647577, 0.6058767, 0.6033044, 0.6000677, 0.5944159, 0.5868081, 0.579931", \
                  "0.5988764, 0.6064378, 0.603791, 0.600429, 0.5948275, 0.5871865, 0.5803463", \
                  "0.5987674, 0.6071565, 0.6042253, 0.600891, 0.5953783, 0.5876648, 0.5808489", \
                  "0.5993544, 0.6087896, 0.6062118, 0.6022215, 0.5966522, 0.5889786, 0.5828418", \
                  "0.6015291, 0.6125922, 0.609439, 0.605844, 0.6009, 0.5931769, 0.5856874", \
                  "0.6336142, 0.6450604, 0.6417458, 0.6385415, 0.6328104, 0.6249377, 0.6173765", \
                  "0.8057735, 0.8198303, 0.8161874, 0.8121541, 0.8051273, 0.7946714, 0.7847946");
        }
      }
    }
  }
}
