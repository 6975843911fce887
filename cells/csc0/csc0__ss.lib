library (obranch_csc0__ss) {
  comment : "obranch csc0, characterised by ngspice on the Magic-extracted netlist with parasitic C at ss_100C_1v60; see obranch/flow/characterise.py";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 100;
  nom_voltage : 1.6;
  operating_conditions (ss_100C_1v60) {
    process : 1;
    temperature : 100;
    voltage : 1.6;
  }
  default_operating_conditions : ss_100C_1v60;
  voltage_map (vdd, 1.6);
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
  lu_table_template (csc0_delay_5x6) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
    index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
  }
  power_lut_template (csc0_energy_5x6) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
    index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
  }
  cell (csc0) {
    area : 7.82;
    dont_use : true;
    cell_leakage_power : 2.219;
    leakage_power () {
      when : "!C0&!C1&!CI";
      value : 0.0154;
    }
    leakage_power () {
      when : "!C0&!C1&CI";
      value : 0.01841;
    }
    leakage_power () {
      when : "!C0&C1&!CI";
      value : 0.02285;
    }
    leakage_power () {
      when : "!C0&C1&CI";
      value : 4.549;
    }
    leakage_power () {
      when : "C0&C1&!CI";
      value : 5.655;
    }
    leakage_power () {
      when : "C0&C1&CI";
      value : 3.054;
    }
    pg_pin (vdd) {
      pg_type : primary_power;
      voltage_name : vdd;
    }
    pg_pin (vss) {
      pg_type : primary_ground;
      voltage_name : vss;
    }
    pin (C0) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.002571;
      rise_capacitance : 0.002571;
      fall_capacitance : 0.002571;
    }
    pin (C1) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.002509;
      rise_capacitance : 0.002509;
      fall_capacitance : 0.002509;
    }
    pin (CI) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.00246;
      rise_capacitance : 0.00246;
      fall_capacitance : 0.00246;
    }
    pin (Y) {
      direction : output;
      function : "!(C0|(C1&CI))";
      related_power_pin : vdd;
      related_ground_pin : vss;
      max_capacitance : 0.04;
      timing () {
        related_pin : "C0";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (csc0_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.1044, 0.123, 0.1598, 0.2328, 0.3776, 0.6653", \
                  "0.1124, 0.1309, 0.1683, 0.2414, 0.3868, 0.6746", \
                  "0.1346, 0.1537, 0.1906, 0.2639, 0.4094, 0.6975", \
                  "0.1927, 0.2155, 0.2545, 0.3262, 0.4704, 0.7586", \
                  "0.2734, 0.3092, 0.3709, 0.4725, 0.6323, 0.9169");
        }
        rise_transition (csc0_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.1143, 0.1395, 0.1914, 0.2927, 0.4997, 0.9077", \
                  "0.1144, 0.1397, 0.1905, 0.2926, 0.5, 0.9072", \
                  "0.1163, 0.1407, 0.1911, 0.2927, 0.4998, 0.9062", \
                  "0.154, 0.1722, 0.2131, 0.3018, 0.4987, 0.9063", \
                  "0.2401, 0.2654, 0.317, 0.3962, 0.5563, 0.9197");
        }
        cell_fall (csc0_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.03893, 0.04565, 0.05868, 0.08419, 0.1351, 0.2367", \
                  "0.05129, 0.05814, 0.07125, 0.09694, 0.1478, 0.2493", \
                  "0.07752, 0.0862, 0.1008, 0.1266, 0.1777, 0.279", \
                  "0.1193, 0.1341, 0.1586, 0.197, 0.2549, 0.3562", \
                  "0.1819, 0.2059, 0.2467, 0.3109, 0.4068, 0.5452");
        }
        fall_transition (csc0_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.0357, 0.04456, 0.06203, 0.09632, 0.1644, 0.3004", \
                  "0.03639, 0.04479, 0.06205, 0.0965, 0.1644, 0.3005", \
                  "0.04982, 0.05537, 0.06863, 0.09895, 0.1645, 0.3004", \
                  "0.08789, 0.09555, 0.1093, 0.1317, 0.1828, 0.3033", \
                  "0.1595, 0.1699, 0.19, 0.2247, 0.2838, 0.3752");
        }
      }
      internal_power () {
        related_pin : "C0";
        rise_power (csc0_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.01091, 0.01095, 0.011, 0.01107, 0.01113, 0.01118", \
                  "0.01075, 0.0108, 0.01087, 0.01097, 0.01106, 0.01113", \
                  "0.01062, 0.01065, 0.01072, 0.01081, 0.01094, 0.01106", \
                  "0.01077, 0.01075, 0.01075, 0.01079, 0.01085, 0.01096", \
                  "0.01162, 0.01158, 0.01149, 0.01136, 0.01121, 0.01112");
        }
        fall_power (csc0_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.001711, 0.001752, 0.001803, 0.001857, 0.001903, 0.001945", \
                  "0.001559, 0.001617, 0.001718, 0.001813, 0.001901, 0.001972", \
                  "0.001319, 0.001392, 0.001523, 0.001664, 0.00181, 0.001932", \
                  "0.001242, 0.001227, 0.001329, 0.001484, 0.001662, 0.001829", \
                  "0.001794, 0.001722, 0.001602, 0.001566, 0.001641, 0.001775");
        }
      }
      timing () {
        related_pin : "C1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (csc0_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.04624, 0.05497, 0.07204, 0.1061, 0.1734, 0.3078", \
                  "0.05788, 0.06663, 0.08376, 0.1178, 0.1855, 0.32", \
                  "0.08463, 0.09491, 0.1122, 0.1463, 0.2137, 0.3484", \
                  "0.1255, 0.1431, 0.1724, 0.2181, 0.2882, 0.4226", \
                  "0.175, 0.2041, 0.2537, 0.3315, 0.4471, 0.6104");
        }
        rise_transition (csc0_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.05796, 0.07112, 0.09681, 0.1475, 0.2467, 0.4466", \
                  "0.05886, 0.07102, 0.09692, 0.1475, 0.2469, 0.4454", \
                  "0.07362, 0.08244, 0.1036, 0.1488, 0.2472, 0.4465", \
                  "0.1277, 0.1362, 0.1519, 0.1825, 0.2628, 0.4475", \
                  "0.223, 0.2386, 0.2631, 0.3067, 0.3736, 0.5116");
        }
        cell_fall (csc0_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.0779, 0.09011, 0.1143, 0.1614, 0.2547, 0.4404", \
                  "0.08842, 0.1008, 0.1251, 0.1725, 0.2654, 0.4514", \
                  "0.1149, 0.1272, 0.1515, 0.1991, 0.2926, 0.478", \
                  "0.1752, 0.1916, 0.2204, 0.2696, 0.3627, 0.5482", \
                  "0.2678, 0.294, 0.3399, 0.4157, 0.5359, 0.726");
        }
        fall_transition (csc0_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.07261, 0.08784, 0.119, 0.1809, 0.3053, 0.5542", \
                  "0.07247, 0.08779, 0.1188, 0.1812, 0.3053, 0.5535", \
                  "0.07543, 0.08943, 0.1189, 0.1808, 0.3054, 0.5543", \
                  "0.108, 0.1207, 0.1439, 0.1951, 0.3082, 0.5546", \
                  "0.1778, 0.1956, 0.2285, 0.2853, 0.3761, 0.5833");
        }
      }
      internal_power () {
        related_pin : "C1";
        rise_power (csc0_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.01034, 0.0104, 0.01046, 0.01052, 0.01057, 0.01061", \
                  "0.01015, 0.01023, 0.01034, 0.01043, 0.01052, 0.01059", \
                  "0.01002, 0.01007, 0.01017, 0.01029, 0.01042, 0.01053", \
                  "0.01017, 0.01016, 0.01017, 0.01022, 0.01032, 0.01043", \
                  "0.01112, 0.01104, 0.01092, 0.01077, 0.01064, 0.01057");
        }
        fall_power (csc0_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.003366, 0.003406, 0.00346, 0.003522, 0.003585, 0.003651", \
                  "0.00321, 0.00326, 0.003337, 0.003433, 0.003534, 0.003619", \
                  "0.003019, 0.003066, 0.003155, 0.003282, 0.003422, 0.003557", \
                  "0.002919, 0.002951, 0.003027, 0.003125, 0.003287, 0.003446", \
                  "0.003363, 0.003354, 0.003306, 0.003283, 0.003314, 0.003413");
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (csc0_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.1173, 0.1357, 0.1723, 0.2449, 0.3897, 0.6772", \
                  "0.1279, 0.1465, 0.1831, 0.2558, 0.4007, 0.6884", \
                  "0.1504, 0.1687, 0.2057, 0.2785, 0.4236, 0.7117", \
                  "0.1997, 0.2211, 0.2608, 0.334, 0.479, 0.7673", \
                  "0.2721, 0.3038, 0.3595, 0.4544, 0.6151, 0.9052");
        }
        rise_transition (csc0_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.1142, 0.1396, 0.1914, 0.2938, 0.4997, 0.9076", \
                  "0.1139, 0.14, 0.1905, 0.2925, 0.4985, 0.9071", \
                  "0.1151, 0.1402, 0.1912, 0.2931, 0.4992, 0.9072", \
                  "0.1402, 0.1605, 0.2048, 0.2992, 0.5001, 0.9058", \
                  "0.2123, 0.2365, 0.2804, 0.365, 0.5352, 0.9167");
        }
        cell_fall (csc0_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.08334, 0.09533, 0.1193, 0.1663, 0.2596, 0.4452", \
                  "0.09398, 0.106, 0.1301, 0.1772, 0.2705, 0.4563", \
                  "0.1177, 0.1299, 0.1539, 0.2011, 0.2947, 0.4808", \
                  "0.1689, 0.1843, 0.212, 0.2615, 0.3559, 0.5424", \
                  "0.2562, 0.2792, 0.3187, 0.3866, 0.4993, 0.6932");
        }
        fall_transition (csc0_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.07229, 0.0878, 0.119, 0.1808, 0.3053, 0.5545", \
                  "0.07235, 0.08777, 0.119, 0.181, 0.3051, 0.5536", \
                  "0.07419, 0.0891, 0.1192, 0.1812, 0.3053, 0.5536", \
                  "0.09516, 0.1087, 0.1344, 0.1899, 0.3077, 0.5546", \
                  "0.1501, 0.1648, 0.1945, 0.2498, 0.354, 0.5733");
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (csc0_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.01241, 0.01242, 0.01245, 0.01249, 0.01253, 0.01258", \
                  "0.01232, 0.01235, 0.01239, 0.01244, 0.0125, 0.01255", \
                  "0.01221, 0.01225, 0.0123, 0.01237, 0.01245, 0.01252", \
                  "0.01214, 0.01216, 0.0122, 0.01227, 0.01236, 0.01246", \
                  "0.01243, 0.01241, 0.01237, 0.01236, 0.01237, 0.01243");
        }
        fall_power (csc0_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.003301, 0.003317, 0.003336, 0.003365, 0.003404, 0.003452", \
                  "0.003186, 0.003209, 0.00324, 0.003282, 0.003331, 0.003386", \
                  "0.003038, 0.003072, 0.003124, 0.00319, 0.003261, 0.003335", \
                  "0.002916, 0.002942, 0.002995, 0.003078, 0.003173, 0.003277", \
                  "0.003103, 0.003094, 0.0031, 0.003118, 0.003176, 0.003269");
        }
      }
    }
  }
}
