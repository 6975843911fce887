library (obranch_nor3__tt) {
  comment : "obranch nor3, characterised by ngspice on the Magic-extracted netlist with parasitic C at tt_025C_1v80; see obranch/flow/characterise.py";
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
  lu_table_template (nor3_delay_5x6) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
    index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
  }
  power_lut_template (nor3_energy_5x6) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
    index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
  }
  cell (nor3) {
    area : 7.82;
    cell_leakage_power : 0.1251;
    leakage_power () {
      when : "!A&!B&!C";
      value : 0.01029;
    }
    leakage_power () {
      when : "!A&!B&C";
      value : 0.5159;
    }
    leakage_power () {
      when : "!A&B&!C";
      value : 0.2235;
    }
    leakage_power () {
      when : "!A&B&C";
      value : 0.01083;
    }
    leakage_power () {
      when : "A&!B&!C";
      value : 0.2064;
    }
    leakage_power () {
      when : "A&!B&C";
      value : 0.01129;
    }
    leakage_power () {
      when : "A&B&!C";
      value : 0.01393;
    }
    leakage_power () {
      when : "A&B&C";
      value : 0.008272;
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
      capacitance : 0.002487;
      rise_capacitance : 0.002487;
      fall_capacitance : 0.002487;
    }
    pin (B) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.002551;
      rise_capacitance : 0.002551;
      fall_capacitance : 0.002551;
    }
    pin (C) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.002559;
      rise_capacitance : 0.002559;
      fall_capacitance : 0.002559;
    }
    pin (Y) {
      direction : output;
      function : "!(A|B|C)";
      related_power_pin : vdd;
      related_ground_pin : vss;
      max_capacitance : 0.04;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (nor3_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.1099, 0.1315, 0.1747, 0.2597, 0.4292, 0.7654", \
                  "0.1183, 0.1401, 0.1834, 0.2688, 0.4386, 0.7755", \
                  "0.1376, 0.1591, 0.2018, 0.287, 0.4566, 0.7944", \
                  "0.1736, 0.1984, 0.245, 0.3305, 0.4998, 0.8372", \
                  "0.2281, 0.2608, 0.3196, 0.4231, 0.6052, 0.9429");
        }
        rise_transition (nor3_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.1034, 0.1325, 0.1916, 0.3104, 0.5467, 1.018", \
                  "0.1031, 0.1327, 0.1921, 0.3104, 0.546, 1.018", \
                  "0.1051, 0.1333, 0.1919, 0.3093, 0.5461, 1.017", \
                  "0.1274, 0.1519, 0.2041, 0.3145, 0.5456, 1.018", \
                  "0.1834, 0.2089, 0.2608, 0.3636, 0.575, 1.024");
        }
        cell_fall (nor3_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.02909, 0.03421, 0.04383, 0.06199, 0.09677, 0.1647", \
                  "0.04132, 0.04606, 0.05535, 0.07326, 0.1079, 0.1755", \
                  "0.06261, 0.06947, 0.08136, 0.1006, 0.1346, 0.2021", \
                  "0.09222, 0.1032, 0.1221, 0.1524, 0.1999, 0.2717", \
                  "0.1245, 0.1417, 0.1716, 0.2204, 0.2969, 0.4113");
        }
        fall_transition (nor3_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.02508, 0.03098, 0.04271, 0.06517, 0.1092, 0.1969", \
                  "0.02784, 0.03249, 0.04303, 0.06458, 0.109, 0.1968", \
                  "0.042, 0.04697, 0.05526, 0.07248, 0.1108, 0.1969", \
                  "0.07178, 0.07877, 0.09097, 0.1117, 0.1445, 0.2126", \
                  "0.1266, 0.1375, 0.1564, 0.1893, 0.2399, 0.3165");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (nor3_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.01447, 0.01454, 0.01464, 0.01475, 0.01485, 0.01493", \
                  "0.01428, 0.01434, 0.01445, 0.01459, 0.01474, 0.01486", \
                  "0.01416, 0.01421, 0.01428, 0.0144, 0.01456, 0.01473", \
                  "0.01413, 0.01416, 0.0142, 0.01427, 0.01438, 0.01453", \
                  "0.01478, 0.01474, 0.01463, 0.01455, 0.01449, 0.0145");
        }
        fall_power (nor3_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.003472, 0.003487, 0.00352, 0.003566, 0.003625, 0.003695", \
                  "0.003303, 0.003326, 0.003361, 0.003418, 0.003485, 0.003565", \
                  "0.003135, 0.003169, 0.003221, 0.003291, 0.003386, 0.003472", \
                  "0.003148, 0.003152, 0.003191, 0.003257, 0.003343, 0.003436", \
                  "0.004156, 0.004099, 0.003933, 0.003854, 0.003751, 0.003702");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (nor3_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.101, 0.1228, 0.1657, 0.2508, 0.42, 0.7558", \
                  "0.1089, 0.1309, 0.1738, 0.259, 0.4283, 0.7649", \
                  "0.1293, 0.1508, 0.1936, 0.2789, 0.4484, 0.7855", \
                  "0.1705, 0.1975, 0.2461, 0.332, 0.5013, 0.8383", \
                  "0.2398, 0.2775, 0.3434, 0.4533, 0.638, 0.9747");
        }
        rise_transition (nor3_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.1032, 0.1329, 0.1915, 0.3098, 0.5477, 1.018", \
                  "0.1032, 0.1326, 0.1921, 0.3104, 0.5457, 1.017", \
                  "0.1069, 0.1346, 0.1923, 0.3105, 0.5454, 1.018", \
                  "0.1387, 0.1622, 0.2096, 0.3174, 0.5476, 1.016", \
                  "0.1985, 0.2291, 0.2829, 0.381, 0.5808, 1.023");
        }
        cell_fall (nor3_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.02907, 0.0337, 0.04256, 0.0597, 0.0933, 0.1603", \
                  "0.04061, 0.04514, 0.05393, 0.07101, 0.1046, 0.1714", \
                  "0.05936, 0.06628, 0.07834, 0.09776, 0.1314, 0.198", \
                  "0.08359, 0.095, 0.1147, 0.1464, 0.1949, 0.2675", \
                  "0.1069, 0.1252, 0.157, 0.2085, 0.2873, 0.404");
        }
        fall_transition (nor3_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.02142, 0.02704, 0.03794, 0.05993, 0.1038, 0.1917", \
                  "0.02428, 0.02884, 0.03869, 0.05976, 0.1038, 0.1917", \
                  "0.03799, 0.0428, 0.05162, 0.06803, 0.1065, 0.1917", \
                  "0.06603, 0.07362, 0.08686, 0.1081, 0.1408, 0.209", \
                  "0.119, 0.1302, 0.1511, 0.1839, 0.2368, 0.3131");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (nor3_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.0126, 0.01267, 0.01276, 0.01286, 0.01294, 0.01299", \
                  "0.0124, 0.01247, 0.01257, 0.01269, 0.01282, 0.01292", \
                  "0.01226, 0.0123, 0.01238, 0.01249, 0.01264, 0.01279", \
                  "0.01228, 0.01229, 0.01231, 0.01236, 0.01245, 0.01259", \
                  "0.01334, 0.01325, 0.01312, 0.01296, 0.01278, 0.01267");
        }
        fall_power (nor3_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.0018, 0.001816, 0.001843, 0.001876, 0.001913, 0.00195", \
                  "0.001637, 0.001679, 0.001736, 0.001806, 0.001872, 0.001929", \
                  "0.001409, 0.001475, 0.00157, 0.001671, 0.001783, 0.001883", \
                  "0.001375, 0.001409, 0.001463, 0.001575, 0.00169, 0.001814", \
                  "0.00245, 0.002365, 0.00221, 0.002067, 0.002006, 0.002015");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (nor3_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.07515, 0.09734, 0.1407, 0.2258, 0.3951, 0.731", \
                  "0.08211, 0.1038, 0.147, 0.2326, 0.4023, 0.7388", \
                  "0.105, 0.1253, 0.1673, 0.252, 0.4214, 0.7583", \
                  "0.153, 0.1804, 0.2275, 0.3098, 0.4766, 0.8118", \
                  "0.2238, 0.2627, 0.3317, 0.4463, 0.6276, 0.9565");
        }
        rise_transition (nor3_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.1023, 0.1321, 0.1921, 0.3102, 0.5477, 1.018", \
                  "0.1008, 0.1317, 0.1914, 0.3104, 0.5455, 1.018", \
                  "0.1064, 0.1337, 0.1901, 0.3091, 0.5475, 1.018", \
                  "0.1422, 0.1681, 0.2151, 0.318, 0.5454, 1.017", \
                  "0.2018, 0.2371, 0.2998, 0.404, 0.5964, 1.025");
        }
        cell_fall (nor3_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.02445, 0.02888, 0.03745, 0.05423, 0.0876, 0.1544", \
                  "0.03502, 0.04013, 0.04885, 0.06567, 0.09917, 0.1659", \
                  "0.04931, 0.05765, 0.07103, 0.09201, 0.1259, 0.1926", \
                  "0.06577, 0.07925, 0.1018, 0.1362, 0.1874, 0.2618", \
                  "0.07679, 0.09836, 0.1344, 0.1906, 0.2743, 0.3948");
        }
        fall_transition (nor3_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.0165, 0.02191, 0.0329, 0.05492, 0.09881, 0.1868", \
                  "0.02118, 0.02522, 0.03433, 0.05503, 0.09883, 0.1868", \
                  "0.03498, 0.04022, 0.04907, 0.06492, 0.1019, 0.1868", \
                  "0.06181, 0.07017, 0.08313, 0.1048, 0.1387, 0.2054", \
                  "0.1155, 0.1272, 0.1485, 0.1813, 0.2322, 0.3099");
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (nor3_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.01053, 0.01062, 0.01075, 0.01086, 0.01096, 0.01101", \
                  "0.01029, 0.01038, 0.01049, 0.01065, 0.0108, 0.01092", \
                  "0.01033, 0.01035, 0.01038, 0.01047, 0.01062, 0.01077", \
                  "0.01096, 0.0109, 0.01082, 0.01073, 0.01067, 0.01071", \
                  "0.01303, 0.01285, 0.01261, 0.01228, 0.01187, 0.01145");
        }
        fall_power (nor3_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("-0.0003404, -0.0002573, -0.0001628, -7.833e-05, -2.053e-05, 1.447e-05", \
                  "-0.0005025, -0.0003887, -0.0002434, -9.372e-05, 2.185e-05, 9.484e-05", \
                  "-0.0006882, -0.0005825, -0.0004008, -0.0002228, -3.747e-05, 9.042e-05", \
                  "-0.0006064, -0.000576, -0.0005216, -0.0003475, -0.000176, 4.601e-06", \
                  "0.0009947, 0.0007573, 0.0004081, 0.0001316, 4.694e-05, 0.0001318");
        }
      }
    }
  }
}
