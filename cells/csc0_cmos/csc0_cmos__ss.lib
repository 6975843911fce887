library (obranch_csc0_cmos__ss) {
  comment : "obranch csc0_cmos, characterised by ngspice on the Magic-extracted netlist with parasitic C at ss_100C_1v60; see obranch/flow/characterise.py";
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
  lu_table_template (csc0_cmos_delay_5x6) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
    index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
  }
  power_lut_template (csc0_cmos_energy_5x6) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
    index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
  }
  cell (csc0_cmos) {
    area : 7.82;
    dont_use : true;
    cell_leakage_power : 1.095;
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
      value : 3.267;
    }
    leakage_power () {
      when : "C0&C1&!CI";
      value : 2.827;
    }
    leakage_power () {
      when : "C0&C1&CI";
      value : 0.4165;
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
      capacitance : 0.002562;
      rise_capacitance : 0.002562;
      fall_capacitance : 0.002562;
    }
    pin (C1) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.00248;
      rise_capacitance : 0.00248;
      fall_capacitance : 0.00248;
    }
    pin (CI) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.002462;
      rise_capacitance : 0.002462;
      fall_capacitance : 0.002462;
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
        cell_rise (csc0_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.08965, 0.1087, 0.1457, 0.2186, 0.3636, 0.6511", \
                  "0.09774, 0.1168, 0.1542, 0.2278, 0.3729, 0.6608", \
                  "0.121, 0.1398, 0.1767, 0.2499, 0.3955, 0.6842", \
                  "0.1758, 0.1997, 0.2407, 0.3127, 0.4567, 0.7452", \
                  "0.2485, 0.2864, 0.3506, 0.4559, 0.6191, 0.9037");
        }
        rise_transition (csc0_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.09746, 0.1231, 0.1745, 0.2777, 0.4839, 0.8905", \
                  "0.09706, 0.1233, 0.1747, 0.2781, 0.484, 0.8907", \
                  "0.1002, 0.1246, 0.1734, 0.2776, 0.4827, 0.8916", \
                  "0.1386, 0.1593, 0.1986, 0.2863, 0.4821, 0.8918", \
                  "0.2177, 0.2473, 0.2969, 0.3844, 0.5413, 0.9033");
        }
        cell_fall (csc0_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.03397, 0.04074, 0.05379, 0.07938, 0.1302, 0.2319", \
                  "0.04633, 0.05317, 0.06644, 0.09213, 0.143, 0.2446", \
                  "0.0702, 0.08007, 0.09578, 0.1219, 0.1729, 0.2745", \
                  "0.1076, 0.1238, 0.1502, 0.1908, 0.2503, 0.3517", \
                  "0.1626, 0.1893, 0.2331, 0.3005, 0.3992, 0.5396");
        }
        fall_transition (csc0_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.02974, 0.03871, 0.05627, 0.09077, 0.159, 0.2949", \
                  "0.03126, 0.03942, 0.05639, 0.09075, 0.1589, 0.2948", \
                  "0.04679, 0.05216, 0.06435, 0.09399, 0.159, 0.2949", \
                  "0.08312, 0.09094, 0.1057, 0.1293, 0.1784, 0.2987", \
                  "0.1524, 0.1631, 0.1849, 0.22, 0.2771, 0.373");
        }
      }
      internal_power () {
        related_pin : "C0";
        rise_power (csc0_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.01046, 0.01051, 0.01057, 0.01064, 0.01071, 0.01075", \
                  "0.0103, 0.01036, 0.01044, 0.01053, 0.01064, 0.01071", \
                  "0.01018, 0.01023, 0.0103, 0.01039, 0.01051, 0.01063", \
                  "0.01035, 0.01038, 0.01033, 0.01035, 0.01042, 0.01054", \
                  "0.01126, 0.01121, 0.0111, 0.01095, 0.0108, 0.01071");
        }
        fall_power (csc0_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("-0.0001324, -7.245e-05, -3.728e-06, 5.597e-05, 0.000101, 0.0001312", \
                  "-0.0002954, -0.0002044, -8.653e-05, 2.702e-05, 0.000116, 0.0001773", \
                  "-0.0004752, -0.0004267, -0.000268, -0.0001114, 4.512e-05, 0.000155", \
                  "-0.0005856, -0.0005514, -0.0004238, -0.0003036, -0.0001014, 5.872e-05", \
                  "0.0001174, -1.171e-05, -0.0001287, -0.0001752, -0.0001194, 1.808e-05");
        }
      }
      timing () {
        related_pin : "C1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (csc0_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.09436, 0.1128, 0.1495, 0.2222, 0.367, 0.655", \
                  "0.1045, 0.1234, 0.1604, 0.2333, 0.3783, 0.6668", \
                  "0.1275, 0.1464, 0.1836, 0.257, 0.4025, 0.6913", \
                  "0.171, 0.1949, 0.2374, 0.3123, 0.4579, 0.7478", \
                  "0.2264, 0.2632, 0.3249, 0.4264, 0.5929, 0.8848");
        }
        rise_transition (csc0_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.083, 0.1085, 0.1599, 0.2624, 0.4678, 0.8758", \
                  "0.0829, 0.1084, 0.1596, 0.2619, 0.4674, 0.8758", \
                  "0.08512, 0.1095, 0.1603, 0.2619, 0.4681, 0.8746", \
                  "0.1141, 0.134, 0.1762, 0.2696, 0.4671, 0.8752", \
                  "0.1836, 0.2088, 0.2535, 0.3407, 0.5076, 0.8856");
        }
        cell_fall (csc0_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.07263, 0.08539, 0.1102, 0.1579, 0.2518, 0.438", \
                  "0.08322, 0.09578, 0.1208, 0.1687, 0.2625, 0.4485", \
                  "0.11, 0.1226, 0.1475, 0.1955, 0.2893, 0.475", \
                  "0.1693, 0.1863, 0.2163, 0.2665, 0.3598, 0.5453", \
                  "0.2596, 0.2865, 0.3339, 0.4117, 0.533, 0.7241");
        }
        fall_transition (csc0_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.068, 0.08323, 0.1142, 0.1765, 0.3007, 0.5491", \
                  "0.06754, 0.08313, 0.1144, 0.1766, 0.3008, 0.5494", \
                  "0.07062, 0.08531, 0.1149, 0.1762, 0.3007, 0.5494", \
                  "0.1023, 0.1162, 0.1389, 0.1908, 0.304, 0.5495", \
                  "0.1694, 0.1877, 0.2218, 0.2775, 0.375, 0.5781");
        }
      }
      internal_power () {
        related_pin : "C1";
        rise_power (csc0_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.01022, 0.01027, 0.01033, 0.01039, 0.01044, 0.01049", \
                  "0.01006, 0.01013, 0.01022, 0.01032, 0.01041, 0.01048", \
                  "0.009872, 0.009938, 0.01004, 0.01018, 0.01031, 0.01041", \
                  "0.009757, 0.009792, 0.009863, 0.009973, 0.01013, 0.01028", \
                  "0.009994, 0.00998, 0.009961, 0.009964, 0.01002, 0.01013");
        }
        fall_power (csc0_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.002681, 0.002703, 0.00274, 0.002795, 0.002867, 0.002948", \
                  "0.002517, 0.002559, 0.002612, 0.002682, 0.002762, 0.002856", \
                  "0.002324, 0.002379, 0.00245, 0.00255, 0.002666, 0.00278", \
                  "0.002225, 0.002263, 0.002323, 0.002432, 0.002583, 0.002722", \
                  "0.002613, 0.002621, 0.002589, 0.002595, 0.002656, 0.002743");
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (csc0_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.1111, 0.1297, 0.1665, 0.2395, 0.3842, 0.6722", \
                  "0.122, 0.1407, 0.1777, 0.2507, 0.3959, 0.6838", \
                  "0.1459, 0.1646, 0.2017, 0.275, 0.4202, 0.7089", \
                  "0.1949, 0.2172, 0.2578, 0.3313, 0.4768, 0.7658", \
                  "0.2642, 0.2971, 0.355, 0.4513, 0.6131, 0.9035");
        }
        rise_transition (csc0_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.09748, 0.1234, 0.175, 0.2782, 0.4842, 0.8918", \
                  "0.09759, 0.1228, 0.1741, 0.2767, 0.4842, 0.8908", \
                  "0.09869, 0.1237, 0.1741, 0.277, 0.4833, 0.8917", \
                  "0.122, 0.1437, 0.1877, 0.2823, 0.4813, 0.8918", \
                  "0.1926, 0.2165, 0.2625, 0.3499, 0.5202, 0.8994");
        }
        cell_fall (csc0_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.07875, 0.09145, 0.116, 0.1641, 0.2581, 0.4443", \
                  "0.08916, 0.1019, 0.1266, 0.1747, 0.269, 0.4552", \
                  "0.1128, 0.1257, 0.1504, 0.1986, 0.2929, 0.4795", \
                  "0.1635, 0.1798, 0.2084, 0.259, 0.3539, 0.541", \
                  "0.2499, 0.2741, 0.3151, 0.3835, 0.497, 0.6933");
        }
        fall_transition (csc0_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.06807, 0.08325, 0.1144, 0.1766, 0.3006, 0.5494", \
                  "0.06763, 0.08314, 0.1143, 0.1767, 0.3008, 0.5493", \
                  "0.06963, 0.08398, 0.1145, 0.1765, 0.3008, 0.5501", \
                  "0.09077, 0.1035, 0.1302, 0.1853, 0.303, 0.5494", \
                  "0.1421, 0.1586, 0.1876, 0.2437, 0.3481, 0.5697");
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (csc0_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.01225, 0.01227, 0.01231, 0.01235, 0.0124, 0.01246", \
                  "0.01216, 0.0122, 0.01224, 0.0123, 0.01237, 0.01243", \
                  "0.01206, 0.0121, 0.01216, 0.01224, 0.01232, 0.0124", \
                  "0.012, 0.01203, 0.01207, 0.01215, 0.01224, 0.01235", \
                  "0.01225, 0.01224, 0.01222, 0.01221, 0.01224, 0.0123");
        }
        fall_power (csc0_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.002706, 0.002726, 0.002763, 0.002814, 0.002881, 0.002962", \
                  "0.002577, 0.002609, 0.002655, 0.002716, 0.00279, 0.002879", \
                  "0.002411, 0.002452, 0.002518, 0.002603, 0.002704, 0.002808", \
                  "0.002271, 0.002303, 0.002372, 0.002476, 0.002606, 0.002737", \
                  "0.002456, 0.002458, 0.002468, 0.002508, 0.002597, 0.002716");
        }
      }
    }
  }
}
