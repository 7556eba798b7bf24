library (tl_ss_27C) {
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
  operating_conditions (ss_27C) {
    process : 1;
    temperature : 27;
    voltage : 1.2;
  }
  default_operating_conditions : ss_27C;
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
    cell_leakage_power : 0.002074;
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
      value : 0.002643;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 0.001506;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      capacitance : 0.001711;
      rise_capacitance : 0.001711;
      fall_capacitance : 0.001711;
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
            "0.02536, 0.05963, 0.1866, 0.4403, 0.8626, 2.13", \
            "0.03501, 0.07011, 0.1972, 0.4509, 0.8733, 2.14", \
            "0.06718, 0.1082, 0.2357, 0.4895, 0.9121, 2.179", \
            "0.1243, 0.2095, 0.362, 0.6158, 1.039, 2.306", \
            "0.2028, 0.3729, 0.6695, 0.9784, 1.401, 2.668" \
          );
        }
        rise_transition (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.03335, 0.1043, 0.3659, 0.8891, 1.762, 4.381", \
            "0.03592, 0.1048, 0.366, 0.8891, 1.762, 4.382", \
            "0.06521, 0.1178, 0.3666, 0.889, 1.762, 4.382", \
            "0.1397, 0.2072, 0.4091, 0.8967, 1.762, 4.381", \
            "0.272, 0.4085, 0.6482, 1.05, 1.829, 4.382" \
          );
        }
        cell_fall (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.02233, 0.05082, 0.1567, 0.3679, 0.72, 1.776", \
            "0.03207, 0.06129, 0.1673, 0.3788, 0.7308, 1.787", \
            "0.06408, 0.1003, 0.2065, 0.4181, 0.7702, 1.826", \
            "0.1196, 0.1968, 0.3331, 0.5444, 0.8966, 1.953", \
            "0.2061, 0.3605, 0.6281, 0.9085, 1.26, 2.316" \
          );
        }
        fall_transition (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.02591, 0.0788, 0.2785, 0.6775, 1.342, 3.336", \
            "0.02868, 0.08007, 0.2793, 0.6776, 1.342, 3.336", \
            "0.05616, 0.09437, 0.2811, 0.6777, 1.342, 3.336", \
            "0.1272, 0.18, 0.328, 0.6899, 1.342, 3.335", \
            "0.2516, 0.3668, 0.5649, 0.8511, 1.424, 3.338" \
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
            "0.002052, 0.002118, 0.002101, 0.002152, 0.002173, 0.002175", \
            "0.001833, 0.002095, 0.002091, 0.002147, 0.002172, 0.002177", \
            "0.001929, 0.001812, 0.002031, 0.002065, 0.002097, 0.002111", \
            "0.002031, 0.002085, 0.00191, 0.002006, 0.002045, 0.002079", \
            "0.00223, 0.002137, 0.002083, 0.002031, 0.002069, 0.002119" \
          );
        }
        fall_power (p_tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "-0.0002483, -0.0002125, -0.0001981, -0.0001937, -0.0001925, -0.0001918", \
            "-0.0004567, -0.0003291, -0.0002756, -0.0002607, -0.0002557, -0.0002528", \
            "-0.0005478, -0.0004552, -0.00034, -0.0002994, -0.0002835, -0.0002735", \
            "-0.0005507, -0.0005217, -0.0004332, -0.0003577, -0.000319, -0.0002908", \
            "-0.0003248, -0.0004146, -0.0004518, -0.0004171, -0.0003709, -0.0003205" \
          );
        }
      }
    }
  }
  cell (tl_lv_inv_2) {
    area : 10.89;
    cell_leakage_power : 0.004038;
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
      value : 0.005349;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 0.002728;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      capacitance : 0.002891;
      rise_capacitance : 0.002891;
      fall_capacitance : 0.002891;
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
            "0.0211, 0.04068, 0.1123, 0.2548, 0.4921, 1.204", \
            "0.0301, 0.05014, 0.1223, 0.2649, 0.5023, 1.214", \
            "0.05815, 0.08774, 0.1602, 0.3032, 0.5407, 1.253", \
            "0.1029, 0.1653, 0.2818, 0.4273, 0.665, 1.377", \
            "0.1608, 0.2791, 0.5103, 0.7579, 1.02, 1.732" \
          );
        }
        rise_transition (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.02593, 0.06469, 0.2139, 0.5117, 1.009, 2.499", \
            "0.0293, 0.06548, 0.2138, 0.5118, 1.009, 2.499", \
            "0.05993, 0.0852, 0.2187, 0.512, 1.009, 2.499", \
            "0.1211, 0.1714, 0.2839, 0.5408, 1.014, 2.499", \
            "0.235, 0.3384, 0.5303, 0.7581, 1.159, 2.532" \
          );
        }
        cell_fall (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.01839, 0.034, 0.09132, 0.2057, 0.3963, 0.9679", \
            "0.02782, 0.04396, 0.1018, 0.2163, 0.4069, 0.9786", \
            "0.05563, 0.08145, 0.141, 0.2558, 0.4465, 1.018", \
            "0.1006, 0.1567, 0.2607, 0.3817, 0.5724, 1.144", \
            "0.1646, 0.2738, 0.4825, 0.7036, 0.9343, 1.505" \
          );
        }
        fall_transition (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.01881, 0.04662, 0.1536, 0.3677, 0.7235, 1.792", \
            "0.02098, 0.04764, 0.1536, 0.3674, 0.7236, 1.792", \
            "0.04843, 0.06648, 0.1595, 0.3676, 0.7236, 1.792", \
            "0.1087, 0.1481, 0.2285, 0.4023, 0.733, 1.792", \
            "0.2206, 0.3059, 0.4589, 0.6251, 0.8888, 1.841" \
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
            "0.00352, 0.003499, 0.003621, 0.003682, 0.003692, 0.003701", \
            "0.003114, 0.00334, 0.003528, 0.00364, 0.003662, 0.00368", \
            "0.003355, 0.00311, 0.003362, 0.003514, 0.00357, 0.003612", \
            "0.003419, 0.00342, 0.003309, 0.00343, 0.003521, 0.003606", \
            "0.003994, 0.0038, 0.003606, 0.003514, 0.003517, 0.003594" \
          );
        }
        fall_power (p_tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "-0.0005202, -0.00042, -0.0003707, -0.0003595, -0.0003557, -0.0003533", \
            "-0.0008295, -0.0006166, -0.0004772, -0.0004363, -0.0004219, -0.000413", \
            "-0.0009299, -0.0008361, -0.0006214, -0.0005165, -0.0004721, -0.0004422", \
            "-0.0008667, -0.0008786, -0.0007843, -0.0006507, -0.0005612, -0.0004862", \
            "-0.0002961, -0.000486, -0.0006597, -0.0006872, -0.0006419, -0.0005506" \
          );
        }
      }
    }
  }
  cell (tl_lv_inv_4) {
    area : 10.89;
    cell_leakage_power : 0.006199;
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
      value : 0.008456;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 0.003943;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      capacitance : 0.004195;
      rise_capacitance : 0.004195;
      fall_capacitance : 0.004195;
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
            "0.01916, 0.03268, 0.08101, 0.1768, 0.3364, 0.815", \
            "0.02828, 0.04191, 0.09062, 0.1867, 0.3464, 0.8251", \
            "0.05422, 0.0771, 0.1284, 0.2247, 0.3846, 0.8635", \
            "0.09319, 0.1416, 0.2386, 0.3476, 0.5075, 0.9866", \
            "0.1429, 0.2317, 0.4214, 0.6325, 0.8534, 1.338" \
          );
        }
        rise_transition (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.02226, 0.04856, 0.1487, 0.3496, 0.6846, 1.69", \
            "0.02527, 0.04986, 0.1491, 0.3495, 0.6846, 1.69", \
            "0.056, 0.07267, 0.1574, 0.3502, 0.6847, 1.69", \
            "0.1128, 0.1524, 0.2364, 0.397, 0.7023, 1.69", \
            "0.2191, 0.2995, 0.4614, 0.6436, 0.8937, 1.771" \
          );
        }
        cell_fall (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.01661, 0.0273, 0.06554, 0.1416, 0.2683, 0.6483", \
            "0.02622, 0.03712, 0.07587, 0.1521, 0.2789, 0.6589", \
            "0.05144, 0.07142, 0.1146, 0.1911, 0.318, 0.6982", \
            "0.09093, 0.1346, 0.2212, 0.3164, 0.4431, 0.8234", \
            "0.1445, 0.2275, 0.4002, 0.589, 0.7854, 1.182" \
          );
        }
        fall_transition (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.01598, 0.03396, 0.1051, 0.2463, 0.4818, 1.189", \
            "0.01854, 0.03517, 0.1052, 0.2464, 0.4818, 1.189", \
            "0.04578, 0.0582, 0.1155, 0.2476, 0.4818, 1.189", \
            "0.09932, 0.1319, 0.1955, 0.2987, 0.5051, 1.189", \
            "0.2059, 0.2735, 0.4025, 0.5414, 0.7051, 1.288" \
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
            "0.005096, 0.005164, 0.005357, 0.005387, 0.005419, 0.005431", \
            "0.004588, 0.004835, 0.005185, 0.005284, 0.00534, 0.005372", \
            "0.005026, 0.004734, 0.004882, 0.005111, 0.00521, 0.005294", \
            "0.004987, 0.004944, 0.004915, 0.004983, 0.005109, 0.005264", \
            "0.006034, 0.005754, 0.005404, 0.005232, 0.005153, 0.00521" \
          );
        }
        fall_power (p_tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "-0.0008771, -0.0006928, -0.0006025, -0.0005783, -0.0005691, -0.0005638", \
            "-0.001268, -0.0009795, -0.000735, -0.000657, -0.0006261, -0.0006069", \
            "-0.001361, -0.001267, -0.0009844, -0.000798, -0.0007094, -0.000647", \
            "-0.001216, -0.001249, -0.001179, -0.001017, -0.0008729, -0.0007326", \
            "-0.0002097, -0.0004857, -0.0008101, -0.0009416, -0.0009392, -0.0008319" \
          );
        }
      }
    }
  }
  cell (tl_lv_buf_2) {
    area : 18.14;
    cell_leakage_power : 0.008297;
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
      value : 0.00974;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 0.006854;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      capacitance : 0.001724;
      rise_capacitance : 0.001724;
      fall_capacitance : 0.001724;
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
            "0.065, 0.08685, 0.1594, 0.302, 0.5394, 1.251", \
            "0.07521, 0.09699, 0.1695, 0.3122, 0.5497, 1.262", \
            "0.1137, 0.1352, 0.2078, 0.3506, 0.588, 1.3", \
            "0.2045, 0.2297, 0.3027, 0.4452, 0.6826, 1.395", \
            "0.3487, 0.3838, 0.4626, 0.6038, 0.8406, 1.552" \
          );
        }
        rise_transition (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.0364, 0.07267, 0.2183, 0.516, 1.013, 2.504", \
            "0.03701, 0.07428, 0.2188, 0.5162, 1.013, 2.504", \
            "0.0375, 0.07395, 0.2194, 0.5161, 1.013, 2.504", \
            "0.05888, 0.08874, 0.2244, 0.5173, 1.013, 2.504", \
            "0.09822, 0.1276, 0.2449, 0.5258, 1.016, 2.505" \
          );
        }
        cell_fall (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.07286, 0.09311, 0.1529, 0.2677, 0.4585, 1.03", \
            "0.08198, 0.1024, 0.1621, 0.277, 0.4678, 1.04", \
            "0.1216, 0.1418, 0.2018, 0.3168, 0.5076, 1.079", \
            "0.2138, 0.2375, 0.3, 0.4149, 0.6055, 1.177", \
            "0.356, 0.3886, 0.4584, 0.5735, 0.7638, 1.335" \
          );
        }
        fall_transition (tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.03525, 0.06195, 0.1638, 0.376, 0.7317, 1.801", \
            "0.03528, 0.06272, 0.1641, 0.376, 0.7316, 1.801", \
            "0.03614, 0.06321, 0.1653, 0.3756, 0.7316, 1.801", \
            "0.05683, 0.07866, 0.1738, 0.379, 0.7324, 1.801", \
            "0.09508, 0.1155, 0.1977, 0.3922, 0.7385, 1.803" \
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
            "0.003152, 0.003343, 0.003462, 0.003563, 0.003571, 0.003582", \
            "0.002947, 0.00326, 0.003321, 0.003427, 0.003441, 0.003453", \
            "0.002695, 0.00273, 0.003079, 0.003126, 0.003169, 0.003188", \
            "0.002738, 0.002844, 0.002904, 0.003062, 0.003131, 0.003176", \
            "0.002965, 0.003009, 0.003095, 0.003217, 0.003288, 0.003368" \
          );
        }
        fall_power (p_tl_lv) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.05, 0.1, 0.25");
          values ( \
            "0.005568, 0.005789, 0.005898, 0.00593, 0.005938, 0.005943", \
            "0.005495, 0.005688, 0.005791, 0.005828, 0.005837, 0.005842", \
            "0.005352, 0.005498, 0.005668, 0.005729, 0.005752, 0.005766", \
            "0.005319, 0.005415, 0.005598, 0.005715, 0.00577, 0.005808", \
            "0.00552, 0.005537, 0.005685, 0.005817, 0.005898, 0.005967" \
          );
        }
      }
    }
  }
  cell (tl_hv_inv_1) {
    area : 14.52;
    cell_leakage_power : -0.0001539;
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
      value : -0.0003655;
      related_pg_pin : VDDH;
    }
    leakage_power () {
      when : "A";
      value : 5.768e-05;
      related_pg_pin : VDDH;
    }
    pin (A) {
      direction : input;
      capacitance : 0.002565;
      rise_capacitance : 0.002565;
      fall_capacitance : 0.002565;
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
            "0.06435, 0.3501, 1.607, 7.891, 23.6, 78.55", \
            "0.08111, 0.3675, 1.625, 7.909, 23.62, 78.57", \
            "0.137, 0.4402, 1.695, 7.979, 23.69, 78.64", \
            "0.2679, 0.7073, 1.968, 8.241, 23.95, 78.9", \
            "0.5674, 1.27, 2.888, 9.108, 24.79, 79.73" \
          );
        }
        rise_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.0991, 0.7036, 3.376, 16.8, 50.23, 167.3", \
            "0.1074, 0.7004, 3.376, 16.81, 50.23, 167.3", \
            "0.1779, 0.7221, 3.377, 16.81, 50.23, 167.3", \
            "0.3584, 0.9407, 3.421, 16.75, 50.21, 167.3", \
            "0.8109, 1.601, 3.998, 16.88, 50.23, 167.3" \
          );
        }
        cell_fall (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.0504, 0.2604, 1.187, 5.82, 17.4, 57.93", \
            "0.06422, 0.2753, 1.202, 5.835, 17.42, 57.95", \
            "0.08747, 0.335, 1.26, 5.892, 17.47, 58.01", \
            "0.0925, 0.5006, 1.484, 6.103, 17.68, 58.21", \
            "-0.01757, 0.6549, 2.131, 6.806, 18.36, 58.88" \
          );
        }
        fall_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.06237, 0.4534, 2.198, 10.93, 32.7, 108.9", \
            "0.07172, 0.4529, 2.195, 10.93, 32.7, 108.9", \
            "0.1482, 0.4881, 2.199, 10.92, 32.72, 108.9", \
            "0.3511, 0.78, 2.297, 10.92, 32.73, 108.9", \
            "0.8525, 1.567, 3.16, 11.1, 32.72, 108.9" \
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
            "0.0211, 0.02149, 0.02149, -0.006598, 0.01957, 0.02211", \
            "0.02021, 0.02121, 0.02147, -0.006466, 0.01967, 0.02211", \
            "0.02586, 0.02316, 0.02158, -0.006103, 0.01974, 0.02211", \
            "0.05124, 0.03631, 0.02623, -0.003034, 0.0203, 0.02211", \
            "0.1413, 0.1127, 0.05809, 0.02221, 0.02729, 0.02409" \
          );
        }
        fall_power (p_tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "-0.00652, -0.005674, -0.005552, -0.005528, -0.005524, -0.005519", \
            "-0.007588, -0.006313, -0.005958, -0.005876, -0.005862, -0.005854", \
            "-0.002861, -0.005051, -0.005672, -0.005879, -0.005921, -0.005932", \
            "0.02354, 0.01142, 0.001438, -0.003872, -0.005217, -0.005737", \
            "0.114, 0.0886, 0.04984, 0.01539, 0.00282, -0.003073" \
          );
        }
      }
    }
  }
  cell (tl_hv_inv_2) {
    area : 14.52;
    cell_leakage_power : -0.0009359;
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
      value : -0.00196;
      related_pg_pin : VDDH;
    }
    leakage_power () {
      when : "A";
      value : 8.842e-05;
      related_pg_pin : VDDH;
    }
    pin (A) {
      direction : input;
      capacitance : 0.004617;
      rise_capacitance : 0.004617;
      fall_capacitance : 0.004617;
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
            "0.0454, 0.1922, 0.8295, 4.009, 11.97, 39.79", \
            "0.06266, 0.2091, 0.8474, 4.028, 11.98, 39.81", \
            "0.109, 0.2852, 0.9199, 4.1, 12.06, 39.88", \
            "0.2207, 0.5027, 1.202, 4.365, 12.32, 40.14", \
            "0.4834, 0.9509, 1.992, 5.265, 13.17, 40.97" \
          );
        }
        rise_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.06391, 0.3702, 1.732, 8.548, 25.58, 85.16", \
            "0.076, 0.3698, 1.733, 8.542, 25.58, 85.16", \
            "0.1389, 0.4144, 1.737, 8.557, 25.58, 85.16", \
            "0.2977, 0.6503, 1.858, 8.544, 25.58, 85.16", \
            "0.7019, 1.215, 2.591, 8.819, 25.59, 85.16" \
          );
        }
        cell_fall (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.03905, 0.1525, 0.6452, 3.106, 9.258, 30.79", \
            "0.05188, 0.1671, 0.6604, 3.122, 9.274, 30.81", \
            "0.06605, 0.2272, 0.719, 3.179, 9.331, 30.86", \
            "0.05913, 0.3316, 0.9513, 3.396, 9.543, 31.07", \
            "-0.05118, 0.3971, 1.394, 4.128, 10.24, 31.75" \
          );
        }
        fall_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.04096, 0.249, 1.171, 5.781, 17.32, 57.65", \
            "0.05217, 0.2484, 1.169, 5.781, 17.32, 57.65", \
            "0.1197, 0.3046, 1.173, 5.781, 17.31, 57.66", \
            "0.2992, 0.5806, 1.367, 5.78, 17.31, 57.65", \
            "0.757, 1.244, 2.289, 6.243, 17.34, 57.65" \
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
            "0.03912, 0.041, 0.04034, 0.01782, 0.03829, 0.04159", \
            "0.03767, 0.03944, 0.04002, 0.01773, 0.03855, 0.04192", \
            "0.04975, 0.04212, 0.04016, 0.01687, 0.03875, 0.04192", \
            "0.1018, 0.08402, 0.06287, 0.02, 0.04106, 0.04258", \
            "0.2768, 0.2412, 0.1757, 0.08412, 0.06631, 0.0505" \
          );
        }
        fall_power (p_tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "-0.0128, -0.01041, -0.009977, -0.009886, -0.009872, -0.009861", \
            "-0.01464, -0.0121, -0.01092, -0.0106, -0.01055, -0.01052", \
            "-0.004088, -0.008346, -0.009913, -0.01049, -0.01061, -0.01066", \
            "0.04823, 0.03066, 0.01006, -0.003933, -0.008134, -0.009908", \
            "0.2234, 0.1918, 0.1285, 0.05288, 0.01821, -0.0005699" \
          );
        }
      }
    }
  }
  cell (tl_hv_inv_4) {
    area : 18.14;
    cell_leakage_power : -0.001384;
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
      value : -0.002944;
      related_pg_pin : VDDH;
    }
    leakage_power () {
      when : "A";
      value : 0.0001753;
      related_pg_pin : VDDH;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0091;
      rise_capacitance : 0.0091;
      fall_capacitance : 0.0091;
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
            "0.03286, 0.109, 0.4283, 2.019, 5.995, 19.91", \
            "0.05048, 0.1272, 0.4479, 2.039, 6.015, 19.93", \
            "0.0871, 0.198, 0.5202, 2.11, 6.085, 20", \
            "0.1842, 0.3678, 0.8025, 2.383, 6.351, 20.26", \
            "0.4203, 0.7279, 1.409, 3.304, 7.229, 21.1" \
          );
        }
        rise_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.04038, 0.1937, 0.8739, 4.282, 12.79, 42.59", \
            "0.05779, 0.1961, 0.8738, 4.28, 12.79, 42.59", \
            "0.1101, 0.2546, 0.8858, 4.282, 12.8, 42.59", \
            "0.2544, 0.4603, 1.086, 4.301, 12.8, 42.59", \
            "0.6459, 0.9514, 1.786, 4.83, 12.9, 42.59" \
          );
        }
        cell_fall (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.02919, 0.08799, 0.335, 1.566, 4.642, 15.41", \
            "0.03954, 0.1021, 0.3501, 1.581, 4.657, 15.42", \
            "0.04609, 0.1493, 0.4098, 1.639, 4.715, 15.48", \
            "0.02302, 0.2008, 0.6063, 1.862, 4.929, 15.69", \
            "-0.1197, 0.1782, 0.8415, 2.585, 5.646, 16.38" \
          );
        }
        fall_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.02407, 0.1273, 0.5893, 2.894, 8.659, 28.83", \
            "0.04025, 0.1313, 0.5895, 2.894, 8.659, 28.83", \
            "0.09715, 0.2064, 0.6119, 2.894, 8.658, 28.83", \
            "0.2595, 0.4441, 0.8817, 2.952, 8.662, 28.83", \
            "0.6795, 1.007, 1.703, 3.709, 8.916, 28.83" \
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
            "0.07129, 0.07754, 0.07909, 0.07395, 0.07376, 0.07987", \
            "0.07268, 0.07521, 0.07853, 0.07409, 0.07455, 0.08053", \
            "0.098, 0.08593, 0.08213, 0.07336, 0.07502, 0.08086", \
            "0.2064, 0.1791, 0.1299, 0.08811, 0.08435, 0.08317", \
            "0.5583, 0.5136, 0.4169, 0.2469, 0.1706, 0.1142" \
          );
        }
        fall_power (p_tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "-0.03212, -0.02616, -0.02448, -0.02411, -0.02405, -0.02402", \
            "-0.03405, -0.03031, -0.0268, -0.02559, -0.02537, -0.02528", \
            "-0.00988, -0.01809, -0.02293, -0.02478, -0.02525, -0.02543", \
            "0.09748, 0.07329, 0.0336, -0.002413, -0.01589, -0.02236", \
            "0.4496, 0.411, 0.3166, 0.1627, 0.07152, 0.01211" \
          );
        }
      }
    }
  }
  cell (tl_hv_inv_8) {
    area : 32.66;
    cell_leakage_power : -0.001708;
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
      value : -0.003767;
      related_pg_pin : VDDH;
    }
    leakage_power () {
      when : "A";
      value : 0.0003507;
      related_pg_pin : VDDH;
    }
    pin (A) {
      direction : input;
      capacitance : 0.01826;
      rise_capacitance : 0.01826;
      fall_capacitance : 0.01826;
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
            "0.02895, 0.06921, 0.2307, 1.026, 3.015, 9.971", \
            "0.04423, 0.08598, 0.2479, 1.045, 3.033, 9.99", \
            "0.07884, 0.1454, 0.3227, 1.116, 3.104, 10.06", \
            "0.1693, 0.2835, 0.5577, 1.397, 3.372, 10.32", \
            "0.3955, 0.587, 1.038, 2.241, 4.278, 11.18" \
          );
        }
        rise_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.03217, 0.1083, 0.449, 2.152, 6.411, 21.31", \
            "0.05009, 0.1153, 0.4494, 2.155, 6.41, 21.31", \
            "0.09794, 0.1838, 0.4825, 2.155, 6.41, 21.31", \
            "0.2338, 0.3578, 0.7156, 2.249, 6.411, 21.31", \
            "0.6406, 0.7937, 1.312, 2.949, 6.774, 21.31" \
          );
        }
        cell_fall (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.02577, 0.05678, 0.1815, 0.7971, 2.335, 7.718", \
            "0.03469, 0.07075, 0.1961, 0.8125, 2.351, 7.734", \
            "0.03749, 0.1009, 0.2573, 0.8707, 2.408, 7.791", \
            "0.009571, 0.1192, 0.383, 1.101, 2.627, 8.004", \
            "-0.1397, 0.04253, 0.4794, 1.623, 3.37, 8.705" \
          );
        }
        fall_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.01843, 0.07023, 0.3007, 1.453, 4.335, 14.42", \
            "0.03459, 0.07803, 0.3006, 1.453, 4.336, 14.42", \
            "0.08684, 0.1533, 0.3493, 1.453, 4.336, 14.42", \
            "0.2403, 0.3571, 0.6341, 1.615, 4.352, 14.42", \
            "0.6566, 0.8531, 1.329, 2.544, 4.941, 14.48" \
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
            "0.1408, 0.1533, 0.1592, 0.1571, 0.1555, 0.1627", \
            "0.1465, 0.147, 0.1545, 0.1567, 0.1561, 0.1637", \
            "0.2005, 0.1866, 0.1697, 0.1595, 0.1568, 0.164", \
            "0.4178, 0.3833, 0.319, 0.2358, 0.1868, 0.1739", \
            "1.124, 1.073, 0.9319, 0.6736, 0.4571, 0.2864" \
          );
        }
        fall_power (p_tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "-0.06619, -0.05508, -0.04933, -0.04786, -0.0476, -0.04751", \
            "-0.06843, -0.0639, -0.05547, -0.0512, -0.0503, -0.04997", \
            "-0.01779, -0.03012, -0.04245, -0.04794, -0.04944, -0.05009", \
            "0.1989, 0.1692, 0.1042, 0.02234, -0.0164, -0.03827", \
            "0.9051, 0.8607, 0.7345, 0.4624, 0.2516, 0.08286" \
          );
        }
      }
    }
  }
  cell (tl_hv_inv_16) {
    area : 58.06;
    cell_leakage_power : -0.001615;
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
      value : -0.003931;
      related_pg_pin : VDDH;
    }
    leakage_power () {
      when : "A";
      value : 0.0007014;
      related_pg_pin : VDDH;
    }
    pin (A) {
      direction : input;
      capacitance : 0.03666;
      rise_capacitance : 0.03666;
      fall_capacitance : 0.03666;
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
            "0.02657, 0.04798, 0.1308, 0.5297, 1.524, 5.002", \
            "0.04119, 0.06584, 0.1475, 0.5478, 1.542, 5.021", \
            "0.07431, 0.1134, 0.2224, 0.6202, 1.613, 5.092", \
            "0.1615, 0.2294, 0.4052, 0.9081, 1.889, 5.357", \
            "0.3818, 0.4956, 0.791, 1.569, 2.804, 6.24" \
          );
        }
        rise_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.02815, 0.06616, 0.2362, 1.088, 3.216, 10.66", \
            "0.04728, 0.07744, 0.2371, 1.088, 3.216, 10.67", \
            "0.09189, 0.1394, 0.2913, 1.093, 3.217, 10.67", \
            "0.2245, 0.2949, 0.5079, 1.27, 3.264, 10.67", \
            "0.6382, 0.6984, 1.019, 1.981, 3.859, 10.82" \
          );
        }
        cell_fall (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.02402, 0.04048, 0.1044, 0.4128, 1.182, 3.873", \
            "0.03198, 0.05359, 0.1184, 0.4279, 1.197, 3.889", \
            "0.03291, 0.0706, 0.1709, 0.4871, 1.255, 3.946", \
            "-0.0004367, 0.06574, 0.2371, 0.7022, 1.48, 4.162", \
            "-0.1532, -0.04371, 0.2403, 0.9954, 2.137, 4.885" \
          );
        }
        fall_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.01594, 0.04169, 0.1569, 0.7341, 2.174, 7.217", \
            "0.03161, 0.05333, 0.1591, 0.7338, 2.174, 7.217", \
            "0.08271, 0.1207, 0.2289, 0.7478, 2.174, 7.217", \
            "0.2314, 0.3007, 0.4809, 0.9955, 2.271, 7.217", \
            "0.6382, 0.7502, 1.072, 1.861, 3.115, 7.554" \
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
            "0.2827, 0.3042, 0.3225, 0.3271, 0.3287, 0.3307", \
            "0.2959, 0.2934, 0.3086, 0.3213, 0.3271, 0.3303", \
            "0.4049, 0.3863, 0.3457, 0.3274, 0.3307, 0.3307", \
            "0.8418, 0.8014, 0.7007, 0.5197, 0.4311, 0.3686", \
            "2.254, 2.195, 2.018, 1.616, 1.184, 0.7465" \
          );
        }
        fall_power (p_tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "-0.1371, -0.1195, -0.1035, -0.09781, -0.09676, -0.09639", \
            "-0.1374, -0.133, -0.1176, -0.1044, -0.101, -0.0997", \
            "-0.03305, -0.04926, -0.07558, -0.09208, -0.09676, -0.09904", \
            "0.4016, 0.3677, 0.2747, 0.1115, 0.0119, -0.05544", \
            "1.816, 1.767, 1.61, 1.189, 0.7636, 0.339" \
          );
        }
      }
    }
  }
  cell (tl_hv_buf_4) {
    area : 29.03;
    cell_leakage_power : 0.0001863;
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
      value : 0.000214;
      related_pg_pin : VDDH;
    }
    leakage_power () {
      when : "A";
      value : 0.0001586;
      related_pg_pin : VDDH;
    }
    pin (A) {
      direction : input;
      capacitance : 0.002592;
      rise_capacitance : 0.002592;
      fall_capacitance : 0.002592;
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
            "0.1799, 0.2704, 0.5936, 2.186, 6.161, 20.08", \
            "0.1942, 0.2847, 0.6078, 2.2, 6.175, 20.09", \
            "0.2549, 0.3448, 0.6667, 2.258, 6.234, 20.15", \
            "0.36, 0.4617, 0.7841, 2.372, 6.349, 20.26", \
            "0.4253, 0.5499, 0.8937, 2.483, 6.456, 20.37" \
          );
        }
        rise_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.08196, 0.2232, 0.8852, 4.29, 12.8, 42.6", \
            "0.08161, 0.2231, 0.8855, 4.29, 12.8, 42.6", \
            "0.08536, 0.2285, 0.8862, 4.287, 12.8, 42.6", \
            "0.1275, 0.2662, 0.906, 4.297, 12.81, 42.6", \
            "0.2154, 0.3544, 0.9627, 4.314, 12.81, 42.6" \
          );
        }
        cell_fall (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.2214, 0.3118, 0.5764, 1.808, 4.884, 15.65", \
            "0.2392, 0.3292, 0.5939, 1.825, 4.901, 15.67", \
            "0.3155, 0.4048, 0.6692, 1.901, 4.977, 15.74", \
            "0.5329, 0.631, 0.8998, 2.129, 5.204, 15.97", \
            "0.9805, 1.099, 1.394, 2.619, 5.691, 16.45" \
          );
        }
        fall_transition (tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.08914, 0.1942, 0.6236, 2.912, 8.67, 28.84", \
            "0.08954, 0.1939, 0.6242, 2.908, 8.672, 28.84", \
            "0.08983, 0.1958, 0.6254, 2.911, 8.672, 28.85", \
            "0.1352, 0.2366, 0.6481, 2.911, 8.672, 28.84", \
            "0.2266, 0.3419, 0.7317, 2.934, 8.69, 28.85" \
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
            "0.07594, 0.07181, 0.07356, 0.06762, 0.06966, 0.07524", \
            "0.07482, 0.0712, 0.0727, 0.06653, 0.069, 0.07458", \
            "0.0811, 0.07256, 0.07417, 0.06758, 0.07177, 0.07722", \
            "0.1294, 0.1096, 0.09135, 0.08613, 0.09567, 0.09999", \
            "0.2737, 0.2342, 0.194, 0.1668, 0.1868, 0.1881" \
          );
        }
        fall_power (p_tl_hv) {
          index_1 ("0.02, 0.1, 0.4, 1.5, 5");
          index_2 ("0.002, 0.02, 0.1, 0.5, 1.5, 5");
          values ( \
            "0.108, 0.09912, 0.09736, 0.09696, 0.09683, 0.0968", \
            "0.1075, 0.0982, 0.09643, 0.09613, 0.09602, 0.096", \
            "0.1114, 0.1009, 0.09859, 0.09853, 0.0985, 0.09853", \
            "0.1557, 0.1365, 0.1249, 0.1208, 0.1201, 0.1199", \
            "0.2967, 0.2652, 0.233, 0.2115, 0.2057, 0.2034" \
          );
        }
      }
    }
  }
  cell (tl_lv_tiehi) {
    area : 10.89;
    cell_leakage_power : 0.002955;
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
    cell_leakage_power : 0.003871;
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
    cell_leakage_power : -9.791e-10;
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
    cell_leakage_power : 8.269e-08;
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
    cell_leakage_power : 0.1182;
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
