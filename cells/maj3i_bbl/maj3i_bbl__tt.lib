library (obranch_maj3i_bbl__tt) {
  comment : "obranch maj3i_bbl, characterised by ngspice on the Magic-extracted netlist with parasitic C at tt_025C_1v80; see obranch/flow/characterise.py";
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
  lu_table_template (maj3i_bbl_delay_5x6) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
    index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
  }
  power_lut_template (maj3i_bbl_energy_5x6) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
    index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
  }
  cell (maj3i_bbl) {
    area : 12.51;
    cell_leakage_power : 0.2271;
    leakage_power () {
      when : "!A&!B&!C";
      value : 0.00999;
    }
    leakage_power () {
      when : "!A&!B&C";
      value : 0.02021;
    }
    leakage_power () {
      when : "!A&B&!C";
      value : 0.01019;
    }
    leakage_power () {
      when : "!A&B&C";
      value : 0.576;
    }
    leakage_power () {
      when : "A&!B&!C";
      value : 0.0152;
    }
    leakage_power () {
      when : "A&!B&C";
      value : 0.7777;
    }
    leakage_power () {
      when : "A&B&!C";
      value : 0.3744;
    }
    leakage_power () {
      when : "A&B&C";
      value : 0.03302;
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
      capacitance : 0.005145;
      rise_capacitance : 0.005146;
      fall_capacitance : 0.005144;
    }
    pin (B) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.00422;
      rise_capacitance : 0.004229;
      fall_capacitance : 0.004211;
    }
    pin (C) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.004516;
      rise_capacitance : 0.004516;
      fall_capacitance : 0.004516;
    }
    pin (Y) {
      direction : output;
      function : "!((A&B)|(B&C)|(A&C))";
      related_power_pin : vdd;
      related_ground_pin : vss;
      max_capacitance : 0.0704;
      timing () {
        related_pin : "A";
        when : "!B&C";
        sdf_cond : "!B&C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (maj3i_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.1487, 0.1799, 0.2412, 0.3622, 0.6023, 1.08", \
                  "0.1553, 0.1869, 0.2488, 0.3706, 0.6114, 1.089", \
                  "0.1758, 0.2069, 0.2689, 0.3911, 0.6329, 1.111", \
                  "0.2385, 0.2692, 0.3293, 0.45, 0.691, 1.17", \
                  "0.3486, 0.3947, 0.4766, 0.6118, 0.8482, 1.324");
        }
        rise_transition (maj3i_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.1461, 0.1894, 0.276, 0.4491, 0.7915, 1.473", \
                  "0.1459, 0.1883, 0.275, 0.4491, 0.7915, 1.473", \
                  "0.146, 0.1894, 0.2753, 0.4484, 0.7915, 1.473", \
                  "0.171, 0.2058, 0.2825, 0.4476, 0.7908, 1.473", \
                  "0.257, 0.2994, 0.3708, 0.5076, 0.8102, 1.473");
        }
        cell_fall (maj3i_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.04992, 0.0623, 0.08692, 0.1362, 0.2345, 0.431", \
                  "0.0594, 0.07181, 0.09661, 0.1461, 0.2445, 0.4408", \
                  "0.07792, 0.09224, 0.1177, 0.1674, 0.2661, 0.4625", \
                  "0.1074, 0.1279, 0.1621, 0.2192, 0.3204, 0.518", \
                  "0.1421, 0.1751, 0.2282, 0.3112, 0.4398, 0.6522");
        }
        fall_transition (maj3i_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.05683, 0.0733, 0.1064, 0.1727, 0.3044, 0.5679", \
                  "0.05653, 0.07296, 0.1062, 0.1724, 0.3041, 0.5671", \
                  "0.06441, 0.07845, 0.1085, 0.1723, 0.3042, 0.5675", \
                  "0.09102, 0.1055, 0.1335, 0.1875, 0.3084, 0.5674", \
                  "0.1497, 0.1658, 0.1974, 0.257, 0.3671, 0.5924");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B&C";
        rise_power (maj3i_bbl_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.02247, 0.0226, 0.02276, 0.02291, 0.02302, 0.02302", \
                  "0.02209, 0.02226, 0.0225, 0.02274, 0.02294, 0.02301", \
                  "0.02165, 0.0218, 0.02207, 0.02238, 0.0227, 0.02289", \
                  "0.02171, 0.02177, 0.02188, 0.02206, 0.02234, 0.02262", \
                  "0.02315, 0.02304, 0.02293, 0.02273, 0.02263, 0.02262");
        }
        fall_power (maj3i_bbl_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("-0.001082, -0.001009, -0.0009319, -0.0008641, -0.0008031, -0.0007468", \
                  "-0.001437, -0.001308, -0.001172, -0.001057, -0.0009606, -0.0008818", \
                  "-0.00183, -0.001674, -0.001468, -0.001277, -0.001117, -0.0009983", \
                  "-0.002101, -0.001991, -0.001806, -0.001556, -0.001336, -0.001137", \
                  "-0.001418, -0.001577, -0.001647, -0.001609, -0.001453, -0.001245");
        }
      }
      timing () {
        related_pin : "A";
        when : "B&!C";
        sdf_cond : "B&!C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (maj3i_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.1057, 0.1371, 0.1977, 0.3184, 0.5591, 1.037", \
                  "0.1144, 0.1451, 0.2064, 0.3277, 0.5691, 1.048", \
                  "0.1354, 0.1658, 0.2271, 0.3482, 0.5902, 1.07", \
                  "0.1838, 0.219, 0.2816, 0.4025, 0.6436, 1.124", \
                  "0.2653, 0.313, 0.3955, 0.5363, 0.7814, 1.261");
        }
        rise_transition (maj3i_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.1595, 0.2019, 0.2884, 0.4616, 0.8043, 1.487", \
                  "0.1591, 0.2012, 0.2878, 0.4613, 0.8046, 1.487", \
                  "0.1601, 0.201, 0.287, 0.4615, 0.8042, 1.487", \
                  "0.187, 0.2218, 0.2978, 0.4619, 0.8037, 1.487", \
                  "0.2532, 0.2944, 0.3686, 0.5088, 0.8179, 1.485");
        }
        cell_fall (maj3i_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.06851, 0.08162, 0.107, 0.1568, 0.2554, 0.4516", \
                  "0.07871, 0.09194, 0.1175, 0.1674, 0.2659, 0.4622", \
                  "0.1033, 0.1163, 0.1419, 0.192, 0.2906, 0.4867", \
                  "0.1484, 0.1681, 0.2015, 0.256, 0.3545, 0.5502", \
                  "0.2032, 0.234, 0.2867, 0.3722, 0.5061, 0.7112");
        }
        fall_transition (maj3i_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.05738, 0.07383, 0.1068, 0.1723, 0.3044, 0.5679", \
                  "0.05726, 0.07354, 0.1065, 0.1723, 0.3041, 0.5675", \
                  "0.06204, 0.07664, 0.1076, 0.172, 0.3039, 0.5675", \
                  "0.09521, 0.1099, 0.1369, 0.1889, 0.3079, 0.5678", \
                  "0.1592, 0.1816, 0.2201, 0.283, 0.3863, 0.601");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B&!C";
        rise_power (maj3i_bbl_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.01874, 0.01888, 0.01904, 0.01916, 0.01922, 0.01916", \
                  "0.01841, 0.01858, 0.0188, 0.019, 0.01913, 0.01912", \
                  "0.01814, 0.01826, 0.01846, 0.01871, 0.01893, 0.01901", \
                  "0.01813, 0.01816, 0.01823, 0.01839, 0.01863, 0.01879", \
                  "0.01914, 0.01894, 0.01881, 0.01867, 0.01862, 0.01866");
        }
        fall_power (maj3i_bbl_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.003874, 0.003914, 0.00398, 0.004062, 0.004152, 0.004245", \
                  "0.003621, 0.003701, 0.003815, 0.003954, 0.004089, 0.00421", \
                  "0.003246, 0.003364, 0.00354, 0.00376, 0.003977, 0.004161", \
                  "0.002923, 0.002998, 0.003192, 0.003455, 0.00377, 0.004065", \
                  "0.003306, 0.003235, 0.003262, 0.003443, 0.003665, 0.003982");
        }
      }
      timing () {
        related_pin : "B";
        when : "!A&C";
        sdf_cond : "!A&C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (maj3i_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.1429, 0.1733, 0.2336, 0.3538, 0.5931, 1.07", \
                  "0.1527, 0.1831, 0.2435, 0.3639, 0.6032, 1.081", \
                  "0.174, 0.2045, 0.265, 0.3855, 0.6255, 1.103", \
                  "0.227, 0.2591, 0.3196, 0.4402, 0.68, 1.158", \
                  "0.3237, 0.366, 0.4425, 0.5768, 0.8185, 1.296");
        }
        rise_transition (maj3i_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.146, 0.1894, 0.2743, 0.4482, 0.7909, 1.473", \
                  "0.146, 0.1894, 0.2744, 0.4493, 0.7902, 1.472", \
                  "0.1463, 0.1885, 0.2751, 0.4491, 0.7915, 1.472", \
                  "0.1625, 0.2015, 0.2822, 0.4472, 0.7904, 1.473", \
                  "0.2287, 0.2679, 0.3403, 0.4865, 0.8051, 1.473");
        }
        cell_fall (maj3i_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.05635, 0.06898, 0.0939, 0.1434, 0.2418, 0.4383", \
                  "0.06558, 0.07838, 0.1033, 0.1529, 0.2516, 0.4476", \
                  "0.0856, 0.09914, 0.1244, 0.1742, 0.273, 0.4693", \
                  "0.1206, 0.139, 0.1713, 0.2268, 0.3272, 0.5243", \
                  "0.1647, 0.1945, 0.2442, 0.3232, 0.4488, 0.6586");
        }
        fall_transition (maj3i_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.05812, 0.07437, 0.1071, 0.1731, 0.3046, 0.568", \
                  "0.05811, 0.07435, 0.1072, 0.1728, 0.3045, 0.5681", \
                  "0.06446, 0.07896, 0.1094, 0.1733, 0.3048, 0.5679", \
                  "0.09207, 0.1056, 0.1326, 0.1871, 0.3092, 0.568", \
                  "0.1521, 0.1673, 0.1983, 0.2568, 0.3651, 0.5933");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A&C";
        rise_power (maj3i_bbl_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.02179, 0.02182, 0.02187, 0.02192, 0.02197, 0.02193", \
                  "0.0217, 0.02174, 0.02181, 0.02188, 0.02194, 0.02191", \
                  "0.02158, 0.02163, 0.0217, 0.0218, 0.02189, 0.02189", \
                  "0.02155, 0.02158, 0.02162, 0.0217, 0.0218, 0.02184", \
                  "0.0223, 0.02222, 0.02214, 0.02206, 0.02199, 0.02193");
        }
        fall_power (maj3i_bbl_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.0004813, 0.0004996, 0.0005239, 0.0005622, 0.0006134, 0.0006752", \
                  "0.0002376, 0.0002622, 0.0002987, 0.0003422, 0.0003973, 0.0004639", \
                  "5.398e-05, 9.392e-05, 0.000148, 0.0002084, 0.0002761, 0.0003479", \
                  "-2.439e-05, 3.384e-06, 5.189e-05, 0.0001242, 0.0001982, 0.0002873", \
                  "0.0005745, 0.0004914, 0.0003873, 0.000331, 0.0003229, 0.0003589");
        }
      }
      timing () {
        related_pin : "B";
        when : "A&!C";
        sdf_cond : "A&!C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (maj3i_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.1252, 0.1556, 0.2156, 0.3358, 0.5757, 1.053", \
                  "0.1348, 0.1652, 0.2255, 0.346, 0.5858, 1.064", \
                  "0.1558, 0.1863, 0.2471, 0.3673, 0.6075, 1.086", \
                  "0.2072, 0.2405, 0.3016, 0.422, 0.6625, 1.141", \
                  "0.2965, 0.3417, 0.4205, 0.5576, 0.8008, 1.28");
        }
        rise_transition (maj3i_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.1542, 0.1971, 0.2841, 0.4556, 0.7979, 1.481", \
                  "0.1542, 0.197, 0.2834, 0.4545, 0.7983, 1.481", \
                  "0.1556, 0.1977, 0.2842, 0.4556, 0.7966, 1.481", \
                  "0.1785, 0.2138, 0.2927, 0.4555, 0.7977, 1.481", \
                  "0.2495, 0.2876, 0.3562, 0.5003, 0.8143, 1.481");
        }
        cell_fall (maj3i_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.06435, 0.07719, 0.1023, 0.1521, 0.2506, 0.4468", \
                  "0.07362, 0.08653, 0.1118, 0.1615, 0.2601, 0.4562", \
                  "0.09447, 0.1077, 0.1329, 0.1829, 0.2816, 0.478", \
                  "0.1332, 0.1506, 0.1817, 0.2361, 0.3359, 0.5334", \
                  "0.1848, 0.2127, 0.2594, 0.3357, 0.4595, 0.6679");
        }
        fall_transition (maj3i_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.05728, 0.07379, 0.1067, 0.1725, 0.3043, 0.568", \
                  "0.0572, 0.07352, 0.1065, 0.1723, 0.3037, 0.5679", \
                  "0.06197, 0.07713, 0.1079, 0.1724, 0.3042, 0.5676", \
                  "0.08649, 0.1011, 0.1295, 0.1854, 0.308, 0.567", \
                  "0.1417, 0.1596, 0.1921, 0.2509, 0.3619, 0.5915");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A&!C";
        rise_power (maj3i_bbl_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.02053, 0.02056, 0.02061, 0.02066, 0.02069, 0.02063", \
                  "0.02042, 0.02047, 0.02054, 0.02061, 0.02066, 0.02061", \
                  "0.0203, 0.02035, 0.02043, 0.02053, 0.0206, 0.02058", \
                  "0.02035, 0.02036, 0.02038, 0.02045, 0.02053, 0.02054", \
                  "0.0213, 0.02123, 0.02102, 0.02086, 0.02076, 0.02066");
        }
        fall_power (maj3i_bbl_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.002262, 0.002282, 0.002318, 0.002373, 0.002442, 0.002522", \
                  "0.002028, 0.002055, 0.002096, 0.002153, 0.002226, 0.00231", \
                  "0.001861, 0.001898, 0.001952, 0.002022, 0.002106, 0.002198", \
                  "0.001778, 0.001808, 0.00186, 0.00194, 0.002033, 0.002138", \
                  "0.002283, 0.002232, 0.002152, 0.00213, 0.002136, 0.002215");
        }
      }
      timing () {
        related_pin : "C";
        when : "!A&B";
        sdf_cond : "!A&B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (maj3i_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.09951, 0.1312, 0.1932, 0.3146, 0.5561, 1.035", \
                  "0.1066, 0.1387, 0.2006, 0.3231, 0.5652, 1.045", \
                  "0.1294, 0.1601, 0.2216, 0.344, 0.5865, 1.067", \
                  "0.188, 0.2235, 0.2844, 0.4043, 0.6455, 1.126", \
                  "0.2768, 0.3304, 0.4205, 0.565, 0.804, 1.28");
        }
        rise_transition (maj3i_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.159, 0.2017, 0.2884, 0.4616, 0.8039, 1.487", \
                  "0.1584, 0.2013, 0.288, 0.4617, 0.8027, 1.487", \
                  "0.1594, 0.2005, 0.2868, 0.4615, 0.8042, 1.487", \
                  "0.1972, 0.2285, 0.3007, 0.4617, 0.8019, 1.487", \
                  "0.2828, 0.3269, 0.4012, 0.5313, 0.8254, 1.485");
        }
        cell_fall (maj3i_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.05594, 0.06907, 0.09437, 0.1442, 0.2428, 0.439", \
                  "0.06688, 0.08004, 0.1055, 0.1553, 0.2538, 0.4505", \
                  "0.0919, 0.1053, 0.1305, 0.1803, 0.2787, 0.4749", \
                  "0.1313, 0.1523, 0.1877, 0.2448, 0.3431, 0.5388", \
                  "0.1768, 0.2103, 0.266, 0.3557, 0.4923, 0.6998");
        }
        fall_transition (maj3i_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.05679, 0.07347, 0.1064, 0.1723, 0.304, 0.5679", \
                  "0.05626, 0.07308, 0.1062, 0.1719, 0.3037, 0.5678", \
                  "0.06333, 0.07749, 0.1077, 0.1717, 0.3036, 0.5666", \
                  "0.09484, 0.1117, 0.1398, 0.1908, 0.3086, 0.567", \
                  "0.1548, 0.1789, 0.219, 0.2852, 0.3897, 0.6019");
        }
      }
      internal_power () {
        related_pin : "C";
        when : "!A&B";
        rise_power (maj3i_bbl_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.01756, 0.01781, 0.01808, 0.01831, 0.01844, 0.01842", \
                  "0.01717, 0.01743, 0.01776, 0.0181, 0.01834, 0.01842", \
                  "0.01693, 0.01707, 0.01733, 0.01772, 0.01806, 0.01826", \
                  "0.01723, 0.01719, 0.01721, 0.01739, 0.01768, 0.01797", \
                  "0.01891, 0.01872, 0.01844, 0.01816, 0.01798, 0.01795");
        }
        fall_power (maj3i_bbl_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.002603, 0.002679, 0.002779, 0.002886, 0.002987, 0.003074", \
                  "0.002391, 0.002506, 0.002663, 0.002844, 0.003002, 0.00313", \
                  "0.001973, 0.002128, 0.002373, 0.002642, 0.002908, 0.003108", \
                  "0.001604, 0.001756, 0.001997, 0.00228, 0.002658, 0.002992", \
                  "0.002077, 0.001965, 0.001986, 0.002153, 0.002499, 0.002853");
        }
      }
      timing () {
        related_pin : "C";
        when : "A&!B";
        sdf_cond : "A&!B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (maj3i_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.1183, 0.15, 0.2115, 0.3329, 0.5739, 1.052", \
                  "0.1255, 0.1572, 0.2192, 0.3414, 0.5832, 1.061", \
                  "0.1473, 0.1783, 0.2402, 0.3624, 0.605, 1.084", \
                  "0.2094, 0.2432, 0.3023, 0.4225, 0.6637, 1.143", \
                  "0.3084, 0.3583, 0.4443, 0.5842, 0.8213, 1.297");
        }
        rise_transition (maj3i_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.1507, 0.1944, 0.2804, 0.4548, 0.7973, 1.479", \
                  "0.1499, 0.194, 0.2802, 0.455, 0.7974, 1.479", \
                  "0.1494, 0.1924, 0.2793, 0.4525, 0.7971, 1.479", \
                  "0.1812, 0.2153, 0.2905, 0.4542, 0.7969, 1.479", \
                  "0.2592, 0.3067, 0.3837, 0.5172, 0.8146, 1.478");
        }
        cell_fall (maj3i_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.04862, 0.06139, 0.08631, 0.1358, 0.2344, 0.4307", \
                  "0.05922, 0.07217, 0.09728, 0.1469, 0.2454, 0.4417", \
                  "0.08244, 0.09694, 0.1221, 0.1717, 0.2701, 0.4664", \
                  "0.1154, 0.1385, 0.1762, 0.2355, 0.3343, 0.5302", \
                  "0.1517, 0.1876, 0.2473, 0.341, 0.4813, 0.6908");
        }
        fall_transition (maj3i_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.05699, 0.07345, 0.1065, 0.1727, 0.304, 0.5679", \
                  "0.0564, 0.07287, 0.1063, 0.1725, 0.3044, 0.5672", \
                  "0.06678, 0.07968, 0.1087, 0.1718, 0.3039, 0.5672", \
                  "0.1018, 0.1173, 0.1447, 0.1938, 0.3101, 0.5675", \
                  "0.1687, 0.1902, 0.2286, 0.2924, 0.3944, 0.6051");
        }
      }
      internal_power () {
        related_pin : "C";
        when : "A&!B";
        rise_power (maj3i_bbl_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.01896, 0.01914, 0.01936, 0.01957, 0.01971, 0.01971", \
                  "0.01858, 0.0188, 0.01908, 0.01938, 0.01962, 0.0197", \
                  "0.01826, 0.01843, 0.01867, 0.01901, 0.01934, 0.01955", \
                  "0.01847, 0.01842, 0.01852, 0.01866, 0.01896, 0.01925", \
                  "0.02001, 0.01985, 0.0196, 0.01939, 0.01924, 0.01922");
        }
        fall_power (maj3i_bbl_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.0007758, 0.0008786, 0.0009974, 0.001103, 0.001188, 0.001251", \
                  "0.0004804, 0.000637, 0.0008467, 0.00104, 0.001194, 0.001304", \
                  "4.102e-05, 0.0002477, 0.0005182, 0.0008339, 0.001093, 0.001276", \
                  "-0.0002522, -0.0001708, 0.0001091, 0.0004379, 0.000839, 0.001147", \
                  "0.0004737, 0.0003128, 0.000241, 0.000369, 0.00068, 0.001014");
        }
      }
    }
  }
}
