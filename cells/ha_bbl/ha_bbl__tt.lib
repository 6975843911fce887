library (obranch_ha_bbl__tt) {
  comment : "obranch ha_bbl, characterised by ngspice on the Magic-extracted netlist with parasitic C at tt_025C_1v80; see obranch/flow/characterise.py";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  operating_conditions (tt_025C_1v80) {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : tt_025C_1v80;
  voltage_map (vdd, 1.8);
  voltage_map (vss, 0);
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_fanout_load : 1;
  default_cell_leakage_power : 0;
  default_leakage_power_density : 0;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_max_transition : 0.75;
  lu_table_template (ha_bbl_delay_5x6) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
    index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
  }
  power_lut_template (ha_bbl_energy_5x6) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
    index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
  }
  cell (ha_bbl) {
    area : 18.77;
    cell_leakage_power : 1.084;
    leakage_power () {
      when : "!A&!B";
      value : 1.049;
    }
    leakage_power () {
      when : "!A&B";
      value : 1.052;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.7497;
    }
    leakage_power () {
      when : "A&B";
      value : 1.486;
    }
    pg_pin (vdd) {
      pg_type : primary_power;
      voltage_name : vdd;
    }
    pg_pin (vss) {
      pg_type : primary_ground;
      voltage_name : vss;
    }
    pin (A) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.005556;
      rise_capacitance : 0.005556;
      fall_capacitance : 0.005555;
    }
    pin (B) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.005638;
      rise_capacitance : 0.005638;
      fall_capacitance : 0.005638;
    }
    pin (SUM) {
      direction : output;
      function : "A^B";
      related_power_pin : vdd;
      related_ground_pin : vss;
      max_capacitance : 0.08;
      timing () {
        related_pin : "A";
        when : "!B";
        sdf_cond : "!B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ha_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.1075, 0.1359, 0.1913, 0.3017, 0.5209, 0.9572", \
                  "0.1182, 0.1467, 0.2025, 0.313, 0.5319, 0.9694", \
                  "0.1403, 0.1687, 0.2246, 0.3355, 0.5551, 0.9921", \
                  "0.1759, 0.2038, 0.2594, 0.3702, 0.5909, 1.028", \
                  "0.2227, 0.2506, 0.3058, 0.4162, 0.6353, 1.074");
        }
        rise_transition (ha_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.07992, 0.1194, 0.1972, 0.3551, 0.6697, 1.291", \
                  "0.08024, 0.1197, 0.1976, 0.355, 0.67, 1.291", \
                  "0.08047, 0.1198, 0.198, 0.355, 0.6693, 1.292", \
                  "0.08229, 0.1202, 0.1984, 0.3555, 0.6699, 1.292", \
                  "0.08967, 0.124, 0.1996, 0.355, 0.6691, 1.292");
        }
        cell_fall (ha_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.102, 0.1179, 0.1472, 0.2037, 0.3152, 0.5382", \
                  "0.113, 0.1289, 0.1582, 0.2147, 0.3266, 0.5495", \
                  "0.1398, 0.1559, 0.1855, 0.2419, 0.3535, 0.5764", \
                  "0.1911, 0.2086, 0.2395, 0.2969, 0.4086, 0.6311", \
                  "0.2643, 0.285, 0.3189, 0.3787, 0.4918, 0.7148");
        }
        fall_transition (ha_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.04337, 0.06109, 0.09684, 0.17, 0.3188, 0.6179", \
                  "0.0432, 0.06089, 0.09675, 0.1701, 0.3188, 0.6177", \
                  "0.04395, 0.06143, 0.0969, 0.17, 0.3189, 0.6179", \
                  "0.04962, 0.06651, 0.1006, 0.1716, 0.319, 0.6171", \
                  "0.06243, 0.07829, 0.1104, 0.1779, 0.3222, 0.6179");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power (ha_bbl_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.009487, 0.00966, 0.009802, 0.009878, 0.009895, 0.009843", \
                  "0.009106, 0.009291, 0.009461, 0.009564, 0.009605, 0.009563", \
                  "0.008656, 0.008811, 0.009012, 0.009186, 0.009267, 0.009265", \
                  "0.00861, 0.008698, 0.008892, 0.009097, 0.009259, 0.009313", \
                  "0.01035, 0.0104, 0.01048, 0.01066, 0.01086, 0.01099");
        }
        fall_power (ha_bbl_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.02558, 0.02571, 0.02583, 0.02589, 0.02594, 0.02597", \
                  "0.02529, 0.02543, 0.02555, 0.02565, 0.02569, 0.02572", \
                  "0.02521, 0.02533, 0.0255, 0.02563, 0.02573, 0.02577", \
                  "0.02587, 0.02603, 0.02621, 0.02648, 0.02661, 0.02668", \
                  "0.02851, 0.02864, 0.02878, 0.02901, 0.02925, 0.02938");
        }
      }
      timing () {
        related_pin : "A";
        when : "B";
        sdf_cond : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ha_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.08851, 0.113, 0.1683, 0.2785, 0.4979, 0.9357", \
                  "0.09809, 0.1226, 0.178, 0.2885, 0.508, 0.946", \
                  "0.1194, 0.145, 0.1989, 0.3097, 0.5296, 0.9677", \
                  "0.1633, 0.1964, 0.2532, 0.3642, 0.5845, 1.023", \
                  "0.2355, 0.2822, 0.3583, 0.4945, 0.7234, 1.163");
        }
        rise_transition (ha_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.0883, 0.1285, 0.2148, 0.3768, 0.6913, 1.315", \
                  "0.08822, 0.1282, 0.2146, 0.3762, 0.6911, 1.315", \
                  "0.09136, 0.1284, 0.2116, 0.376, 0.6912, 1.315", \
                  "0.1178, 0.1513, 0.2223, 0.381, 0.6915, 1.316", \
                  "0.1776, 0.218, 0.2914, 0.4376, 0.7175, 1.317");
        }
        cell_fall (ha_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.04983, 0.06348, 0.08969, 0.1461, 0.2583, 0.4816", \
                  "0.05901, 0.07276, 0.09895, 0.1554, 0.2677, 0.491", \
                  "0.07828, 0.09333, 0.12, 0.1762, 0.2886, 0.5122", \
                  "0.1104, 0.1315, 0.166, 0.2288, 0.3425, 0.5665", \
                  "0.1498, 0.1838, 0.2366, 0.3264, 0.4673, 0.7021");
        }
        fall_transition (ha_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.04379, 0.06247, 0.1012, 0.1818, 0.3338, 0.6336", \
                  "0.04376, 0.06245, 0.1006, 0.1812, 0.3337, 0.6337", \
                  "0.05063, 0.06713, 0.1019, 0.1804, 0.3339, 0.6336", \
                  "0.07517, 0.0927, 0.1247, 0.1956, 0.3388, 0.6334", \
                  "0.1273, 0.1497, 0.1886, 0.2669, 0.3944, 0.6558");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (ha_bbl_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.03219, 0.0324, 0.03263, 0.03278, 0.0329, 0.03294", \
                  "0.03172, 0.03196, 0.03224, 0.03245, 0.03259, 0.03266", \
                  "0.03144, 0.0317, 0.032, 0.03229, 0.03251, 0.03264", \
                  "0.03214, 0.03228, 0.03256, 0.03286, 0.03311, 0.03334", \
                  "0.03592, 0.03584, 0.03581, 0.03576, 0.03589, 0.03596");
        }
        fall_power (ha_bbl_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.02011, 0.02838, 0.04478, 0.07734, 0.1422, 0.2719", \
                  "0.01958, 0.02787, 0.04429, 0.07691, 0.1419, 0.2715", \
                  "0.01907, 0.02735, 0.04377, 0.07642, 0.1414, 0.2712", \
                  "0.01909, 0.02732, 0.04367, 0.07633, 0.1414, 0.2712", \
                  "0.02194, 0.02985, 0.04586, 0.07837, 0.1433, 0.273");
        }
      }
      timing () {
        related_pin : "B";
        when : "!A";
        sdf_cond : "!A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ha_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.1348, 0.162, 0.2161, 0.3247, 0.5429, 0.9791", \
                  "0.145, 0.1722, 0.2267, 0.3355, 0.5539, 0.9903", \
                  "0.166, 0.1938, 0.2488, 0.3581, 0.5768, 1.013", \
                  "0.2013, 0.2293, 0.2845, 0.3944, 0.6136, 1.05", \
                  "0.2484, 0.2766, 0.332, 0.4426, 0.6613, 1.099");
        }
        rise_transition (ha_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.1043, 0.1439, 0.2223, 0.3807, 0.6936, 1.317", \
                  "0.1046, 0.1441, 0.2221, 0.3801, 0.6928, 1.317", \
                  "0.1049, 0.1438, 0.2232, 0.3803, 0.6953, 1.316", \
                  "0.1015, 0.1412, 0.2205, 0.3803, 0.6941, 1.317", \
                  "0.103, 0.1402, 0.2174, 0.374, 0.6886, 1.316");
        }
        cell_fall (ha_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.1077, 0.123, 0.152, 0.2085, 0.3203, 0.5433", \
                  "0.1186, 0.134, 0.163, 0.2195, 0.3315, 0.5541", \
                  "0.146, 0.1615, 0.1907, 0.2473, 0.3591, 0.5824", \
                  "0.1992, 0.2156, 0.2456, 0.303, 0.4153, 0.6385", \
                  "0.2761, 0.2946, 0.327, 0.3856, 0.4988, 0.7227");
        }
        fall_transition (ha_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.04139, 0.05933, 0.09586, 0.1694, 0.3188, 0.618", \
                  "0.04133, 0.0594, 0.09557, 0.1694, 0.3183, 0.6171", \
                  "0.04157, 0.05938, 0.09568, 0.1697, 0.3187, 0.6178", \
                  "0.0451, 0.06204, 0.09746, 0.1702, 0.3187, 0.6178", \
                  "0.05428, 0.06996, 0.1029, 0.1736, 0.32, 0.6171");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        rise_power (ha_bbl_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.01229, 0.01217, 0.012, 0.01181, 0.01167, 0.01154", \
                  "0.01179, 0.01171, 0.01158, 0.01145, 0.01131, 0.01117", \
                  "0.0112, 0.01119, 0.01113, 0.01107, 0.01094, 0.01085", \
                  "0.01102, 0.01102, 0.01107, 0.01102, 0.01099, 0.01091", \
                  "0.01274, 0.01274, 0.01274, 0.01278, 0.01277, 0.01275");
        }
        fall_power (ha_bbl_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.02795, 0.02807, 0.02816, 0.02824, 0.02832, 0.02839", \
                  "0.02766, 0.02777, 0.02788, 0.02797, 0.02803, 0.02812", \
                  "0.0275, 0.02765, 0.0278, 0.02792, 0.02804, 0.02811", \
                  "0.02807, 0.02823, 0.02843, 0.02868, 0.02879, 0.02891", \
                  "0.03055, 0.03069, 0.03095, 0.03118, 0.03137, 0.03152");
        }
      }
      timing () {
        related_pin : "B";
        when : "A";
        sdf_cond : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ha_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.07736, 0.1042, 0.1587, 0.2685, 0.4876, 0.9252", \
                  "0.08631, 0.1135, 0.168, 0.2782, 0.4976, 0.9355", \
                  "0.1072, 0.1342, 0.1886, 0.2989, 0.5188, 0.957", \
                  "0.1465, 0.1815, 0.2423, 0.3531, 0.5733, 1.012", \
                  "0.2095, 0.2605, 0.3447, 0.4825, 0.7125, 1.152");
        }
        rise_transition (ha_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.07671, 0.1157, 0.1947, 0.3517, 0.6651, 1.289", \
                  "0.07677, 0.1156, 0.1947, 0.3516, 0.6655, 1.289", \
                  "0.08186, 0.1177, 0.1943, 0.3521, 0.6654, 1.289", \
                  "0.111, 0.143, 0.2094, 0.3563, 0.6655, 1.289", \
                  "0.1731, 0.2106, 0.2812, 0.4112, 0.6895, 1.29");
        }
        cell_fall (ha_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.04708, 0.06113, 0.08721, 0.1431, 0.2553, 0.4786", \
                  "0.05721, 0.07132, 0.09744, 0.1533, 0.2655, 0.4888", \
                  "0.08051, 0.09608, 0.1222, 0.1778, 0.2901, 0.5133", \
                  "0.1153, 0.1395, 0.1777, 0.2426, 0.3544, 0.5774", \
                  "0.1564, 0.1939, 0.2533, 0.3551, 0.5077, 0.7393");
        }
        fall_transition (ha_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.04398, 0.06305, 0.1004, 0.18, 0.3339, 0.6334", \
                  "0.04426, 0.06273, 0.1002, 0.1799, 0.3337, 0.6334", \
                  "0.05566, 0.07063, 0.1032, 0.1799, 0.3337, 0.6337", \
                  "0.08814, 0.1072, 0.1381, 0.2042, 0.3405, 0.6338", \
                  "0.1477, 0.1757, 0.2207, 0.3041, 0.4262, 0.667");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (ha_bbl_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.03391, 0.03406, 0.03421, 0.03435, 0.03446, 0.0345", \
                  "0.03335, 0.03352, 0.03376, 0.03396, 0.03413, 0.03422", \
                  "0.03301, 0.03319, 0.03345, 0.03373, 0.03399, 0.03414", \
                  "0.03373, 0.03382, 0.03397, 0.03425, 0.03452, 0.03475", \
                  "0.03767, 0.03743, 0.03725, 0.03725, 0.03724, 0.03735");
        }
        fall_power (ha_bbl_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.0212, 0.02944, 0.04578, 0.07833, 0.1432, 0.2729", \
                  "0.02066, 0.02892, 0.0453, 0.07789, 0.1428, 0.2725", \
                  "0.02013, 0.02838, 0.04476, 0.07745, 0.1424, 0.2721", \
                  "0.02021, 0.02841, 0.0447, 0.07732, 0.1424, 0.2721", \
                  "0.0231, 0.03093, 0.04696, 0.0794, 0.1443, 0.274");
        }
      }
    }
    pin (COUT) {
      direction : output;
      function : "A&B";
      related_power_pin : vdd;
      related_ground_pin : vss;
      max_capacitance : 0.08;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ha_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.09626, 0.125, 0.1813, 0.2917, 0.5111, 0.9489", \
                  "0.1069, 0.1355, 0.1918, 0.3024, 0.5219, 0.9599", \
                  "0.1284, 0.1568, 0.2132, 0.3241, 0.544, 0.9822", \
                  "0.1613, 0.1901, 0.2467, 0.3578, 0.5785, 1.017", \
                  "0.2038, 0.2337, 0.2903, 0.4018, 0.6229, 1.063");
        }
        rise_transition (ha_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.07166, 0.1108, 0.1885, 0.3445, 0.6566, 1.28", \
                  "0.07174, 0.1108, 0.1886, 0.3447, 0.6567, 1.28", \
                  "0.07221, 0.1109, 0.1889, 0.3448, 0.6563, 1.28", \
                  "0.07445, 0.1118, 0.1891, 0.3447, 0.6566, 1.28", \
                  "0.0829, 0.1168, 0.1904, 0.3447, 0.6563, 1.28");
        }
        cell_fall (ha_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.08269, 0.09442, 0.1145, 0.1501, 0.2177, 0.3514", \
                  "0.09377, 0.1054, 0.1256, 0.1613, 0.229, 0.363", \
                  "0.1203, 0.1321, 0.1526, 0.1886, 0.2564, 0.3901", \
                  "0.1681, 0.182, 0.205, 0.2433, 0.3125, 0.4468", \
                  "0.2352, 0.2528, 0.2801, 0.3237, 0.3966, 0.5327");
        }
        fall_transition (ha_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.02634, 0.03704, 0.05752, 0.09886, 0.1846, 0.3596", \
                  "0.02645, 0.03711, 0.05757, 0.09898, 0.1846, 0.3595", \
                  "0.02726, 0.03753, 0.05795, 0.09915, 0.1847, 0.3597", \
                  "0.03378, 0.04363, 0.06355, 0.1029, 0.1863, 0.3599", \
                  "0.04581, 0.05629, 0.07575, 0.1128, 0.1925, 0.363");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (ha_bbl_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.01201, 0.01218, 0.01238, 0.01254, 0.01264, 0.01268", \
                  "0.01148, 0.01167, 0.01189, 0.01211, 0.01225, 0.01231", \
                  "0.01097, 0.01115, 0.01137, 0.01162, 0.01185, 0.01197", \
                  "0.01099, 0.01112, 0.01127, 0.01153, 0.01179, 0.012", \
                  "0.01384, 0.01365, 0.01346, 0.01357, 0.01369, 0.01382");
        }
        fall_power (ha_bbl_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.04029, 0.0486, 0.06503, 0.09758, 0.1625, 0.2921", \
                  "0.03982, 0.04816, 0.06464, 0.09725, 0.1622, 0.2919", \
                  "0.03954, 0.0479, 0.0644, 0.09709, 0.1621, 0.2918", \
                  "0.04024, 0.04848, 0.06496, 0.09766, 0.1627, 0.2925", \
                  "0.04402, 0.05204, 0.06821, 0.1006, 0.1655, 0.2952");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ha_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.1097, 0.138, 0.1939, 0.3042, 0.5236, 0.9615", \
                  "0.1205, 0.1488, 0.2047, 0.315, 0.5344, 0.9724", \
                  "0.143, 0.1712, 0.2272, 0.3375, 0.5574, 0.9956", \
                  "0.1775, 0.206, 0.2622, 0.3731, 0.5935, 1.032", \
                  "0.2206, 0.2502, 0.3069, 0.4187, 0.6398, 1.079");
        }
        rise_transition (ha_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.07221, 0.1112, 0.1892, 0.3448, 0.6567, 1.28", \
                  "0.07247, 0.1113, 0.1891, 0.3449, 0.6566, 1.28", \
                  "0.07236, 0.1113, 0.1891, 0.3449, 0.6564, 1.281", \
                  "0.07377, 0.1116, 0.189, 0.3446, 0.6562, 1.28", \
                  "0.07849, 0.1146, 0.1899, 0.3447, 0.6563, 1.28");
        }
        cell_fall (ha_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.09075, 0.1017, 0.121, 0.156, 0.2234, 0.357", \
                  "0.1019, 0.1129, 0.132, 0.1672, 0.2346, 0.3682", \
                  "0.129, 0.1402, 0.1596, 0.1948, 0.2622, 0.3958", \
                  "0.1795, 0.1924, 0.2136, 0.2505, 0.3185, 0.4521", \
                  "0.2513, 0.2671, 0.292, 0.3322, 0.4032, 0.5382");
        }
        fall_transition (ha_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.03166, 0.04213, 0.06268, 0.1042, 0.1902, 0.3653", \
                  "0.03164, 0.04214, 0.06264, 0.1042, 0.1902, 0.3653", \
                  "0.03213, 0.04252, 0.06289, 0.1043, 0.1902, 0.3654", \
                  "0.03835, 0.04842, 0.06795, 0.1081, 0.1916, 0.3658", \
                  "0.05051, 0.06069, 0.07967, 0.1173, 0.198, 0.3688");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (ha_bbl_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.0131, 0.01324, 0.01338, 0.01353, 0.01363, 0.01366", \
                  "0.01256, 0.01272, 0.0129, 0.01309, 0.01322, 0.01328", \
                  "0.01203, 0.01218, 0.01236, 0.01265, 0.01282, 0.01293", \
                  "0.01211, 0.01221, 0.0123, 0.01252, 0.01275, 0.01291", \
                  "0.015, 0.01473, 0.01456, 0.0146, 0.01472, 0.01483");
        }
        fall_power (ha_bbl_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.04201, 0.05026, 0.06661, 0.09915, 0.1641, 0.2937", \
                  "0.04145, 0.04972, 0.06616, 0.09876, 0.1637, 0.2934", \
                  "0.04111, 0.04939, 0.06585, 0.09853, 0.1636, 0.2933", \
                  "0.04183, 0.05002, 0.06637, 0.09905, 0.1641, 0.294", \
                  "0.04577, 0.05363, 0.06965, 0.102, 0.1668, 0.2965");
        }
      }
    }
  }
}
