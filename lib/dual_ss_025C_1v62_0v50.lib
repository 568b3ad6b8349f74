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
      value : 0.0001091505;
    }
    leakage_power () {
      when : "A";
      value : 0.000125594;
    }
    cell_leakage_power : 0.0001173723;
    pin ("A") {
      direction : input;
      related_power_pin : "VDDL";
      related_ground_pin : "VGND";
      capacitance : 0.003146346;
      rise_capacitance : 0.003144115;
      fall_capacitance : 0.003146346;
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
          values ("173.9847, 193.927, 233.2464, 306.0385, 431.1745, 680.3928, 1110.965", \
                  "175.9892, 196.2666, 236.0575, 309.4164, 435.0424, 684.6672, 1115.488", \
                  "183.9099, 204.3774, 244.6181, 318.6759, 445.1037, 695.4933, 1126.836", \
                  "210.7021, 231.1097, 271.3937, 345.7557, 472.8694, 724.2957, 1156.579", \
                  "288.3817, 308.6284, 348.7251, 422.8635, 549.9511, 801.8356, 1235.031", \
                  "498.2386, 518.1349, 557.7196, 631.4212, 758.1857, 1009.721, 1442.969", \
                  "969.7138, 1012.873, 1084.792, 1188.255, 1320.531, 1571.235, 2004.012");
        }
        rise_transition ("inv_lv_x1_7x7") {
          values ("146.1373, 171.5243, 222.2992, 317.5037, 482.5263, 812.5732, 1383.81", \
                  "146.1515, 171.5364, 222.3085, 317.5101, 482.5306, 812.5758, 1383.811", \
                  "146.1706, 171.5663, 222.3317, 317.5264, 482.5412, 812.5821, 1383.815", \
                  "146.1736, 171.5885, 222.3592, 317.5551, 482.5688, 812.5981, 1383.824", \
                  "146.1819, 171.5703, 222.3627, 317.5649, 482.5769, 812.616, 1383.846", \
                  "162.5802, 182.4547, 226.2757, 317.5636, 482.5929, 812.6275, 1383.85", \
                  "373.5299, 385.0012, 403.1723, 439.1936, 542.2026, 820.3684, 1383.869");
        }
        cell_fall ("inv_lv_x1_7x7") {
          values ("17.61627, 19.38912, 22.89203, 29.38924, 40.57629, 62.86715, 101.3856", \
                  "23.15238, 24.93259, 28.44554, 34.95259, 46.14312, 68.43318, 106.9555", \
                  "37.01427, 38.8057, 42.33561, 48.86299, 60.07062, 82.37579, 120.8989", \
                  "73.16185, 74.95841, 78.5041, 85.05338, 96.29014, 118.6211, 157.1644", \
                  "159.1956, 163.1159, 169.5801, 178.7118, 190.4002, 212.7605, 251.3195", \
                  "335.8341, 346.3462, 363.6074, 387.8374, 416.9898, 454.2577, 495.5578", \
                  "683.7331, 711.7188, 757.7935, 822.4168, 899.9304, 998.5205, 1101.244");
        }
        fall_transition ("inv_lv_x1_7x7") {
          values ("14.32824, 16.79368, 21.72083, 30.95477, 46.96963, 78.9984, 134.4319", \
                  "14.32865, 16.79372, 21.72097, 30.95537, 46.96806, 78.99598, 134.4294", \
                  "14.32994, 16.7937, 21.72121, 30.95958, 46.96822, 78.9955, 134.4279", \
                  "15.57709, 17.61535, 22.01064, 30.95954, 46.9733, 78.99488, 134.4271", \
                  "35.23509, 36.13926, 37.58953, 41.54971, 52.17674, 79.71586, 134.4251", \
                  "97.27951, 99.03748, 101.8075, 105.4431, 109.3936, 117.1529, 150.2731", \
                  "269.3274, 273.0799, 278.7577, 285.9551, 293.5219, 301.6744, 308.7782");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VDDL";
        rise_power ("inv_lv_x1_7x7") {
          values ("0.0006327533, 0.0006341751, 0.000635914, 0.0006375196, 0.0006386552, 0.0006394591, 0.0006398753", \
                  "0.0006237564, 0.0006263212, 0.0006296321, 0.0006330559, 0.0006357144, 0.0006377441, 0.0006388919", \
                  "0.000610464, 0.0006138463, 0.0006187194, 0.0006244307, 0.0006295851, 0.00063393, 0.0006366258", \
                  "0.0005950623, 0.0005985542, 0.0006038375, 0.0006107819, 0.0006182625, 0.0006257882, 0.0006312861", \
                  "0.000580621, 0.0005836827, 0.0005886733, 0.0005953767, 0.0006030764, 0.0006123576, 0.0006209017", \
                  "0.0005687711, 0.0005711423, 0.0005753179, 0.0005813874, 0.0005884919, 0.000597141, 0.0006061311", \
                  "0.0005631031, 0.0005647528, 0.0005673064, 0.0005712328, 0.0005766215, 0.000583749, 0.0005915732");
        }
        fall_power ("inv_lv_x1_7x7") {
          values ("-4.318825e-06, -3.949669e-06, -3.562846e-06, -3.16995e-06, -2.920448e-06, -2.75256e-06, -2.65722e-06", \
                  "-6.837934e-06, -6.072853e-06, -5.135623e-06, -4.232172e-06, -3.585571e-06, -3.112953e-06, -2.862336e-06", \
                  "-1.243659e-05, -1.081544e-05, -8.768498e-06, -6.780208e-06, -5.225139e-06, -4.06152e-06, -3.426311e-06", \
                  "-2.304009e-05, -2.027942e-05, -1.649061e-05, -1.246424e-05, -9.118938e-06, -6.42484e-06, -4.8005e-06", \
                  "-3.770789e-05, -3.445223e-05, -2.940566e-05, -2.319289e-05, -1.721077e-05, -1.179503e-05, -8.130347e-06", \
                  "-5.084447e-05, -4.819308e-05, -4.37394e-05, -3.744618e-05, -3.01268e-05, -2.189708e-05, -1.525125e-05", \
                  "-5.566857e-05, -5.432474e-05, -5.187339e-05, -4.792997e-05, -4.252759e-05, -3.49077e-05, -2.679775e-05");
        }
      }
    }
  }
}
