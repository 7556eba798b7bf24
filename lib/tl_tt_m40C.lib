library (tl_tt_m40C) {
  comment : "ig-taperloop row library, characterised from extracted netlists (klayout-pex 2.5D) with ngspice";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  pulling_resistance_unit : "1kohm";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VDDH, 3.3);
  voltage_map (VSS, 0);
  operating_conditions (tt_-40C) {
    process : 1;
    temperature : -40;
    voltage : 1.2;
  }
  default_operating_conditions : tt_-40C;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  default_max_transition : 5;
  lu_table_template (tl_lv) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
    index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
  }
  power_lut_template (p_tl_lv) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
    index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
  }
  lu_table_template (tl_hv) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.4, 1.5, 5");
    index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
  }
  power_lut_template (p_tl_hv) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.4, 1.5, 5");
    index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
  }
  cell (tl_lv_inv_1) {
    area : 10.89;
    cell_leakage_power : 0.002911;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VDDH) {
      pg_type : primary_power;
      voltage_name : VDDH;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      when : "!A";
      value : 0.005137;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 0.0006849;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      capacitance : 0.001776;
      rise_capacitance : 0.001776;
      fall_capacitance : 0.001776;
      max_transition : 1.5;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.25;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.02037, 0.04644, 0.1436, 0.3372, 0.6598, 1.628", \
            "0.02941, 0.05611, 0.1534, 0.3473, 0.6699, 1.638", \
            "0.05698, 0.09418, 0.1916, 0.3855, 0.7083, 1.676", \
            "0.09936, 0.1773, 0.3143, 0.5082, 0.8309, 1.799", \
            "0.1541, 0.3013, 0.5714, 0.855, 1.183, 2.151" \
          );
        }
        rise_transition (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.02636, 0.07939, 0.2809, 0.684, 1.355, 3.37", \
            "0.02994, 0.08061, 0.2817, 0.6836, 1.355, 3.37", \
            "0.06001, 0.09719, 0.2846, 0.6837, 1.355, 3.37", \
            "0.1303, 0.1912, 0.3423, 0.7027, 1.356, 3.37", \
            "0.2421, 0.3704, 0.5955, 0.8953, 1.467, 3.38" \
          );
        }
        cell_fall (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.01753, 0.03912, 0.1187, 0.2775, 0.5423, 1.337", \
            "0.02764, 0.04954, 0.1294, 0.2884, 0.5532, 1.347", \
            "0.0554, 0.08843, 0.1688, 0.3279, 0.5928, 1.387", \
            "0.1007, 0.1721, 0.2945, 0.4542, 0.7191, 1.513", \
            "0.1687, 0.3064, 0.5515, 0.8053, 1.083, 1.876" \
          );
        }
        fall_transition (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.02069, 0.06046, 0.2147, 0.5226, 1.036, 2.575", \
            "0.0223, 0.0624, 0.2149, 0.5227, 1.036, 2.575", \
            "0.05234, 0.07997, 0.2186, 0.5229, 1.036, 2.575", \
            "0.1181, 0.1665, 0.2783, 0.5465, 1.038, 2.575", \
            "0.2316, 0.3427, 0.5261, 0.7435, 1.16, 2.594" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (p_tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.002149, 0.002114, 0.002102, 0.002191, 0.00222, 0.002228", \
            "0.001871, 0.002046, 0.002046, 0.002155, 0.002193, 0.002204", \
            "0.002082, 0.001866, 0.00204, 0.002098, 0.002157, 0.002176", \
            "0.002237, 0.002158, 0.00189, 0.00203, 0.002085, 0.002121", \
            "0.002632, 0.002427, 0.002294, 0.002128, 0.002133, 0.002167" \
          );
        }
        fall_power (p_tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "-0.0003159, -0.0002636, -0.0002431, -0.0002377, -0.0002362, -0.0002352", \
            "-0.0005385, -0.0004006, -0.0003286, -0.0003089, -0.0003022, -0.0002981", \
            "-0.0006063, -0.0005367, -0.0004089, -0.0003565, -0.000335, -0.0003213", \
            "-0.0005399, -0.0005605, -0.0005016, -0.0004244, -0.0003789, -0.0003435", \
            "-7.469e-05, -0.0002593, -0.0004083, -0.0004343, -0.0004117, -0.0003693" \
          );
        }
      }
    }
  }
  cell (tl_lv_inv_2) {
    area : 10.89;
    cell_leakage_power : 0.005667;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VDDH) {
      pg_type : primary_power;
      voltage_name : VDDH;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      when : "!A";
      value : 0.01031;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 0.001025;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      capacitance : 0.003008;
      rise_capacitance : 0.003008;
      fall_capacitance : 0.003008;
      max_transition : 1.5;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.25;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.01691, 0.03201, 0.08689, 0.1961, 0.3781, 0.9239", \
            "0.02609, 0.04135, 0.0967, 0.2061, 0.3881, 0.9339", \
            "0.04889, 0.07584, 0.134, 0.2435, 0.4257, 0.9717", \
            "0.08064, 0.137, 0.2439, 0.3642, 0.5464, 1.092", \
            "0.1178, 0.2187, 0.4253, 0.6525, 0.8897, 1.438" \
          );
        }
        rise_transition (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.01994, 0.05008, 0.165, 0.395, 0.779, 1.93", \
            "0.02363, 0.05173, 0.165, 0.3953, 0.7789, 1.93", \
            "0.05435, 0.07596, 0.1734, 0.3955, 0.779, 1.93", \
            "0.1114, 0.1576, 0.2528, 0.4401, 0.794, 1.93", \
            "0.2123, 0.3047, 0.4843, 0.6849, 0.9783, 2" \
          );
        }
        cell_fall (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.01467, 0.02689, 0.07087, 0.1585, 0.3046, 0.7426", \
            "0.02478, 0.03714, 0.08153, 0.1693, 0.3154, 0.7535", \
            "0.04894, 0.073, 0.1212, 0.2093, 0.3554, 0.7936", \
            "0.08784, 0.1393, 0.2345, 0.3369, 0.4829, 0.9211", \
            "0.144, 0.2401, 0.4309, 0.6338, 0.8418, 1.286" \
          );
        }
        fall_transition (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.01503, 0.03662, 0.1214, 0.289, 0.5696, 1.411", \
            "0.01878, 0.03809, 0.1214, 0.2895, 0.5695, 1.411", \
            "0.04493, 0.06121, 0.1306, 0.2905, 0.5696, 1.411", \
            "0.1015, 0.1391, 0.2092, 0.3362, 0.5879, 1.411", \
            "0.2022, 0.2836, 0.4289, 0.5806, 0.7755, 1.491" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (p_tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.003555, 0.003594, 0.003728, 0.003743, 0.003778, 0.003794", \
            "0.003185, 0.003358, 0.003602, 0.003702, 0.003746, 0.003772", \
            "0.003496, 0.003279, 0.003373, 0.003615, 0.00367, 0.003727", \
            "0.003682, 0.003601, 0.003443, 0.0035, 0.003586, 0.003679", \
            "0.004746, 0.004417, 0.004027, 0.00383, 0.003716, 0.003723" \
          );
        }
        fall_power (p_tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "-0.000679, -0.0005237, -0.0004615, -0.0004469, -0.0004411, -0.0004378", \
            "-0.0009858, -0.0007542, -0.000579, -0.0005267, -0.0005066, -0.0004942", \
            "-0.001037, -0.0009635, -0.0007548, -0.0006278, -0.00057, -0.0005298", \
            "-0.0008515, -0.0009041, -0.0008802, -0.0007692, -0.0006736, -0.000584", \
            "0.0001831, -0.0001419, -0.0004965, -0.0006501, -0.0006773, -0.0006281" \
          );
        }
      }
    }
  }
  cell (tl_lv_inv_4) {
    area : 10.89;
    cell_leakage_power : 0.008762;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VDDH) {
      pg_type : primary_power;
      voltage_name : VDDH;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      when : "!A";
      value : 0.01618;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 0.001339;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      capacitance : 0.004367;
      rise_capacitance : 0.004367;
      fall_capacitance : 0.004367;
      max_transition : 1.5;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.25;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.01533, 0.0257, 0.06256, 0.1358, 0.2576, 0.6228", \
            "0.02472, 0.03493, 0.07219, 0.1456, 0.2675, 0.6328", \
            "0.04468, 0.0657, 0.1092, 0.1827, 0.3047, 0.6702", \
            "0.0722, 0.115, 0.2036, 0.3018, 0.4243, 0.7899", \
            "0.1018, 0.1771, 0.3439, 0.5358, 0.7383, 1.132" \
          );
        }
        rise_transition (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.01712, 0.03714, 0.1149, 0.2692, 0.5275, 1.302", \
            "0.02147, 0.0394, 0.1148, 0.2693, 0.5275, 1.302", \
            "0.05053, 0.06713, 0.1276, 0.2724, 0.5276, 1.302", \
            "0.1021, 0.1394, 0.2161, 0.3336, 0.5594, 1.304", \
            "0.198, 0.2685, 0.4188, 0.5875, 0.7842, 1.429" \
          );
        }
        cell_fall (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.01371, 0.022, 0.05146, 0.1101, 0.2075, 0.5", \
            "0.02326, 0.03199, 0.06187, 0.1206, 0.2182, 0.5107", \
            "0.04529, 0.06435, 0.1014, 0.1603, 0.258, 0.5506", \
            "0.08041, 0.1205, 0.2, 0.2858, 0.3853, 0.6779", \
            "0.1303, 0.2029, 0.3591, 0.5327, 0.7115, 1.042" \
          );
        }
        fall_transition (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.01297, 0.02705, 0.08268, 0.1947, 0.381, 0.9402", \
            "0.01617, 0.02876, 0.08358, 0.1949, 0.381, 0.9402", \
            "0.04231, 0.05561, 0.09669, 0.1985, 0.3811, 0.9402", \
            "0.09231, 0.1232, 0.1818, 0.26, 0.4156, 0.9435", \
            "0.189, 0.2518, 0.3754, 0.5041, 0.642, 1.075" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (p_tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.005095, 0.005334, 0.00544, 0.005469, 0.005541, 0.005558", \
            "0.004722, 0.004919, 0.005314, 0.005383, 0.005485, 0.005523", \
            "0.005093, 0.004975, 0.004913, 0.005223, 0.005354, 0.00545", \
            "0.005415, 0.005283, 0.005252, 0.005133, 0.005238, 0.005388", \
            "0.007217, 0.00678, 0.006163, 0.005779, 0.005554, 0.005457" \
          );
        }
        fall_power (p_tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "-0.001099, -0.0008458, -0.0007369, -0.0007035, -0.0006918, -0.0006848", \
            "-0.001485, -0.001198, -0.0009061, -0.0008002, -0.000758, -0.0007316", \
            "-0.001525, -0.001449, -0.001193, -0.0009788, -0.0008658, -0.0007831", \
            "-0.001155, -0.001259, -0.001292, -0.001185, -0.001046, -0.0008868", \
            "0.000556, 0.0001105, -0.0004686, -0.0007959, -0.0009266, -0.0009242" \
          );
        }
      }
    }
  }
  cell (tl_lv_buf_2) {
    area : 18.14;
    cell_leakage_power : 0.01408;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VDDH) {
      pg_type : primary_power;
      voltage_name : VDDH;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      when : "!A";
      value : 0.01717;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 0.01099;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      capacitance : 0.001789;
      rise_capacitance : 0.001789;
      fall_capacitance : 0.001789;
      max_transition : 1.5;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : output;
      function : "A";
      max_capacitance : 0.25;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.05065, 0.06773, 0.1235, 0.2328, 0.4148, 0.9607", \
            "0.06145, 0.07845, 0.1342, 0.2436, 0.4256, 0.9715", \
            "0.09902, 0.1159, 0.1717, 0.2813, 0.4634, 1.009", \
            "0.1761, 0.1975, 0.2543, 0.3635, 0.5454, 1.091", \
            "0.2927, 0.3238, 0.3883, 0.4965, 0.6776, 1.223" \
          );
        }
        rise_transition (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.02828, 0.05618, 0.1689, 0.3988, 0.7825, 1.934", \
            "0.02901, 0.0573, 0.1688, 0.3988, 0.7825, 1.934", \
            "0.03065, 0.05852, 0.1701, 0.3988, 0.7826, 1.934", \
            "0.05314, 0.0743, 0.1767, 0.4007, 0.783, 1.934", \
            "0.0909, 0.1135, 0.2004, 0.4116, 0.7872, 1.936" \
          );
        }
        cell_fall (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.05728, 0.07334, 0.1194, 0.2074, 0.3537, 0.7918", \
            "0.06684, 0.08283, 0.1289, 0.217, 0.3632, 0.8014", \
            "0.1046, 0.1206, 0.1669, 0.2552, 0.4014, 0.8396", \
            "0.1805, 0.2004, 0.2495, 0.338, 0.4839, 0.9219", \
            "0.2891, 0.3174, 0.3743, 0.4631, 0.6087, 1.046" \
          );
        }
        fall_transition (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.02835, 0.04928, 0.1297, 0.2966, 0.5762, 1.418", \
            "0.02942, 0.04948, 0.1296, 0.2965, 0.5764, 1.418", \
            "0.0299, 0.05058, 0.1312, 0.2964, 0.5764, 1.418", \
            "0.0496, 0.06793, 0.1399, 0.3003, 0.5779, 1.418", \
            "0.08763, 0.1036, 0.165, 0.3151, 0.585, 1.421" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (p_tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.003165, 0.003324, 0.003477, 0.003563, 0.003555, 0.003579", \
            "0.002972, 0.003241, 0.003345, 0.00349, 0.003483, 0.003508", \
            "0.002706, 0.002817, 0.003025, 0.003171, 0.003201, 0.003235", \
            "0.00282, 0.002824, 0.002901, 0.003102, 0.003187, 0.003241", \
            "0.003386, 0.003277, 0.00332, 0.003448, 0.003524, 0.003607" \
          );
        }
        fall_power (p_tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.005642, 0.005889, 0.006034, 0.006069, 0.00608, 0.006087", \
            "0.005552, 0.005755, 0.00589, 0.005932, 0.005943, 0.005951", \
            "0.005415, 0.005586, 0.005781, 0.00587, 0.005901, 0.005921", \
            "0.005456, 0.005544, 0.005742, 0.005879, 0.005946, 0.005994", \
            "0.005986, 0.005952, 0.006077, 0.006217, 0.006309, 0.00639" \
          );
        }
      }
    }
  }
  cell (tl_hv_inv_1) {
    area : 14.52;
    cell_leakage_power : 1.435e-05;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VDDH) {
      pg_type : primary_power;
      voltage_name : VDDH;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      when : "!A";
      value : -3.327e-05;
      related_pg_pin : VDDH;
    }
    leakage_power () {
      when : "A";
      value : 6.197e-05;
      related_pg_pin : VDDH;
    }
    pin (A) {
      direction : input;
      capacitance : 0.002647;
      rise_capacitance : 0.002647;
      fall_capacitance : 0.002647;
      max_transition : 5;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 5;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.04737, 0.2518, 1.149, 5.629, 16.84, 56.04", \
            "0.06687, 0.2703, 1.167, 5.648, 16.86, 56.06", \
            "0.1191, 0.3469, 1.24, 5.72, 16.93, 56.13", \
            "0.2496, 0.6046, 1.528, 5.99, 17.2, 56.39", \
            "0.5738, 1.155, 2.442, 6.903, 18.07, 57.25" \
          );
        }
        rise_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.06891, 0.4856, 2.336, 11.69, 34.76, 115.7", \
            "0.08164, 0.4848, 2.342, 11.68, 34.77, 115.7", \
            "0.1445, 0.5223, 2.341, 11.67, 34.78, 115.7", \
            "0.3307, 0.7542, 2.417, 11.64, 34.78, 115.7", \
            "0.757, 1.39, 3.119, 11.83, 34.78, 115.7" \
          );
        }
        cell_fall (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.03872, 0.1998, 0.9082, 4.449, 13.3, 44.28", \
            "0.05135, 0.2136, 0.9222, 4.463, 13.31, 44.29", \
            "0.06423, 0.2701, 0.9751, 4.514, 13.37, 44.35", \
            "0.04417, 0.3881, 1.186, 4.709, 13.56, 44.53", \
            "-0.1224, 0.4438, 1.688, 5.368, 14.18, 45.14" \
          );
        }
        fall_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.04755, 0.3438, 1.666, 8.291, 24.84, 82.67", \
            "0.06092, 0.3448, 1.666, 8.29, 24.84, 82.67", \
            "0.1341, 0.394, 1.668, 8.282, 24.85, 82.67", \
            "0.3287, 0.6894, 1.82, 8.292, 24.83, 82.66", \
            "0.8231, 1.43, 2.77, 8.593, 24.87, 82.67" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (p_tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.02145, 0.02145, 0.02171, -0.03128, 0.0166, 0.02211", \
            "0.02108, 0.02062, 0.02167, -0.03155, 0.01673, 0.02244", \
            "0.03012, 0.02463, 0.02263, -0.03237, 0.017, 0.02244", \
            "0.06885, 0.05184, 0.0362, -0.03165, 0.01841, 0.02244", \
            "0.2014, 0.167, 0.1007, 0.01195, 0.03356, 0.02706" \
          );
        }
        fall_power (p_tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "-0.007253, -0.006169, -0.006009, -0.005976, -0.00597, -0.005966", \
            "-0.007746, -0.006773, -0.006404, -0.006314, -0.006298, -0.00629", \
            "0.0005602, -0.003724, -0.005521, -0.006174, -0.006307, -0.006353", \
            "0.0403, 0.02412, 0.007832, -0.002114, -0.004818, -0.005907", \
            "0.1729, 0.1428, 0.0895, 0.03379, 0.01092, -0.0005324" \
          );
        }
      }
    }
  }
  cell (tl_hv_inv_2) {
    area : 14.52;
    cell_leakage_power : 6.389e-05;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VDDH) {
      pg_type : primary_power;
      voltage_name : VDDH;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      when : "!A";
      value : 1.234e-05;
      related_pg_pin : VDDH;
    }
    leakage_power () {
      when : "A";
      value : 0.0001154;
      related_pg_pin : VDDH;
    }
    pin (A) {
      direction : input;
      capacitance : 0.004785;
      rise_capacitance : 0.004785;
      fall_capacitance : 0.004785;
      max_transition : 5;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 5;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.03372, 0.1397, 0.5981, 2.886, 8.607, 28.62", \
            "0.05229, 0.158, 0.6172, 2.906, 8.627, 28.64", \
            "0.09873, 0.2397, 0.6944, 2.98, 8.704, 28.72", \
            "0.2167, 0.4509, 0.9955, 3.26, 8.978, 28.99", \
            "0.5109, 0.9083, 1.759, 4.216, 9.885, 29.86" \
          );
        }
        rise_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.04496, 0.2589, 1.214, 5.983, 17.91, 59.63", \
            "0.05919, 0.2597, 1.213, 5.985, 17.92, 59.64", \
            "0.1187, 0.313, 1.217, 5.989, 17.93, 59.64", \
            "0.2698, 0.5385, 1.383, 5.993, 17.93, 59.64", \
            "0.6625, 1.072, 2.129, 6.42, 17.94, 59.64" \
          );
        }
        cell_fall (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.03105, 0.121, 0.5095, 2.449, 7.299, 24.27", \
            "0.0414, 0.1342, 0.5231, 2.463, 7.313, 24.29", \
            "0.04716, 0.1855, 0.5766, 2.514, 7.364, 24.34", \
            "0.01431, 0.2494, 0.7846, 2.712, 7.554, 24.52", \
            "-0.1557, 0.2266, 1.08, 3.393, 8.189, 25.13" \
          );
        }
        fall_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.03148, 0.1927, 0.9069, 4.481, 13.42, 44.7", \
            "0.0481, 0.1946, 0.9071, 4.481, 13.42, 44.7", \
            "0.1113, 0.2615, 0.9168, 4.48, 13.43, 44.7", \
            "0.281, 0.5294, 1.153, 4.497, 13.42, 44.7", \
            "0.7283, 1.158, 2.057, 5.092, 13.53, 44.7" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (p_tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.03935, 0.04244, 0.04243, 0.01894, 0.03359, 0.04257", \
            "0.03992, 0.04141, 0.04201, 0.01835, 0.03396, 0.0429", \
            "0.05855, 0.04709, 0.04332, 0.01594, 0.03458, 0.0429", \
            "0.1351, 0.1129, 0.07873, 0.01647, 0.04059, 0.04422", \
            "0.3875, 0.3482, 0.2732, 0.1128, 0.0926, 0.06138" \
          );
        }
        fall_power (p_tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "-0.01433, -0.01147, -0.01088, -0.01075, -0.01074, -0.01072", \
            "-0.01464, -0.01302, -0.01183, -0.01147, -0.01141, -0.01138", \
            "0.002651, -0.004758, -0.009077, -0.01089, -0.0113, -0.01145", \
            "0.07914, 0.05719, 0.02626, 0.00178, -0.0063, -0.009877", \
            "0.3313, 0.2949, 0.2141, 0.1009, 0.04226, 0.008025" \
          );
        }
      }
    }
  }
  cell (tl_hv_inv_4) {
    area : 18.14;
    cell_leakage_power : -0.0001078;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VDDH) {
      pg_type : primary_power;
      voltage_name : VDDH;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      when : "!A";
      value : -0.0004465;
      related_pg_pin : VDDH;
    }
    leakage_power () {
      when : "A";
      value : 0.0002309;
      related_pg_pin : VDDH;
    }
    pin (A) {
      direction : input;
      capacitance : 0.009439;
      rise_capacitance : 0.009439;
      fall_capacitance : 0.009439;
      max_transition : 5;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 5;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.02474, 0.07985, 0.3099, 1.454, 4.313, 14.32", \
            "0.04242, 0.1, 0.3305, 1.475, 4.335, 14.34", \
            "0.0812, 0.1702, 0.4076, 1.549, 4.408, 14.42", \
            "0.1869, 0.3412, 0.6904, 1.84, 4.687, 14.69", \
            "0.4585, 0.7204, 1.29, 2.806, 5.622, 15.58" \
          );
        }
        rise_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.02845, 0.1354, 0.613, 2.996, 8.964, 29.82", \
            "0.04848, 0.1407, 0.6127, 2.996, 8.965, 29.82", \
            "0.09553, 0.2055, 0.6339, 2.998, 8.957, 29.82", \
            "0.2337, 0.3991, 0.8534, 3.049, 8.959, 29.82", \
            "0.6424, 0.8569, 1.512, 3.675, 9.169, 29.83" \
          );
        }
        cell_fall (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.02348, 0.07014, 0.2651, 1.235, 3.66, 12.15", \
            "0.03079, 0.0832, 0.2785, 1.249, 3.674, 12.16", \
            "0.02969, 0.1179, 0.3338, 1.301, 3.725, 12.21", \
            "-0.0139, 0.1376, 0.4848, 1.506, 3.919, 12.4", \
            "-0.2111, 0.04137, 0.6072, 2.106, 4.581, 13.02" \
          );
        }
        fall_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.01873, 0.09878, 0.456, 2.246, 6.712, 22.35", \
            "0.03663, 0.1062, 0.4565, 2.244, 6.712, 22.35", \
            "0.0911, 0.1843, 0.4918, 2.245, 6.712, 22.35", \
            "0.246, 0.4101, 0.7837, 2.343, 6.712, 22.35", \
            "0.6718, 0.957, 1.562, 3.21, 7.116, 22.35" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (p_tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.07223, 0.0787, 0.08034, 0.08059, 0.06412, 0.08184", \
            "0.07819, 0.07733, 0.07944, 0.08118, 0.06511, 0.08283", \
            "0.1166, 0.1026, 0.09172, 0.08342, 0.06636, 0.08283", \
            "0.2738, 0.2423, 0.1807, 0.1213, 0.08752, 0.08877", \
            "0.78, 0.7319, 0.6149, 0.3603, 0.2577, 0.1528" \
          );
        }
        fall_power (p_tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "-0.0348, -0.02812, -0.02598, -0.02548, -0.02539, -0.02536", \
            "-0.03316, -0.03149, -0.02831, -0.027, -0.02675, -0.02665", \
            "0.004582, -0.007905, -0.01893, -0.02454, -0.02604, -0.02664", \
            "0.1604, 0.1315, 0.07657, 0.01725, -0.007628, -0.02035", \
            "0.6667, 0.6231, 0.509, 0.2941, 0.1485, 0.04467" \
          );
        }
      }
    }
  }
  cell (tl_hv_inv_8) {
    area : 32.66;
    cell_leakage_power : -2.421e-05;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VDDH) {
      pg_type : primary_power;
      voltage_name : VDDH;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      when : "!A";
      value : -0.0005101;
      related_pg_pin : VDDH;
    }
    leakage_power () {
      when : "A";
      value : 0.0004617;
      related_pg_pin : VDDH;
    }
    pin (A) {
      direction : input;
      capacitance : 0.01893;
      rise_capacitance : 0.01893;
      fall_capacitance : 0.01893;
      max_transition : 5;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 5;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.02217, 0.05132, 0.1679, 0.7407, 2.171, 7.175", \
            "0.0375, 0.07046, 0.1864, 0.7599, 2.19, 7.194", \
            "0.0742, 0.1287, 0.267, 0.8352, 2.264, 7.268", \
            "0.1739, 0.2704, 0.4956, 1.135, 2.548, 7.542", \
            "0.4369, 0.5999, 0.9808, 1.957, 3.514, 8.452" \
          );
        }
        rise_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.02237, 0.07596, 0.3147, 1.508, 4.489, 14.92", \
            "0.04406, 0.08637, 0.3146, 1.507, 4.488, 14.92", \
            "0.08711, 0.1502, 0.3594, 1.507, 4.491, 14.92", \
            "0.2185, 0.3175, 0.5952, 1.644, 4.497, 14.92", \
            "0.6457, 0.7302, 1.154, 2.391, 4.983, 14.96" \
          );
        }
        cell_fall (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.02079, 0.04537, 0.144, 0.6294, 1.842, 6.085", \
            "0.02642, 0.05837, 0.1571, 0.643, 1.856, 6.099", \
            "0.02183, 0.07652, 0.2119, 0.696, 1.907, 6.15", \
            "-0.02672, 0.0674, 0.2933, 0.9097, 2.107, 6.341", \
            "-0.2269, -0.07376, 0.298, 1.277, 2.789, 6.983" \
          );
        }
        fall_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.01439, 0.05454, 0.2331, 1.127, 3.36, 11.18", \
            "0.03166, 0.06635, 0.2338, 1.127, 3.36, 11.18", \
            "0.08196, 0.1395, 0.2949, 1.131, 3.36, 11.18", \
            "0.2308, 0.3346, 0.5721, 1.335, 3.408, 11.18", \
            "0.6485, 0.819, 1.236, 2.272, 4.123, 11.34" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (p_tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.1436, 0.1569, 0.1651, 0.1617, 0.1599, 0.1676", \
            "0.1579, 0.153, 0.1596, 0.16, 0.1599, 0.1683", \
            "0.238, 0.2199, 0.1871, 0.1645, 0.1611, 0.1693", \
            "0.5529, 0.5145, 0.4361, 0.3095, 0.2202, 0.1914", \
            "1.568, 1.513, 1.357, 1.049, 0.7082, 0.4155" \
          );
        }
        fall_power (p_tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "-0.07156, -0.05961, -0.05265, -0.05068, -0.05033, -0.0502", \
            "-0.06606, -0.065, -0.05843, -0.05401, -0.053, -0.05263", \
            "0.01158, -0.00561, -0.0293, -0.04501, -0.04988, -0.05206", \
            "0.3251, 0.2906, 0.2068, 0.08105, 0.01296, -0.02854", \
            "1.34, 1.29, 1.144, 0.7886, 0.4737, 0.1937" \
          );
        }
      }
    }
  }
  cell (tl_hv_inv_16) {
    area : 58.06;
    cell_leakage_power : 0.0002471;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VDDH) {
      pg_type : primary_power;
      voltage_name : VDDH;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      when : "!A";
      value : -0.0004294;
      related_pg_pin : VDDH;
    }
    leakage_power () {
      when : "A";
      value : 0.0009235;
      related_pg_pin : VDDH;
    }
    pin (A) {
      direction : input;
      capacitance : 0.038;
      rise_capacitance : 0.038;
      fall_capacitance : 0.038;
      max_transition : 5;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 5;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.02061, 0.0359, 0.09591, 0.3831, 1.098, 3.6", \
            "0.03518, 0.05495, 0.1142, 0.402, 1.118, 3.62", \
            "0.07044, 0.1028, 0.1896, 0.4793, 1.192, 3.694", \
            "0.1669, 0.225, 0.3718, 0.7744, 1.487, 3.973", \
            "0.4256, 0.5223, 0.7737, 1.421, 2.407, 4.913" \
          );
        }
        rise_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.01946, 0.04628, 0.1657, 0.7617, 2.252, 7.468", \
            "0.04084, 0.06052, 0.1688, 0.7614, 2.254, 7.468", \
            "0.08186, 0.117, 0.2288, 0.7759, 2.254, 7.468", \
            "0.2116, 0.2661, 0.4318, 0.9806, 2.336, 7.468", \
            "0.6467, 0.657, 0.914, 1.673, 3.005, 7.744" \
          );
        }
        cell_fall (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.01945, 0.03242, 0.08309, 0.3264, 0.9328, 3.054", \
            "0.02428, 0.04309, 0.09605, 0.3398, 0.9464, 3.068", \
            "0.01868, 0.05069, 0.1366, 0.3943, 0.9987, 3.119", \
            "-0.03395, 0.02258, 0.1686, 0.5675, 1.207, 3.315", \
            "-0.2393, -0.1477, 0.09346, 0.7389, 1.718, 3.985" \
          );
        }
        fall_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.01202, 0.03211, 0.1213, 0.5685, 1.685, 5.594", \
            "0.02896, 0.04826, 0.1263, 0.5692, 1.685, 5.594", \
            "0.07787, 0.1117, 0.2043, 0.5946, 1.685, 5.594", \
            "0.2252, 0.286, 0.4424, 0.8755, 1.828, 5.596", \
            "0.6374, 0.7289, 1.01, 1.698, 2.755, 6.083" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (p_tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.2875, 0.3076, 0.328, 0.3363, 0.3283, 0.3396", \
            "0.3185, 0.3105, 0.319, 0.3316, 0.3267, 0.3392", \
            "0.4809, 0.4562, 0.4026, 0.3645, 0.341, 0.3425", \
            "1.112, 1.068, 0.9464, 0.6811, 0.5619, 0.425", \
            "3.141, 3.079, 2.887, 2.397, 1.829, 1.144" \
          );
        }
        fall_power (p_tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "-0.1484, -0.1302, -0.1108, -0.1032, -0.1018, -0.1014", \
            "-0.1322, -0.1326, -0.1232, -0.1107, -0.1069, -0.1055", \
            "0.02619, 0.004892, -0.03816, -0.07902, -0.09403, -0.1016", \
            "0.6553, 0.6161, 0.5026, 0.2707, 0.1059, -0.01658", \
            "2.685, 2.631, 2.452, 1.936, 1.344, 0.6812" \
          );
        }
      }
    }
  }
  cell (tl_hv_buf_4) {
    area : 29.03;
    cell_leakage_power : 0.000164;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VDDH) {
      pg_type : primary_power;
      voltage_name : VDDH;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      when : "!A";
      value : 0.0002424;
      related_pg_pin : VDDH;
    }
    leakage_power () {
      when : "A";
      value : 8.567e-05;
      related_pg_pin : VDDH;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00267;
      rise_capacitance : 0.00267;
      fall_capacitance : 0.00267;
      max_transition : 5;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : output;
      function : "A";
      max_capacitance : 5;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.1424, 0.2085, 0.4412, 1.586, 4.446, 14.46", \
            "0.1558, 0.2219, 0.4548, 1.6, 4.46, 14.47", \
            "0.2093, 0.2761, 0.5073, 1.652, 4.512, 14.52", \
            "0.2797, 0.3575, 0.5909, 1.733, 4.592, 14.6", \
            "0.2738, 0.3717, 0.6282, 1.777, 4.635, 14.64" \
          );
        }
        rise_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.06154, 0.161, 0.6241, 3.005, 8.971, 29.83", \
            "0.06204, 0.1611, 0.6242, 3.005, 8.969, 29.83", \
            "0.07055, 0.1677, 0.6251, 3.005, 8.973, 29.83", \
            "0.1092, 0.2065, 0.6427, 3.005, 8.971, 29.83", \
            "0.188, 0.2858, 0.7155, 3.061, 8.982, 29.83" \
          );
        }
        cell_fall (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.1633, 0.2313, 0.4358, 1.406, 3.83, 12.32", \
            "0.182, 0.2501, 0.4549, 1.425, 3.85, 12.34", \
            "0.2621, 0.3294, 0.5332, 1.503, 3.928, 12.41", \
            "0.4714, 0.5484, 0.7577, 1.724, 4.147, 12.63", \
            "0.9205, 1.017, 1.255, 2.224, 4.643, 13.13" \
          );
        }
        fall_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.06586, 0.1449, 0.4771, 2.253, 6.72, 22.36", \
            "0.06579, 0.145, 0.4776, 2.252, 6.72, 22.36", \
            "0.0723, 0.1496, 0.4798, 2.255, 6.719, 22.36", \
            "0.1129, 0.193, 0.5033, 2.257, 6.72, 22.36", \
            "0.2044, 0.2947, 0.5947, 2.295, 6.738, 22.36" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (p_tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.08027, 0.07429, 0.07491, 0.07369, 0.06121, 0.07722", \
            "0.07907, 0.07406, 0.07461, 0.07303, 0.06102, 0.07689", \
            "0.09301, 0.08044, 0.08212, 0.07682, 0.06679, 0.08184", \
            "0.1627, 0.1366, 0.1183, 0.1063, 0.1054, 0.1178", \
            "0.3663, 0.3194, 0.2697, 0.2273, 0.2458, 0.2491" \
          );
        }
        fall_power (p_tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.1113, 0.1022, 0.1003, 0.09981, 0.0997, 0.09966", \
            "0.1106, 0.101, 0.09912, 0.09894, 0.0989, 0.0989", \
            "0.1209, 0.1087, 0.1046, 0.1042, 0.1041, 0.1042", \
            "0.1865, 0.1633, 0.1465, 0.1397, 0.1384, 0.1379", \
            "0.3868, 0.35, 0.3074, 0.2766, 0.2677, 0.2642" \
          );
        }
      }
    }
  }
  cell (tl_lv_tiehi) {
    area : 10.89;
    cell_leakage_power : 0.005605;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VDDH) {
      pg_type : primary_power;
      voltage_name : VDDH;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (Y) {
      direction : output;
      function : "1";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (tl_lv_tielo) {
    area : 10.89;
    cell_leakage_power : 0.007824;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VDDH) {
      pg_type : primary_power;
      voltage_name : VDDH;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (Y) {
      direction : output;
      function : "0";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (tl_hv_tiehi) {
    area : 14.52;
    cell_leakage_power : 9.269e-14;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VDDH) {
      pg_type : primary_power;
      voltage_name : VDDH;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (Y) {
      direction : output;
      function : "1";
      related_power_pin : VDDH;
      related_ground_pin : VSS;
    }
  }
  cell (tl_hv_tielo) {
    area : 14.52;
    cell_leakage_power : 9.726e-09;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VDDH) {
      pg_type : primary_power;
      voltage_name : VDDH;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (Y) {
      direction : output;
      function : "0";
      related_power_pin : VDDH;
      related_ground_pin : VSS;
    }
  }
  cell (tl_tap) {
    area : 14.52;
    is_tap_cell : true;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VDDH) {
      pg_type : primary_power;
      voltage_name : VDDH;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
  cell (tl_fill_1) {
    area : 3.629;
    is_filler_cell : true;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VDDH) {
      pg_type : primary_power;
      voltage_name : VDDH;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
  cell (tl_fill_2) {
    area : 7.258;
    is_filler_cell : true;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VDDH) {
      pg_type : primary_power;
      voltage_name : VDDH;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
  cell (tl_fill_4) {
    area : 14.52;
    is_filler_cell : true;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VDDH) {
      pg_type : primary_power;
      voltage_name : VDDH;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
  cell (tl_lv_decap_4) {
    area : 14.52;
    is_decap_cell : true;
    cell_leakage_power : 0.2641;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VDDH) {
      pg_type : primary_power;
      voltage_name : VDDH;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
  cell (tl_hv_decap_4) {
    area : 14.52;
    is_decap_cell : true;
    cell_leakage_power : -4.954e-10;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VDDH) {
      pg_type : primary_power;
      voltage_name : VDDH;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
}
