library (obranch_csc1_cmos__ss) {
  comment : "obranch csc1_cmos, characterised by ngspice on the Magic-extracted netlist with parasitic C at ss_100C_1v60; see obranch/flow/characterise.py";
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
  lu_table_template (csc1_cmos_delay_5x6) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
    index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
  }
  power_lut_template (csc1_cmos_energy_5x6) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
    index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
  }
  cell (csc1_cmos) {
    area : 20.33;
    dont_use : true;
    cell_leakage_power : 2.908;
    leakage_power () {
      when : "!A0&!A1&!B0&!B1&!CI";
      value : 2.244;
    }
    leakage_power () {
      when : "!A0&!A1&!B0&!B1&CI";
      value : 2.249;
    }
    leakage_power () {
      when : "!A0&!A1&!B0&B1&!CI";
      value : 2.244;
    }
    leakage_power () {
      when : "!A0&!A1&!B0&B1&CI";
      value : 2.736;
    }
    leakage_power () {
      when : "!A0&!A1&B0&B1&!CI";
      value : 2.246;
    }
    leakage_power () {
      when : "!A0&!A1&B0&B1&CI";
      value : 0.4123;
    }
    leakage_power () {
      when : "!A0&A1&!B0&!B1&!CI";
      value : 2.244;
    }
    leakage_power () {
      when : "!A0&A1&!B0&!B1&CI";
      value : 2.249;
    }
    leakage_power () {
      when : "!A0&A1&!B0&B1&!CI";
      value : 2.244;
    }
    leakage_power () {
      when : "!A0&A1&!B0&B1&CI";
      value : 5.443;
    }
    leakage_power () {
      when : "!A0&A1&B0&B1&!CI";
      value : 4.954;
    }
    leakage_power () {
      when : "!A0&A1&B0&B1&CI";
      value : 3.12;
    }
    leakage_power () {
      when : "A0&A1&!B0&!B1&!CI";
      value : 4.467;
    }
    leakage_power () {
      when : "A0&A1&!B0&!B1&CI";
      value : 4.472;
    }
    leakage_power () {
      when : "A0&A1&!B0&B1&!CI";
      value : 4.467;
    }
    leakage_power () {
      when : "A0&A1&!B0&B1&CI";
      value : 3.12;
    }
    leakage_power () {
      when : "A0&A1&B0&B1&!CI";
      value : 2.63;
    }
    leakage_power () {
      when : "A0&A1&B0&B1&CI";
      value : 0.7967;
    }
    pg_pin (vdd) {
      pg_type : primary_power;
      voltage_name : vdd;
    }
    pg_pin (vss) {
      pg_type : primary_ground;
      voltage_name : vss;
    }
    pin (A0) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.002174;
      rise_capacitance : 0.002174;
      fall_capacitance : 0.002174;
    }
    pin (A1) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.002013;
      rise_capacitance : 0.002012;
      fall_capacitance : 0.002014;
    }
    pin (B0) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.002132;
      rise_capacitance : 0.002132;
      fall_capacitance : 0.002132;
    }
    pin (B1) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.001991;
      rise_capacitance : 0.001991;
      fall_capacitance : 0.001991;
    }
    pin (CI) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.002097;
      rise_capacitance : 0.002097;
      fall_capacitance : 0.002097;
    }
    pin (Y) {
      direction : output;
      function : "!(A0|(A1&(B0|(B1&CI))))";
      related_power_pin : vdd;
      related_ground_pin : vss;
      max_capacitance : 0.0304;
      timing () {
        related_pin : "A0";
        when : "A1&!B0&!B1&!CI";
        sdf_cond : "A1&!B0&!B1&!CI";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.06221, 0.08055, 0.1157, 0.185, 0.3225, 0.597", \
                  "0.07123, 0.08925, 0.1246, 0.1942, 0.3322, 0.6071", \
                  "0.09588, 0.1129, 0.1475, 0.2169, 0.3552, 0.6304", \
                  "0.1346, 0.1631, 0.2082, 0.28, 0.4172, 0.6922", \
                  "0.1772, 0.2211, 0.2946, 0.4082, 0.5766, 0.8508");
        }
        rise_transition (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.07395, 0.09883, 0.149, 0.2464, 0.4436, 0.8334", \
                  "0.07314, 0.09814, 0.1484, 0.2468, 0.441, 0.8325", \
                  "0.08215, 0.1034, 0.149, 0.2465, 0.4435, 0.8333", \
                  "0.1264, 0.1492, 0.1847, 0.2629, 0.4466, 0.8321", \
                  "0.2024, 0.2329, 0.2868, 0.3692, 0.5111, 0.8512");
        }
        cell_fall (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.03968, 0.04838, 0.06516, 0.09814, 0.1633, 0.2934", \
                  "0.05194, 0.0606, 0.0778, 0.1111, 0.176, 0.3061", \
                  "0.07859, 0.08971, 0.1076, 0.141, 0.2064, 0.3358", \
                  "0.1222, 0.1413, 0.1715, 0.2168, 0.2852, 0.4149", \
                  "0.1932, 0.2244, 0.2738, 0.3492, 0.4587, 0.6136");
        }
        fall_transition (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.02948, 0.0402, 0.06182, 0.1051, 0.1919, 0.3651", \
                  "0.02989, 0.04016, 0.06183, 0.1051, 0.1916, 0.3654", \
                  "0.04255, 0.04976, 0.06678, 0.1057, 0.1916, 0.3655", \
                  "0.07605, 0.08674, 0.1038, 0.1345, 0.2041, 0.3651", \
                  "0.1388, 0.1543, 0.1818, 0.2287, 0.2941, 0.4189");
        }
      }
      internal_power () {
        related_pin : "A0";
        when : "A1&!B0&!B1&!CI";
        rise_power (csc1_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.00576, 0.005821, 0.005874, 0.005912, 0.005942, 0.005957", \
                  "0.005626, 0.005683, 0.005758, 0.005838, 0.005894, 0.005931", \
                  "0.005544, 0.005576, 0.005643, 0.005722, 0.005819, 0.005878", \
                  "0.005669, 0.005661, 0.005653, 0.005666, 0.005723, 0.005806", \
                  "0.006253, 0.006197, 0.006107, 0.005997, 0.005899, 0.005856");
        }
        fall_power (csc1_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("-0.0002016, -0.0001392, -7.52e-05, -1.92e-05, 2.08e-05, 4.8e-05", \
                  "-0.0003616, -0.0002608, -0.0001568, -5.6e-05, 2.72e-05, 8.16e-05", \
                  "-0.0005488, -0.0004624, -0.0003328, -0.0001856, -4.64e-05, 6.08e-05", \
                  "-0.00056, -0.0005536, -0.00052, -0.0003664, -0.0001984, -3.04e-05", \
                  "-0.0002336, -0.0003136, -0.0003808, -0.0003856, -0.0002976, -0.0001472");
        }
      }
      timing () {
        related_pin : "A0";
        when : "A1&!B0&!B1&CI";
        sdf_cond : "A1&!B0&!B1&CI";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.06221, 0.08076, 0.1158, 0.185, 0.3224, 0.5972", \
                  "0.07084, 0.0894, 0.1244, 0.1941, 0.332, 0.6068", \
                  "0.09583, 0.1128, 0.1475, 0.217, 0.3552, 0.6305", \
                  "0.135, 0.1629, 0.2083, 0.2799, 0.417, 0.6917", \
                  "0.1769, 0.2211, 0.2947, 0.4082, 0.5768, 0.8508");
        }
        rise_transition (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.07395, 0.09928, 0.1494, 0.2458, 0.4439, 0.8332", \
                  "0.07314, 0.09884, 0.1485, 0.2467, 0.4437, 0.8332", \
                  "0.08289, 0.1032, 0.1491, 0.2468, 0.4429, 0.8334", \
                  "0.1262, 0.1485, 0.1847, 0.2633, 0.446, 0.8328", \
                  "0.2025, 0.2314, 0.2868, 0.3689, 0.5137, 0.8497");
        }
        cell_fall (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.03975, 0.04841, 0.06511, 0.09806, 0.163, 0.2929", \
                  "0.0519, 0.06077, 0.07791, 0.1108, 0.1759, 0.306", \
                  "0.07837, 0.08977, 0.1076, 0.141, 0.2064, 0.3368", \
                  "0.1221, 0.1416, 0.1714, 0.2168, 0.2851, 0.4152", \
                  "0.1946, 0.2242, 0.274, 0.3492, 0.4588, 0.6135");
        }
        fall_transition (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.02942, 0.0402, 0.06183, 0.1051, 0.1916, 0.3654", \
                  "0.02999, 0.03996, 0.06172, 0.1051, 0.1916, 0.3654", \
                  "0.04265, 0.04971, 0.0668, 0.1059, 0.1917, 0.365", \
                  "0.07563, 0.08654, 0.1047, 0.1347, 0.2022, 0.3654", \
                  "0.1389, 0.1542, 0.1835, 0.2287, 0.2958, 0.4199");
        }
      }
      internal_power () {
        related_pin : "A0";
        when : "A1&!B0&!B1&CI";
        rise_power (csc1_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.005784, 0.005835, 0.005886, 0.005926, 0.005955, 0.005968", \
                  "0.005648, 0.005701, 0.005781, 0.005853, 0.005912, 0.005939", \
                  "0.005557, 0.005589, 0.005656, 0.005734, 0.005829, 0.005888", \
                  "0.005683, 0.005686, 0.005693, 0.00568, 0.005747, 0.005811", \
                  "0.006275, 0.006214, 0.006122, 0.00601, 0.00591, 0.005862");
        }
        fall_power (csc1_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("-0.0001776, -0.0001136, -4.8e-05, 4.8e-06, 4.32e-05, 6.88e-05", \
                  "-0.0003232, -0.0002416, -0.0001344, -2.56e-05, 4.96e-05, 0.0001024", \
                  "-0.000496, -0.0004352, -0.0003008, -0.000152, -2.24e-05, 7.52e-05", \
                  "-0.000536, -0.0005344, -0.0004944, -0.0003408, -0.000184, -2.24e-05", \
                  "-0.0002, -0.0002832, -0.0003408, -0.0003568, -0.0002736, -0.0001296");
        }
      }
      timing () {
        related_pin : "A0";
        when : "A1&!B0&B1&!CI";
        sdf_cond : "A1&!B0&B1&!CI";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.06259, 0.08026, 0.1156, 0.1849, 0.3226, 0.5971", \
                  "0.07123, 0.08909, 0.1245, 0.1941, 0.3322, 0.6067", \
                  "0.09591, 0.1129, 0.1474, 0.217, 0.3553, 0.63", \
                  "0.1346, 0.1628, 0.2083, 0.28, 0.417, 0.6918", \
                  "0.1769, 0.2212, 0.2944, 0.4083, 0.5766, 0.8505");
        }
        rise_transition (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.07421, 0.09944, 0.1489, 0.247, 0.4413, 0.8334", \
                  "0.07314, 0.09833, 0.1489, 0.2467, 0.441, 0.8322", \
                  "0.08309, 0.1041, 0.1499, 0.2463, 0.4416, 0.8328", \
                  "0.1264, 0.1469, 0.184, 0.2609, 0.4459, 0.8333", \
                  "0.2025, 0.2329, 0.2852, 0.3693, 0.5114, 0.8497");
        }
        cell_fall (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.03957, 0.04838, 0.06514, 0.09814, 0.1632, 0.2933", \
                  "0.05192, 0.06077, 0.07778, 0.111, 0.1761, 0.3065", \
                  "0.07838, 0.08965, 0.1076, 0.141, 0.2064, 0.3366", \
                  "0.1234, 0.1415, 0.1716, 0.217, 0.2853, 0.4151", \
                  "0.1943, 0.2241, 0.2741, 0.3493, 0.4587, 0.6135");
        }
        fall_transition (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.0296, 0.0402, 0.06181, 0.1051, 0.1919, 0.3653", \
                  "0.02999, 0.04019, 0.0619, 0.1052, 0.1918, 0.3653", \
                  "0.04274, 0.04977, 0.06649, 0.1058, 0.1917, 0.3654", \
                  "0.0756, 0.08633, 0.1045, 0.134, 0.2039, 0.3654", \
                  "0.1383, 0.1542, 0.1833, 0.2283, 0.2976, 0.42");
        }
      }
      internal_power () {
        related_pin : "A0";
        when : "A1&!B0&B1&!CI";
        rise_power (csc1_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.005765, 0.005816, 0.005872, 0.005915, 0.005938, 0.005947", \
                  "0.005626, 0.005682, 0.00576, 0.00584, 0.005891, 0.005922", \
                  "0.00555, 0.005574, 0.005651, 0.005723, 0.005814, 0.005867", \
                  "0.005669, 0.005694, 0.005648, 0.005666, 0.005728, 0.005798", \
                  "0.006261, 0.006197, 0.006112, 0.005998, 0.005898, 0.005845");
        }
        fall_power (csc1_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("-0.0002016, -0.0001392, -7.36e-05, -2.08e-05, 1.92e-05, 4.32e-05", \
                  "-0.00036, -0.000272, -0.0001552, -5.6e-05, 2.4e-05, 7.52e-05", \
                  "-0.00052, -0.000456, -0.000336, -0.0001792, -4.96e-05, 4.8e-05", \
                  "-0.000648, -0.0005808, -0.0005328, -0.000384, -0.0002064, -5.28e-05", \
                  "-0.0002416, -0.0003152, -0.0003776, -0.0003824, -0.0002976, -0.0001584");
        }
      }
      timing () {
        related_pin : "A1";
        when : "!A0&!B0&B1&CI";
        sdf_cond : "!A0&!B0&B1&CI";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.09967, 0.1175, 0.1526, 0.2221, 0.3606, 0.6352", \
                  "0.111, 0.1286, 0.164, 0.2338, 0.3723, 0.6469", \
                  "0.1348, 0.1529, 0.1886, 0.258, 0.3969, 0.6723", \
                  "0.1815, 0.2036, 0.2434, 0.3147, 0.4534, 0.7291", \
                  "0.2407, 0.2742, 0.3328, 0.4288, 0.5874, 0.8655");
        }
        rise_transition (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.08706, 0.1114, 0.1607, 0.2576, 0.455, 0.8437", \
                  "0.08747, 0.1119, 0.1602, 0.2593, 0.4552, 0.8433", \
                  "0.08851, 0.1124, 0.1611, 0.2576, 0.4548, 0.8453", \
                  "0.116, 0.1345, 0.1761, 0.2649, 0.4547, 0.8433", \
                  "0.1854, 0.2077, 0.2551, 0.3366, 0.4936, 0.8555");
        }
        cell_fall (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.1001, 0.1166, 0.1482, 0.2101, 0.3314, 0.5716", \
                  "0.1109, 0.1275, 0.1596, 0.2213, 0.3427, 0.5828", \
                  "0.1352, 0.1519, 0.1839, 0.2459, 0.3678, 0.6082", \
                  "0.1935, 0.2125, 0.2473, 0.3098, 0.4321, 0.673", \
                  "0.303, 0.329, 0.3768, 0.457, 0.5902, 0.8332");
        }
        fall_transition (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.08577, 0.1058, 0.1453, 0.2256, 0.3851, 0.7046", \
                  "0.08544, 0.1056, 0.1459, 0.2254, 0.3853, 0.7046", \
                  "0.08582, 0.1054, 0.1453, 0.2258, 0.3847, 0.7044", \
                  "0.1026, 0.1194, 0.1549, 0.2291, 0.3847, 0.7049", \
                  "0.1531, 0.175, 0.2096, 0.2804, 0.4156, 0.713");
        }
      }
      internal_power () {
        related_pin : "A1";
        when : "!A0&!B0&B1&CI";
        rise_power (csc1_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.008218, 0.008232, 0.008248, 0.008269, 0.008293, 0.008318", \
                  "0.00817, 0.008187, 0.008211, 0.008242, 0.008274, 0.008302", \
                  "0.008115, 0.008138, 0.008171, 0.008213, 0.008253, 0.008288", \
                  "0.008083, 0.008098, 0.008125, 0.008165, 0.008213, 0.008262", \
                  "0.008222, 0.008221, 0.008195, 0.008187, 0.0082, 0.008237");
        }
        fall_power (csc1_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.002803, 0.002824, 0.002859, 0.002907, 0.00297, 0.003045", \
                  "0.002696, 0.002723, 0.002766, 0.002826, 0.002894, 0.002976", \
                  "0.00256, 0.002598, 0.002656, 0.002736, 0.002824, 0.00292", \
                  "0.002445, 0.00248, 0.002536, 0.002627, 0.002742, 0.002859", \
                  "0.002534, 0.002534, 0.002558, 0.00261, 0.002707, 0.002819");
        }
      }
      timing () {
        related_pin : "A1";
        when : "!A0&B0&B1&!CI";
        sdf_cond : "!A0&B0&B1&!CI";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.09968, 0.1175, 0.153, 0.2221, 0.3605, 0.6349", \
                  "0.1109, 0.1288, 0.164, 0.2337, 0.3722, 0.6473", \
                  "0.1349, 0.1529, 0.1886, 0.2584, 0.3969, 0.6724", \
                  "0.1812, 0.2033, 0.2434, 0.3149, 0.4535, 0.729", \
                  "0.2408, 0.2743, 0.333, 0.4292, 0.5875, 0.8659");
        }
        rise_transition (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.08696, 0.1117, 0.1609, 0.2577, 0.455, 0.8438", \
                  "0.08732, 0.1118, 0.1608, 0.2589, 0.4559, 0.8449", \
                  "0.08899, 0.1124, 0.1612, 0.2592, 0.4545, 0.8455", \
                  "0.1147, 0.1348, 0.1757, 0.2651, 0.4536, 0.8445", \
                  "0.1853, 0.208, 0.2553, 0.3362, 0.4961, 0.855");
        }
        cell_fall (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.1001, 0.1166, 0.1483, 0.2101, 0.3314, 0.5716", \
                  "0.1111, 0.1274, 0.1596, 0.2214, 0.3428, 0.583", \
                  "0.135, 0.1515, 0.1839, 0.2461, 0.3679, 0.608", \
                  "0.1932, 0.2125, 0.2473, 0.3098, 0.432, 0.6726", \
                  "0.3027, 0.329, 0.377, 0.456, 0.5902, 0.8333");
        }
        fall_transition (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.08514, 0.1059, 0.1458, 0.2256, 0.3853, 0.7046", \
                  "0.08522, 0.1062, 0.1458, 0.2259, 0.3851, 0.7045", \
                  "0.08593, 0.1054, 0.1453, 0.2255, 0.3852, 0.7044", \
                  "0.1029, 0.1195, 0.1545, 0.2291, 0.3847, 0.7046", \
                  "0.1557, 0.175, 0.2111, 0.2786, 0.4155, 0.713");
        }
      }
      internal_power () {
        related_pin : "A1";
        when : "!A0&B0&B1&!CI";
        rise_power (csc1_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.008131, 0.008146, 0.008165, 0.008189, 0.008216, 0.008243", \
                  "0.00808, 0.008101, 0.00813, 0.00816, 0.008194, 0.008227", \
                  "0.008024, 0.008048, 0.008083, 0.008128, 0.008174, 0.008213", \
                  "0.007986, 0.008005, 0.008035, 0.008078, 0.008131, 0.008186", \
                  "0.008112, 0.008115, 0.008086, 0.008093, 0.008114, 0.008155");
        }
        fall_power (csc1_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.002754, 0.002774, 0.00281, 0.002861, 0.002925, 0.003002", \
                  "0.002648, 0.002675, 0.00272, 0.002781, 0.002851, 0.002933", \
                  "0.002514, 0.002555, 0.00261, 0.00269, 0.002779, 0.002877", \
                  "0.002395, 0.002429, 0.002486, 0.002581, 0.002698, 0.002816", \
                  "0.00249, 0.002483, 0.002515, 0.00256, 0.002661, 0.002778");
        }
      }
      timing () {
        related_pin : "A1";
        when : "!A0&B0&B1&CI";
        sdf_cond : "!A0&B0&B1&CI";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.1004, 0.1184, 0.1534, 0.2229, 0.3614, 0.6359", \
                  "0.112, 0.1296, 0.1649, 0.2345, 0.373, 0.6476", \
                  "0.1362, 0.1541, 0.1895, 0.2593, 0.3981, 0.6732", \
                  "0.1833, 0.2051, 0.2449, 0.3159, 0.4545, 0.7303", \
                  "0.2432, 0.2768, 0.3344, 0.4301, 0.5887, 0.8663");
        }
        rise_transition (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.08699, 0.1116, 0.1608, 0.2575, 0.4569, 0.8444", \
                  "0.08737, 0.1118, 0.1609, 0.259, 0.4559, 0.8446", \
                  "0.0885, 0.1116, 0.161, 0.258, 0.4552, 0.8454", \
                  "0.1149, 0.1338, 0.1746, 0.2654, 0.4534, 0.8455", \
                  "0.1841, 0.2067, 0.2513, 0.3345, 0.4959, 0.8552");
        }
        cell_fall (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.1001, 0.1165, 0.1482, 0.2102, 0.3315, 0.5716", \
                  "0.1111, 0.1276, 0.1594, 0.2213, 0.3429, 0.5829", \
                  "0.135, 0.1518, 0.1839, 0.246, 0.3675, 0.6081", \
                  "0.1937, 0.2126, 0.2473, 0.3098, 0.4317, 0.6734", \
                  "0.3026, 0.3291, 0.3768, 0.456, 0.5903, 0.8333");
        }
        fall_transition (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.08559, 0.1062, 0.1452, 0.2256, 0.3852, 0.7046", \
                  "0.08518, 0.1055, 0.1454, 0.2252, 0.3853, 0.7041", \
                  "0.08592, 0.105, 0.1452, 0.2254, 0.3846, 0.7043", \
                  "0.1023, 0.1194, 0.1544, 0.2291, 0.3847, 0.7047", \
                  "0.1561, 0.1743, 0.2095, 0.2786, 0.415, 0.7132");
        }
      }
      internal_power () {
        related_pin : "A1";
        when : "!A0&B0&B1&CI";
        rise_power (csc1_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.008154, 0.008168, 0.008186, 0.008206, 0.008227, 0.008243", \
                  "0.008101, 0.008122, 0.008147, 0.008178, 0.008206, 0.008227", \
                  "0.008045, 0.008067, 0.008101, 0.008142, 0.008184, 0.008213", \
                  "0.007997, 0.008018, 0.008048, 0.00809, 0.008141, 0.008184", \
                  "0.008086, 0.008083, 0.008077, 0.00809, 0.008112, 0.008149");
        }
        fall_power (csc1_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.002752, 0.002771, 0.002805, 0.002854, 0.002914, 0.002982", \
                  "0.002645, 0.00267, 0.002714, 0.002773, 0.002842, 0.002912", \
                  "0.00251, 0.002546, 0.002605, 0.002685, 0.002771, 0.002856", \
                  "0.002389, 0.002419, 0.002482, 0.002573, 0.002686, 0.002794", \
                  "0.002478, 0.00251, 0.002502, 0.002552, 0.002645, 0.002758");
        }
      }
      timing () {
        related_pin : "B0";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.2771, 0.2955, 0.331, 0.4005, 0.5389, 0.8141", \
                  "0.2855, 0.3037, 0.3389, 0.4086, 0.5469, 0.8222", \
                  "0.3091, 0.3271, 0.3626, 0.4321, 0.5704, 0.8456", \
                  "0.3682, 0.3862, 0.4218, 0.4913, 0.6295, 0.9052", \
                  "0.4534, 0.4712, 0.5068, 0.5757, 0.7144, 0.9895");
        }
        rise_transition (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.07673, 0.1002, 0.1495, 0.2471, 0.4416, 0.8333", \
                  "0.07672, 0.1004, 0.1497, 0.2474, 0.4437, 0.8332", \
                  "0.07673, 0.1008, 0.1496, 0.2464, 0.4441, 0.8333", \
                  "0.07691, 0.1006, 0.1492, 0.2466, 0.4441, 0.8326", \
                  "0.07785, 0.1011, 0.1498, 0.2462, 0.4436, 0.8334");
        }
        cell_fall (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.2187, 0.2352, 0.2668, 0.3287, 0.4501, 0.69", \
                  "0.2308, 0.2474, 0.2791, 0.3409, 0.4621, 0.7023", \
                  "0.2595, 0.2764, 0.3085, 0.3699, 0.4915, 0.7314", \
                  "0.3233, 0.34, 0.3725, 0.4341, 0.5555, 0.7954", \
                  "0.4285, 0.4449, 0.4764, 0.5384, 0.6608, 0.9004");
        }
        fall_transition (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.08679, 0.1062, 0.1457, 0.2255, 0.3854, 0.7046", \
                  "0.08647, 0.1062, 0.146, 0.2252, 0.3846, 0.704", \
                  "0.08691, 0.1064, 0.1458, 0.2252, 0.3845, 0.7046", \
                  "0.08667, 0.1062, 0.1457, 0.2255, 0.3854, 0.7046", \
                  "0.08702, 0.1069, 0.1463, 0.2259, 0.385, 0.7043");
        }
      }
      internal_power () {
        related_pin : "B0";
        rise_power (csc1_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.01788, 0.01794, 0.018, 0.01807, 0.01812, 0.01816", \
                  "0.01776, 0.01782, 0.01788, 0.01794, 0.01801, 0.01803", \
                  "0.01762, 0.01767, 0.01775, 0.01782, 0.01787, 0.01792", \
                  "0.01767, 0.01774, 0.01776, 0.01787, 0.01793, 0.01793", \
                  "0.01814, 0.01818, 0.01826, 0.01832, 0.01837, 0.0184");
        }
        fall_power (csc1_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.01343, 0.01347, 0.01351, 0.01357, 0.01364, 0.01372", \
                  "0.01327, 0.0133, 0.01334, 0.0134, 0.01348, 0.01355", \
                  "0.0131, 0.01311, 0.01315, 0.01323, 0.01327, 0.01336", \
                  "0.0129, 0.01293, 0.01293, 0.01301, 0.01307, 0.01317", \
                  "0.01315, 0.01317, 0.01319, 0.01326, 0.01333, 0.01347");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.317, 0.3352, 0.3708, 0.441, 0.5793, 0.8549", \
                  "0.3284, 0.3465, 0.3822, 0.4523, 0.5908, 0.8667", \
                  "0.3529, 0.3709, 0.4068, 0.4768, 0.6151, 0.8914", \
                  "0.4075, 0.4261, 0.4616, 0.5317, 0.6704, 0.9467", \
                  "0.5006, 0.5186, 0.5544, 0.6233, 0.7628, 1.039");
        }
        rise_transition (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.07673, 0.1004, 0.1491, 0.2477, 0.4441, 0.8334", \
                  "0.07668, 0.1007, 0.149, 0.2475, 0.4431, 0.8334", \
                  "0.07681, 0.1008, 0.1494, 0.2474, 0.4441, 0.8334", \
                  "0.07673, 0.1006, 0.1494, 0.2477, 0.4439, 0.8325", \
                  "0.07759, 0.101, 0.1489, 0.2469, 0.4442, 0.8335");
        }
        cell_fall (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.3108, 0.3278, 0.3596, 0.4217, 0.543, 0.7833", \
                  "0.3217, 0.3383, 0.3705, 0.4327, 0.554, 0.7945", \
                  "0.3465, 0.3632, 0.3953, 0.4575, 0.5785, 0.8191", \
                  "0.4082, 0.425, 0.4571, 0.5189, 0.6404, 0.8807", \
                  "0.5371, 0.5536, 0.5863, 0.6485, 0.7698, 1.01");
        }
        fall_transition (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.08719, 0.107, 0.1466, 0.2261, 0.3855, 0.7045", \
                  "0.08718, 0.1067, 0.1463, 0.2254, 0.3846, 0.7046", \
                  "0.08754, 0.107, 0.1462, 0.226, 0.3847, 0.7037", \
                  "0.08715, 0.1071, 0.1462, 0.2258, 0.385, 0.7042", \
                  "0.08785, 0.1074, 0.1463, 0.2258, 0.3848, 0.7045");
        }
      }
      internal_power () {
        related_pin : "B1";
        rise_power (csc1_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.02074, 0.0208, 0.02088, 0.02098, 0.02107, 0.02115", \
                  "0.02069, 0.02076, 0.02084, 0.02093, 0.02102, 0.02109", \
                  "0.02063, 0.02069, 0.02077, 0.02086, 0.02095, 0.02102", \
                  "0.02056, 0.02061, 0.0207, 0.02078, 0.02087, 0.02095", \
                  "0.02057, 0.02062, 0.02072, 0.02079, 0.02086, 0.02092");
        }
        fall_power (csc1_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.01553, 0.01558, 0.01567, 0.01578, 0.01592, 0.01607", \
                  "0.01543, 0.01549, 0.01557, 0.01567, 0.01581, 0.01596", \
                  "0.01528, 0.01533, 0.01541, 0.01553, 0.01567, 0.01581", \
                  "0.01516, 0.01521, 0.01529, 0.01541, 0.01554, 0.01568", \
                  "0.01525, 0.01533, 0.01537, 0.01548, 0.0156, 0.01577");
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.3003, 0.3186, 0.3544, 0.4242, 0.5631, 0.8389", \
                  "0.3114, 0.3296, 0.3653, 0.4354, 0.5742, 0.85", \
                  "0.3345, 0.3528, 0.3885, 0.4586, 0.5975, 0.8734", \
                  "0.3869, 0.4053, 0.4413, 0.5114, 0.6499, 0.9266", \
                  "0.4708, 0.4893, 0.5251, 0.5951, 0.734, 1.01");
        }
        rise_transition (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.07672, 0.1004, 0.1494, 0.2476, 0.4422, 0.8325", \
                  "0.07676, 0.1006, 0.1496, 0.2461, 0.4421, 0.8333", \
                  "0.07652, 0.1004, 0.1493, 0.2474, 0.4437, 0.8333", \
                  "0.07679, 0.1004, 0.1495, 0.2468, 0.444, 0.8327", \
                  "0.07775, 0.1011, 0.1492, 0.2472, 0.4439, 0.8333");
        }
        cell_fall (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.304, 0.3205, 0.3526, 0.4145, 0.5358, 0.776", \
                  "0.3142, 0.3309, 0.3627, 0.4248, 0.5456, 0.7861", \
                  "0.3404, 0.3573, 0.3887, 0.4508, 0.5719, 0.8127", \
                  "0.4119, 0.4285, 0.4606, 0.5224, 0.6436, 0.884", \
                  "0.5544, 0.5712, 0.6035, 0.6656, 0.787, 1.027");
        }
        fall_transition (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.08758, 0.107, 0.1461, 0.2254, 0.3848, 0.704", \
                  "0.0876, 0.107, 0.1461, 0.2254, 0.3849, 0.7037", \
                  "0.08758, 0.1071, 0.1461, 0.2255, 0.3846, 0.7045", \
                  "0.08767, 0.107, 0.1466, 0.2258, 0.3853, 0.7044", \
                  "0.08812, 0.1071, 0.1464, 0.2259, 0.3856, 0.7044");
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (csc1_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.01942, 0.01948, 0.01956, 0.01964, 0.01972, 0.01978", \
                  "0.01934, 0.0194, 0.01947, 0.01956, 0.01964, 0.01969", \
                  "0.01921, 0.01926, 0.01934, 0.01942, 0.01949, 0.01955", \
                  "0.01907, 0.01912, 0.0192, 0.01927, 0.01935, 0.01941", \
                  "0.01915, 0.01918, 0.01923, 0.0193, 0.01935, 0.01941");
        }
        fall_power (csc1_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.01556, 0.01561, 0.01569, 0.01581, 0.01594, 0.01609", \
                  "0.01542, 0.01548, 0.01556, 0.01568, 0.01582, 0.01596", \
                  "0.01528, 0.01532, 0.01542, 0.01552, 0.01567, 0.01579", \
                  "0.0152, 0.01526, 0.01533, 0.01546, 0.01561, 0.01571", \
                  "0.01541, 0.01545, 0.01555, 0.01565, 0.01581, 0.01593");
        }
      }
    }
  }
}
