library (tl_tt_27C) {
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
  nom_temperature : 27;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VDDH, 3.3);
  voltage_map (VSS, 0);
  operating_conditions (tt_27C) {
    process : 1;
    temperature : 27;
    voltage : 1.2;
  }
  default_operating_conditions : tt_27C;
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
    cell_leakage_power : 0.02102;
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
      value : 0.01422;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 0.02782;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      capacitance : 0.001772;
      rise_capacitance : 0.001772;
      fall_capacitance : 0.001772;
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
            "0.02096, 0.04848, 0.1505, 0.354, 0.6928, 1.709", \
            "0.02955, 0.05765, 0.1599, 0.3636, 0.7025, 1.719", \
            "0.05511, 0.09395, 0.1962, 0.4, 0.739, 1.756", \
            "0.09178, 0.171, 0.3137, 0.5172, 0.8563, 1.873", \
            "0.1387, 0.2789, 0.5523, 0.8483, 1.193, 2.21" \
          );
        }
        rise_transition (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.02826, 0.08463, 0.2978, 0.7265, 1.44, 3.579", \
            "0.03084, 0.08463, 0.2986, 0.7262, 1.439, 3.58", \
            "0.06348, 0.103, 0.3019, 0.7259, 1.439, 3.58", \
            "0.1333, 0.1983, 0.3616, 0.7462, 1.44, 3.58", \
            "0.2452, 0.3759, 0.6211, 0.9475, 1.557, 3.59" \
          );
        }
        cell_fall (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.0179, 0.04033, 0.123, 0.2879, 0.5629, 1.388", \
            "0.02741, 0.05013, 0.1331, 0.2981, 0.5732, 1.398", \
            "0.05235, 0.08671, 0.1703, 0.3355, 0.6105, 1.435", \
            "0.09017, 0.1608, 0.2887, 0.4549, 0.7297, 1.555", \
            "0.1449, 0.2737, 0.5188, 0.7832, 1.074, 1.897" \
          );
        }
        fall_transition (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.02183, 0.0636, 0.225, 0.5478, 1.085, 2.698", \
            "0.02368, 0.0654, 0.225, 0.5476, 1.085, 2.698", \
            "0.05572, 0.08474, 0.2302, 0.548, 1.085, 2.698", \
            "0.1221, 0.1741, 0.2945, 0.5748, 1.089, 2.698", \
            "0.235, 0.3461, 0.5462, 0.7829, 1.221, 2.721" \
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
            "0.00214, 0.002115, 0.002115, 0.002194, 0.002224, 0.002231", \
            "0.001819, 0.002055, 0.002063, 0.002158, 0.002195, 0.002206", \
            "0.002105, 0.001869, 0.002066, 0.002103, 0.002157, 0.002176", \
            "0.002361, 0.002263, 0.001961, 0.002069, 0.002112, 0.002143", \
            "0.003268, 0.002921, 0.002589, 0.002314, 0.002247, 0.002223" \
          );
        }
        fall_power (p_tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "-0.0003102, -0.0002584, -0.000238, -0.0002327, -0.0002311, -0.0002302", \
            "-0.0005329, -0.0003967, -0.0003241, -0.0003041, -0.0002973, -0.0002932", \
            "-0.0005688, -0.0005167, -0.0003989, -0.0003489, -0.0003283, -0.000315", \
            "-0.00036, -0.0004444, -0.0004456, -0.0003939, -0.0003597, -0.000332", \
            "0.0006099, 0.000266, -9.193e-05, -0.0002449, -0.000294, -0.0003111" \
          );
        }
      }
    }
  }
  cell (tl_lv_inv_2) {
    area : 10.89;
    cell_leakage_power : 0.03752;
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
      value : 0.02943;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 0.04561;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      capacitance : 0.002998;
      rise_capacitance : 0.002998;
      fall_capacitance : 0.002998;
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
            "0.01754, 0.03348, 0.09131, 0.2065, 0.3984, 0.9737", \
            "0.02617, 0.04228, 0.1007, 0.216, 0.4079, 0.9833", \
            "0.04656, 0.07497, 0.1361, 0.2517, 0.4437, 1.019", \
            "0.07476, 0.1302, 0.2405, 0.3671, 0.559, 1.135", \
            "0.1081, 0.2023, 0.4054, 0.639, 0.8875, 1.465" \
          );
        }
        rise_transition (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.02095, 0.05311, 0.1762, 0.421, 0.8294, 2.056", \
            "0.02488, 0.05508, 0.1759, 0.4207, 0.8296, 2.056", \
            "0.05856, 0.08099, 0.1852, 0.4212, 0.8295, 2.056", \
            "0.112, 0.1626, 0.2663, 0.4677, 0.8453, 2.056", \
            "0.2142, 0.3064, 0.4984, 0.7186, 1.037, 2.129" \
          );
        }
        cell_fall (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.01485, 0.02749, 0.07295, 0.1635, 0.3144, 0.767", \
            "0.02425, 0.03708, 0.08298, 0.1737, 0.3246, 0.7772", \
            "0.04546, 0.07005, 0.1205, 0.2114, 0.3624, 0.815", \
            "0.07686, 0.1268, 0.2244, 0.3317, 0.4825, 0.9351", \
            "0.1214, 0.2097, 0.3938, 0.6008, 0.8183, 1.28" \
          );
        }
        fall_transition (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.01587, 0.03819, 0.1262, 0.3019, 0.5945, 1.473", \
            "0.01996, 0.03973, 0.1261, 0.3022, 0.5944, 1.473", \
            "0.04715, 0.06453, 0.1371, 0.3034, 0.5942, 1.473", \
            "0.1038, 0.1433, 0.2199, 0.3539, 0.6157, 1.473", \
            "0.2079, 0.286, 0.4393, 0.6062, 0.8156, 1.563" \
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
            "0.003556, 0.003581, 0.003726, 0.003753, 0.003784, 0.003797", \
            "0.003181, 0.00335, 0.003607, 0.003712, 0.003752, 0.003779", \
            "0.003568, 0.003312, 0.003399, 0.003615, 0.003673, 0.003727", \
            "0.003994, 0.003837, 0.003612, 0.003585, 0.003638, 0.003707", \
            "0.00604, 0.00551, 0.004783, 0.004323, 0.004039, 0.003882" \
          );
        }
        fall_power (p_tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "-0.0006614, -0.0005119, -0.0004495, -0.0004349, -0.0004291, -0.0004258", \
            "-0.0009646, -0.0007438, -0.0005699, -0.0005169, -0.0004967, -0.0004842", \
            "-0.0009583, -0.000911, -0.0007292, -0.0006099, -0.0005552, -0.000517", \
            "-0.0004643, -0.0006223, -0.0007211, -0.0006786, -0.0006169, -0.0005528", \
            "0.001564, 0.001021, 0.000294, -0.0001296, -0.0003323, -0.0004482" \
          );
        }
      }
    }
  }
  cell (tl_lv_inv_4) {
    area : 10.89;
    cell_leakage_power : 0.05499;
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
      value : 0.04686;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 0.06312;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      capacitance : 0.004353;
      rise_capacitance : 0.004353;
      fall_capacitance : 0.004353;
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
            "0.01598, 0.02681, 0.06589, 0.1433, 0.2721, 0.6583", \
            "0.02466, 0.03542, 0.07489, 0.1525, 0.2814, 0.6678", \
            "0.04291, 0.06468, 0.1103, 0.188, 0.317, 0.7035", \
            "0.0672, 0.109, 0.1991, 0.302, 0.4314, 0.8179", \
            "0.09475, 0.1647, 0.3258, 0.5201, 0.7305, 1.145" \
          );
        }
        rise_transition (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.01796, 0.03985, 0.1225, 0.2874, 0.563, 1.39", \
            "0.02282, 0.04208, 0.1224, 0.2876, 0.5632, 1.39", \
            "0.05427, 0.07047, 0.1361, 0.2904, 0.563, 1.39", \
            "0.1029, 0.1427, 0.2268, 0.3539, 0.5964, 1.391", \
            "0.2022, 0.2716, 0.4274, 0.6113, 0.8272, 1.522" \
          );
        }
        cell_fall (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.01384, 0.0224, 0.05287, 0.1135, 0.2143, 0.5167", \
            "0.02272, 0.03179, 0.06267, 0.1234, 0.2243, 0.5268", \
            "0.04173, 0.06096, 0.09993, 0.1608, 0.2618, 0.5644", \
            "0.06997, 0.1083, 0.1884, 0.2781, 0.3817, 0.6841", \
            "0.1087, 0.1748, 0.3228, 0.4964, 0.6814, 1.028" \
          );
        }
        fall_transition (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.01351, 0.02821, 0.08661, 0.2031, 0.398, 0.9824", \
            "0.01678, 0.03036, 0.08657, 0.2032, 0.3982, 0.9824", \
            "0.04418, 0.05737, 0.1022, 0.2075, 0.3982, 0.9825", \
            "0.0936, 0.1259, 0.1897, 0.2739, 0.4368, 0.9869", \
            "0.1966, 0.2561, 0.3824, 0.5223, 0.6745, 1.13" \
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
            "0.005116, 0.00533, 0.005435, 0.005498, 0.005557, 0.005573", \
            "0.004694, 0.004876, 0.005275, 0.00538, 0.005469, 0.005509", \
            "0.005332, 0.005107, 0.004961, 0.005225, 0.005345, 0.005438", \
            "0.005968, 0.005724, 0.005504, 0.005293, 0.00533, 0.005431", \
            "0.009273, 0.008599, 0.007515, 0.006732, 0.006212, 0.005803" \
          );
        }
        fall_power (p_tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "-0.001079, -0.000832, -0.0007209, -0.0006878, -0.0006759, -0.000669", \
            "-0.001452, -0.001177, -0.0008897, -0.0007843, -0.000742, -0.0007154", \
            "-0.001383, -0.001351, -0.00114, -0.0009452, -0.0008399, -0.000762", \
            "-0.0005416, -0.0007716, -0.0009894, -0.001001, -0.0009282, -0.0008233", \
            "0.00273, 0.002045, 0.0009504, 0.0002002, -0.0002327, -0.0005426" \
          );
        }
      }
    }
  }
  cell (tl_lv_buf_2) {
    area : 18.14;
    cell_leakage_power : 0.06724;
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
      value : 0.07722;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 0.05725;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      capacitance : 0.001785;
      rise_capacitance : 0.001785;
      fall_capacitance : 0.001785;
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
            "0.05189, 0.06996, 0.1287, 0.2441, 0.436, 1.011", \
            "0.06198, 0.07998, 0.1388, 0.2542, 0.4461, 1.022", \
            "0.09696, 0.1149, 0.1736, 0.2892, 0.4811, 1.057", \
            "0.1642, 0.1866, 0.2466, 0.3619, 0.5536, 1.129", \
            "0.262, 0.2932, 0.3612, 0.4755, 0.6666, 1.241" \
          );
        }
        rise_transition (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.0304, 0.05953, 0.1802, 0.4245, 0.8331, 2.059", \
            "0.03082, 0.06062, 0.18, 0.4245, 0.8332, 2.059", \
            "0.03401, 0.06326, 0.1811, 0.4247, 0.8331, 2.059", \
            "0.05518, 0.0793, 0.1887, 0.4266, 0.8339, 2.059", \
            "0.08983, 0.1178, 0.2113, 0.4373, 0.8378, 2.061" \
          );
        }
        cell_fall (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.0583, 0.07504, 0.1227, 0.2137, 0.3648, 0.8175", \
            "0.06747, 0.08417, 0.1319, 0.2229, 0.374, 0.8267", \
            "0.103, 0.1197, 0.1677, 0.2589, 0.41, 0.8627", \
            "0.171, 0.1917, 0.2428, 0.3342, 0.485, 0.9375", \
            "0.2645, 0.2926, 0.3521, 0.444, 0.5945, 1.047" \
          );
        }
        fall_transition (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.0299, 0.05131, 0.135, 0.3087, 0.6008, 1.479", \
            "0.02996, 0.05177, 0.1348, 0.3091, 0.601, 1.479", \
            "0.03273, 0.05311, 0.1366, 0.3089, 0.601, 1.479", \
            "0.05407, 0.07217, 0.1469, 0.3134, 0.6027, 1.479", \
            "0.08494, 0.1059, 0.1725, 0.3278, 0.61, 1.482" \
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
            "0.003156, 0.003316, 0.003462, 0.003561, 0.003559, 0.003581", \
            "0.002953, 0.00324, 0.003333, 0.003479, 0.003482, 0.003506", \
            "0.002738, 0.002832, 0.003064, 0.003176, 0.003215, 0.003246", \
            "0.003019, 0.002963, 0.003065, 0.003233, 0.003314, 0.003368", \
            "0.004168, 0.003964, 0.003985, 0.004083, 0.004151, 0.00423" \
          );
        }
        fall_power (p_tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.00564, 0.005881, 0.006023, 0.006062, 0.006074, 0.006081", \
            "0.005559, 0.005747, 0.005884, 0.005931, 0.005944, 0.005953", \
            "0.005438, 0.005594, 0.005791, 0.00588, 0.005912, 0.005934", \
            "0.005696, 0.005731, 0.005897, 0.006022, 0.006085, 0.006131", \
            "0.006792, 0.006654, 0.006703, 0.006817, 0.006897, 0.00697" \
          );
        }
      }
    }
  }
  cell (tl_hv_inv_1) {
    area : 14.52;
    cell_leakage_power : 0.0003752;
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
      value : 0.0001765;
      related_pg_pin : VDDH;
    }
    leakage_power () {
      when : "A";
      value : 0.0005739;
      related_pg_pin : VDDH;
    }
    pin (A) {
      direction : input;
      capacitance : 0.002657;
      rise_capacitance : 0.002657;
      fall_capacitance : 0.002657;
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
            "0.05461, 0.2886, 1.319, 6.467, 19.35, 64.38", \
            "0.07239, 0.3067, 1.337, 6.485, 19.37, 64.4", \
            "0.1263, 0.3816, 1.409, 6.557, 19.44, 64.47", \
            "0.2551, 0.6453, 1.691, 6.824, 19.7, 64.73", \
            "0.5606, 1.194, 2.617, 7.718, 20.56, 65.57" \
          );
        }
        rise_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.07963, 0.5615, 2.708, 13.48, 40.25, 134", \
            "0.09099, 0.5606, 2.703, 13.49, 40.25, 134", \
            "0.1628, 0.5922, 2.706, 13.51, 40.24, 134", \
            "0.356, 0.8325, 2.773, 13.45, 40.27, 134", \
            "0.853, 1.54, 3.479, 13.63, 40.24, 134" \
          );
        }
        cell_fall (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.04323, 0.2222, 1.01, 4.948, 14.79, 49.25", \
            "0.05693, 0.2366, 1.025, 4.963, 14.81, 49.27", \
            "0.07429, 0.2951, 1.08, 5.017, 14.86, 49.32", \
            "0.0656, 0.4364, 1.299, 5.221, 15.06, 49.52", \
            "-0.07945, 0.5361, 1.872, 5.906, 15.72, 50.16" \
          );
        }
        fall_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.05429, 0.3954, 1.915, 9.522, 28.54, 94.97", \
            "0.06731, 0.3954, 1.914, 9.518, 28.54, 94.97", \
            "0.1451, 0.4397, 1.914, 9.522, 28.53, 94.97", \
            "0.3534, 0.7439, 2.048, 9.524, 28.53, 94.96", \
            "0.8824, 1.536, 2.992, 9.778, 28.56, 94.97" \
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
            "0.0218, 0.02172, 0.02216, -0.02046, 0.01858, 0.02244", \
            "0.02108, 0.02125, 0.02218, -0.02046, 0.01868, 0.02277", \
            "0.02878, 0.02484, 0.02294, -0.02059, 0.01888, 0.02277", \
            "0.06344, 0.04609, 0.03271, -0.01812, 0.01987, 0.02277", \
            "0.1826, 0.1483, 0.08323, 0.01838, 0.03112, 0.02607" \
          );
        }
        fall_power (p_tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "-0.007143, -0.006157, -0.006013, -0.005984, -0.005979, -0.005974", \
            "-0.007864, -0.006761, -0.006401, -0.006315, -0.0063, -0.006291", \
            "-0.0007358, -0.004351, -0.005729, -0.006222, -0.006322, -0.006355", \
            "0.03478, 0.01966, 0.005395, -0.002918, -0.005123, -0.006", \
            "0.1543, 0.1251, 0.07575, 0.02698, 0.007768, -0.001641" \
          );
        }
      }
    }
  }
  cell (tl_hv_inv_2) {
    area : 14.52;
    cell_leakage_power : 0.0006511;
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
      value : 0.0002754;
      related_pg_pin : VDDH;
    }
    leakage_power () {
      when : "A";
      value : 0.001027;
      related_pg_pin : VDDH;
    }
    pin (A) {
      direction : input;
      capacitance : 0.004798;
      rise_capacitance : 0.004798;
      fall_capacitance : 0.004798;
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
            "0.0385, 0.1585, 0.6795, 3.28, 9.785, 32.54", \
            "0.05658, 0.1763, 0.6981, 3.299, 9.804, 32.56", \
            "0.1011, 0.256, 0.7732, 3.373, 9.876, 32.63", \
            "0.2119, 0.4662, 1.067, 3.646, 10.14, 32.89", \
            "0.4733, 0.9009, 1.834, 4.574, 11.03, 33.75" \
          );
        }
        rise_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.05144, 0.2968, 1.387, 6.845, 20.48, 68.16", \
            "0.06503, 0.2968, 1.387, 6.844, 20.48, 68.16", \
            "0.1315, 0.3476, 1.387, 6.847, 20.49, 68.16", \
            "0.3039, 0.596, 1.541, 6.856, 20.49, 68.16", \
            "0.7481, 1.203, 2.356, 7.213, 20.49, 68.16" \
          );
        }
        cell_fall (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.0344, 0.1333, 0.5616, 2.7, 8.046, 26.76", \
            "0.04627, 0.1474, 0.5761, 2.715, 8.061, 26.77", \
            "0.0567, 0.2042, 0.6329, 2.77, 8.116, 26.83", \
            "0.03949, 0.2903, 0.8586, 2.98, 8.32, 27.03", \
            "-0.09355, 0.3172, 1.233, 3.698, 8.996, 27.68" \
          );
        }
        fall_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.03586, 0.2195, 1.037, 5.124, 15.35, 51.11", \
            "0.05084, 0.2211, 1.037, 5.124, 15.35, 51.11", \
            "0.121, 0.2837, 1.043, 5.125, 15.35, 51.12", \
            "0.3028, 0.5649, 1.266, 5.134, 15.36, 51.12", \
            "0.787, 1.235, 2.207, 5.683, 15.41, 51.11" \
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
            "0.04016, 0.04275, 0.04201, 0.01713, 0.03709, 0.0429", \
            "0.03954, 0.04154, 0.04154, 0.01663, 0.03732, 0.04323", \
            "0.05584, 0.04559, 0.04203, 0.01475, 0.03778, 0.04323", \
            "0.1241, 0.1025, 0.07304, 0.01574, 0.04191, 0.04422", \
            "0.3507, 0.3102, 0.2351, 0.1009, 0.08035, 0.05643" \
          );
        }
        fall_power (p_tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "-0.01412, -0.01141, -0.01086, -0.01074, -0.01073, -0.01071", \
            "-0.01509, -0.01301, -0.01179, -0.01145, -0.01139, -0.01136", \
            "-0.0001531, -0.006466, -0.009735, -0.01107, -0.01137, -0.01147", \
            "0.0683, 0.04753, 0.01995, -0.0007399, -0.007343, -0.01022", \
            "0.2949, 0.2595, 0.1836, 0.08276, 0.03275, 0.004365" \
          );
        }
      }
    }
  }
  cell (tl_hv_inv_4) {
    area : 18.14;
    cell_leakage_power : 0.001297;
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
      value : 0.0005408;
      related_pg_pin : VDDH;
    }
    leakage_power () {
      when : "A";
      value : 0.002052;
      related_pg_pin : VDDH;
    }
    pin (A) {
      direction : input;
      capacitance : 0.009468;
      rise_capacitance : 0.009468;
      fall_capacitance : 0.009468;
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
            "0.02798, 0.09063, 0.3518, 1.652, 4.903, 16.28", \
            "0.04569, 0.11, 0.3721, 1.673, 4.924, 16.3", \
            "0.08209, 0.1802, 0.4471, 1.745, 4.996, 16.37", \
            "0.1784, 0.3454, 0.7297, 2.029, 5.268, 16.64", \
            "0.4187, 0.6978, 1.317, 2.982, 6.177, 17.51" \
          );
        }
        rise_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.0322, 0.1551, 0.7001, 3.426, 10.24, 34.09", \
            "0.05165, 0.1592, 0.6993, 3.427, 10.24, 34.09", \
            "0.106, 0.2247, 0.7187, 3.427, 10.25, 34.09", \
            "0.2613, 0.4444, 0.9443, 3.466, 10.25, 34.09", \
            "0.721, 0.9659, 1.685, 4.074, 10.42, 34.09" \
          );
        }
        cell_fall (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.02596, 0.07731, 0.2921, 1.362, 4.035, 13.39", \
            "0.03511, 0.0911, 0.3065, 1.376, 4.049, 13.41", \
            "0.03854, 0.1328, 0.3649, 1.432, 4.104, 13.46", \
            "0.007033, 0.1703, 0.5416, 1.649, 4.312, 13.66", \
            "-0.1534, 0.118, 0.7262, 2.323, 5.012, 14.32" \
          );
        }
        fall_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.0216, 0.1132, 0.5217, 2.566, 7.676, 25.56", \
            "0.03963, 0.1187, 0.5216, 2.566, 7.676, 25.56", \
            "0.09799, 0.198, 0.5516, 2.566, 7.676, 25.56", \
            "0.2645, 0.4384, 0.8421, 2.649, 7.678, 25.56", \
            "0.725, 1.017, 1.668, 3.482, 8.022, 25.56" \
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
            "0.07342, 0.07985, 0.08136, 0.08016, 0.07069, 0.0825", \
            "0.07729, 0.07835, 0.08091, 0.08055, 0.07161, 0.08349", \
            "0.1111, 0.09704, 0.08931, 0.08134, 0.0727, 0.08349", \
            "0.2517, 0.2202, 0.158, 0.1072, 0.08808, 0.08778", \
            "0.7067, 0.6572, 0.5417, 0.3119, 0.2173, 0.135" \
          );
        }
        fall_power (p_tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "-0.03444, -0.02803, -0.02601, -0.02553, -0.02546, -0.02543", \
            "-0.03431, -0.03174, -0.02835, -0.02706, -0.02681, -0.02672", \
            "-0.001202, -0.01229, -0.02107, -0.02523, -0.02632, -0.02675", \
            "0.1384, 0.1107, 0.06045, 0.009231, -0.0114, -0.02171", \
            "0.5935, 0.5509, 0.4418, 0.2457, 0.119, 0.03155" \
          );
        }
      }
    }
  }
  cell (tl_hv_inv_8) {
    area : 32.66;
    cell_leakage_power : 0.002594;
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
      value : 0.001083;
      related_pg_pin : VDDH;
    }
    leakage_power () {
      when : "A";
      value : 0.004105;
      related_pg_pin : VDDH;
    }
    pin (A) {
      direction : input;
      capacitance : 0.01898;
      rise_capacitance : 0.01898;
      fall_capacitance : 0.01898;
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
            "0.02496, 0.05817, 0.1905, 0.8414, 2.467, 8.155", \
            "0.0403, 0.07628, 0.2085, 0.8602, 2.487, 8.175", \
            "0.07454, 0.1343, 0.2866, 0.9337, 2.559, 8.247", \
            "0.1644, 0.2685, 0.5152, 1.226, 2.836, 8.515", \
            "0.3948, 0.5688, 0.9793, 2.053, 3.776, 9.402" \
          );
        }
        rise_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.02593, 0.08694, 0.3597, 1.722, 5.13, 17.05", \
            "0.04666, 0.09619, 0.3598, 1.723, 5.131, 17.05", \
            "0.09671, 0.1677, 0.4017, 1.723, 5.13, 17.05", \
            "0.2436, 0.3543, 0.6583, 1.85, 5.139, 17.05", \
            "0.7171, 0.8238, 1.284, 2.635, 5.6, 17.07" \
          );
        }
        cell_fall (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.02297, 0.05008, 0.1586, 0.6937, 2.03, 6.708", \
            "0.03058, 0.06403, 0.1727, 0.7084, 2.045, 6.723", \
            "0.03018, 0.08854, 0.2322, 0.7647, 2.1, 6.778", \
            "-0.006202, 0.09509, 0.3374, 0.9903, 2.313, 6.982", \
            "-0.173, -0.00734, 0.3937, 1.443, 3.042, 7.664" \
          );
        }
        fall_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.01677, 0.06243, 0.2668, 1.288, 3.843, 12.79", \
            "0.03434, 0.0727, 0.2668, 1.288, 3.843, 12.79", \
            "0.08855, 0.1496, 0.3242, 1.29, 3.844, 12.79", \
            "0.2456, 0.3566, 0.6134, 1.478, 3.875, 12.79", \
            "0.7098, 0.8738, 1.318, 2.441, 4.546, 12.89" \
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
            "0.1467, 0.1603, 0.1668, 0.1621, 0.1615, 0.1699", \
            "0.1563, 0.1538, 0.1607, 0.1601, 0.1609, 0.1699", \
            "0.2268, 0.2096, 0.182, 0.1633, 0.1617, 0.1703", \
            "0.509, 0.4701, 0.3919, 0.2828, 0.2069, 0.1861", \
            "1.421, 1.365, 1.205, 0.8893, 0.5951, 0.3547" \
          );
        }
        fall_power (p_tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "-0.07081, -0.05915, -0.05261, -0.05076, -0.05044, -0.05033", \
            "-0.06832, -0.066, -0.05849, -0.05404, -0.05306, -0.0527", \
            "-7.402e-05, -0.01578, -0.03551, -0.04731, -0.05086, -0.05244", \
            "0.2812, 0.2478, 0.1693, 0.0581, 0.0006214, -0.03346", \
            "1.193, 1.145, 1.003, 0.6715, 0.3907, 0.1503" \
          );
        }
      }
    }
  }
  cell (tl_hv_inv_16) {
    area : 58.06;
    cell_leakage_power : 0.005189;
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
      value : 0.002168;
      related_pg_pin : VDDH;
    }
    leakage_power () {
      when : "A";
      value : 0.008209;
      related_pg_pin : VDDH;
    }
    pin (A) {
      direction : input;
      capacitance : 0.03812;
      rise_capacitance : 0.03812;
      fall_capacitance : 0.03812;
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
            "0.02301, 0.0407, 0.1087, 0.4349, 1.248, 4.092", \
            "0.03761, 0.05957, 0.1263, 0.4535, 1.267, 4.111", \
            "0.07039, 0.1057, 0.2015, 0.5289, 1.34, 4.184", \
            "0.1574, 0.2193, 0.379, 0.8218, 1.626, 4.456", \
            "0.3837, 0.4859, 0.7549, 1.461, 2.546, 5.371" \
          );
        }
        rise_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.02268, 0.05319, 0.1895, 0.8705, 2.575, 8.536", \
            "0.04457, 0.06616, 0.1916, 0.8711, 2.574, 8.536", \
            "0.09096, 0.1296, 0.2512, 0.8816, 2.574, 8.536", \
            "0.2389, 0.2984, 0.4796, 1.089, 2.647, 8.536", \
            "0.7227, 0.7412, 1.024, 1.852, 3.334, 8.777" \
          );
        }
        cell_fall (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.02147, 0.03581, 0.09154, 0.3597, 1.028, 3.367", \
            "0.02818, 0.04809, 0.1053, 0.3741, 1.043, 3.382", \
            "0.02646, 0.06089, 0.1527, 0.4318, 1.099, 3.437", \
            "-0.01452, 0.04645, 0.2037, 0.6294, 1.319, 3.645", \
            "-0.1842, -0.08594, 0.1738, 0.8675, 1.912, 4.353" \
          );
        }
        fall_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.01423, 0.03691, 0.1391, 0.6501, 1.927, 6.398", \
            "0.03136, 0.05095, 0.1426, 0.6514, 1.928, 6.397", \
            "0.08284, 0.1193, 0.2194, 0.6712, 1.927, 6.398", \
            "0.2389, 0.3045, 0.4723, 0.9429, 2.051, 6.399", \
            "0.6985, 0.7812, 1.077, 1.813, 2.962, 6.825" \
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
            "0.2912, 0.3131, 0.3325, 0.3394, 0.3359, 0.3419", \
            "0.3149, 0.3091, 0.3223, 0.3354, 0.3354, 0.3419", \
            "0.4587, 0.435, 0.3813, 0.3543, 0.3463, 0.3439", \
            "1.025, 0.9798, 0.8592, 0.6121, 0.505, 0.4042", \
            "2.849, 2.785, 2.588, 2.098, 1.554, 0.9603" \
          );
        }
        fall_power (p_tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "-0.1469, -0.1288, -0.1105, -0.1036, -0.1023, -0.1019", \
            "-0.1372, -0.1359, -0.1238, -0.1107, -0.1071, -0.1057", \
            "0.002755, -0.01701, -0.05448, -0.08634, -0.09736, -0.1029", \
            "0.5669, 0.529, 0.4209, 0.2103, 0.06823, -0.03389", \
            "2.392, 2.339, 2.165, 1.674, 1.133, 0.5508" \
          );
        }
      }
    }
  }
  cell (tl_hv_buf_4) {
    area : 29.03;
    cell_leakage_power : 0.001673;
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
      value : 0.002229;
      related_pg_pin : VDDH;
    }
    leakage_power () {
      when : "A";
      value : 0.001116;
      related_pg_pin : VDDH;
    }
    pin (A) {
      direction : input;
      capacitance : 0.002677;
      rise_capacitance : 0.002677;
      fall_capacitance : 0.002677;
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
            "0.1591, 0.2358, 0.5015, 1.803, 5.054, 16.43", \
            "0.173, 0.2497, 0.5155, 1.817, 5.068, 16.45", \
            "0.2307, 0.3075, 0.5721, 1.874, 5.124, 16.5", \
            "0.3186, 0.4072, 0.6749, 1.972, 5.223, 16.6", \
            "0.3463, 0.4569, 0.7507, 2.058, 5.306, 16.68" \
          );
        }
        rise_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.07149, 0.1861, 0.7146, 3.436, 10.26, 34.1", \
            "0.07263, 0.1866, 0.7127, 3.436, 10.26, 34.1", \
            "0.08122, 0.1947, 0.715, 3.436, 10.25, 34.1", \
            "0.1265, 0.2361, 0.7386, 3.439, 10.26, 34.1", \
            "0.218, 0.3295, 0.8216, 3.493, 10.26, 34.1" \
          );
        }
        cell_fall (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.1884, 0.2653, 0.4927, 1.562, 4.235, 13.59", \
            "0.207, 0.2836, 0.5111, 1.581, 4.254, 13.61", \
            "0.2866, 0.362, 0.5888, 1.658, 4.331, 13.69", \
            "0.5008, 0.5867, 0.8192, 1.885, 4.557, 13.91", \
            "0.9443, 1.051, 1.315, 2.383, 5.05, 14.4" \
          );
        }
        fall_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.07809, 0.1688, 0.5485, 2.575, 7.686, 25.57", \
            "0.07821, 0.1687, 0.5489, 2.581, 7.686, 25.57", \
            "0.08253, 0.1716, 0.5502, 2.58, 7.686, 25.57", \
            "0.1296, 0.2192, 0.5785, 2.581, 7.686, 25.57", \
            "0.2275, 0.3316, 0.677, 2.613, 7.704, 25.57" \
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
            "0.08115, 0.07529, 0.07644, 0.0729, 0.06712, 0.07788", \
            "0.08003, 0.0748, 0.076, 0.072, 0.06672, 0.07722", \
            "0.0907, 0.07909, 0.08082, 0.07478, 0.07161, 0.08184", \
            "0.1547, 0.1292, 0.1078, 0.1011, 0.1054, 0.1132", \
            "0.3431, 0.2974, 0.2481, 0.2047, 0.229, 0.2307" \
          );
        }
        fall_power (p_tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.1128, 0.1032, 0.1009, 0.1003, 0.1001, 0.1001", \
            "0.1122, 0.1022, 0.09991, 0.09948, 0.09936, 0.09933", \
            "0.1197, 0.1077, 0.1039, 0.1035, 0.1034, 0.1034", \
            "0.1799, 0.1575, 0.1412, 0.1346, 0.1333, 0.1329", \
            "0.365, 0.3294, 0.2876, 0.2576, 0.249, 0.2455" \
          );
        }
      }
    }
  }
  cell (tl_lv_tiehi) {
    area : 10.89;
    cell_leakage_power : 0.01114;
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
    cell_leakage_power : 0.01924;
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
    cell_leakage_power : -1.135e-09;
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
    cell_leakage_power : 4.881e-08;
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
    cell_leakage_power : 0.4525;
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
    cell_leakage_power : -4.578e-08;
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
