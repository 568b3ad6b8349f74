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
      value : 0.002963181;
    }
    leakage_power () {
      when : "A&!SLEEP";
      value : 0.002272369;
    }
    leakage_power () {
      when : "A&SLEEP";
      value : 0.003148326;
    }
    cell_leakage_power : 0.002583594;
    pin ("A") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      input_signal_level : "VPWR";
      isolation_cell_data_pin : true;
      capacitance : 0.002125583;
      rise_capacitance : 0.002125583;
      fall_capacitance : 0.002110884;
      max_transition : 1500;
    }
    pin ("SLEEP") {
      direction : input;
      related_power_pin : "VDDL";
      related_ground_pin : "VGND";
      isolation_cell_enable_pin : true;
      capacitance : 0.002669773;
      rise_capacitance : 0.002669602;
      fall_capacitance : 0.002669773;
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
          values ("91.20473, 97.42516, 109.6454, 132.0128, 169.9644, 244.6375, 372.63", \
                  "89.26385, 95.41644, 107.5248, 129.7725, 167.6708, 242.4234, 370.6181", \
                  "83.67128, 89.83767, 101.96, 124.2343, 162.1796, 237.0322, 365.3859", \
                  "65.73264, 71.96127, 84.17558, 106.5153, 144.5246, 219.4483, 347.887", \
                  "13.97456, 20.16155, 32.30813, 54.61459, 92.5897, 167.4965, 296.0292", \
                  "-123.4956, -117.3401, -105.2487, -83.01392, -45.1125, 29.74387, 158.2633", \
                  "-510.3057, -504.1764, -492.164, -470.0547, -432.3098, -357.6379, -229.2435");
        }
        rise_transition ("inv_lv_x1_7x7") {
          values ("50.70182, 58.37113, 73.71696, 102.5087, 152.4349, 252.3061, 425.1727", \
                  "50.69985, 58.36694, 73.71294, 102.5087, 152.4382, 252.3081, 425.1739", \
                  "50.69733, 58.36558, 73.71224, 102.5054, 152.434, 252.3134, 425.1769", \
                  "50.72298, 58.4019, 73.76374, 102.5686, 152.4439, 252.3113, 425.1809", \
                  "50.66922, 58.33221, 73.67057, 102.4501, 152.3556, 252.328, 425.2233", \
                  "50.80132, 58.45121, 73.77337, 102.538, 152.4385, 252.2818, 425.1172", \
                  "51.87732, 59.42615, 74.58299, 103.1424, 152.8473, 252.5114, 425.2436");
        }
        cell_fall ("inv_lv_x1_7x7") {
          values ("180.8358, 183.0294, 186.7362, 192.1527, 199.0889, 209.0538, 222.035", \
                  "184.2956, 186.4695, 190.1424, 195.526, 202.4353, 212.3837, 225.3598", \
                  "198.2371, 200.3602, 204.023, 209.3944, 216.28, 226.2277, 239.1955", \
                  "237.0812, 239.2305, 242.8942, 248.2651, 255.1598, 265.0876, 278.0548", \
                  "339.6188, 341.7739, 345.4365, 350.8006, 357.6978, 367.6373, 380.6103", \
                  "607.1565, 609.2996, 612.9635, 618.314, 625.2063, 635.1604, 648.1516", \
                  "1319.882, 1322.012, 1325.688, 1330.999, 1337.939, 1347.983, 1361.029");
        }
        fall_transition ("inv_lv_x1_7x7") {
          values ("31.91972, 32.56492, 33.72567, 35.63505, 38.63657, 44.59542, 55.70956", \
                  "31.92118, 32.56543, 33.7287, 35.64014, 38.6449, 44.60526, 55.71567", \
                  "31.92044, 32.57113, 33.73657, 35.65162, 38.65278, 44.60997, 55.72074", \
                  "31.92377, 32.57715, 33.73897, 35.65767, 38.64953, 44.60834, 55.71507", \
                  "31.92739, 32.58, 33.7528, 35.68168, 38.67682, 44.6274, 55.7177", \
                  "31.94746, 32.68304, 33.85795, 35.81497, 38.81591, 44.74619, 55.79916", \
                  "32.23828, 33.1732, 34.3303, 36.53673, 39.33035, 45.30404, 56.07556");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VDDL";
        rise_power ("inv_lv_x1_7x7") {
          values ("0.0008492041, 0.0008543541, 0.0008617304, 0.0008710995, 0.000880647, 0.0008895914, 0.0008946456", \
                  "0.0008448922, 0.0008491572, 0.0008554079, 0.0008636597, 0.0008727655, 0.0008826519, 0.0008898295", \
                  "0.0008375011, 0.0008416189, 0.0008481491, 0.0008569157, 0.0008665265, 0.0008776368, 0.0008864661", \
                  "0.0008328147, 0.0008371116, 0.0008438681, 0.0008528702, 0.0008629651, 0.0008743015, 0.0008834414", \
                  "0.0008265656, 0.0008307608, 0.0008373592, 0.0008460621, 0.0008557991, 0.0008669408, 0.0008765102", \
                  "0.0008126649, 0.0008163475, 0.000822343, 0.0008303648, 0.0008394618, 0.000850282, 0.0008604875", \
                  "0.0007938087, 0.0007973042, 0.0008026656, 0.0008099695, 0.0008183802, 0.0008286211, 0.0008387959");
        }
        fall_power ("inv_lv_x1_7x7") {
          values ("0.001653534, 0.001692032, 0.001700368, 0.001710855, 0.001721635, 0.001732595, 0.001737751", \
                  "0.00165102, 0.001664497, 0.001672467, 0.001682524, 0.001692841, 0.001703418, 0.001708469", \
                  "0.001636879, 0.001651112, 0.001659013, 0.001668923, 0.0016792, 0.00169, 0.001695281", \
                  "0.00162713, 0.001642575, 0.001650412, 0.001660272, 0.001670676, 0.0016821, 0.0016882", \
                  "0.001618979, 0.001636585, 0.001644238, 0.001653793, 0.001663898, 0.001675517, 0.001682604", \
                  "0.001613471, 0.001633394, 0.001640386, 0.001648873, 0.001657762, 0.001668569, 0.001676201", \
                  "0.001607789, 0.001628384, 0.001634014, 0.001640945, 0.001648582, 0.001658798, 0.001667306");
        }
      }
      timing () {
        related_pin : "SLEEP";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("inv_lv_x1_7x7") {
          values ("201.558, 207.7072, 219.8034, 242.0393, 279.9312, 354.7532, 483.2229", \
                  "205.5122, 211.6702, 223.7675, 246.0042, 283.8993, 358.7217, 487.191", \
                  "216.3513, 222.5033, 234.5998, 256.8354, 294.7258, 369.5532, 498.0233", \
                  "246.2221, 252.3761, 264.4712, 286.7041, 324.5896, 399.4015, 527.8647", \
                  "325.8772, 332.0147, 344.1061, 366.3337, 404.2137, 479.0218, 607.4809", \
                  "530.1183, 536.2805, 548.323, 570.4865, 608.3019, 683.0413, 811.4135", \
                  "917.2046, 923.2995, 935.1648, 957.0672, 994.6182, 1069.169, 1197.488");
        }
        rise_transition ("inv_lv_x1_7x7") {
          values ("50.70763, 58.37355, 73.71826, 102.5091, 152.4349, 252.3061, 425.1727", \
                  "50.7027, 58.36901, 73.71393, 102.5089, 152.4384, 252.3081, 425.1739", \
                  "50.70305, 58.36811, 73.71434, 102.5061, 152.4335, 252.3129, 425.1767", \
                  "50.70302, 58.37016, 73.71451, 102.5059, 152.4329, 252.306, 425.1834", \
                  "50.70344, 58.37128, 73.71267, 102.5049, 152.433, 252.3048, 425.182", \
                  "50.70944, 58.37452, 73.71652, 102.507, 152.4353, 252.3019, 425.1767", \
                  "51.67084, 59.16981, 74.25752, 102.8079, 152.5656, 252.3435, 425.1803");
        }
        cell_fall ("inv_lv_x1_7x7") {
          values ("176.4704, 178.582, 182.1476, 187.3646, 194.0658, 203.7438, 216.4219", \
                  "181.7707, 183.8806, 187.4421, 192.6579, 199.3568, 209.0348, 221.7143", \
                  "194.9205, 197.0189, 200.576, 205.7888, 212.4848, 222.16, 234.8389", \
                  "229.8328, 231.9476, 235.5043, 240.7107, 247.4025, 257.0793, 269.7575", \
                  "315.9959, 318.1208, 321.671, 326.8754, 333.5654, 343.244, 355.9265", \
                  "499.6568, 501.731, 505.2836, 510.4766, 517.1737, 526.8602, 539.5541", \
                  "877.3925, 879.5945, 883.3048, 888.7062, 895.646, 905.6525, 918.5771");
        }
        fall_transition ("inv_lv_x1_7x7") {
          values ("30.73399, 31.37252, 32.52531, 34.42895, 37.42737, 43.36897, 54.41541", \
                  "30.73485, 31.37365, 32.52704, 34.43207, 37.43115, 43.37471, 54.42052", \
                  "30.73432, 31.38196, 32.53543, 34.4443, 37.44673, 43.39008, 54.43312", \
                  "30.73818, 31.38659, 32.54103, 34.44635, 37.45641, 43.39655, 54.43327", \
                  "30.73996, 31.39139, 32.56427, 34.4703, 37.47158, 43.41114, 54.4393", \
                  "30.81288, 31.49979, 32.67256, 34.59159, 37.54805, 43.51443, 54.47538", \
                  "32.23036, 33.05774, 34.19674, 36.09129, 39.00042, 44.80299, 55.45437");
        }
      }
      internal_power () {
        related_pin : "SLEEP";
        related_pg_pin : "VDDL";
        rise_power ("inv_lv_x1_7x7") {
          values ("0.002031908, 0.002035817, 0.00204202, 0.002050216, 0.002059366, 0.002070035, 0.002080023", \
                  "0.002023225, 0.002027197, 0.00203342, 0.002041656, 0.002050816, 0.002061487, 0.00207147", \
                  "0.002011126, 0.002015181, 0.002021403, 0.002029598, 0.002038762, 0.002049501, 0.002059465", \
                  "0.001996358, 0.002000359, 0.002006574, 0.00201476, 0.002023889, 0.002034596, 0.002044665", \
                  "0.001978788, 0.001982572, 0.001988746, 0.001996871, 0.002005926, 0.002016479, 0.002026392", \
                  "0.001961129, 0.00196489, 0.001970612, 0.00197827, 0.001986788, 0.001996753, 0.002006149", \
                  "0.001963218, 0.001966612, 0.001971862, 0.001979036, 0.001987219, 0.001997147, 0.002006862");
        }
        fall_power ("inv_lv_x1_7x7") {
          values ("0.001253499, 0.00125815, 0.001265783, 0.001276212, 0.001287351, 0.001297856, 0.001304276", \
                  "0.001246903, 0.001251478, 0.001259053, 0.001269434, 0.001280508, 0.001290963, 0.001297384", \
                  "0.00123115, 0.001235593, 0.001243115, 0.00125339, 0.001264309, 0.001274589, 0.00128096", \
                  "0.001206875, 0.001211362, 0.001218834, 0.001228997, 0.001239765, 0.001249945, 0.00125632", \
                  "0.00118323, 0.001187721, 0.001195075, 0.001205096, 0.001215764, 0.001226192, 0.00123286", \
                  "0.001170451, 0.001174456, 0.001181344, 0.001190642, 0.001200737, 0.001211143, 0.001218665", \
                  "0.001186593, 0.001190134, 0.001196055, 0.001204108, 0.001213161, 0.001223381, 0.001232072");
        }
      }
    }
  }
}
