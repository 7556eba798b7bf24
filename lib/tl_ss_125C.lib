library (tl_ss_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VDDH, 3.3);
  voltage_map (VSS, 0);
  operating_conditions (ss_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.2;
  }
  default_operating_conditions : ss_125C;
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
    cell_leakage_power : 0.1338;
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
      value : 0.04767;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 0.2199;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      capacitance : 0.001713;
      rise_capacitance : 0.001713;
      fall_capacitance : 0.001713;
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
            "0.02597, 0.06112, 0.1915, 0.4518, 0.8854, 2.186", \
            "0.03452, 0.0706, 0.2011, 0.4615, 0.8952, 2.196", \
            "0.0628, 0.1059, 0.237, 0.4973, 0.9312, 2.232", \
            "0.106, 0.193, 0.3537, 0.6141, 1.048, 2.349", \
            "0.1601, 0.3182, 0.6217, 0.9495, 1.383, 2.684" \
          );
        }
        rise_transition (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.03517, 0.1091, 0.3828, 0.9302, 1.844, 4.584", \
            "0.03816, 0.1097, 0.3826, 0.9302, 1.844, 4.584", \
            "0.06959, 0.1254, 0.3831, 0.9301, 1.843, 4.584", \
            "0.146, 0.2209, 0.4335, 0.9408, 1.843, 4.584", \
            "0.2706, 0.4164, 0.6904, 1.116, 1.927, 4.584" \
          );
        }
        cell_fall (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.02387, 0.05484, 0.1698, 0.3994, 0.782, 1.93", \
            "0.03251, 0.06434, 0.1795, 0.4093, 0.7919, 1.94", \
            "0.06077, 0.1002, 0.2155, 0.4455, 0.8281, 1.976", \
            "0.1048, 0.1848, 0.3326, 0.562, 0.9446, 2.093", \
            "0.1693, 0.3148, 0.5931, 0.8979, 1.28, 2.427" \
          );
        }
        fall_transition (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.02862, 0.0876, 0.3096, 0.7518, 1.489, 3.703", \
            "0.03313, 0.08946, 0.3103, 0.7519, 1.489, 3.703", \
            "0.06269, 0.1048, 0.3122, 0.752, 1.489, 3.703", \
            "0.1322, 0.1971, 0.3641, 0.7659, 1.489, 3.703", \
            "0.2612, 0.3857, 0.6173, 0.944, 1.583, 3.706" \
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
            "0.002066, 0.002132, 0.002124, 0.002169, 0.002187, 0.002189", \
            "0.001834, 0.002097, 0.00211, 0.00216, 0.002181, 0.002187", \
            "0.001991, 0.001832, 0.002056, 0.002093, 0.002122, 0.002135", \
            "0.00223, 0.002223, 0.001991, 0.002058, 0.002087, 0.002112", \
            "0.003017, 0.002718, 0.002429, 0.002233, 0.002194, 0.002186" \
          );
        }
        fall_power (p_tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "-0.0002486, -0.000206, -0.0001912, -0.0001871, -0.0001859, -0.0001855", \
            "-0.000463, -0.0003286, -0.0002709, -0.0002551, -0.0002498, -0.0002468", \
            "-0.0005113, -0.000442, -0.0003327, -0.0002921, -0.000276, -0.0002659", \
            "-0.0003427, -0.0003991, -0.0003805, -0.0003302, -0.000301, -0.0002789", \
            "0.0004908, 0.0001925, -0.0001069, -0.0002215, -0.0002535, -0.0002635" \
          );
        }
      }
    }
  }
  cell (tl_lv_inv_2) {
    area : 10.89;
    cell_leakage_power : 0.2593;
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
      value : 0.1075;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 0.411;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      capacitance : 0.002892;
      rise_capacitance : 0.002892;
      fall_capacitance : 0.002892;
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
            "0.02155, 0.04174, 0.1157, 0.2625, 0.5073, 1.242", \
            "0.02973, 0.0505, 0.1247, 0.2719, 0.5167, 1.251", \
            "0.05345, 0.0847, 0.1599, 0.3072, 0.5521, 1.287", \
            "0.08693, 0.1483, 0.2704, 0.4219, 0.6668, 1.401", \
            "0.1282, 0.2336, 0.4596, 0.718, 0.9953, 1.729" \
          );
        }
        rise_transition (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.02735, 0.06859, 0.2243, 0.5373, 1.059, 2.624", \
            "0.02944, 0.06961, 0.2249, 0.5372, 1.059, 2.624", \
            "0.06485, 0.09092, 0.2306, 0.5376, 1.059, 2.624", \
            "0.1231, 0.1795, 0.3034, 0.5722, 1.066, 2.624", \
            "0.238, 0.3396, 0.5531, 0.8081, 1.232, 2.668" \
          );
        }
        cell_fall (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.01951, 0.0366, 0.09912, 0.2239, 0.4318, 1.055", \
            "0.02798, 0.04559, 0.1087, 0.2336, 0.4416, 1.065", \
            "0.05136, 0.07957, 0.1446, 0.2698, 0.4778, 1.102", \
            "0.08636, 0.1423, 0.2537, 0.3857, 0.5935, 1.217", \
            "0.134, 0.2325, 0.4397, 0.6754, 0.9273, 1.549" \
          );
        }
        fall_transition (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.02053, 0.05162, 0.1711, 0.4092, 0.8057, 1.996", \
            "0.02362, 0.05316, 0.1709, 0.4093, 0.8058, 1.996", \
            "0.0541, 0.07413, 0.1785, 0.4094, 0.8058, 1.996", \
            "0.114, 0.1602, 0.2528, 0.4482, 0.8167, 1.996", \
            "0.2311, 0.3198, 0.4936, 0.6893, 0.9894, 2.052" \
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
            "0.003537, 0.003519, 0.00364, 0.003702, 0.003712, 0.003719", \
            "0.003124, 0.003372, 0.003556, 0.003666, 0.003688, 0.003705", \
            "0.003475, 0.00319, 0.00342, 0.003556, 0.003609, 0.003647", \
            "0.003861, 0.003725, 0.0035, 0.00354, 0.003596, 0.003656", \
            "0.005663, 0.005163, 0.004509, 0.0041, 0.003894, 0.003788" \
          );
        }
        fall_power (p_tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "-0.0005083, -0.0004093, -0.0003574, -0.000345, -0.0003409, -0.0003386", \
            "-0.0008262, -0.0006161, -0.0004697, -0.0004253, -0.0004098, -0.0004002", \
            "-0.0008431, -0.0007894, -0.0006011, -0.0005006, -0.0004565, -0.0004268", \
            "-0.0004025, -0.000545, -0.0006143, -0.0005594, -0.0005047, -0.0004535", \
            "0.001435, 0.000944, 0.0002842, -8.87e-05, -0.0002584, -0.0003573" \
          );
        }
      }
    }
  }
  cell (tl_lv_inv_4) {
    area : 10.89;
    cell_leakage_power : 0.3975;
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
      value : 0.1792;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 0.6158;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      capacitance : 0.004194;
      rise_capacitance : 0.004194;
      fall_capacitance : 0.004194;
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
            "0.01957, 0.03363, 0.08378, 0.1832, 0.3489, 0.8456", \
            "0.02784, 0.04201, 0.09269, 0.1923, 0.3581, 0.8549", \
            "0.04941, 0.07338, 0.1274, 0.2273, 0.3932, 0.8902", \
            "0.07874, 0.1252, 0.2252, 0.3407, 0.5065, 1.004", \
            "0.1148, 0.193, 0.3725, 0.5883, 0.8221, 1.328" \
          );
        }
        rise_transition (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.02355, 0.05124, 0.1568, 0.3687, 0.722, 1.782", \
            "0.02742, 0.05219, 0.1573, 0.3687, 0.722, 1.782", \
            "0.05894, 0.07913, 0.1672, 0.3699, 0.7219, 1.782", \
            "0.1146, 0.1579, 0.2522, 0.4232, 0.7441, 1.782", \
            "0.2238, 0.3008, 0.4745, 0.6819, 0.9539, 1.878" \
          );
        }
        cell_fall (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.01777, 0.02923, 0.07113, 0.1544, 0.293, 0.7087", \
            "0.0262, 0.03809, 0.08045, 0.1639, 0.3026, 0.7184", \
            "0.04741, 0.06888, 0.1161, 0.1997, 0.3385, 0.7545", \
            "0.07738, 0.1201, 0.2111, 0.315, 0.4534, 0.8692", \
            "0.1168, 0.1906, 0.3564, 0.5531, 0.7657, 1.199" \
          );
        }
        fall_transition (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.01787, 0.03805, 0.1176, 0.2747, 0.5378, 1.327", \
            "0.02073, 0.03917, 0.1176, 0.275, 0.5378, 1.327", \
            "0.04983, 0.06467, 0.1291, 0.2768, 0.5379, 1.327", \
            "0.1047, 0.1411, 0.2157, 0.3335, 0.5645, 1.328", \
            "0.2188, 0.2861, 0.4284, 0.5913, 0.7823, 1.439" \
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
            "0.005123, 0.005172, 0.00538, 0.005415, 0.005443, 0.005454", \
            "0.004604, 0.00485, 0.005217, 0.005325, 0.005378, 0.005409", \
            "0.005146, 0.004856, 0.00496, 0.005163, 0.005257, 0.005334", \
            "0.00572, 0.00551, 0.00528, 0.005195, 0.005248, 0.005344", \
            "0.008723, 0.008076, 0.007072, 0.006376, 0.005935, 0.005626" \
          );
        }
        fall_power (p_tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "-0.0008577, -0.0006789, -0.0005788, -0.0005538, -0.0005444, -0.0005391", \
            "-0.001251, -0.0009745, -0.0007235, -0.000639, -0.0006059, -0.0005853", \
            "-0.001204, -0.001168, -0.0009408, -0.0007696, -0.0006842, -0.000623", \
            "-0.0004543, -0.0006582, -0.000835, -0.0008209, -0.0007516, -0.0006665", \
            "0.00257, 0.001944, 0.0009364, 0.0002499, -0.0001334, -0.0004055" \
          );
        }
      }
    }
  }
  cell (tl_lv_buf_2) {
    area : 18.14;
    cell_leakage_power : 0.3966;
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
      value : 0.4657;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 0.3274;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      capacitance : 0.001725;
      rise_capacitance : 0.001725;
      fall_capacitance : 0.001725;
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
            "0.06827, 0.09139, 0.1661, 0.3133, 0.5582, 1.293", \
            "0.07732, 0.1004, 0.1753, 0.3226, 0.5675, 1.302", \
            "0.1124, 0.1352, 0.2102, 0.3574, 0.6024, 1.337", \
            "0.1883, 0.2161, 0.2922, 0.4391, 0.6839, 1.418", \
            "0.3004, 0.3376, 0.4209, 0.5669, 0.8112, 1.545" \
          );
        }
        rise_transition (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.04046, 0.07797, 0.23, 0.542, 1.064, 2.628", \
            "0.04084, 0.07842, 0.2297, 0.5421, 1.064, 2.629", \
            "0.04182, 0.07886, 0.2306, 0.5419, 1.064, 2.628", \
            "0.0669, 0.09678, 0.2374, 0.5437, 1.064, 2.628", \
            "0.1019, 0.1366, 0.2596, 0.5536, 1.068, 2.63" \
          );
        }
        cell_fall (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.07376, 0.09593, 0.161, 0.2863, 0.4943, 1.118", \
            "0.08217, 0.1044, 0.1695, 0.2948, 0.5029, 1.127", \
            "0.118, 0.1401, 0.2054, 0.3309, 0.539, 1.163", \
            "0.1941, 0.2201, 0.2884, 0.4137, 0.6216, 1.245", \
            "0.2998, 0.3336, 0.4096, 0.5351, 0.7429, 1.366" \
          );
        }
        fall_transition (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.03956, 0.06755, 0.1815, 0.4175, 0.8136, 2.004", \
            "0.04117, 0.06823, 0.1814, 0.4172, 0.8135, 2.004", \
            "0.04091, 0.06917, 0.1831, 0.4175, 0.8136, 2.004", \
            "0.06449, 0.08801, 0.1925, 0.421, 0.8144, 2.004", \
            "0.09818, 0.125, 0.2168, 0.4341, 0.8209, 2.007" \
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
            "0.003181, 0.003413, 0.00351, 0.003609, 0.003623, 0.003634", \
            "0.002993, 0.003277, 0.003348, 0.003451, 0.00347, 0.003484", \
            "0.002771, 0.002796, 0.003142, 0.003197, 0.003238, 0.003259", \
            "0.003018, 0.003022, 0.003122, 0.003263, 0.003328, 0.003372", \
            "0.003973, 0.003866, 0.003906, 0.003996, 0.004058, 0.00413" \
          );
        }
        fall_power (p_tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.005602, 0.005804, 0.005914, 0.005949, 0.005959, 0.005965", \
            "0.005515, 0.005694, 0.005809, 0.00585, 0.005863, 0.00587", \
            "0.005391, 0.005523, 0.005696, 0.005762, 0.005789, 0.005804", \
            "0.005576, 0.005629, 0.005785, 0.005897, 0.005952, 0.005991", \
            "0.00651, 0.006389, 0.006447, 0.006546, 0.006616, 0.006678" \
          );
        }
      }
    }
  }
  cell (tl_hv_inv_1) {
    area : 14.52;
    cell_leakage_power : 0.03153;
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
      value : 0.01714;
      related_pg_pin : VDDH;
    }
    leakage_power () {
      when : "A";
      value : 0.04592;
      related_pg_pin : VDDH;
    }
    pin (A) {
      direction : input;
      capacitance : 0.002587;
      rise_capacitance : 0.002587;
      fall_capacitance : 0.002587;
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
            "0.07744, 0.4199, 1.93, 9.481, 28.36, 94.38", \
            "0.0925, 0.4365, 1.948, 9.498, 28.37, 94.4", \
            "0.1504, 0.5058, 2.015, 9.565, 28.44, 94.47", \
            "0.2787, 0.7772, 2.278, 9.818, 28.69, 94.72", \
            "0.57, 1.357, 3.182, 10.65, 29.5, 95.51" \
          );
        }
        rise_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.1197, 0.8485, 4.076, 20.25, 60.6, 201.9", \
            "0.1282, 0.8454, 4.079, 20.25, 60.6, 201.9", \
            "0.203, 0.8609, 4.078, 20.27, 60.61, 201.9", \
            "0.4214, 1.074, 4.1, 20.26, 60.61, 201.9", \
            "0.9588, 1.853, 4.683, 20.3, 60.61, 201.9" \
          );
        }
        cell_fall (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.05803, 0.2993, 1.365, 6.69, 20.01, 66.6", \
            "0.07173, 0.3143, 1.38, 6.706, 20.02, 66.62", \
            "0.1025, 0.3762, 1.439, 6.764, 20.08, 66.68", \
            "0.1183, 0.5667, 1.669, 6.982, 20.29, 66.89", \
            "0.03033, 0.7761, 2.384, 7.703, 20.99, 67.58" \
          );
        }
        fall_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.07557, 0.5464, 2.632, 13.09, 39.21, 130.6", \
            "0.08259, 0.5455, 2.634, 13.1, 39.21, 130.6", \
            "0.1661, 0.5751, 2.635, 13.11, 39.2, 130.6", \
            "0.3959, 0.8695, 2.716, 13.1, 39.22, 130.6", \
            "0.9682, 1.741, 3.56, 13.22, 39.22, 130.6" \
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
            "0.0213, 0.02201, 0.02068, 0.004324, 0.02079, 0.02237", \
            "0.02044, 0.02183, 0.02058, 0.004456, 0.02089, 0.02237", \
            "0.02535, 0.02319, 0.02036, 0.004819, 0.02092, 0.02237", \
            "0.04898, 0.03432, 0.02298, 0.007162, 0.02135, 0.02237", \
            "0.1337, 0.1053, 0.05269, 0.02581, 0.02693, 0.02402" \
          );
        }
        fall_power (p_tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "-0.006422, -0.005677, -0.005565, -0.005546, -0.005542, -0.005539", \
            "-0.007555, -0.006275, -0.005957, -0.005887, -0.005874, -0.005868", \
            "-0.003319, -0.00518, -0.005697, -0.005875, -0.005909, -0.005921", \
            "0.02119, 0.009604, 0.0005425, -0.004144, -0.005307, -0.005757", \
            "0.1062, 0.08093, 0.04408, 0.01273, 0.001643, -0.003474" \
          );
        }
      }
    }
  }
  cell (tl_hv_inv_2) {
    area : 14.52;
    cell_leakage_power : 0.05125;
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
      value : 0.02181;
      related_pg_pin : VDDH;
    }
    leakage_power () {
      when : "A";
      value : 0.08069;
      related_pg_pin : VDDH;
    }
    pin (A) {
      direction : input;
      capacitance : 0.004657;
      rise_capacitance : 0.004657;
      fall_capacitance : 0.004657;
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
            "0.05412, 0.2265, 0.9779, 4.731, 14.12, 46.95", \
            "0.06941, 0.2426, 0.9951, 4.748, 14.13, 46.97", \
            "0.1157, 0.3154, 1.064, 4.817, 14.2, 47.04", \
            "0.2161, 0.5334, 1.335, 5.071, 14.45, 47.28", \
            "0.4384, 0.9566, 2.131, 5.933, 15.27, 48.08" \
          );
        }
        rise_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.07667, 0.4385, 2.055, 10.14, 30.29, 100.9", \
            "0.08602, 0.4394, 2.052, 10.13, 30.29, 100.9", \
            "0.1608, 0.479, 2.055, 10.12, 30.29, 100.9", \
            "0.3494, 0.7425, 2.167, 10.12, 30.3, 100.9", \
            "0.836, 1.413, 2.955, 10.34, 30.3, 100.9" \
          );
        }
        cell_fall (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.04539, 0.1765, 0.7473, 3.598, 10.73, 35.67", \
            "0.05972, 0.1917, 0.7633, 3.614, 10.74, 35.69", \
            "0.08285, 0.2562, 0.8249, 3.675, 10.8, 35.75", \
            "0.09454, 0.3936, 1.069, 3.904, 11.03, 35.97", \
            "0.02922, 0.5266, 1.622, 4.671, 11.76, 36.68" \
          );
        }
        fall_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.04977, 0.3011, 1.422, 7.025, 21.05, 70.07", \
            "0.05921, 0.3009, 1.421, 7.028, 21.05, 70.06", \
            "0.1338, 0.3519, 1.422, 7.027, 21.04, 70.07", \
            "0.3351, 0.6487, 1.595, 7.037, 21.04, 70.06", \
            "0.8539, 1.388, 2.556, 7.415, 21.05, 70.06" \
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
            "0.04001, 0.04133, 0.0409, 0.02329, 0.04012, 0.0422", \
            "0.03807, 0.03987, 0.04065, 0.02326, 0.04025, 0.04253", \
            "0.04886, 0.0429, 0.04122, 0.02322, 0.04052, 0.04253", \
            "0.09651, 0.07857, 0.05939, 0.02741, 0.04217, 0.04286", \
            "0.2587, 0.2222, 0.1527, 0.07909, 0.06177, 0.04913" \
          );
        }
        fall_power (p_tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "-0.01258, -0.01045, -0.01004, -0.009953, -0.009938, -0.00993", \
            "-0.01474, -0.01203, -0.0109, -0.01061, -0.01056, -0.01054", \
            "-0.005461, -0.008991, -0.01012, -0.01053, -0.01062, -0.01066", \
            "0.04269, 0.02588, 0.007187, -0.004984, -0.00854, -0.01003", \
            "0.205, 0.1738, 0.1133, 0.04431, 0.0139, -0.002169" \
          );
        }
      }
    }
  }
  cell (tl_hv_inv_4) {
    area : 18.14;
    cell_leakage_power : 0.1016;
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
      value : 0.04325;
      related_pg_pin : VDDH;
    }
    leakage_power () {
      when : "A";
      value : 0.16;
      related_pg_pin : VDDH;
    }
    pin (A) {
      direction : input;
      capacitance : 0.009175;
      rise_capacitance : 0.009175;
      fall_capacitance : 0.009175;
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
            "0.03872, 0.1284, 0.5049, 2.382, 7.074, 23.49", \
            "0.0567, 0.1457, 0.5238, 2.402, 7.094, 23.51", \
            "0.09073, 0.2158, 0.5927, 2.469, 7.16, 23.58", \
            "0.1754, 0.3807, 0.8705, 2.729, 7.413, 23.83", \
            "0.3695, 0.7081, 1.473, 3.615, 8.251, 24.63" \
          );
        }
        rise_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.04798, 0.2286, 1.035, 5.068, 15.15, 50.44", \
            "0.06365, 0.2301, 1.036, 5.072, 15.15, 50.44", \
            "0.1277, 0.2903, 1.044, 5.068, 15.16, 50.44", \
            "0.2958, 0.5324, 1.24, 5.081, 15.16, 50.44", \
            "0.775, 1.116, 2.052, 5.583, 15.22, 50.44" \
          );
        }
        cell_fall (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.03387, 0.1018, 0.3879, 1.814, 5.377, 17.85", \
            "0.0464, 0.1165, 0.4037, 1.83, 5.393, 17.87", \
            "0.05897, 0.1719, 0.4663, 1.891, 5.454, 17.93", \
            "0.05277, 0.2488, 0.692, 2.125, 5.68, 18.15", \
            "-0.03825, 0.2872, 1.017, 2.913, 6.433, 18.87" \
          );
        }
        fall_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.02967, 0.1559, 0.7156, 3.517, 10.52, 35.04", \
            "0.04326, 0.1582, 0.7155, 3.517, 10.52, 35.04", \
            "0.109, 0.2291, 0.732, 3.517, 10.52, 35.04", \
            "0.2936, 0.4945, 0.9916, 3.555, 10.53, 35.04", \
            "0.7739, 1.126, 1.899, 4.256, 10.71, 35.04" \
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
            "0.07292, 0.07919, 0.08013, 0.07229, 0.07748, 0.08081", \
            "0.07293, 0.07669, 0.07953, 0.07233, 0.0781, 0.08147", \
            "0.09605, 0.08433, 0.08138, 0.07173, 0.07856, 0.0818", \
            "0.1957, 0.1686, 0.1228, 0.08335, 0.08543, 0.08378", \
            "0.5223, 0.4765, 0.3801, 0.2243, 0.1536, 0.1075" \
          );
        }
        fall_power (p_tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "-0.03184, -0.02619, -0.02465, -0.0243, -0.02425, -0.02423", \
            "-0.03457, -0.03017, -0.02672, -0.02561, -0.02541, -0.02533", \
            "-0.01296, -0.02014, -0.02375, -0.02508, -0.02542, -0.02555", \
            "0.0861, 0.06259, 0.02575, -0.006048, -0.01759, -0.02303", \
            "0.4131, 0.3746, 0.2826, 0.1393, 0.05777, 0.0062" \
          );
        }
      }
    }
  }
  cell (tl_hv_inv_8) {
    area : 32.66;
    cell_leakage_power : 0.2033;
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
      value : 0.0865;
      related_pg_pin : VDDH;
    }
    leakage_power () {
      when : "A";
      value : 0.3201;
      related_pg_pin : VDDH;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0184;
      rise_capacitance : 0.0184;
      fall_capacitance : 0.0184;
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
            "0.03401, 0.08168, 0.2717, 1.21, 3.556, 11.77", \
            "0.04976, 0.09706, 0.2881, 1.228, 3.574, 11.78", \
            "0.08125, 0.1565, 0.3592, 1.296, 3.642, 11.85", \
            "0.16, 0.286, 0.5956, 1.566, 3.898, 12.1", \
            "0.3443, 0.552, 1.053, 2.41, 4.765, 12.92" \
          );
        }
        rise_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.03835, 0.1285, 0.5322, 2.548, 7.591, 25.23", \
            "0.05496, 0.1335, 0.533, 2.55, 7.591, 25.23", \
            "0.1151, 0.2077, 0.5608, 2.547, 7.591, 25.23", \
            "0.2804, 0.416, 0.8153, 2.632, 7.591, 25.23", \
            "0.7702, 0.9389, 1.514, 3.357, 7.915, 25.23" \
          );
        }
        cell_fall (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.02965, 0.06574, 0.21, 0.9232, 2.705, 8.941", \
            "0.04121, 0.08009, 0.2254, 0.9393, 2.722, 8.958", \
            "0.05014, 0.1195, 0.2893, 1.001, 2.782, 9.018", \
            "0.03887, 0.1594, 0.4491, 1.242, 3.012, 9.243", \
            "-0.06499, 0.1355, 0.6185, 1.872, 3.791, 9.98" \
          );
        }
        fall_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.02279, 0.08548, 0.3656, 1.767, 5.269, 17.53", \
            "0.039, 0.09128, 0.3655, 1.767, 5.269, 17.53", \
            "0.09759, 0.1709, 0.4074, 1.768, 5.271, 17.53", \
            "0.2715, 0.3981, 0.707, 1.902, 5.275, 17.53", \
            "0.7552, 0.96, 1.482, 2.842, 5.793, 17.54" \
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
            "0.1455, 0.1582, 0.1627, 0.1624, 0.1607, 0.1663", \
            "0.1472, 0.1507, 0.1578, 0.1611, 0.16, 0.1659", \
            "0.1962, 0.1823, 0.1701, 0.1639, 0.1607, 0.1659", \
            "0.3973, 0.3618, 0.2941, 0.2199, 0.1847, 0.1735", \
            "1.053, 0.999, 0.857, 0.596, 0.4048, 0.2623" \
          );
        }
        fall_power (p_tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "-0.06644, -0.05463, -0.04958, -0.04821, -0.04797, -0.04789", \
            "-0.06953, -0.06389, -0.05524, -0.05122, -0.05039, -0.05009", \
            "-0.02406, -0.03515, -0.04492, -0.04879, -0.04985, -0.05032", \
            "0.1763, 0.1472, 0.08548, 0.01177, -0.02189, -0.04046", \
            "0.8318, 0.7875, 0.663, 0.4042, 0.2119, 0.06298" \
          );
        }
      }
    }
  }
  cell (tl_hv_inv_16) {
    area : 58.06;
    cell_leakage_power : 0.4066;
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
      value : 0.173;
      related_pg_pin : VDDH;
    }
    leakage_power () {
      when : "A";
      value : 0.6402;
      related_pg_pin : VDDH;
    }
    pin (A) {
      direction : input;
      capacitance : 0.03697;
      rise_capacitance : 0.03697;
      fall_capacitance : 0.03697;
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
            "0.03099, 0.05673, 0.1541, 0.6244, 1.797, 5.902", \
            "0.04623, 0.07289, 0.1699, 0.6417, 1.815, 5.92", \
            "0.07594, 0.1201, 0.243, 0.7106, 1.883, 5.987", \
            "0.1502, 0.2257, 0.4231, 0.9882, 2.146, 6.241", \
            "0.328, 0.4524, 0.7787, 1.653, 3.039, 7.085" \
          );
        }
        rise_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.03343, 0.07849, 0.2802, 1.289, 3.81, 12.63", \
            "0.05136, 0.08788, 0.2804, 1.289, 3.81, 12.63", \
            "0.1063, 0.1603, 0.3334, 1.292, 3.811, 12.63", \
            "0.2688, 0.3454, 0.5813, 1.465, 3.843, 12.63", \
            "0.7653, 0.8315, 1.188, 2.269, 4.445, 12.75" \
          );
        }
        cell_fall (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.02734, 0.0469, 0.1207, 0.4779, 1.369, 4.487", \
            "0.03829, 0.0615, 0.1354, 0.4938, 1.385, 4.504", \
            "0.04453, 0.08601, 0.1954, 0.556, 1.446, 4.564", \
            "0.02774, 0.101, 0.2894, 0.7956, 1.683, 4.791", \
            "-0.07621, 0.04229, 0.355, 1.186, 2.429, 5.55" \
          );
        }
        fall_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.01979, 0.0509, 0.1912, 0.891, 2.642, 8.771", \
            "0.03555, 0.06002, 0.1916, 0.8912, 2.642, 8.771", \
            "0.09163, 0.1343, 0.2559, 0.9006, 2.642, 8.771", \
            "0.259, 0.335, 0.5337, 1.133, 2.716, 8.771", \
            "0.744, 0.8501, 1.197, 2.073, 3.526, 9.031" \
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
            "0.2872, 0.3104, 0.3269, 0.3279, 0.3318, 0.3339", \
            "0.2966, 0.2974, 0.3143, 0.3236, 0.3308, 0.3339", \
            "0.3963, 0.3784, 0.342, 0.3272, 0.3326, 0.3342", \
            "0.8002, 0.7595, 0.6604, 0.5007, 0.413, 0.3639", \
            "2.111, 2.051, 1.867, 1.463, 1.049, 0.6672" \
          );
        }
        fall_power (p_tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "-0.1391, -0.1182, -0.1034, -0.09818, -0.09721, -0.09687", \
            "-0.1402, -0.1341, -0.1173, -0.1045, -0.1014, -0.1002", \
            "-0.0462, -0.06095, -0.08294, -0.09482, -0.09809, -0.09971", \
            "0.3563, 0.3227, 0.233, 0.08269, -0.005222, -0.06313", \
            "1.67, 1.62, 1.464, 1.057, 0.6598, 0.2778" \
          );
        }
      }
    }
  }
  cell (tl_hv_buf_4) {
    area : 29.03;
    cell_leakage_power : 0.1332;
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
      value : 0.1772;
      related_pg_pin : VDDH;
    }
    leakage_power () {
      when : "A";
      value : 0.08917;
      related_pg_pin : VDDH;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00261;
      rise_capacitance : 0.00261;
      fall_capacitance : 0.00261;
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
            "0.2087, 0.3177, 0.7006, 2.58, 7.27, 23.69", \
            "0.2231, 0.3323, 0.7152, 2.594, 7.285, 23.7", \
            "0.2872, 0.3949, 0.7771, 2.655, 7.348, 23.76", \
            "0.4141, 0.5345, 0.9172, 2.791, 7.483, 23.9", \
            "0.5208, 0.6668, 1.075, 2.951, 7.637, 24.05" \
          );
        }
        rise_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.101, 0.2679, 1.052, 5.082, 15.17, 50.45", \
            "0.101, 0.2687, 1.052, 5.084, 15.17, 50.45", \
            "0.1036, 0.2722, 1.052, 5.08, 15.16, 50.45", \
            "0.1583, 0.3228, 1.072, 5.09, 15.17, 50.45", \
            "0.2655, 0.4294, 1.157, 5.107, 15.17, 50.45" \
          );
        }
        cell_fall (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.27, 0.3764, 0.6856, 2.112, 5.676, 18.15", \
            "0.2868, 0.3929, 0.7019, 2.129, 5.692, 18.17", \
            "0.3597, 0.4657, 0.7747, 2.202, 5.765, 18.24", \
            "0.5884, 0.7021, 1.015, 2.438, 6.001, 18.47", \
            "1.049, 1.187, 1.529, 2.951, 6.509, 18.98" \
          );
        }
        fall_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.1145, 0.2398, 0.7611, 3.535, 10.54, 35.05", \
            "0.1141, 0.2389, 0.7612, 3.535, 10.54, 35.05", \
            "0.1158, 0.2418, 0.7631, 3.536, 10.54, 35.06", \
            "0.1648, 0.2849, 0.7894, 3.537, 10.55, 35.05", \
            "0.2702, 0.407, 0.879, 3.563, 10.55, 35.06" \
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
            "0.07869, 0.07393, 0.07435, 0.06651, 0.07327, 0.07647", \
            "0.07745, 0.07284, 0.07305, 0.06522, 0.07232, 0.07548", \
            "0.08246, 0.07409, 0.07347, 0.06641, 0.07492, 0.07812", \
            "0.1286, 0.1087, 0.09469, 0.08377, 0.09634, 0.09891", \
            "0.2688, 0.2295, 0.1897, 0.1704, 0.181, 0.1811" \
          );
        }
        fall_power (p_tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.1124, 0.102, 0.09911, 0.09814, 0.09786, 0.09777", \
            "0.1123, 0.1017, 0.09863, 0.09762, 0.09734, 0.09725", \
            "0.1147, 0.1033, 0.1, 0.09935, 0.09918, 0.09912", \
            "0.1562, 0.1369, 0.1244, 0.1197, 0.1187, 0.1184", \
            "0.29, 0.2588, 0.2257, 0.2046, 0.199, 0.1967" \
          );
        }
      }
    }
  }
  cell (tl_lv_tiehi) {
    area : 10.89;
    cell_leakage_power : 0.005935;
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
    cell_leakage_power : 0.008817;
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
    cell_leakage_power : -1.023e-09;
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
    cell_leakage_power : 5.152e-08;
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
    cell_leakage_power : 0.2198;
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
    cell_leakage_power : 1.844e-08;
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
