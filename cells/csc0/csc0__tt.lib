library (obranch_csc0__tt) {
  comment : "obranch csc0, characterised by ngspice on the Magic-extracted netlist with parasitic C at tt_025C_1v80; see obranch/flow/characterise.py";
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
    cell_leakage_power : 0.3872;
    leakage_power () {
      when : "!C0&!C1&!CI";
      value : 0.006762;
    }
    leakage_power () {
      when : "!C0&!C1&CI";
      value : 0.006864;
    }
    leakage_power () {
      when : "!C0&C1&!CI";
      value : 0.01187;
    }
    leakage_power () {
      when : "!C0&C1&CI";
      value : 0.7394;
    }
    leakage_power () {
      when : "C0&C1&!CI";
      value : 1.032;
    }
    leakage_power () {
      when : "C0&C1&CI";
      value : 0.5267;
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
      capacitance : 0.002611;
      rise_capacitance : 0.002611;
      fall_capacitance : 0.002611;
    }
    pin (C1) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.002549;
      rise_capacitance : 0.002549;
      fall_capacitance : 0.002549;
    }
    pin (CI) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.002497;
      rise_capacitance : 0.002497;
      fall_capacitance : 0.002497;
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
          values ("0.07779, 0.09214, 0.1203, 0.1761, 0.2863, 0.5056", \
                  "0.08595, 0.1003, 0.1285, 0.1845, 0.2952, 0.5147", \
                  "0.1098, 0.1236, 0.1515, 0.2068, 0.3174, 0.5375", \
                  "0.1607, 0.1802, 0.2138, 0.2705, 0.3789, 0.5975", \
                  "0.2334, 0.2629, 0.3133, 0.3991, 0.537, 0.7574");
        }
        rise_transition (csc0_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.08451, 0.1041, 0.143, 0.2224, 0.3793, 0.6944", \
                  "0.08425, 0.104, 0.1433, 0.2223, 0.3801, 0.6943", \
                  "0.0906, 0.1083, 0.1445, 0.2222, 0.3799, 0.693", \
                  "0.1305, 0.1463, 0.1764, 0.2388, 0.3838, 0.6943", \
                  "0.198, 0.2225, 0.2662, 0.339, 0.4601, 0.7236");
        }
        cell_fall (csc0_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.02688, 0.03131, 0.03989, 0.05665, 0.09011, 0.1568", \
                  "0.03778, 0.04252, 0.05111, 0.06797, 0.1014, 0.1681", \
                  "0.05354, 0.0612, 0.07403, 0.09441, 0.1281, 0.1948", \
                  "0.0732, 0.08555, 0.1067, 0.1399, 0.1903, 0.264", \
                  "0.09075, 0.1107, 0.1441, 0.1976, 0.2793, 0.3981");
        }
        fall_transition (csc0_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.02248, 0.0282, 0.03943, 0.06144, 0.1054, 0.1935", \
                  "0.02642, 0.03097, 0.0407, 0.06152, 0.1055, 0.1936", \
                  "0.04315, 0.0475, 0.05502, 0.07093, 0.1085, 0.1936", \
                  "0.07542, 0.08232, 0.09371, 0.1128, 0.1452, 0.2119", \
                  "0.137, 0.1466, 0.1641, 0.1943, 0.2436, 0.318");
        }
      }
      internal_power () {
        related_pin : "C0";
        rise_power (csc0_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.0133, 0.01337, 0.01346, 0.01357, 0.01368, 0.01375", \
                  "0.01307, 0.01312, 0.01323, 0.01337, 0.01352, 0.01366", \
                  "0.01307, 0.01311, 0.01312, 0.01319, 0.01333, 0.01351", \
                  "0.01367, 0.01366, 0.01357, 0.01347, 0.01343, 0.01347", \
                  "0.01594, 0.01588, 0.01563, 0.01524, 0.01479, 0.01435");
        }
        fall_power (csc0_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.00175, 0.001808, 0.001886, 0.001962, 0.002018, 0.002052", \
                  "0.001509, 0.001599, 0.001734, 0.001874, 0.001987, 0.002066", \
                  "0.001248, 0.001324, 0.001486, 0.001658, 0.001853, 0.001994", \
                  "0.001337, 0.001373, 0.00135, 0.001514, 0.001662, 0.001858", \
                  "0.003107, 0.002808, 0.002421, 0.00215, 0.001982, 0.002027");
        }
      }
      timing () {
        related_pin : "C1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (csc0_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.036, 0.04289, 0.05644, 0.08293, 0.1356, 0.2406", \
                  "0.04739, 0.05417, 0.06761, 0.09433, 0.1471, 0.2523", \
                  "0.06981, 0.07915, 0.09502, 0.1218, 0.1744, 0.2796", \
                  "0.1027, 0.118, 0.1439, 0.1849, 0.2466, 0.3509", \
                  "0.1483, 0.1714, 0.212, 0.2783, 0.3793, 0.5252");
        }
        rise_transition (csc0_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.04309, 0.05339, 0.07348, 0.113, 0.1918, 0.3473", \
                  "0.04586, 0.05466, 0.07364, 0.1129, 0.1918, 0.3474", \
                  "0.06469, 0.07062, 0.08516, 0.1178, 0.1918, 0.3474", \
                  "0.1105, 0.1191, 0.1341, 0.1599, 0.2177, 0.3523", \
                  "0.1882, 0.2017, 0.2265, 0.2684, 0.334, 0.4413");
        }
        cell_fall (csc0_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.0473, 0.05472, 0.06932, 0.09789, 0.1541, 0.266", \
                  "0.05731, 0.06463, 0.07929, 0.108, 0.1643, 0.276", \
                  "0.08014, 0.08878, 0.1039, 0.1324, 0.1887, 0.3003", \
                  "0.1145, 0.1278, 0.1513, 0.1907, 0.253, 0.3644", \
                  "0.1558, 0.176, 0.2129, 0.2739, 0.3711, 0.5189");
        }
        fall_transition (csc0_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.04187, 0.05103, 0.06968, 0.1071, 0.1816, 0.3315", \
                  "0.04191, 0.05094, 0.06962, 0.1067, 0.1817, 0.3312", \
                  "0.0535, 0.06022, 0.0758, 0.1092, 0.1813, 0.3314", \
                  "0.08472, 0.0951, 0.1119, 0.1426, 0.2012, 0.3358", \
                  "0.1434, 0.1572, 0.1832, 0.2292, 0.298, 0.4123");
        }
      }
      internal_power () {
        related_pin : "C1";
        rise_power (csc0_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.01252, 0.01262, 0.01275, 0.01287, 0.01297, 0.01304", \
                  "0.01225, 0.01234, 0.0125, 0.01267, 0.01284, 0.01297", \
                  "0.01225, 0.01229, 0.01235, 0.01248, 0.01266, 0.01284", \
                  "0.01296, 0.0129, 0.01281, 0.01273, 0.01271, 0.01279", \
                  "0.01555, 0.01535, 0.01503, 0.0146, 0.01413, 0.01366");
        }
        fall_power (csc0_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.003633, 0.003688, 0.003755, 0.003829, 0.003902, 0.003964", \
                  "0.003413, 0.003483, 0.003585, 0.003699, 0.003814, 0.003914", \
                  "0.003188, 0.00325, 0.003353, 0.003496, 0.003663, 0.00382", \
                  "0.003258, 0.003251, 0.003308, 0.003377, 0.003529, 0.003688", \
                  "0.004583, 0.004426, 0.004236, 0.004033, 0.00389, 0.003868");
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (csc0_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.08789, 0.102, 0.1298, 0.1851, 0.2953, 0.5148", \
                  "0.09777, 0.1118, 0.1397, 0.1952, 0.3057, 0.5249", \
                  "0.1196, 0.1335, 0.1616, 0.2169, 0.3275, 0.5474", \
                  "0.1634, 0.1813, 0.2138, 0.272, 0.3827, 0.6031", \
                  "0.2335, 0.2598, 0.3055, 0.384, 0.5159, 0.742");
        }
        rise_transition (csc0_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.08463, 0.1042, 0.1436, 0.2223, 0.3798, 0.6917", \
                  "0.08448, 0.1041, 0.1434, 0.2223, 0.3789, 0.6935", \
                  "0.08847, 0.1067, 0.1434, 0.2213, 0.3785, 0.6932", \
                  "0.1159, 0.1332, 0.1643, 0.2332, 0.3811, 0.6926", \
                  "0.1763, 0.1958, 0.2347, 0.3043, 0.4304, 0.7133");
        }
        cell_fall (csc0_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.05053, 0.05794, 0.07234, 0.1007, 0.157, 0.2688", \
                  "0.05974, 0.06703, 0.08146, 0.11, 0.1663, 0.2782", \
                  "0.07859, 0.08693, 0.1023, 0.131, 0.1875, 0.2997", \
                  "0.1104, 0.1222, 0.1432, 0.179, 0.2408, 0.3538", \
                  "0.1492, 0.168, 0.2014, 0.2555, 0.3419, 0.4797");
        }
        fall_transition (csc0_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.04184, 0.05101, 0.06963, 0.1069, 0.1813, 0.3312", \
                  "0.042, 0.05098, 0.06964, 0.1069, 0.1816, 0.3312", \
                  "0.04875, 0.05668, 0.07352, 0.1086, 0.1815, 0.3314", \
                  "0.07337, 0.08196, 0.09803, 0.1297, 0.1933, 0.3345", \
                  "0.1258, 0.1367, 0.157, 0.1942, 0.2605, 0.3856");
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (csc0_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.01517, 0.0152, 0.01523, 0.01528, 0.01533, 0.01538", \
                  "0.01503, 0.01506, 0.01512, 0.0152, 0.01528, 0.01535", \
                  "0.01488, 0.01492, 0.01498, 0.01507, 0.01518, 0.01528", \
                  "0.01491, 0.01493, 0.01494, 0.01498, 0.01507, 0.01518", \
                  "0.016, 0.01595, 0.01581, 0.01565, 0.01547, 0.01537");
        }
        fall_power (csc0_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.003561, 0.003576, 0.003595, 0.003623, 0.003651, 0.003686", \
                  "0.003402, 0.00343, 0.003469, 0.003515, 0.003563, 0.003611", \
                  "0.003219, 0.003257, 0.003314, 0.003393, 0.003474, 0.003545", \
                  "0.003151, 0.003171, 0.003211, 0.003281, 0.003378, 0.003481", \
                  "0.003928, 0.003848, 0.00373, 0.003625, 0.003581, 0.003575");
        }
      }
    }
  }
}
