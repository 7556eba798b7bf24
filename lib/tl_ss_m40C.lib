library (tl_ss_m40C) {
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
  operating_conditions (ss_-40C) {
    process : 1;
    temperature : -40;
    voltage : 1.2;
  }
  default_operating_conditions : ss_-40C;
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
    cell_leakage_power : 0.0007825;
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
      value : 0.00154;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 2.48e-05;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      capacitance : 0.001715;
      rise_capacitance : 0.001715;
      fall_capacitance : 0.001715;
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
            "0.0242, 0.0566, 0.1766, 0.4161, 0.8151, 2.012", \
            "0.03444, 0.06754, 0.1877, 0.4272, 0.8263, 2.023", \
            "0.06964, 0.1073, 0.2278, 0.4676, 0.8667, 2.064", \
            "0.1335, 0.2155, 0.3592, 0.5991, 0.9983, 2.196", \
            "0.232, 0.401, 0.6845, 0.9764, 1.375, 2.573" \
          );
        }
        rise_transition (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.03119, 0.09712, 0.3424, 0.8314, 1.648, 4.099", \
            "0.03413, 0.09808, 0.3419, 0.8315, 1.648, 4.099", \
            "0.06069, 0.1099, 0.3424, 0.8316, 1.648, 4.099", \
            "0.1371, 0.1936, 0.3833, 0.8392, 1.648, 4.099", \
            "0.2709, 0.3935, 0.6114, 0.9843, 1.712, 4.099" \
          );
        }
        cell_fall (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.02165, 0.04906, 0.1507, 0.3536, 0.6915, 1.706", \
            "0.03206, 0.06009, 0.1619, 0.3649, 0.7029, 1.717", \
            "0.06629, 0.1011, 0.2031, 0.4062, 0.7443, 1.758", \
            "0.1326, 0.2071, 0.3362, 0.5391, 0.8772, 1.891", \
            "0.2412, 0.3978, 0.6564, 0.9219, 1.259, 2.273" \
          );
        }
        fall_transition (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.02484, 0.07534, 0.2658, 0.6467, 1.281, 3.185", \
            "0.02735, 0.0762, 0.2656, 0.647, 1.281, 3.185", \
            "0.0523, 0.08904, 0.268, 0.6472, 1.281, 3.185", \
            "0.1214, 0.1699, 0.3116, 0.6573, 1.281, 3.185", \
            "0.252, 0.3562, 0.5365, 0.8073, 1.355, 3.186" \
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
            "0.002064, 0.002105, 0.002089, 0.002139, 0.002167, 0.002171", \
            "0.001842, 0.002093, 0.002082, 0.002134, 0.002165, 0.002171", \
            "0.00191, 0.001816, 0.002045, 0.002054, 0.002093, 0.002106", \
            "0.002007, 0.001985, 0.001884, 0.001997, 0.00204, 0.002075", \
            "0.002018, 0.002, 0.002024, 0.001995, 0.002046, 0.002107" \
          );
        }
        fall_power (p_tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "-0.0002527, -0.0002178, -0.0002029, -0.0001984, -0.0001971, -0.0001965", \
            "-0.0004576, -0.0003327, -0.0002802, -0.0002657, -0.0002609, -0.0002581", \
            "-0.0005558, -0.0004599, -0.0003441, -0.0003047, -0.0002891, -0.0002792", \
            "-0.0005978, -0.0005508, -0.0004442, -0.0003653, -0.0003255, -0.0002967", \
            "-0.0005429, -0.0005593, -0.0005218, -0.0004545, -0.000394, -0.0003338" \
          );
        }
      }
    }
  }
  cell (tl_lv_inv_2) {
    area : 10.89;
    cell_leakage_power : 0.001605;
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
      value : 0.003168;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 4.229e-05;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      capacitance : 0.002899;
      rise_capacitance : 0.002899;
      fall_capacitance : 0.002899;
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
            "0.02025, 0.03864, 0.106, 0.24, 0.4634, 1.133", \
            "0.02976, 0.04858, 0.1165, 0.2506, 0.474, 1.144", \
            "0.0603, 0.08779, 0.156, 0.2905, 0.514, 1.184", \
            "0.1117, 0.1723, 0.2827, 0.4198, 0.6434, 1.314", \
            "0.1839, 0.3055, 0.5302, 0.7654, 1.013, 1.683" \
          );
        }
        rise_transition (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.02426, 0.06051, 0.1992, 0.4773, 0.9405, 2.331", \
            "0.02727, 0.06107, 0.1994, 0.477, 0.9404, 2.331", \
            "0.05649, 0.08072, 0.2029, 0.4774, 0.9405, 2.331", \
            "0.1181, 0.1634, 0.2661, 0.505, 0.9454, 2.331", \
            "0.2357, 0.3316, 0.5041, 0.7125, 1.084, 2.363" \
          );
        }
        cell_fall (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.01796, 0.03294, 0.08806, 0.198, 0.3812, 0.9306", \
            "0.028, 0.04351, 0.09908, 0.2091, 0.3923, 0.9418", \
            "0.05848, 0.08345, 0.1405, 0.2508, 0.4341, 0.9837", \
            "0.1136, 0.169, 0.2681, 0.3835, 0.5668, 1.116", \
            "0.1971, 0.3123, 0.5186, 0.7301, 0.948, 1.497" \
          );
        }
        fall_transition (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.01821, 0.04444, 0.147, 0.3513, 0.6912, 1.712", \
            "0.02012, 0.04536, 0.1464, 0.3513, 0.691, 1.712", \
            "0.04397, 0.06219, 0.1529, 0.3509, 0.6912, 1.712", \
            "0.1066, 0.1408, 0.2158, 0.3822, 0.6991, 1.712", \
            "0.2209, 0.3024, 0.44, 0.592, 0.8427, 1.754" \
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
            "0.003527, 0.003501, 0.003619, 0.003677, 0.003689, 0.003698", \
            "0.003137, 0.003334, 0.003516, 0.003635, 0.003656, 0.003674", \
            "0.003342, 0.003111, 0.003353, 0.003516, 0.003567, 0.003608", \
            "0.003289, 0.003348, 0.003262, 0.00341, 0.003506, 0.003594", \
            "0.003508, 0.003431, 0.003397, 0.003397, 0.003452, 0.003566" \
          );
        }
        fall_power (p_tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "-0.0005343, -0.0004306, -0.0003811, -0.0003703, -0.0003665, -0.0003642", \
            "-0.0008391, -0.0006234, -0.0004864, -0.0004462, -0.0004321, -0.0004232", \
            "-0.0009508, -0.0008471, -0.0006314, -0.0005269, -0.000483, -0.0004534", \
            "-0.00101, -0.0009595, -0.0008235, -0.0006739, -0.0005786, -0.0004999", \
            "-0.000815, -0.0008751, -0.0008852, -0.0008178, -0.0007229, -0.0005934" \
          );
        }
      }
    }
  }
  cell (tl_lv_inv_4) {
    area : 10.89;
    cell_leakage_power : 0.002509;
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
      value : 0.004957;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 6.004e-05;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      capacitance : 0.004206;
      rise_capacitance : 0.004206;
      fall_capacitance : 0.004206;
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
            "0.01833, 0.03093, 0.07618, 0.1659, 0.3154, 0.7638", \
            "0.02797, 0.04078, 0.08637, 0.1764, 0.326, 0.7744", \
            "0.05569, 0.07765, 0.1258, 0.216, 0.3657, 0.8143", \
            "0.1015, 0.1488, 0.2413, 0.344, 0.4937, 0.9425", \
            "0.1623, 0.2555, 0.4431, 0.6448, 0.8539, 1.308" \
          );
        }
        rise_transition (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.02062, 0.04519, 0.1386, 0.3251, 0.6364, 1.571", \
            "0.02384, 0.046, 0.1384, 0.3251, 0.6364, 1.571", \
            "0.05255, 0.0688, 0.1465, 0.3258, 0.6364, 1.571", \
            "0.1094, 0.1448, 0.2219, 0.3704, 0.6537, 1.571", \
            "0.2197, 0.2966, 0.4424, 0.6082, 0.8372, 1.649" \
          );
        }
        cell_fall (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.01631, 0.02652, 0.06321, 0.1362, 0.2577, 0.6222", \
            "0.02648, 0.03696, 0.07411, 0.1473, 0.2688, 0.6334", \
            "0.05448, 0.07414, 0.115, 0.1884, 0.3101, 0.6748", \
            "0.1042, 0.1475, 0.2308, 0.3206, 0.4423, 0.807", \
            "0.1748, 0.2645, 0.4385, 0.6208, 0.8074, 1.185" \
          );
        }
        fall_transition (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.01473, 0.03239, 0.1003, 0.2344, 0.4592, 1.133", \
            "0.01709, 0.03321, 0.1007, 0.2345, 0.4592, 1.133", \
            "0.04225, 0.05411, 0.1095, 0.2357, 0.4591, 1.133", \
            "0.09824, 0.1258, 0.1846, 0.2827, 0.4798, 1.133", \
            "0.2069, 0.2727, 0.3891, 0.5146, 0.6666, 1.222" \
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
            "0.005099, 0.005174, 0.005347, 0.005378, 0.005417, 0.005429", \
            "0.00461, 0.004862, 0.005213, 0.005291, 0.005351, 0.005382", \
            "0.005053, 0.004719, 0.004862, 0.005099, 0.005196, 0.005279", \
            "0.004801, 0.004817, 0.004852, 0.004953, 0.005094, 0.005253", \
            "0.005212, 0.005091, 0.00498, 0.00498, 0.004999, 0.005143" \
          );
        }
        fall_power (p_tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "-0.0008961, -0.0007064, -0.0006186, -0.0005936, -0.0005842, -0.0005789", \
            "-0.001281, -0.0009903, -0.0007489, -0.0006727, -0.0006422, -0.0006235", \
            "-0.001404, -0.001296, -0.001003, -0.0008151, -0.0007265, -0.0006643", \
            "-0.001443, -0.00141, -0.001262, -0.001066, -0.0009071, -0.000757", \
            "-0.00109, -0.00119, -0.001263, -0.001223, -0.00112, -0.0009271" \
          );
        }
      }
    }
  }
  cell (tl_lv_buf_2) {
    area : 18.14;
    cell_leakage_power : 0.003833;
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
      value : 0.004474;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 0.003193;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      capacitance : 0.001726;
      rise_capacitance : 0.001726;
      fall_capacitance : 0.001726;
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
            "0.063, 0.0835, 0.1517, 0.2859, 0.5092, 1.179", \
            "0.0737, 0.09412, 0.1623, 0.2967, 0.5201, 1.19", \
            "0.115, 0.1353, 0.2035, 0.338, 0.5614, 1.231", \
            "0.2155, 0.2392, 0.3077, 0.4418, 0.6651, 1.335", \
            "0.3884, 0.4214, 0.4951, 0.628, 0.8507, 1.52" \
          );
        }
        rise_transition (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.03399, 0.06773, 0.2039, 0.4815, 0.9447, 2.335", \
            "0.03417, 0.06884, 0.2041, 0.4816, 0.9448, 2.335", \
            "0.03493, 0.06952, 0.2041, 0.4814, 0.9448, 2.335", \
            "0.05437, 0.08189, 0.2087, 0.4823, 0.945, 2.335", \
            "0.09333, 0.1193, 0.2286, 0.4907, 0.9479, 2.336" \
          );
        }
        cell_fall (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.07082, 0.09012, 0.1475, 0.2578, 0.4412, 0.9907", \
            "0.08053, 0.09999, 0.1573, 0.2677, 0.451, 1.001", \
            "0.122, 0.1413, 0.1987, 0.3093, 0.4927, 1.042", \
            "0.2227, 0.2451, 0.3047, 0.4151, 0.5983, 1.148", \
            "0.3906, 0.4214, 0.4877, 0.5981, 0.7811, 1.33" \
          );
        }
        fall_transition (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.0333, 0.05902, 0.1568, 0.3598, 0.6993, 1.72", \
            "0.03403, 0.05958, 0.1568, 0.3593, 0.6994, 1.72", \
            "0.03332, 0.05982, 0.1583, 0.3592, 0.6995, 1.72", \
            "0.05316, 0.0735, 0.1658, 0.3617, 0.7001, 1.72", \
            "0.08911, 0.1084, 0.1883, 0.3746, 0.7059, 1.723" \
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
            "0.003159, 0.003335, 0.003455, 0.003552, 0.003554, 0.003566", \
            "0.002952, 0.003265, 0.003306, 0.00342, 0.003428, 0.00344", \
            "0.002739, 0.002884, 0.003153, 0.003218, 0.003264, 0.003282", \
            "0.002709, 0.002834, 0.002892, 0.003054, 0.003121, 0.003165", \
            "0.002764, 0.002734, 0.002871, 0.003, 0.003071, 0.003149" \
          );
        }
        fall_power (p_tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.005565, 0.005794, 0.005903, 0.005932, 0.005938, 0.005943", \
            "0.005502, 0.005701, 0.005797, 0.005829, 0.005836, 0.00584", \
            "0.005358, 0.005509, 0.005677, 0.005737, 0.005759, 0.005771", \
            "0.005275, 0.005383, 0.005571, 0.005687, 0.005741, 0.005777", \
            "0.00527, 0.005332, 0.005502, 0.00564, 0.005724, 0.005793" \
          );
        }
      }
    }
  }
  cell (tl_hv_inv_1) {
    area : 14.52;
    cell_leakage_power : -0.0002535;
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
      value : -0.000518;
      related_pg_pin : VDDH;
    }
    leakage_power () {
      when : "A";
      value : 1.108e-05;
      related_pg_pin : VDDH;
    }
    pin (A) {
      direction : input;
      capacitance : 0.002556;
      rise_capacitance : 0.002556;
      fall_capacitance : 0.002556;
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
            "0.0568, 0.3073, 1.409, 6.914, 20.69, 68.84", \
            "0.07436, 0.325, 1.427, 6.933, 20.7, 68.86", \
            "0.1288, 0.3991, 1.498, 7.003, 20.77, 68.93", \
            "0.2612, 0.6615, 1.778, 7.27, 21.04, 69.19", \
            "0.575, 1.222, 2.694, 8.158, 21.89, 70.03" \
          );
        }
        rise_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.08645, 0.6131, 2.942, 14.67, 43.81, 145.9", \
            "0.09703, 0.613, 2.943, 14.67, 43.81, 145.9", \
            "0.1609, 0.6334, 2.945, 14.68, 43.82, 145.9", \
            "0.3232, 0.8473, 3, 14.6, 43.81, 145.9", \
            "0.7112, 1.444, 3.608, 14.78, 43.82, 145.9" \
          );
        }
        cell_fall (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.04557, 0.236, 1.076, 5.275, 15.77, 52.51", \
            "0.05892, 0.2504, 1.091, 5.29, 15.79, 52.52", \
            "0.07729, 0.3081, 1.146, 5.344, 15.84, 52.58", \
            "0.07188, 0.4524, 1.362, 5.547, 16.04, 52.78", \
            "-0.06219, 0.5635, 1.946, 6.226, 16.69, 53.41" \
          );
        }
        fall_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.05555, 0.3985, 1.93, 9.61, 28.8, 95.75", \
            "0.0663, 0.3988, 1.932, 9.618, 28.8, 95.75", \
            "0.1387, 0.4385, 1.933, 9.632, 28.8, 95.75", \
            "0.3283, 0.7253, 2.048, 9.627, 28.76, 95.74", \
            "0.7978, 1.458, 2.935, 9.813, 28.82, 95.75" \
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
            "0.02088, 0.02111, 0.02149, -0.0167, 0.01832, 0.02178", \
            "0.02009, 0.02066, 0.02149, -0.01663, 0.01842, 0.02178", \
            "0.02655, 0.02336, 0.02192, -0.0165, 0.01855, 0.02178", \
            "0.05476, 0.04022, 0.02914, -0.01359, 0.01931, 0.02178", \
            "0.1532, 0.1243, 0.0688, 0.01894, 0.02852, 0.02475" \
          );
        }
        fall_power (p_tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "-0.006599, -0.005682, -0.005553, -0.005527, -0.005523, -0.005518", \
            "-0.007576, -0.006343, -0.005968, -0.005879, -0.005864, -0.005856", \
            "-0.002114, -0.00476, -0.005586, -0.005866, -0.005923, -0.00594", \
            "0.0271, 0.0141, 0.002798, -0.003442, -0.005062, -0.005695", \
            "0.1259, 0.09976, 0.05805, 0.01917, 0.004505, -0.002493" \
          );
        }
      }
    }
  }
  cell (tl_hv_inv_2) {
    area : 14.52;
    cell_leakage_power : 1.167e-05;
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
      value : 1.207e-05;
      related_pg_pin : VDDH;
    }
    leakage_power () {
      when : "A";
      value : 1.126e-05;
      related_pg_pin : VDDH;
    }
    pin (A) {
      direction : input;
      capacitance : 0.004603;
      rise_capacitance : 0.004603;
      fall_capacitance : 0.004603;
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
            "0.04022, 0.1705, 0.7355, 3.555, 10.61, 35.27", \
            "0.05826, 0.1878, 0.7539, 3.574, 10.63, 35.29", \
            "0.1063, 0.2665, 0.8281, 3.647, 10.7, 35.37", \
            "0.2268, 0.4844, 1.119, 3.919, 10.96, 35.63", \
            "0.518, 0.9537, 1.905, 4.843, 11.84, 36.48" \
          );
        }
        rise_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.05673, 0.3265, 1.531, 7.543, 22.6, 75.22", \
            "0.06914, 0.3268, 1.529, 7.544, 22.6, 75.22", \
            "0.1251, 0.3669, 1.532, 7.559, 22.59, 75.23", \
            "0.2681, 0.585, 1.667, 7.577, 22.6, 75.23", \
            "0.62, 1.084, 2.357, 7.867, 22.6, 75.23" \
          );
        }
        cell_fall (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.03551, 0.1393, 0.5895, 2.838, 8.459, 28.13", \
            "0.04696, 0.153, 0.6039, 2.853, 8.474, 28.15", \
            "0.05654, 0.2085, 0.6591, 2.906, 8.527, 28.2", \
            "0.03536, 0.2904, 0.879, 3.111, 8.727, 28.4", \
            "-0.1115, 0.3067, 1.241, 3.807, 9.385, 29.03" \
          );
        }
        fall_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.03574, 0.2196, 1.032, 5.1, 15.28, 50.88", \
            "0.04895, 0.2199, 1.034, 5.1, 15.28, 50.88", \
            "0.1136, 0.2794, 1.038, 5.1, 15.29, 50.88", \
            "0.2788, 0.5444, 1.246, 5.109, 15.3, 50.88", \
            "0.7066, 1.164, 2.139, 5.615, 15.35, 50.88" \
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
            "0.03847, 0.04087, 0.04035, 0.01548, 0.03663, 0.04125", \
            "0.03759, 0.03922, 0.03987, 0.01511, 0.03689, 0.04158", \
            "0.05155, 0.04272, 0.04015, 0.0136, 0.03719, 0.04158", \
            "0.1092, 0.09119, 0.06761, 0.01567, 0.04046, 0.04224", \
            "0.3013, 0.2665, 0.2026, 0.09421, 0.07395, 0.05313" \
          );
        }
        fall_power (p_tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "-0.01301, -0.01047, -0.01, -0.009903, -0.009889, -0.009877", \
            "-0.01446, -0.01218, -0.01097, -0.01063, -0.01057, -0.01055", \
            "-0.002212, -0.007393, -0.009604, -0.01042, -0.01061, -0.01067", \
            "0.05549, 0.03692, 0.01388, -0.002529, -0.007571, -0.009729", \
            "0.2477, 0.2152, 0.148, 0.06384, 0.02371, 0.00148" \
          );
        }
      }
    }
  }
  cell (tl_hv_inv_4) {
    area : 18.14;
    cell_leakage_power : 2.249e-05;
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
      value : 2.246e-05;
      related_pg_pin : VDDH;
    }
    leakage_power () {
      when : "A";
      value : 2.252e-05;
      related_pg_pin : VDDH;
    }
    pin (A) {
      direction : input;
      capacitance : 0.009071;
      rise_capacitance : 0.009071;
      fall_capacitance : 0.009071;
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
            "0.0291, 0.09668, 0.38, 1.79, 5.315, 17.65", \
            "0.04666, 0.1155, 0.3999, 1.811, 5.335, 17.67", \
            "0.08572, 0.1866, 0.4741, 1.883, 5.406, 17.74", \
            "0.1922, 0.3616, 0.7583, 2.164, 5.678, 18.01", \
            "0.4588, 0.7467, 1.374, 3.107, 6.581, 18.87" \
          );
        }
        rise_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.03558, 0.1704, 0.7715, 3.781, 11.3, 37.62", \
            "0.0536, 0.1744, 0.7712, 3.781, 11.3, 37.62", \
            "0.09841, 0.2319, 0.7868, 3.782, 11.3, 37.62", \
            "0.2252, 0.4144, 0.9744, 3.807, 11.3, 37.62", \
            "0.566, 0.8499, 1.604, 4.334, 11.43, 37.62" \
          );
        }
        cell_fall (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.02655, 0.08039, 0.3062, 1.431, 4.241, 14.08", \
            "0.0351, 0.09373, 0.3203, 1.445, 4.256, 14.09", \
            "0.03744, 0.1343, 0.3769, 1.499, 4.31, 14.15", \
            "0.002351, 0.1679, 0.5497, 1.71, 4.512, 14.34", \
            "-0.1735, 0.1029, 0.7219, 2.371, 5.191, 14.99" \
          );
        }
        fall_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.02117, 0.1124, 0.5194, 2.554, 7.64, 25.44", \
            "0.03764, 0.1172, 0.5192, 2.554, 7.64, 25.44", \
            "0.09077, 0.1921, 0.5467, 2.554, 7.64, 25.44", \
            "0.242, 0.4162, 0.8232, 2.627, 7.642, 25.44", \
            "0.632, 0.9487, 1.597, 3.412, 7.954, 25.44" \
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
            "0.07016, 0.07641, 0.07828, 0.07554, 0.07003, 0.0792", \
            "0.0731, 0.07432, 0.07749, 0.07573, 0.07088, 0.08019", \
            "0.1017, 0.08963, 0.0836, 0.07564, 0.07164, 0.08019", \
            "0.221, 0.1939, 0.143, 0.09682, 0.08441, 0.08349", \
            "0.6071, 0.5641, 0.4671, 0.2804, 0.1966, 0.1251" \
          );
        }
        fall_power (p_tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "-0.03238, -0.02615, -0.02441, -0.02401, -0.02395, -0.02392", \
            "-0.03344, -0.03032, -0.02683, -0.02557, -0.02533, -0.02524", \
            "-0.006014, -0.01541, -0.02178, -0.02442, -0.0251, -0.02536", \
            "0.1122, 0.08694, 0.04365, 0.002268, -0.01374, -0.02157", \
            "0.4985, 0.459, 0.3605, 0.1927, 0.08901, 0.01958" \
          );
        }
      }
    }
  }
  cell (tl_hv_inv_8) {
    area : 32.66;
    cell_leakage_power : 4.526e-05;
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
      value : 4.546e-05;
      related_pg_pin : VDDH;
    }
    leakage_power () {
      when : "A";
      value : 4.505e-05;
      related_pg_pin : VDDH;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0182;
      rise_capacitance : 0.0182;
      fall_capacitance : 0.0182;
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
            "0.02575, 0.06135, 0.2049, 0.9105, 2.673, 8.84", \
            "0.04102, 0.0791, 0.2224, 0.9292, 2.692, 8.859", \
            "0.07813, 0.1387, 0.2995, 1.002, 2.764, 8.931", \
            "0.1777, 0.2837, 0.5344, 1.291, 3.039, 9.199", \
            "0.4342, 0.6147, 1.033, 2.132, 3.97, 10.08" \
          );
        }
        rise_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.02826, 0.09574, 0.3969, 1.902, 5.66, 18.82", \
            "0.047, 0.103, 0.3968, 1.902, 5.658, 18.82", \
            "0.08874, 0.1671, 0.4324, 1.903, 5.661, 18.82", \
            "0.2074, 0.3208, 0.6505, 2.005, 5.665, 18.82", \
            "0.5628, 0.7018, 1.178, 2.675, 6.051, 18.83" \
          );
        }
        cell_fall (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.02348, 0.05183, 0.1659, 0.7284, 2.134, 7.052", \
            "0.03051, 0.06522, 0.1796, 0.7428, 2.148, 7.067", \
            "0.02856, 0.08857, 0.2374, 0.7977, 2.202, 7.12", \
            "-0.01198, 0.09128, 0.3386, 1.016, 2.409, 7.32", \
            "-0.195, -0.02396, 0.3836, 1.457, 3.117, 7.983" \
          );
        }
        fall_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.01632, 0.06202, 0.2652, 1.282, 3.825, 12.73", \
            "0.0325, 0.07128, 0.2651, 1.282, 3.825, 12.72", \
            "0.0816, 0.1434, 0.3185, 1.284, 3.826, 12.72", \
            "0.2223, 0.3355, 0.5924, 1.458, 3.853, 12.73", \
            "0.6079, 0.7991, 1.245, 2.374, 4.484, 12.82" \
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
            "0.1388, 0.151, 0.1582, 0.1566, 0.1534, 0.1617", \
            "0.1476, 0.1454, 0.1528, 0.1558, 0.1539, 0.1627", \
            "0.2076, 0.1935, 0.1716, 0.1587, 0.1545, 0.163", \
            "0.4468, 0.4129, 0.3502, 0.2558, 0.1937, 0.1765", \
            "1.221, 1.171, 1.035, 0.7775, 0.5319, 0.3244" \
          );
        }
        fall_power (p_tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "-0.06668, -0.05536, -0.04925, -0.0477, -0.04743, -0.04733", \
            "-0.06691, -0.06354, -0.05559, -0.05119, -0.05025, -0.0499", \
            "-0.01, -0.02368, -0.03893, -0.0467, -0.04889, -0.04983", \
            "0.2282, 0.1976, 0.1282, 0.03608, -0.009305, -0.03551", \
            "1.003, 0.9575, 0.8275, 0.5367, 0.3021, 0.1081" \
          );
        }
      }
    }
  }
  cell (tl_hv_inv_16) {
    area : 58.06;
    cell_leakage_power : 9.107e-05;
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
      value : 9.191e-05;
      related_pg_pin : VDDH;
    }
    leakage_power () {
      when : "A";
      value : 9.022e-05;
      related_pg_pin : VDDH;
    }
    pin (A) {
      direction : input;
      capacitance : 0.03654;
      rise_capacitance : 0.03654;
      fall_capacitance : 0.03654;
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
            "0.02369, 0.04251, 0.1162, 0.47, 1.351, 4.435", \
            "0.03821, 0.06132, 0.1333, 0.4883, 1.37, 4.454", \
            "0.07385, 0.1097, 0.2089, 0.5625, 1.443, 4.526", \
            "0.1698, 0.2337, 0.3956, 0.8551, 1.726, 4.797", \
            "0.4207, 0.529, 0.8052, 1.52, 2.648, 5.705" \
          );
        }
        rise_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.02465, 0.05835, 0.2088, 0.9606, 2.841, 9.42", \
            "0.04476, 0.0705, 0.2104, 0.9607, 2.839, 9.42", \
            "0.08219, 0.1252, 0.2633, 0.9685, 2.841, 9.42", \
            "0.1986, 0.2632, 0.4568, 1.141, 2.898, 9.421", \
            "0.5646, 0.6119, 0.9137, 1.79, 3.48, 9.611" \
          );
        }
        cell_fall (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.02184, 0.0369, 0.0954, 0.3773, 1.08, 3.539", \
            "0.02804, 0.04862, 0.1087, 0.3914, 1.094, 3.554", \
            "0.02509, 0.06026, 0.1549, 0.4474, 1.149, 3.608", \
            "-0.01947, 0.04183, 0.2018, 0.6408, 1.363, 3.811", \
            "-0.2066, -0.1054, 0.1598, 0.8661, 1.944, 4.497" \
          );
        }
        fall_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.01384, 0.03641, 0.1381, 0.6479, 1.918, 6.368", \
            "0.02907, 0.04972, 0.1416, 0.6483, 1.918, 6.367", \
            "0.0766, 0.1131, 0.2143, 0.6658, 1.918, 6.368", \
            "0.2167, 0.2837, 0.4513, 0.9236, 2.032, 6.368", \
            "0.5925, 0.7021, 1.005, 1.743, 2.901, 6.76" \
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
            "0.279, 0.2991, 0.3186, 0.326, 0.3243, 0.3287", \
            "0.2979, 0.2929, 0.3052, 0.3197, 0.3225, 0.328", \
            "0.4194, 0.4, 0.3565, 0.3321, 0.3291, 0.329", \
            "0.8998, 0.8604, 0.7582, 0.56, 0.4642, 0.3802", \
            "2.448, 2.391, 2.219, 1.818, 1.369, 0.8649" \
          );
        }
        fall_power (p_tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "-0.1383, -0.1209, -0.1035, -0.09739, -0.09625, -0.09585", \
            "-0.1345, -0.1317, -0.1181, -0.1049, -0.1013, -0.09992", \
            "-0.01736, -0.03491, -0.06568, -0.08809, -0.09497, -0.09831", \
            "0.461, 0.4259, 0.3283, 0.1488, 0.0341, -0.0456", \
            "2.011, 1.961, 1.8, 1.359, 0.8958, 0.4167" \
          );
        }
      }
    }
  }
  cell (tl_hv_buf_4) {
    area : 29.03;
    cell_leakage_power : 3.456e-05;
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
      value : 3.482e-05;
      related_pg_pin : VDDH;
    }
    leakage_power () {
      when : "A";
      value : 3.43e-05;
      related_pg_pin : VDDH;
    }
    pin (A) {
      direction : input;
      capacitance : 0.002579;
      rise_capacitance : 0.002579;
      fall_capacitance : 0.002579;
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
            "0.1623, 0.2409, 0.5265, 1.938, 5.462, 17.8", \
            "0.176, 0.2548, 0.5403, 1.952, 5.477, 17.81", \
            "0.2334, 0.3121, 0.5964, 2.007, 5.533, 17.87", \
            "0.321, 0.4109, 0.6949, 2.102, 5.626, 17.96", \
            "0.3524, 0.463, 0.7658, 2.173, 5.695, 18.03" \
          );
        }
        rise_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.06914, 0.1945, 0.7796, 3.789, 11.31, 37.63", \
            "0.06941, 0.1952, 0.7802, 3.789, 11.31, 37.62", \
            "0.07577, 0.2014, 0.7814, 3.786, 11.31, 37.63", \
            "0.1137, 0.2357, 0.8007, 3.791, 11.31, 37.62", \
            "0.1874, 0.3109, 0.8563, 3.814, 11.32, 37.63" \
          );
        }
        cell_fall (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.1926, 0.2735, 0.5133, 1.638, 4.449, 14.29", \
            "0.211, 0.2915, 0.5314, 1.656, 4.467, 14.3", \
            "0.2888, 0.3682, 0.6077, 1.733, 4.543, 14.38", \
            "0.5005, 0.5885, 0.8322, 1.955, 4.764, 14.6", \
            "0.9485, 1.056, 1.325, 2.445, 5.251, 15.09" \
          );
        }
        fall_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.07645, 0.1682, 0.5472, 2.567, 7.65, 25.45", \
            "0.07539, 0.1679, 0.5475, 2.571, 7.65, 25.45", \
            "0.07865, 0.171, 0.5492, 2.572, 7.649, 25.45", \
            "0.1173, 0.2092, 0.5703, 2.569, 7.653, 25.45", \
            "0.1994, 0.304, 0.6482, 2.593, 7.665, 25.45" \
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
            "0.07531, 0.07101, 0.07271, 0.06847, 0.0663, 0.07491", \
            "0.07403, 0.07035, 0.072, 0.06745, 0.06574, 0.07425", \
            "0.08221, 0.07311, 0.07477, 0.06887, 0.06913, 0.07722", \
            "0.1342, 0.1136, 0.09434, 0.08956, 0.09619, 0.1026", \
            "0.2885, 0.248, 0.2067, 0.1733, 0.1972, 0.1993" \
          );
        }
        fall_power (p_tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.1064, 0.09809, 0.09672, 0.09648, 0.09639, 0.09638", \
            "0.1057, 0.09692, 0.09555, 0.09551, 0.09547, 0.09547", \
            "0.1114, 0.101, 0.09863, 0.09871, 0.09872, 0.09876", \
            "0.1593, 0.1396, 0.1279, 0.1239, 0.1232, 0.1229", \
            "0.3084, 0.2758, 0.2435, 0.2227, 0.2172, 0.2151" \
          );
        }
      }
    }
  }
  cell (tl_lv_tiehi) {
    area : 10.89;
    cell_leakage_power : 0.001438;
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
    cell_leakage_power : 0.001412;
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
    cell_leakage_power : -1.063e-09;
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
    cell_leakage_power : -1.101e-08;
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
    cell_leakage_power : 0.0694;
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
