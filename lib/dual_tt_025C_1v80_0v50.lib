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
      capacitance : 0.00324951;
      rise_capacitance : 0.003248303;
      fall_capacitance : 0.00324951;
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
          values ("51.21947, 57.33706, 69.30287, 91.23937, 128.6288, 202.6854, 330.3137", \
                  "54.49592, 60.60996, 72.66796, 94.79253, 132.4482, 206.8118, 334.6732", \
                  "65.00163, 71.05529, 83.03735, 105.1466, 142.9141, 217.5546, 345.7445", \
                  "94.82666, 100.8047, 112.658, 134.6162, 172.2628, 246.9056, 375.2799", \
                  "173.4708, 180.4451, 192.2765, 213.948, 251.349, 325.8104, 453.9998", \
                  "317.3849, 335.0833, 364.5521, 406.6733, 458.1067, 533.3223, 661.211", \
                  "529.3809, 569.5799, 637.9555, 738.6671, 865.5028, 1033.593, 1213.468");
        }
        rise_transition ("inv_lv_x1_7x7") {
          values ("42.43756, 50.12402, 65.48875, 94.29888, 144.238, 244.1175, 416.987", \
                  "42.44519, 50.12783, 65.49662, 94.30431, 144.2414, 244.1196, 416.9883", \
                  "42.44616, 50.1233, 65.49164, 94.30708, 144.2475, 244.1245, 416.991", \
                  "42.4488, 50.11787, 65.48424, 94.30283, 144.2489, 244.1279, 416.9961", \
                  "59.83621, 63.99531, 74.16026, 97.32672, 144.2416, 244.1303, 416.9977", \
                  "154.4365, 159.2277, 166.5826, 175.447, 193.9607, 261.3684, 417.319", \
                  "364.192, 380.1373, 404.904, 435.8588, 466.7977, 496.694, 554.2334");
        }
        cell_fall ("inv_lv_x1_7x7") {
          values ("6.82751, 7.265189, 8.125441, 9.713823, 12.43956, 17.86219, 27.22656", \
                  "12.34691, 12.78636, 13.64963, 15.24259, 17.97306, 23.39996, 32.76749", \
                  "25.87831, 26.48634, 27.48746, 29.08089, 31.81425, 37.24624, 46.61848", \
                  "54.84916, 56.47203, 59.13114, 62.85176, 67.32967, 73.2726, 82.64421", \
                  "111.9983, 116.2903, 123.2995, 133.0823, 144.7801, 159.6632, 175.2189", \
                  "216.208, 227.1017, 245.0158, 270.1669, 300.3406, 338.7181, 378.6938", \
                  "390.9627, 416.769, 460.0159, 522.058, 598.0662, 696.2966, 799.5771");
        }
        fall_transition ("inv_lv_x1_7x7") {
          values ("3.409665, 4.020447, 5.240288, 7.527407, 11.49105, 19.41967, 33.14263", \
                  "3.410536, 4.020516, 5.240199, 7.527338, 11.49182, 19.41977, 33.14268", \
                  "5.264207, 5.558391, 6.305456, 8.04297, 11.57777, 19.4207, 33.14278", \
                  "14.37686, 14.71766, 15.26358, 15.99197, 17.18016, 21.96489, 33.53793", \
                  "39.54053, 40.19712, 41.23712, 42.59215, 44.07385, 45.75097, 48.93307", \
                  "105.1089, 106.8439, 109.4058, 112.512, 115.6352, 118.9237, 121.8157", \
                  "261.6881, 268.2791, 278.0688, 289.6587, 300.6037, 310.8053, 318.37");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VDDL";
        rise_power ("inv_lv_x1_7x7") {
          values ("0.0006140359, 0.0006176416, 0.0006225659, 0.0006278469, 0.0006321539, 0.0006354838, 0.0006374134", \
                  "0.0005973415, 0.0006011309, 0.0006074973, 0.0006151016, 0.0006224239, 0.0006290577, 0.000633416", \
                  "0.0005811942, 0.0005847764, 0.0005906946, 0.0005986811, 0.0006076019, 0.0006174053, 0.0006252277", \
                  "0.0005671261, 0.000570125, 0.0005752517, 0.0005823829, 0.0005906607, 0.0006009595, 0.00061112", \
                  "0.0005582661, 0.0005604193, 0.0005641146, 0.0005695094, 0.000576324, 0.0005853049, 0.0005944354", \
                  "0.0005633827, 0.0005639781, 0.0005649958, 0.0005669572, 0.0005701419, 0.000575447, 0.0005821121", \
                  "0.0006064967, 0.0006046185, 0.0006012476, 0.0005968978, 0.0005925038, 0.0005885746, 0.0005868748");
        }
        fall_power ("inv_lv_x1_7x7") {
          values ("-1.63787e-05, -1.526111e-05, -1.387382e-05, -1.259256e-05, -1.162697e-05, -1.091649e-05, -1.051395e-05", \
                  "-2.454157e-05, -2.223089e-05, -1.929329e-05, -1.639018e-05, -1.41314e-05, -1.239733e-05, -1.137868e-05", \
                  "-3.818024e-05, -3.469048e-05, -2.9757e-05, -2.43118e-05, -1.96425e-05, -1.582139e-05, -1.344283e-05", \
                  "-5.470877e-05, -5.114027e-05, -4.542146e-05, -3.800853e-05, -3.045371e-05, -2.321258e-05, -1.820157e-05", \
                  "-6.549627e-05, -6.31612e-05, -5.9054e-05, -5.287559e-05, -4.514606e-05, -3.570319e-05, -2.746712e-05", \
                  "-5.865574e-05, -5.842225e-05, -5.765244e-05, -5.578027e-05, -5.234822e-05, -4.632748e-05, -3.87642e-05", \
                  "-6.94337e-06, -9.547868e-06, -1.375191e-05, -1.92355e-05, -2.486832e-05, -2.995258e-05, -3.230134e-05");
        }
      }
    }
  }
}
