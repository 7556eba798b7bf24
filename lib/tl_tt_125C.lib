library (tl_tt_125C) {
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
  operating_conditions (tt_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.2;
  }
  default_operating_conditions : tt_125C;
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
    cell_leakage_power : 0.9603;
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
      value : 0.4654;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 1.455;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      capacitance : 0.001774;
      rise_capacitance : 0.001774;
      fall_capacitance : 0.001774;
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
            "0.02136, 0.04959, 0.1544, 0.3633, 0.7111, 1.755", \
            "0.02924, 0.05801, 0.163, 0.3721, 0.7201, 1.764", \
            "0.05062, 0.09131, 0.1963, 0.4053, 0.7535, 1.797", \
            "0.07983, 0.1557, 0.3041, 0.5129, 0.8608, 1.905", \
            "0.1142, 0.2407, 0.5061, 0.8135, 1.171, 2.213" \
          );
        }
        rise_transition (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.02932, 0.08794, 0.3119, 0.7605, 1.507, 3.747", \
            "0.03419, 0.0899, 0.3125, 0.7602, 1.507, 3.747", \
            "0.06746, 0.1105, 0.3162, 0.7601, 1.507, 3.747", \
            "0.1353, 0.2049, 0.3833, 0.7851, 1.509, 3.747", \
            "0.2573, 0.3848, 0.649, 1.003, 1.644, 3.764" \
          );
        }
        cell_fall (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.01908, 0.04369, 0.1344, 0.3154, 0.6169, 1.522", \
            "0.02764, 0.05252, 0.1435, 0.3246, 0.6262, 1.531", \
            "0.04912, 0.08608, 0.1775, 0.3587, 0.6603, 1.565", \
            "0.08029, 0.1504, 0.2862, 0.468, 0.7692, 1.674", \
            "0.1247, 0.2435, 0.4871, 0.7685, 1.085, 1.987" \
          );
        }
        fall_transition (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.02477, 0.07205, 0.2529, 0.6164, 1.221, 3.035", \
            "0.02775, 0.07317, 0.2538, 0.6159, 1.22, 3.035", \
            "0.05962, 0.09463, 0.2585, 0.616, 1.22, 3.035", \
            "0.1299, 0.188, 0.3264, 0.6452, 1.225, 3.035", \
            "0.2553, 0.3689, 0.5886, 0.8667, 1.368, 3.061" \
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
            "0.002146, 0.002143, 0.002141, 0.002211, 0.002237, 0.002243", \
            "0.001872, 0.002091, 0.002105, 0.002188, 0.002221, 0.002231", \
            "0.00222, 0.001942, 0.002106, 0.002146, 0.00219, 0.002206", \
            "0.002895, 0.002611, 0.002175, 0.002193, 0.002194, 0.002193", \
            "0.004972, 0.004351, 0.003533, 0.00294, 0.00265, 0.002427" \
          );
        }
        fall_power (p_tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "-0.0003066, -0.0002528, -0.0002313, -0.0002258, -0.0002245, -0.0002245", \
            "-0.0005258, -0.0003931, -0.00032, -0.0002992, -0.0002923, -0.000289", \
            "-0.0004615, -0.0004595, -0.0003753, -0.0003348, -0.0003179, -0.0003076", \
            "0.0001564, -8.557e-05, -0.0002561, -0.0002913, -0.0002991, -0.0003028", \
            "0.002391, 0.001766, 0.0009112, 0.0003974, 0.00012, -0.0001048" \
          );
        }
      }
    }
  }
  cell (tl_lv_inv_2) {
    area : 10.89;
    cell_leakage_power : 1.743;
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
      value : 0.9348;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 2.551;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      capacitance : 0.002999;
      rise_capacitance : 0.002999;
      fall_capacitance : 0.002999;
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
            "0.01784, 0.03424, 0.09392, 0.2125, 0.4102, 1.003", \
            "0.02572, 0.04229, 0.1023, 0.2211, 0.4188, 1.012", \
            "0.04246, 0.07145, 0.1349, 0.2538, 0.4516, 1.045", \
            "0.06476, 0.1164, 0.2278, 0.3599, 0.5573, 1.15", \
            "0.0894, 0.1737, 0.3639, 0.5978, 0.8574, 1.453" \
          );
        }
        rise_transition (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.02203, 0.05605, 0.1845, 0.4419, 0.8705, 2.157", \
            "0.02698, 0.05876, 0.1847, 0.4417, 0.8706, 2.157", \
            "0.06102, 0.08641, 0.1953, 0.4422, 0.8705, 2.157", \
            "0.1162, 0.1672, 0.282, 0.4953, 0.8901, 2.157", \
            "0.2333, 0.3185, 0.5134, 0.7562, 1.098, 2.245" \
          );
        }
        cell_fall (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.01592, 0.02962, 0.07952, 0.1789, 0.3446, 0.8413", \
            "0.02425, 0.03823, 0.08855, 0.1881, 0.3538, 0.8506", \
            "0.04187, 0.06781, 0.1228, 0.2225, 0.3881, 0.885", \
            "0.06778, 0.1156, 0.2166, 0.333, 0.498, 0.9944", \
            "0.1036, 0.1834, 0.3598, 0.572, 0.8056, 1.31" \
          );
        }
        fall_transition (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.01793, 0.04307, 0.1417, 0.3396, 0.6685, 1.656", \
            "0.02195, 0.04477, 0.1417, 0.3395, 0.6686, 1.656", \
            "0.05251, 0.07216, 0.1542, 0.3411, 0.6685, 1.656", \
            "0.1105, 0.1537, 0.242, 0.3964, 0.6924, 1.656", \
            "0.2319, 0.3092, 0.4705, 0.6613, 0.9061, 1.757" \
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
            "0.003572, 0.0036, 0.003735, 0.003778, 0.003802, 0.003814", \
            "0.003218, 0.003392, 0.003625, 0.003739, 0.003775, 0.003798", \
            "0.003772, 0.003493, 0.003505, 0.003678, 0.003722, 0.003764", \
            "0.004979, 0.004606, 0.00411, 0.003883, 0.00383, 0.00381", \
            "0.009363, 0.008475, 0.006995, 0.00589, 0.005134, 0.004474" \
          );
        }
        fall_power (p_tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "-0.0006432, -0.0005014, -0.000435, -0.0004194, -0.0004139, -0.0004114", \
            "-0.0009337, -0.0007325, -0.000561, -0.0005062, -0.0004858, -0.0004738", \
            "-0.000734, -0.0007657, -0.0006616, -0.0005719, -0.0005287, -0.0004986", \
            "0.0005535, 0.0001806, -0.0002327, -0.0003895, -0.0004388, -0.0004643", \
            "0.004964, 0.004101, 0.002611, 0.001503, 0.0008013, 0.0001663" \
          );
        }
      }
    }
  }
  cell (tl_lv_inv_4) {
    area : 10.89;
    cell_leakage_power : 2.589;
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
      value : 1.48;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 3.698;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      capacitance : 0.004354;
      rise_capacitance : 0.004354;
      fall_capacitance : 0.004354;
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
            "0.01624, 0.02743, 0.06783, 0.1479, 0.281, 0.6805", \
            "0.02406, 0.03533, 0.07599, 0.1563, 0.2895, 0.6891", \
            "0.03888, 0.06077, 0.1086, 0.1887, 0.3221, 0.7217", \
            "0.05812, 0.09702, 0.1857, 0.2931, 0.427, 0.8262", \
            "0.07899, 0.1413, 0.2898, 0.479, 0.6947, 1.127" \
          );
        }
        rise_transition (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.0188, 0.04213, 0.1288, 0.3025, 0.5926, 1.462", \
            "0.0248, 0.04445, 0.1287, 0.3027, 0.5925, 1.462", \
            "0.05483, 0.07495, 0.1444, 0.3064, 0.5925, 1.462", \
            "0.1084, 0.1466, 0.2382, 0.3759, 0.6311, 1.465", \
            "0.2226, 0.2856, 0.4393, 0.637, 0.8742, 1.612" \
          );
        }
        cell_fall (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.01464, 0.02401, 0.05751, 0.1241, 0.235, 0.5674", \
            "0.02269, 0.03246, 0.06637, 0.1332, 0.2441, 0.5766", \
            "0.03836, 0.05847, 0.1005, 0.1672, 0.2782, 0.6108", \
            "0.06145, 0.09742, 0.1784, 0.2747, 0.388, 0.72", \
            "0.09237, 0.1517, 0.2908, 0.4641, 0.6586, 1.036" \
          );
        }
        fall_transition (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.01522, 0.03179, 0.09744, 0.2292, 0.4485, 1.107", \
            "0.01968, 0.0347, 0.09785, 0.2291, 0.4484, 1.106", \
            "0.04908, 0.06485, 0.1145, 0.2343, 0.4483, 1.107", \
            "0.1032, 0.1355, 0.2067, 0.3054, 0.4909, 1.112", \
            "0.2219, 0.2801, 0.4094, 0.5652, 0.7422, 1.268" \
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
            "0.005143, 0.005343, 0.005469, 0.005524, 0.005577, 0.005592", \
            "0.004775, 0.004937, 0.005325, 0.005423, 0.005506, 0.005542", \
            "0.005661, 0.005356, 0.005131, 0.005332, 0.005422, 0.005494", \
            "0.007511, 0.007016, 0.006363, 0.005864, 0.005703, 0.005625", \
            "0.01441, 0.01335, 0.01131, 0.009585, 0.008312, 0.007016" \
          );
        }
        fall_power (p_tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "-0.001067, -0.0008247, -0.0007042, -0.0006689, -0.0006562, -0.0006497", \
            "-0.001393, -0.001149, -0.0008719, -0.0007658, -0.0007227, -0.0006962", \
            "-0.0009998, -0.001078, -0.001005, -0.0008689, -0.0007893, -0.0007287", \
            "0.001049, 0.0005722, -9.144e-05, -0.0004298, -0.0005615, -0.0006364", \
            "0.00797, 0.006949, 0.004917, 0.003174, 0.001943, 0.0007163" \
          );
        }
      }
    }
  }
  cell (tl_lv_buf_2) {
    area : 18.14;
    cell_leakage_power : 2.717;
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
      value : 3.045;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 2.39;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      capacitance : 0.001786;
      rise_capacitance : 0.001786;
      fall_capacitance : 0.001786;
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
            "0.05438, 0.07353, 0.1343, 0.2531, 0.4508, 1.044", \
            "0.06355, 0.08269, 0.1434, 0.2624, 0.4601, 1.053", \
            "0.09519, 0.1143, 0.175, 0.294, 0.4917, 1.085", \
            "0.1514, 0.1754, 0.2381, 0.3568, 0.5542, 1.147", \
            "0.2331, 0.2648, 0.3366, 0.4556, 0.6529, 1.245" \
          );
        }
        rise_transition (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.03357, 0.0643, 0.1893, 0.4458, 0.8744, 2.161", \
            "0.03454, 0.06546, 0.1896, 0.4458, 0.8745, 2.161", \
            "0.03818, 0.06899, 0.1905, 0.446, 0.8744, 2.161", \
            "0.06216, 0.08681, 0.2002, 0.4488, 0.8752, 2.161", \
            "0.09575, 0.1238, 0.226, 0.4625, 0.8816, 2.164" \
          );
        }
        cell_fall (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.05907, 0.07734, 0.1295, 0.2293, 0.3951, 0.892", \
            "0.0678, 0.08576, 0.138, 0.2379, 0.4037, 0.9005", \
            "0.09917, 0.1173, 0.1698, 0.2699, 0.4356, 0.9325", \
            "0.1544, 0.1766, 0.2324, 0.3327, 0.4981, 0.9947", \
            "0.2289, 0.2575, 0.3217, 0.4233, 0.5889, 1.085" \
          );
        }
        fall_transition (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.03303, 0.05642, 0.1508, 0.346, 0.6748, 1.662", \
            "0.03419, 0.05781, 0.1508, 0.3464, 0.6747, 1.663", \
            "0.03764, 0.05956, 0.1522, 0.3463, 0.6749, 1.663", \
            "0.05906, 0.0801, 0.164, 0.3512, 0.6767, 1.663", \
            "0.09246, 0.1137, 0.1903, 0.3671, 0.6851, 1.666" \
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
            "0.003176, 0.003362, 0.003487, 0.003585, 0.003593, 0.003612", \
            "0.003015, 0.003284, 0.003374, 0.003509, 0.003522, 0.003545", \
            "0.002884, 0.002931, 0.003169, 0.003274, 0.003313, 0.003343", \
            "0.003703, 0.003549, 0.0036, 0.003712, 0.00378, 0.003825", \
            "0.006428, 0.006089, 0.005884, 0.005901, 0.005935, 0.005988" \
          );
        }
        fall_power (p_tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.005691, 0.005899, 0.006037, 0.006078, 0.006091, 0.006098", \
            "0.005608, 0.005776, 0.005911, 0.005962, 0.005977, 0.005986", \
            "0.005608, 0.005727, 0.005905, 0.005989, 0.006022, 0.006043", \
            "0.006357, 0.00629, 0.006379, 0.006477, 0.006531, 0.006571", \
            "0.009021, 0.008634, 0.008483, 0.008505, 0.008548, 0.008597" \
          );
        }
      }
    }
  }
  cell (tl_hv_inv_1) {
    area : 14.52;
    cell_leakage_power : 0.1104;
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
      value : 0.09059;
      related_pg_pin : VDDH;
    }
    leakage_power () {
      when : "A";
      value : 0.1302;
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
            "0.06527, 0.3503, 1.603, 7.866, 23.53, 78.31", \
            "0.08214, 0.3674, 1.621, 7.883, 23.55, 78.33", \
            "0.1385, 0.4392, 1.69, 7.954, 23.62, 78.39", \
            "0.2646, 0.7101, 1.96, 8.209, 23.87, 78.64", \
            "0.559, 1.272, 2.89, 9.069, 24.69, 79.45" \
          );
        }
        rise_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.09759, 0.6917, 3.317, 16.52, 49.33, 164.3", \
            "0.1068, 0.6896, 3.319, 16.52, 49.33, 164.3", \
            "0.1868, 0.7123, 3.317, 16.53, 49.34, 164.3", \
            "0.4207, 0.9608, 3.364, 16.46, 49.34, 164.3", \
            "0.9997, 1.776, 4.058, 16.6, 49.34, 164.3" \
          );
        }
        cell_fall (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.05043, 0.2586, 1.176, 5.76, 17.22, 57.34", \
            "0.06473, 0.2732, 1.191, 5.775, 17.24, 57.35", \
            "0.08912, 0.3335, 1.248, 5.832, 17.29, 57.41", \
            "0.09089, 0.5024, 1.473, 6.042, 17.5, 57.61", \
            "-0.03102, 0.655, 2.128, 6.747, 18.17, 58.27" \
          );
        }
        fall_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.06563, 0.4812, 2.329, 11.57, 34.65, 115.4", \
            "0.07644, 0.4811, 2.328, 11.56, 34.65, 115.4", \
            "0.1603, 0.518, 2.327, 11.56, 34.64, 115.4", \
            "0.3957, 0.8344, 2.438, 11.56, 34.65, 115.4", \
            "1.002, 1.716, 3.365, 11.76, 34.65, 115.4" \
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
            "0.02209, 0.02227, 0.02244, -0.005692, 0.02058, 0.02308", \
            "0.02134, 0.0221, 0.02248, -0.005527, 0.02071, 0.02308", \
            "0.02813, 0.02472, 0.02276, -0.005197, 0.02077, 0.02308", \
            "0.05931, 0.04167, 0.02911, -0.002062, 0.02147, 0.02308", \
            "0.1687, 0.1351, 0.07137, 0.02648, 0.03008, 0.02572" \
          );
        }
        fall_power (p_tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "-0.007021, -0.006136, -0.006003, -0.005979, -0.005974, -0.005973", \
            "-0.00787, -0.006717, -0.006389, -0.006316, -0.006302, -0.006298", \
            "-0.001738, -0.004728, -0.005842, -0.006242, -0.006321, -0.00635", \
            "0.03053, 0.01625, 0.003568, -0.003519, -0.005352, -0.006077", \
            "0.1402, 0.1114, 0.0651, 0.02178, 0.005378, -0.002485" \
          );
        }
      }
    }
  }
  cell (tl_hv_inv_2) {
    area : 14.52;
    cell_leakage_power : 0.1511;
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
      value : 0.09785;
      related_pg_pin : VDDH;
    }
    leakage_power () {
      when : "A";
      value : 0.2043;
      related_pg_pin : VDDH;
    }
    pin (A) {
      direction : input;
      capacitance : 0.004837;
      rise_capacitance : 0.004837;
      fall_capacitance : 0.004837;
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
            "0.04577, 0.189, 0.8112, 3.917, 11.69, 38.86", \
            "0.06293, 0.206, 0.8289, 3.935, 11.71, 38.88", \
            "0.1069, 0.2818, 0.9006, 4.006, 11.78, 38.95", \
            "0.2035, 0.4929, 1.181, 4.267, 12.03, 39.2", \
            "0.4254, 0.9, 1.958, 5.157, 12.88, 40.02" \
          );
        }
        rise_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.06186, 0.3563, 1.666, 8.235, 24.6, 81.88", \
            "0.07387, 0.3566, 1.666, 8.236, 24.6, 81.88", \
            "0.1499, 0.4077, 1.668, 8.226, 24.6, 81.89", \
            "0.3536, 0.685, 1.81, 8.235, 24.6, 81.89", \
            "0.8825, 1.389, 2.686, 8.537, 24.6, 81.88" \
          );
        }
        cell_fall (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.04037, 0.156, 0.6577, 3.163, 9.427, 31.35", \
            "0.05416, 0.1707, 0.673, 3.179, 9.443, 31.36", \
            "0.07252, 0.2337, 0.7331, 3.237, 9.5, 31.42", \
            "0.07476, 0.3519, 0.9728, 3.459, 9.717, 31.64", \
            "-0.008987, 0.4489, 1.461, 4.214, 10.43, 32.32" \
          );
        }
        fall_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.04509, 0.2702, 1.275, 6.301, 18.87, 62.83", \
            "0.05625, 0.2704, 1.275, 6.3, 18.88, 62.83", \
            "0.1348, 0.3292, 1.277, 6.302, 18.88, 62.84", \
            "0.339, 0.6308, 1.474, 6.307, 18.88, 62.83", \
            "0.8916, 1.381, 2.469, 6.764, 18.89, 62.83" \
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
            "0.04121, 0.04304, 0.04207, 0.01885, 0.04014, 0.0437", \
            "0.03988, 0.04173, 0.04178, 0.01869, 0.04037, 0.0437", \
            "0.05413, 0.04517, 0.04227, 0.01786, 0.04067, 0.04403", \
            "0.1152, 0.09383, 0.06876, 0.02169, 0.04344, 0.04436", \
            "0.3209, 0.2802, 0.2023, 0.09465, 0.07238, 0.0536" \
          );
        }
        fall_power (p_tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "-0.01387, -0.01142, -0.01093, -0.01082, -0.01081, -0.0108", \
            "-0.01541, -0.01297, -0.01179, -0.01147, -0.01141, -0.01139", \
            "-0.002468, -0.007765, -0.01021, -0.01118, -0.0114, -0.01148", \
            "0.05926, 0.03951, 0.01481, -0.002748, -0.008161, -0.01048", \
            "0.265, 0.2302, 0.1582, 0.06773, 0.02495, 0.001376" \
          );
        }
      }
    }
  }
  cell (tl_hv_inv_4) {
    area : 18.14;
    cell_leakage_power : 0.3013;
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
      value : 0.1954;
      related_pg_pin : VDDH;
    }
    leakage_power () {
      when : "A";
      value : 0.4072;
      related_pg_pin : VDDH;
    }
    pin (A) {
      direction : input;
      capacitance : 0.009538;
      rise_capacitance : 0.009538;
      fall_capacitance : 0.009538;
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
            "0.03346, 0.108, 0.4197, 1.973, 5.856, 19.45", \
            "0.05119, 0.1262, 0.4391, 1.993, 5.876, 19.47", \
            "0.08488, 0.1964, 0.5106, 2.063, 5.945, 19.53", \
            "0.1675, 0.3556, 0.7916, 2.332, 6.205, 19.79", \
            "0.3642, 0.6725, 1.37, 3.252, 7.072, 20.62" \
          );
        }
        rise_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.03914, 0.1867, 0.8412, 4.116, 12.31, 40.95", \
            "0.05705, 0.1891, 0.841, 4.117, 12.31, 40.95", \
            "0.1238, 0.2566, 0.8548, 4.117, 12.3, 40.95", \
            "0.3077, 0.5105, 1.091, 4.143, 12.3, 40.95", \
            "0.8494, 1.131, 1.943, 4.762, 12.42, 40.95" \
          );
        }
        cell_fall (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.03037, 0.09037, 0.342, 1.595, 4.726, 15.69", \
            "0.04193, 0.1048, 0.3572, 1.611, 4.742, 15.7", \
            "0.05154, 0.1558, 0.4185, 1.669, 4.8, 15.76", \
            "0.03733, 0.2187, 0.6279, 1.898, 5.02, 15.98", \
            "-0.07327, 0.2273, 0.9023, 2.654, 5.757, 16.68" \
          );
        }
        fall_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.02708, 0.1397, 0.6417, 3.154, 9.436, 31.42", \
            "0.04375, 0.1431, 0.6414, 3.154, 9.436, 31.42", \
            "0.1083, 0.2216, 0.6645, 3.155, 9.437, 31.42", \
            "0.2985, 0.4887, 0.9466, 3.212, 9.44, 31.42", \
            "0.835, 1.134, 1.861, 3.992, 9.691, 31.42" \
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
            "0.07526, 0.08167, 0.08293, 0.07838, 0.07736, 0.08396", \
            "0.07709, 0.07992, 0.08263, 0.07852, 0.07812, 0.08462", \
            "0.1072, 0.0932, 0.08774, 0.07835, 0.07891, 0.08462", \
            "0.2341, 0.2027, 0.1424, 0.0967, 0.08983, 0.08759", \
            "0.6473, 0.597, 0.4821, 0.2791, 0.189, 0.1232" \
          );
        }
        fall_power (p_tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "-0.0341, -0.028, -0.0262, -0.02578, -0.02571, -0.02569", \
            "-0.03525, -0.03175, -0.02827, -0.02706, -0.02683, -0.02675", \
            "-0.006167, -0.01591, -0.02273, -0.02579, -0.02659, -0.0269", \
            "0.1201, 0.09333, 0.04707, 0.002666, -0.0145, -0.02289", \
            "0.5335, 0.4913, 0.3858, 0.2055, 0.09459, 0.02072" \
          );
        }
      }
    }
  }
  cell (tl_hv_inv_8) {
    area : 32.66;
    cell_leakage_power : 0.6026;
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
      value : 0.3908;
      related_pg_pin : VDDH;
    }
    leakage_power () {
      when : "A";
      value : 0.8144;
      related_pg_pin : VDDH;
    }
    pin (A) {
      direction : input;
      capacitance : 0.01913;
      rise_capacitance : 0.01913;
      fall_capacitance : 0.01913;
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
            "0.02957, 0.06919, 0.2268, 1.004, 2.946, 9.74", \
            "0.04511, 0.08591, 0.244, 1.022, 2.964, 9.759", \
            "0.07594, 0.1439, 0.3181, 1.092, 3.033, 9.828", \
            "0.1537, 0.269, 0.5487, 1.372, 3.298, 10.08", \
            "0.3391, 0.5299, 0.9884, 2.206, 4.198, 10.93" \
          );
        }
        rise_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.03146, 0.1049, 0.432, 2.072, 6.165, 20.49", \
            "0.05028, 0.1114, 0.4326, 2.071, 6.163, 20.49", \
            "0.1128, 0.193, 0.4689, 2.068, 6.163, 20.49", \
            "0.2888, 0.411, 0.7541, 2.182, 6.165, 20.49", \
            "0.8479, 0.973, 1.484, 3.013, 6.591, 20.49" \
          );
        }
        cell_fall (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.02688, 0.05856, 0.1856, 0.8124, 2.378, 7.858", \
            "0.03705, 0.07293, 0.2005, 0.8279, 2.394, 7.874", \
            "0.04307, 0.1072, 0.2636, 0.8875, 2.453, 7.932", \
            "0.02492, 0.1356, 0.4035, 1.124, 2.677, 8.15", \
            "-0.09711, 0.08803, 0.5332, 1.692, 3.444, 8.868" \
          );
        }
        fall_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.02078, 0.07681, 0.328, 1.584, 4.725, 15.72", \
            "0.03829, 0.08457, 0.328, 1.584, 4.727, 15.72", \
            "0.09814, 0.1671, 0.3774, 1.585, 4.727, 15.72", \
            "0.2798, 0.3978, 0.6865, 1.749, 4.739, 15.72", \
            "0.8292, 0.9812, 1.469, 2.736, 5.344, 15.77" \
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
            "0.1481, 0.1614, 0.1666, 0.1637, 0.162, 0.1701", \
            "0.1555, 0.1561, 0.163, 0.164, 0.1631, 0.1717", \
            "0.2187, 0.2023, 0.1817, 0.1685, 0.1644, 0.1721", \
            "0.4743, 0.4346, 0.3566, 0.2578, 0.2004, 0.1839", \
            "1.303, 1.245, 1.083, 0.7684, 0.5115, 0.3133" \
          );
        }
        fall_power (p_tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "-0.07045, -0.05868, -0.05285, -0.05122, -0.05093, -0.05083", \
            "-0.07063, -0.06664, -0.05841, -0.05413, -0.05323, -0.0529", \
            "-0.01012, -0.02429, -0.04036, -0.04913, -0.05171, -0.05285", \
            "0.2447, 0.212, 0.1381, 0.03926, -0.009468, -0.03754", \
            "1.073, 1.025, 0.8858, 0.574, 0.3219, 0.1146" \
          );
        }
      }
    }
  }
  cell (tl_hv_inv_16) {
    area : 58.06;
    cell_leakage_power : 1.205;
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
      value : 0.7817;
      related_pg_pin : VDDH;
    }
    leakage_power () {
      when : "A";
      value : 1.629;
      related_pg_pin : VDDH;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0384;
      rise_capacitance : 0.0384;
      fall_capacitance : 0.0384;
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
            "0.02719, 0.04848, 0.1293, 0.5187, 1.49, 4.887", \
            "0.04194, 0.06617, 0.146, 0.5366, 1.508, 4.905", \
            "0.07137, 0.1114, 0.2204, 0.6083, 1.578, 4.975", \
            "0.1451, 0.214, 0.3938, 0.8954, 1.851, 5.235", \
            "0.3263, 0.4391, 0.7369, 1.533, 2.762, 6.109" \
          );
        }
        rise_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.02728, 0.06421, 0.2277, 1.047, 3.093, 10.25", \
            "0.04781, 0.0756, 0.2285, 1.047, 3.093, 10.26", \
            "0.1051, 0.1492, 0.2909, 1.053, 3.093, 10.26", \
            "0.2804, 0.3481, 0.553, 1.254, 3.149, 10.26", \
            "0.8566, 0.8831, 1.196, 2.124, 3.848, 10.44" \
          );
        }
        cell_fall (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.02496, 0.0419, 0.1071, 0.4211, 1.204, 3.944", \
            "0.03438, 0.05599, 0.1214, 0.4364, 1.22, 3.96", \
            "0.03832, 0.07637, 0.1774, 0.4971, 1.279, 4.018", \
            "0.0142, 0.08159, 0.2559, 0.7237, 1.511, 4.239", \
            "-0.1054, 0.00224, 0.2897, 1.058, 2.207, 4.983" \
          );
        }
        fall_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.01786, 0.04562, 0.1709, 0.7994, 2.37, 7.866", \
            "0.03532, 0.05712, 0.1731, 0.7991, 2.37, 7.866", \
            "0.09375, 0.1333, 0.2455, 0.8136, 2.37, 7.866", \
            "0.2695, 0.3397, 0.5271, 1.071, 2.467, 7.866", \
            "0.8321, 0.8852, 1.202, 2.027, 3.347, 8.206" \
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
            "0.2974, 0.3208, 0.3386, 0.3426, 0.344, 0.346", \
            "0.3138, 0.3113, 0.3273, 0.3384, 0.3432, 0.346", \
            "0.4424, 0.4197, 0.3695, 0.349, 0.3494, 0.3473", \
            "0.9554, 0.9094, 0.7917, 0.5758, 0.4676, 0.3928", \
            "2.612, 2.547, 2.344, 1.858, 1.34, 0.8291" \
          );
        }
        fall_power (p_tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "-0.1466, -0.1272, -0.1102, -0.1039, -0.1027, -0.1023", \
            "-0.1417, -0.1381, -0.1236, -0.1105, -0.1071, -0.1057", \
            "-0.01774, -0.03596, -0.06798, -0.09217, -0.1002, -0.1042", \
            "0.4935, 0.4562, 0.3524, 0.1605, 0.03742, -0.04805", \
            "2.153, 2.099, 1.927, 1.455, 0.9567, 0.443" \
          );
        }
      }
    }
  }
  cell (tl_hv_buf_4) {
    area : 29.03;
    cell_leakage_power : 0.4117;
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
      value : 0.4978;
      related_pg_pin : VDDH;
    }
    leakage_power () {
      when : "A";
      value : 0.3256;
      related_pg_pin : VDDH;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0027;
      rise_capacitance : 0.0027;
      fall_capacitance : 0.0027;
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
            "0.1864, 0.2801, 0.5992, 2.154, 6.038, 19.63", \
            "0.2007, 0.2945, 0.6134, 2.169, 6.052, 19.64", \
            "0.2625, 0.3554, 0.6733, 2.228, 6.111, 19.7", \
            "0.3731, 0.4789, 0.8003, 2.35, 6.234, 19.82", \
            "0.4417, 0.5724, 0.9252, 2.487, 6.364, 19.95" \
          );
        }
        rise_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.09076, 0.2272, 0.8601, 4.128, 12.31, 40.96", \
            "0.09066, 0.2277, 0.8604, 4.13, 12.32, 40.96", \
            "0.09875, 0.2347, 0.861, 4.13, 12.32, 40.96", \
            "0.1537, 0.283, 0.8932, 4.13, 12.32, 40.96", \
            "0.269, 0.403, 0.9917, 4.179, 12.33, 40.96" \
          );
        }
        cell_fall (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.2324, 0.324, 0.5928, 1.846, 4.977, 15.94", \
            "0.2499, 0.3413, 0.6102, 1.863, 4.995, 15.96", \
            "0.3263, 0.4171, 0.6855, 1.939, 5.07, 16.03", \
            "0.5525, 0.653, 0.9263, 2.175, 5.305, 16.27", \
            "1.006, 1.13, 1.437, 2.688, 5.813, 16.77" \
          );
        }
        fall_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.1006, 0.2124, 0.6781, 3.168, 9.45, 31.44", \
            "0.1013, 0.2116, 0.6792, 3.169, 9.45, 31.43", \
            "0.1025, 0.2142, 0.6798, 3.168, 9.451, 31.44", \
            "0.1585, 0.265, 0.707, 3.171, 9.453, 31.43", \
            "0.2762, 0.3971, 0.8193, 3.205, 9.46, 31.44" \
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
            "0.08391, 0.07745, 0.07825, 0.07169, 0.07318, 0.07921", \
            "0.08282, 0.07677, 0.07738, 0.07054, 0.07245, 0.07822", \
            "0.09093, 0.07979, 0.08046, 0.07294, 0.07667, 0.08218", \
            "0.1516, 0.1271, 0.1055, 0.09697, 0.1061, 0.1102", \
            "0.3307, 0.2858, 0.2358, 0.1988, 0.2176, 0.2175" \
          );
        }
        fall_power (p_tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.1171, 0.1061, 0.1026, 0.1015, 0.1011, 0.101", \
            "0.1169, 0.1055, 0.102, 0.1009, 0.1006, 0.1004", \
            "0.1219, 0.1094, 0.1049, 0.1039, 0.1037, 0.1036", \
            "0.1778, 0.1556, 0.1389, 0.1318, 0.1303, 0.1297", \
            "0.353, 0.3183, 0.2758, 0.2451, 0.2362, 0.2325" \
          );
        }
      }
    }
  }
  cell (tl_lv_tiehi) {
    area : 10.89;
    cell_leakage_power : 0.01984;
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
    cell_leakage_power : 0.03678;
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
    cell_leakage_power : -9.674e-10;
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
    cell_leakage_power : -2.561e-08;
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
    cell_leakage_power : 0.8423;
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
    cell_leakage_power : 1.626e-11;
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
