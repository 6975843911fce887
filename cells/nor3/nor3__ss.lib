library (obranch_nor3__ss) {
  comment : "obranch nor3, characterised by ngspice on the Magic-extracted netlist with parasitic C at ss_100C_1v60; see obranch/flow/characterise.py";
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
    cell_leakage_power : 0.8738;
    leakage_power () {
      when : "!A&!B&!C";
      value : 0.025;
    }
    leakage_power () {
      when : "!A&!B&C";
      value : 2.827;
    }
    leakage_power () {
      when : "!A&B&!C";
      value : 1.721;
    }
    leakage_power () {
      when : "!A&B&C";
      value : 0.2256;
    }
    leakage_power () {
      when : "A&!B&!C";
      value : 1.624;
    }
    leakage_power () {
      when : "A&!B&C";
      value : 0.2267;
    }
    leakage_power () {
      when : "A&B&!C";
      value : 0.2215;
    }
    leakage_power () {
      when : "A&B&C";
      value : 0.1199;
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
      capacitance : 0.002451;
      rise_capacitance : 0.002451;
      fall_capacitance : 0.002451;
    }
    pin (B) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.002515;
      rise_capacitance : 0.002515;
      fall_capacitance : 0.002515;
    }
    pin (C) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.002519;
      rise_capacitance : 0.002519;
      fall_capacitance : 0.002519;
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
          values ("0.1507, 0.1798, 0.2364, 0.3491, 0.5738, 1.019", \
                  "0.1603, 0.1889, 0.2465, 0.3594, 0.5842, 1.03", \
                  "0.1802, 0.2088, 0.2657, 0.3791, 0.6046, 1.052", \
                  "0.2222, 0.2529, 0.3102, 0.4233, 0.6483, 1.096", \
                  "0.2762, 0.3167, 0.3905, 0.5207, 0.7507, 1.198");
        }
        rise_transition (nor3_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.1423, 0.1814, 0.2589, 0.4156, 0.7272, 1.344", \
                  "0.1418, 0.1806, 0.2588, 0.4156, 0.7258, 1.345", \
                  "0.1424, 0.1812, 0.2592, 0.4157, 0.7268, 1.344", \
                  "0.1595, 0.1936, 0.266, 0.4155, 0.7259, 1.345", \
                  "0.2233, 0.2566, 0.3245, 0.4573, 0.7442, 1.346");
        }
        cell_fall (nor3_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.04351, 0.05135, 0.06593, 0.09359, 0.1465, 0.2499", \
                  "0.05643, 0.06402, 0.0785, 0.106, 0.1588, 0.2619", \
                  "0.08693, 0.09494, 0.1089, 0.1359, 0.1885, 0.2913", \
                  "0.1411, 0.1541, 0.1758, 0.211, 0.2664, 0.3686", \
                  "0.2236, 0.2451, 0.2807, 0.3384, 0.4279, 0.5599");
        }
        fall_transition (nor3_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.04153, 0.05031, 0.06797, 0.1024, 0.1704, 0.3058", \
                  "0.04059, 0.04964, 0.06732, 0.102, 0.1702, 0.3059", \
                  "0.05068, 0.0571, 0.0712, 0.1027, 0.1697, 0.3059", \
                  "0.08477, 0.09242, 0.1064, 0.1311, 0.1846, 0.3089", \
                  "0.1474, 0.1608, 0.1818, 0.2198, 0.2785, 0.3748");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (nor3_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.01197, 0.01202, 0.01208, 0.01215, 0.01222, 0.01227", \
                  "0.01184, 0.0119, 0.01198, 0.01207, 0.01216, 0.01224", \
                  "0.01172, 0.01176, 0.01184, 0.01195, 0.01207, 0.01218", \
                  "0.01166, 0.01168, 0.01173, 0.01181, 0.01193, 0.01206", \
                  "0.01179, 0.01179, 0.01178, 0.01179, 0.01185, 0.01194");
        }
        fall_power (nor3_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.003215, 0.003237, 0.003275, 0.003326, 0.003394, 0.003474", \
                  "0.003085, 0.003108, 0.00315, 0.003208, 0.003283, 0.003364", \
                  "0.002942, 0.002983, 0.003032, 0.003102, 0.003188, 0.003286", \
                  "0.002872, 0.002892, 0.002936, 0.003024, 0.00312, 0.00323", \
                  "0.003255, 0.003224, 0.003179, 0.003188, 0.003242, 0.003307");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (nor3_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.1393, 0.1679, 0.2246, 0.3368, 0.5609, 1.006", \
                  "0.1469, 0.1757, 0.2327, 0.3455, 0.5698, 1.016", \
                  "0.1665, 0.1951, 0.2524, 0.3651, 0.5898, 1.036", \
                  "0.212, 0.2448, 0.3031, 0.4157, 0.6409, 1.087", \
                  "0.2794, 0.3248, 0.404, 0.5385, 0.7695, 1.217");
        }
        rise_transition (nor3_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.1424, 0.1809, 0.2585, 0.4141, 0.7268, 1.345", \
                  "0.1423, 0.1808, 0.2586, 0.4149, 0.7251, 1.344", \
                  "0.1429, 0.1817, 0.2588, 0.4156, 0.7267, 1.345", \
                  "0.1687, 0.201, 0.2703, 0.4167, 0.7273, 1.345", \
                  "0.2452, 0.2828, 0.3467, 0.4703, 0.7485, 1.345");
        }
        cell_fall (nor3_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.04277, 0.04982, 0.06326, 0.08924, 0.1405, 0.2425", \
                  "0.05528, 0.06234, 0.07581, 0.1019, 0.1532, 0.2547", \
                  "0.08361, 0.0918, 0.1057, 0.1317, 0.183, 0.2845", \
                  "0.1319, 0.1453, 0.1679, 0.2046, 0.2606, 0.362", \
                  "0.2032, 0.2257, 0.2633, 0.3242, 0.4166, 0.5518");
        }
        fall_transition (nor3_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.03459, 0.04327, 0.06008, 0.0939, 0.1617, 0.2978", \
                  "0.03499, 0.043, 0.06007, 0.09393, 0.1619, 0.2978", \
                  "0.04483, 0.05138, 0.06519, 0.09595, 0.1617, 0.2977", \
                  "0.07786, 0.08637, 0.1011, 0.1267, 0.1792, 0.3004", \
                  "0.1403, 0.1521, 0.1765, 0.2143, 0.2752, 0.3689");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (nor3_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.01044, 0.01048, 0.01053, 0.01058, 0.01062, 0.01065", \
                  "0.0103, 0.01035, 0.01042, 0.0105, 0.01057, 0.01062", \
                  "0.01016, 0.01021, 0.01027, 0.01037, 0.01047, 0.01056", \
                  "0.01008, 0.01011, 0.01015, 0.01022, 0.01032, 0.01044", \
                  "0.01038, 0.01035, 0.01031, 0.01028, 0.01029, 0.01034");
        }
        fall_power (nor3_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.001756, 0.00177, 0.001793, 0.001824, 0.001861, 0.001901", \
                  "0.001656, 0.001684, 0.001727, 0.001781, 0.001835, 0.001888", \
                  "0.001483, 0.001518, 0.001592, 0.001682, 0.001774, 0.001855", \
                  "0.001327, 0.001366, 0.001453, 0.001548, 0.001676, 0.001794", \
                  "0.00173, 0.001689, 0.001658, 0.001655, 0.001727, 0.001819");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (nor3_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.1043, 0.1328, 0.1896, 0.3022, 0.5259, 0.9707", \
                  "0.1094, 0.1387, 0.1962, 0.3092, 0.5336, 0.979", \
                  "0.1298, 0.1579, 0.2151, 0.3278, 0.5523, 0.9988", \
                  "0.184, 0.2164, 0.2724, 0.3832, 0.6061, 1.052", \
                  "0.2567, 0.3068, 0.3911, 0.5273, 0.7508, 1.192");
        }
        rise_transition (nor3_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.1414, 0.1809, 0.2594, 0.4157, 0.7269, 1.345", \
                  "0.1405, 0.1803, 0.2584, 0.4155, 0.726, 1.345", \
                  "0.1403, 0.1788, 0.2574, 0.414, 0.7263, 1.345", \
                  "0.1768, 0.2058, 0.2724, 0.4167, 0.7268, 1.344", \
                  "0.2533, 0.2934, 0.366, 0.4901, 0.7559, 1.346");
        }
        cell_fall (nor3_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.03502, 0.04173, 0.05477, 0.08035, 0.1312, 0.2329", \
                  "0.04756, 0.0544, 0.0675, 0.09317, 0.1441, 0.2456", \
                  "0.0723, 0.08176, 0.09725, 0.1231, 0.1739, 0.2757", \
                  "0.1104, 0.1264, 0.1528, 0.1928, 0.2518, 0.353", \
                  "0.1664, 0.1924, 0.2361, 0.3028, 0.4012, 0.541");
        }
        fall_transition (nor3_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.02679, 0.03514, 0.05208, 0.08582, 0.1538, 0.2897", \
                  "0.02788, 0.03542, 0.05207, 0.08595, 0.1537, 0.2897", \
                  "0.04112, 0.0472, 0.05999, 0.08885, 0.1538, 0.2897", \
                  "0.07262, 0.0815, 0.09746, 0.1233, 0.1731, 0.2929", \
                  "0.1343, 0.1477, 0.1711, 0.2113, 0.2712, 0.3657");
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (nor3_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.008759, 0.00882, 0.008878, 0.008937, 0.008975, 0.008995", \
                  "0.008579, 0.008639, 0.008728, 0.008826, 0.008903, 0.008953", \
                  "0.008471, 0.008505, 0.00857, 0.008677, 0.008792, 0.008872", \
                  "0.008668, 0.008633, 0.008637, 0.008634, 0.008683, 0.008776", \
                  "0.00951, 0.009442, 0.009332, 0.009183, 0.009033, 0.008924");
        }
        fall_power (nor3_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("-7.928e-05, -2.656e-05, 3.632e-05, 9.274e-05, 0.0001367, 0.0001688", \
                  "-0.0001919, -0.0001123, -6.896e-06, 0.0001004, 0.0001832, 0.0002435", \
                  "-0.0003748, -0.0002789, -0.0001473, 1.35e-05, 0.0001568, 0.0002566", \
                  "-0.0004709, -0.0004127, -0.000309, -0.0001519, 2.955e-05, 0.000193", \
                  "6.357e-05, 2.848e-06, -7.21e-05, -7.371e-05, 1.574e-05, 0.0001628");
        }
      }
    }
  }
}
