library (obranch_csc1_cmos__tt) {
  comment : "obranch csc1_cmos, characterised by ngspice on the Magic-extracted netlist with parasitic C at tt_025C_1v80; see obranch/flow/characterise.py";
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
    cell_leakage_power : 0.4464;
    leakage_power () {
      when : "!A0&!A1&!B0&!B1&!CI";
      value : 0.3965;
    }
    leakage_power () {
      when : "!A0&!A1&!B0&!B1&CI";
      value : 0.4014;
    }
    leakage_power () {
      when : "!A0&!A1&!B0&B1&!CI";
      value : 0.3965;
    }
    leakage_power () {
      when : "!A0&!A1&!B0&B1&CI";
      value : 0.3504;
    }
    leakage_power () {
      when : "!A0&!A1&B0&B1&!CI";
      value : 0.3981;
    }
    leakage_power () {
      when : "!A0&!A1&B0&B1&CI";
      value : 0.03034;
    }
    leakage_power () {
      when : "!A0&A1&!B0&!B1&!CI";
      value : 0.3965;
    }
    leakage_power () {
      when : "!A0&A1&!B0&!B1&CI";
      value : 0.4014;
    }
    leakage_power () {
      when : "!A0&A1&!B0&B1&!CI";
      value : 0.3965;
    }
    leakage_power () {
      when : "!A0&A1&!B0&B1&CI";
      value : 0.6745;
    }
    leakage_power () {
      when : "!A0&A1&B0&B1&!CI";
      value : 0.7222;
    }
    leakage_power () {
      when : "!A0&A1&B0&B1&CI";
      value : 0.3544;
    }
    leakage_power () {
      when : "A0&A1&!B0&!B1&!CI";
      value : 0.7733;
    }
    leakage_power () {
      when : "A0&A1&!B0&!B1&CI";
      value : 0.7782;
    }
    leakage_power () {
      when : "A0&A1&!B0&B1&!CI";
      value : 0.7733;
    }
    leakage_power () {
      when : "A0&A1&!B0&B1&CI";
      value : 0.3544;
    }
    leakage_power () {
      when : "A0&A1&B0&B1&!CI";
      value : 0.4022;
    }
    leakage_power () {
      when : "A0&A1&B0&B1&CI";
      value : 0.03439;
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
      capacitance : 0.002207;
      rise_capacitance : 0.002207;
      fall_capacitance : 0.002207;
    }
    pin (A1) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.002044;
      rise_capacitance : 0.002044;
      fall_capacitance : 0.002045;
    }
    pin (B0) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.002165;
      rise_capacitance : 0.002165;
      fall_capacitance : 0.002165;
    }
    pin (B1) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.002022;
      rise_capacitance : 0.002022;
      fall_capacitance : 0.002022;
    }
    pin (CI) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.002127;
      rise_capacitance : 0.002127;
      fall_capacitance : 0.002127;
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
          values ("0.0463, 0.05996, 0.08688, 0.1393, 0.2431, 0.4504", \
                  "0.0557, 0.06887, 0.09569, 0.1482, 0.2522, 0.4599", \
                  "0.07857, 0.09374, 0.1193, 0.1714, 0.275, 0.4825", \
                  "0.1126, 0.1361, 0.1746, 0.2352, 0.3375, 0.5432", \
                  "0.1606, 0.1944, 0.2525, 0.3458, 0.4883, 0.7039");
        }
        rise_transition (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.05403, 0.0733, 0.1102, 0.1844, 0.3332, 0.6297", \
                  "0.05433, 0.07232, 0.1104, 0.1852, 0.3345, 0.6291", \
                  "0.06983, 0.08327, 0.1148, 0.185, 0.3341, 0.6309", \
                  "0.1039, 0.1223, 0.1551, 0.2113, 0.3412, 0.6314", \
                  "0.1605, 0.1873, 0.2348, 0.3097, 0.4286, 0.67");
        }
        cell_fall (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.02573, 0.03102, 0.04116, 0.06096, 0.1, 0.1783", \
                  "0.03613, 0.042, 0.05216, 0.07212, 0.1112, 0.1892", \
                  "0.05017, 0.0595, 0.07505, 0.09841, 0.1377, 0.2159", \
                  "0.06776, 0.08324, 0.1077, 0.1455, 0.2017, 0.2844", \
                  "0.08503, 0.1088, 0.1473, 0.2078, 0.2976, 0.4275");
        }
        fall_transition (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.0169, 0.02332, 0.03616, 0.06193, 0.1133, 0.2165", \
                  "0.02117, 0.02584, 0.03732, 0.06196, 0.1133, 0.2162", \
                  "0.03519, 0.0413, 0.05081, 0.07034, 0.1152, 0.2165", \
                  "0.06225, 0.07105, 0.08641, 0.111, 0.1484, 0.2298", \
                  "0.1136, 0.1265, 0.1507, 0.1886, 0.2462, 0.3288");
        }
      }
      internal_power () {
        related_pin : "A0";
        when : "A1&!B0&!B1&!CI";
        rise_power (csc1_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.007006, 0.007101, 0.007209, 0.007308, 0.007379, 0.007423", \
                  "0.006855, 0.006916, 0.007009, 0.007144, 0.007271, 0.007359", \
                  "0.006957, 0.006924, 0.00694, 0.007009, 0.00712, 0.007248", \
                  "0.007587, 0.007443, 0.007327, 0.007238, 0.00718, 0.007199", \
                  "0.009363, 0.009189, 0.008932, 0.008565, 0.008171, 0.007824");
        }
        fall_power (csc1_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("-0.0004639, -0.000374, -0.0002767, -0.0001933, -0.0001366, -0.0001028", \
                  "-0.000668, -0.0005616, -0.0004091, -0.0002651, -0.0001481, -7.83e-05", \
                  "-0.0008447, -0.0007042, -0.0006374, -0.00043, -0.0002641, -0.0001336", \
                  "-0.0006782, -0.000742, -0.0007184, -0.0005738, -0.000439, -0.0002549", \
                  "0.0008048, 0.0005281, 0.0001771, -0.0001138, -0.0002277, -0.0001791");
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
          values ("0.04635, 0.06007, 0.08688, 0.1393, 0.2433, 0.4499", \
                  "0.05554, 0.06887, 0.09563, 0.1481, 0.2524, 0.4595", \
                  "0.07859, 0.09375, 0.1194, 0.1714, 0.2751, 0.4827", \
                  "0.1127, 0.1361, 0.1745, 0.2353, 0.3377, 0.5435", \
                  "0.1606, 0.1946, 0.2522, 0.3454, 0.4885, 0.704");
        }
        rise_transition (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.05402, 0.07344, 0.1102, 0.1853, 0.3332, 0.6312", \
                  "0.05411, 0.07232, 0.1105, 0.1853, 0.3328, 0.6312", \
                  "0.0694, 0.08284, 0.1145, 0.1848, 0.3339, 0.6294", \
                  "0.1036, 0.1223, 0.1552, 0.2111, 0.3404, 0.6311", \
                  "0.1613, 0.1881, 0.234, 0.3103, 0.4287, 0.6684");
        }
        cell_fall (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.02571, 0.03095, 0.04112, 0.06098, 0.1001, 0.178", \
                  "0.03604, 0.04201, 0.05216, 0.07211, 0.1112, 0.1894", \
                  "0.05004, 0.0596, 0.07504, 0.09843, 0.1377, 0.2158", \
                  "0.06782, 0.08315, 0.1079, 0.1456, 0.2017, 0.2844", \
                  "0.08446, 0.1089, 0.1473, 0.2079, 0.2979, 0.4279");
        }
        fall_transition (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.01686, 0.02334, 0.03606, 0.06192, 0.1133, 0.2163", \
                  "0.02106, 0.02595, 0.03727, 0.06193, 0.1134, 0.2164", \
                  "0.03533, 0.04126, 0.05106, 0.07024, 0.1151, 0.2164", \
                  "0.06219, 0.07103, 0.08617, 0.1109, 0.1481, 0.23", \
                  "0.114, 0.1264, 0.1506, 0.188, 0.246, 0.3315");
        }
      }
      internal_power () {
        related_pin : "A0";
        when : "A1&!B0&!B1&CI";
        rise_power (csc1_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.007021, 0.007115, 0.007217, 0.00732, 0.00739, 0.007434", \
                  "0.006881, 0.006929, 0.007024, 0.007157, 0.007277, 0.007365", \
                  "0.006963, 0.006938, 0.006954, 0.007021, 0.007133, 0.007257", \
                  "0.007632, 0.007457, 0.007391, 0.007277, 0.007196, 0.007222", \
                  "0.009383, 0.009201, 0.008922, 0.008571, 0.008199, 0.007837");
        }
        fall_power (csc1_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("-0.0004374, -0.0003492, -0.0002515, -0.0001701, -0.000115, -8.496e-05", \
                  "-0.0006417, -0.0005355, -0.0003834, -0.0002425, -0.0001301, -5.994e-05", \
                  "-0.0007897, -0.0006993, -0.0006082, -0.0004214, -0.000243, -0.0001147", \
                  "-0.000666, -0.0007157, -0.000659, -0.0005377, -0.0004138, -0.0002362", \
                  "0.000868, 0.0005411, 0.0001674, -0.0001042, -0.0002021, -0.0001676");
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
          values ("0.04638, 0.05996, 0.08688, 0.1394, 0.2432, 0.4504", \
                  "0.05572, 0.06891, 0.09563, 0.1481, 0.2523, 0.4594", \
                  "0.0786, 0.09379, 0.1195, 0.1713, 0.2749, 0.4824", \
                  "0.1122, 0.1358, 0.1746, 0.2352, 0.3375, 0.5437", \
                  "0.1606, 0.1944, 0.2523, 0.3456, 0.4885, 0.7041");
        }
        rise_transition (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.05387, 0.0733, 0.1104, 0.1853, 0.3333, 0.6291", \
                  "0.05434, 0.07221, 0.1106, 0.1853, 0.3332, 0.6311", \
                  "0.06938, 0.08355, 0.1152, 0.1852, 0.3342, 0.6309", \
                  "0.1031, 0.1228, 0.1554, 0.2111, 0.3403, 0.63", \
                  "0.1603, 0.1874, 0.2342, 0.3098, 0.4287, 0.6701");
        }
        cell_fall (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.02573, 0.03101, 0.04117, 0.06096, 0.1, 0.178", \
                  "0.03598, 0.04199, 0.05217, 0.07203, 0.1114, 0.1894", \
                  "0.05014, 0.05949, 0.07507, 0.09843, 0.1378, 0.2156", \
                  "0.06796, 0.08304, 0.1077, 0.1456, 0.2017, 0.2845", \
                  "0.08447, 0.1084, 0.1473, 0.2079, 0.2979, 0.4274");
        }
        fall_transition (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.01691, 0.02332, 0.0361, 0.06188, 0.1132, 0.2164", \
                  "0.02099, 0.02617, 0.03721, 0.06183, 0.1132, 0.2163", \
                  "0.03525, 0.04131, 0.05082, 0.07032, 0.1153, 0.2165", \
                  "0.06252, 0.07109, 0.0866, 0.1101, 0.1486, 0.2301", \
                  "0.1124, 0.127, 0.1498, 0.1877, 0.246, 0.33");
        }
      }
      internal_power () {
        related_pin : "A0";
        when : "A1&!B0&B1&!CI";
        rise_power (csc1_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.006999, 0.0071, 0.007206, 0.00731, 0.007376, 0.007419", \
                  "0.00685, 0.006908, 0.007009, 0.007137, 0.007267, 0.00735", \
                  "0.006945, 0.006923, 0.006941, 0.007012, 0.007121, 0.007242", \
                  "0.007629, 0.007455, 0.007354, 0.007233, 0.007175, 0.007192", \
                  "0.009351, 0.009188, 0.008906, 0.008555, 0.008184, 0.007815");
        }
        fall_power (csc1_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("-0.0004649, -0.000373, -0.0002767, -0.000194, -0.0001377, -0.0001105", \
                  "-0.000657, -0.0005596, -0.0004093, -0.0002662, -0.0001541, -8.442e-05", \
                  "-0.0008402, -0.0007016, -0.0006368, -0.0004523, -0.0002702, -0.0001296", \
                  "-0.0006019, -0.0007463, -0.0007033, -0.0005917, -0.0004372, -0.0002594", \
                  "0.0008141, 0.0005074, 0.0001489, -0.0001354, -0.0002273, -0.0001791");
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
          values ("0.07477, 0.08823, 0.1146, 0.1669, 0.2706, 0.4774", \
                  "0.08527, 0.09884, 0.1254, 0.1777, 0.2817, 0.489", \
                  "0.1081, 0.1213, 0.1479, 0.2002, 0.3044, 0.5121", \
                  "0.1473, 0.1656, 0.1983, 0.2553, 0.3601, 0.568", \
                  "0.2039, 0.2316, 0.2792, 0.3578, 0.4875, 0.7044");
        }
        rise_transition (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.06527, 0.0835, 0.121, 0.1952, 0.3426, 0.6414", \
                  "0.06534, 0.08384, 0.1204, 0.1954, 0.3444, 0.6406", \
                  "0.07047, 0.08718, 0.1216, 0.1947, 0.3444, 0.6411", \
                  "0.09903, 0.1146, 0.1438, 0.2079, 0.3472, 0.6404", \
                  "0.1585, 0.1775, 0.2118, 0.2805, 0.4009, 0.664");
        }
        cell_fall (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.05517, 0.06443, 0.08216, 0.1165, 0.1836, 0.3162", \
                  "0.06373, 0.07306, 0.09094, 0.1254, 0.1924, 0.3253", \
                  "0.08281, 0.09291, 0.1111, 0.1456, 0.2129, 0.346", \
                  "0.117, 0.1302, 0.1541, 0.1947, 0.2652, 0.3995", \
                  "0.1624, 0.1837, 0.22, 0.2793, 0.3737, 0.5267");
        }
        fall_transition (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.04653, 0.05739, 0.07953, 0.1236, 0.2122, 0.3883", \
                  "0.04608, 0.05688, 0.0792, 0.1235, 0.212, 0.3889", \
                  "0.05169, 0.06113, 0.08166, 0.1241, 0.2119, 0.3891", \
                  "0.07418, 0.08451, 0.1036, 0.1414, 0.22, 0.3903", \
                  "0.125, 0.1375, 0.1608, 0.2038, 0.2809, 0.429");
        }
      }
      internal_power () {
        related_pin : "A1";
        when : "!A0&!B0&B1&CI";
        rise_power (csc1_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.01006, 0.01007, 0.0101, 0.01014, 0.01017, 0.0102", \
                  "0.009969, 0.009999, 0.01004, 0.01009, 0.01014, 0.01018", \
                  "0.009904, 0.009931, 0.009971, 0.01003, 0.0101, 0.01016", \
                  "0.009954, 0.009949, 0.009951, 0.009982, 0.01003, 0.0101", \
                  "0.01073, 0.01065, 0.01051, 0.01036, 0.01026, 0.01019");
        }
        fall_power (csc1_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.003145, 0.003164, 0.003194, 0.003233, 0.003291, 0.003358", \
                  "0.002996, 0.003025, 0.00307, 0.00313, 0.003199, 0.003272", \
                  "0.002831, 0.002868, 0.002929, 0.003013, 0.003109, 0.003203", \
                  "0.002774, 0.002791, 0.002832, 0.002912, 0.003025, 0.003139", \
                  "0.003395, 0.003289, 0.003236, 0.003164, 0.003168, 0.003213");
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
          values ("0.07482, 0.08819, 0.1146, 0.1669, 0.2707, 0.4777", \
                  "0.08528, 0.09885, 0.1254, 0.1778, 0.2816, 0.4886", \
                  "0.108, 0.1213, 0.1479, 0.2004, 0.3048, 0.5122", \
                  "0.1468, 0.1657, 0.1981, 0.2556, 0.3599, 0.5678", \
                  "0.204, 0.2318, 0.2793, 0.3577, 0.4874, 0.7046");
        }
        rise_transition (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.06522, 0.08368, 0.1209, 0.1946, 0.3426, 0.6417", \
                  "0.06552, 0.08384, 0.1203, 0.1954, 0.3426, 0.6413", \
                  "0.07039, 0.08699, 0.1218, 0.1948, 0.3447, 0.6404", \
                  "0.09784, 0.1151, 0.1438, 0.2078, 0.3466, 0.641", \
                  "0.1588, 0.1764, 0.2118, 0.2781, 0.4003, 0.6633");
        }
        cell_fall (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.05515, 0.06441, 0.08219, 0.1165, 0.1836, 0.3162", \
                  "0.06372, 0.07314, 0.09064, 0.1254, 0.1925, 0.325", \
                  "0.08246, 0.09276, 0.1111, 0.1456, 0.2129, 0.3462", \
                  "0.1166, 0.1302, 0.1541, 0.1946, 0.265, 0.3994", \
                  "0.1628, 0.1837, 0.22, 0.2788, 0.3731, 0.5264");
        }
        fall_transition (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.04653, 0.0572, 0.07931, 0.1237, 0.212, 0.3892", \
                  "0.04575, 0.05714, 0.07923, 0.1235, 0.212, 0.3883", \
                  "0.05191, 0.06174, 0.08189, 0.1242, 0.2119, 0.3887", \
                  "0.07441, 0.08426, 0.1037, 0.1411, 0.2201, 0.3903", \
                  "0.1229, 0.1373, 0.1609, 0.2041, 0.2827, 0.4313");
        }
      }
      internal_power () {
        related_pin : "A1";
        when : "!A0&B0&B1&!CI";
        rise_power (csc1_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.009979, 0.01, 0.01003, 0.01006, 0.0101, 0.01013", \
                  "0.009892, 0.009921, 0.009965, 0.01002, 0.01007, 0.01011", \
                  "0.009823, 0.00985, 0.009892, 0.009952, 0.01002, 0.01008", \
                  "0.009859, 0.00986, 0.009869, 0.009897, 0.009954, 0.01002", \
                  "0.01067, 0.01052, 0.01041, 0.01027, 0.01018, 0.01012");
        }
        fall_power (csc1_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.003101, 0.003117, 0.003148, 0.003192, 0.003248, 0.003315", \
                  "0.002954, 0.002981, 0.003031, 0.003087, 0.003155, 0.00323", \
                  "0.002794, 0.002829, 0.002887, 0.00297, 0.003067, 0.003161", \
                  "0.002734, 0.002751, 0.002787, 0.002868, 0.00299, 0.003095", \
                  "0.003328, 0.003236, 0.003189, 0.003131, 0.00314, 0.003185");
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
          values ("0.07526, 0.08873, 0.1151, 0.1673, 0.2711, 0.4783", \
                  "0.08589, 0.09939, 0.1257, 0.1783, 0.2821, 0.4895", \
                  "0.1086, 0.1219, 0.1486, 0.2009, 0.3051, 0.5126", \
                  "0.1481, 0.1663, 0.1988, 0.2561, 0.3604, 0.5684", \
                  "0.2042, 0.2321, 0.2796, 0.3587, 0.4877, 0.7048");
        }
        rise_transition (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.06503, 0.08345, 0.1209, 0.1948, 0.3424, 0.6412", \
                  "0.06536, 0.08387, 0.121, 0.1944, 0.3434, 0.6413", \
                  "0.06995, 0.08695, 0.1219, 0.1941, 0.3425, 0.6402", \
                  "0.09858, 0.1139, 0.1435, 0.2077, 0.3462, 0.6406", \
                  "0.1581, 0.1767, 0.213, 0.2805, 0.3997, 0.6637");
        }
        cell_fall (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.05512, 0.06438, 0.08216, 0.1165, 0.1836, 0.3162", \
                  "0.06375, 0.07295, 0.09084, 0.1253, 0.1925, 0.3252", \
                  "0.08289, 0.09292, 0.1111, 0.1453, 0.2129, 0.3461", \
                  "0.1167, 0.1302, 0.1541, 0.1946, 0.2654, 0.3989", \
                  "0.1626, 0.1837, 0.2199, 0.2788, 0.3737, 0.5266");
        }
        fall_transition (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.04655, 0.05748, 0.07952, 0.1236, 0.2121, 0.3892", \
                  "0.04599, 0.05701, 0.07942, 0.1238, 0.2121, 0.389", \
                  "0.0518, 0.0613, 0.08163, 0.1239, 0.212, 0.3889", \
                  "0.07443, 0.08431, 0.1037, 0.1413, 0.2204, 0.3896", \
                  "0.1248, 0.137, 0.1603, 0.2043, 0.2809, 0.4312");
        }
      }
      internal_power () {
        related_pin : "A1";
        when : "!A0&B0&B1&CI";
        rise_power (csc1_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.01, 0.01002, 0.01005, 0.01009, 0.01012, 0.01015", \
                  "0.009913, 0.009944, 0.00999, 0.01004, 0.01009, 0.01013", \
                  "0.009841, 0.00987, 0.009912, 0.009975, 0.01004, 0.0101", \
                  "0.009867, 0.009864, 0.009875, 0.00991, 0.009971, 0.01004", \
                  "0.01056, 0.01049, 0.0104, 0.01025, 0.01017, 0.01012");
        }
        fall_power (csc1_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.003099, 0.003121, 0.003147, 0.00319, 0.003246, 0.003308", \
                  "0.002953, 0.002984, 0.00303, 0.003088, 0.003153, 0.003225", \
                  "0.002784, 0.002821, 0.002886, 0.002973, 0.003064, 0.003157", \
                  "0.00273, 0.002742, 0.002786, 0.002869, 0.002978, 0.003093", \
                  "0.003319, 0.003231, 0.003185, 0.003129, 0.003121, 0.003162");
        }
      }
      timing () {
        related_pin : "B0";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.1867, 0.2002, 0.227, 0.2795, 0.3836, 0.5909", \
                  "0.1954, 0.209, 0.2357, 0.2882, 0.3922, 0.5995", \
                  "0.2196, 0.2333, 0.2599, 0.3122, 0.4165, 0.6238", \
                  "0.271, 0.2849, 0.3116, 0.364, 0.4681, 0.6755", \
                  "0.3476, 0.3611, 0.3871, 0.4401, 0.5443, 0.7514");
        }
        rise_transition (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.05585, 0.07413, 0.111, 0.1849, 0.3326, 0.6299", \
                  "0.05581, 0.07405, 0.1108, 0.1848, 0.3339, 0.6308", \
                  "0.05572, 0.07396, 0.1113, 0.1855, 0.3346, 0.6303", \
                  "0.05573, 0.074, 0.1114, 0.1852, 0.334, 0.6303", \
                  "0.05621, 0.07436, 0.1111, 0.1855, 0.3326, 0.6281");
        }
        cell_fall (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.1324, 0.1419, 0.1598, 0.194, 0.261, 0.3936", \
                  "0.1434, 0.1529, 0.1707, 0.2049, 0.272, 0.4046", \
                  "0.1656, 0.1751, 0.1929, 0.2271, 0.2942, 0.4267", \
                  "0.1994, 0.2088, 0.2267, 0.2611, 0.3279, 0.4606", \
                  "0.2429, 0.2525, 0.2706, 0.305, 0.3722, 0.5046");
        }
        fall_transition (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.04793, 0.05855, 0.0803, 0.1238, 0.2119, 0.3888", \
                  "0.04797, 0.05874, 0.0803, 0.1241, 0.2122, 0.3885", \
                  "0.04799, 0.05856, 0.08031, 0.124, 0.2118, 0.3886", \
                  "0.04811, 0.05888, 0.08048, 0.1239, 0.2119, 0.3886", \
                  "0.0488, 0.05946, 0.08067, 0.1239, 0.2118, 0.3888");
        }
      }
      internal_power () {
        related_pin : "B0";
        rise_power (csc1_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.02212, 0.0222, 0.0223, 0.02242, 0.02249, 0.02256", \
                  "0.02195, 0.02202, 0.02213, 0.02223, 0.02232, 0.02238", \
                  "0.022, 0.02206, 0.02217, 0.02232, 0.02235, 0.02243", \
                  "0.02248, 0.02249, 0.02258, 0.02283, 0.02281, 0.02285", \
                  "0.02408, 0.02418, 0.0242, 0.02433, 0.02444, 0.02451");
        }
        fall_power (csc1_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.01629, 0.01631, 0.01635, 0.01641, 0.01646, 0.01653", \
                  "0.01608, 0.0161, 0.01613, 0.0162, 0.01626, 0.0163", \
                  "0.0158, 0.01583, 0.01588, 0.01594, 0.01602, 0.01607", \
                  "0.01579, 0.01583, 0.01585, 0.01594, 0.01606, 0.01606", \
                  "0.01721, 0.01716, 0.01721, 0.01734, 0.01741, 0.01748");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.2168, 0.2303, 0.2573, 0.31, 0.4143, 0.6212", \
                  "0.2276, 0.2412, 0.2678, 0.3205, 0.425, 0.6325", \
                  "0.2503, 0.2637, 0.2906, 0.3435, 0.4479, 0.6552", \
                  "0.299, 0.3127, 0.3394, 0.3924, 0.4967, 0.7043", \
                  "0.3786, 0.3919, 0.4185, 0.4714, 0.5756, 0.7828");
        }
        rise_transition (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.05587, 0.07412, 0.1113, 0.1846, 0.3331, 0.6314", \
                  "0.05569, 0.07397, 0.1111, 0.1848, 0.3325, 0.6301", \
                  "0.05579, 0.07411, 0.111, 0.1846, 0.3333, 0.631", \
                  "0.05595, 0.07416, 0.1111, 0.1852, 0.3344, 0.6298", \
                  "0.05599, 0.07438, 0.111, 0.1855, 0.3336, 0.6302");
        }
        cell_fall (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.1793, 0.1887, 0.2066, 0.2411, 0.3082, 0.4407", \
                  "0.1879, 0.1976, 0.2153, 0.25, 0.317, 0.4496", \
                  "0.208, 0.2175, 0.2353, 0.2696, 0.337, 0.4696", \
                  "0.2508, 0.2604, 0.2781, 0.3126, 0.3795, 0.5124", \
                  "0.3171, 0.3261, 0.3441, 0.3785, 0.4459, 0.5786");
        }
        fall_transition (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.04847, 0.05918, 0.08044, 0.1242, 0.2122, 0.389", \
                  "0.04828, 0.05915, 0.08054, 0.1242, 0.2119, 0.3891", \
                  "0.04856, 0.05913, 0.08061, 0.1242, 0.2118, 0.3888", \
                  "0.0482, 0.05903, 0.08067, 0.124, 0.2117, 0.3891", \
                  "0.04895, 0.05955, 0.08112, 0.1245, 0.2121, 0.3885");
        }
      }
      internal_power () {
        related_pin : "B1";
        rise_power (csc1_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.02576, 0.02587, 0.02598, 0.02611, 0.02622, 0.02632", \
                  "0.02568, 0.02577, 0.0259, 0.02603, 0.02615, 0.02625", \
                  "0.02556, 0.02564, 0.02576, 0.02589, 0.02601, 0.02611", \
                  "0.02555, 0.02561, 0.02572, 0.02584, 0.02596, 0.02606", \
                  "0.02615, 0.0263, 0.02632, 0.02642, 0.02659, 0.02659");
        }
        fall_power (csc1_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.01874, 0.01878, 0.01886, 0.01895, 0.01907, 0.0192", \
                  "0.01857, 0.01861, 0.01868, 0.01878, 0.0189, 0.01903", \
                  "0.01844, 0.01849, 0.01857, 0.01864, 0.01877, 0.01889", \
                  "0.01838, 0.01842, 0.01851, 0.01856, 0.0187, 0.0188", \
                  "0.01896, 0.01896, 0.01911, 0.01916, 0.01924, 0.01938");
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.2043, 0.2179, 0.2446, 0.2974, 0.4018, 0.6093", \
                  "0.2139, 0.2278, 0.2546, 0.3074, 0.4118, 0.6193", \
                  "0.2361, 0.2498, 0.2765, 0.3297, 0.4339, 0.6417", \
                  "0.2813, 0.2952, 0.3221, 0.375, 0.4796, 0.6869", \
                  "0.3537, 0.3672, 0.3939, 0.4466, 0.551, 0.758");
        }
        rise_transition (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.05581, 0.07413, 0.1107, 0.1855, 0.3331, 0.6307", \
                  "0.05585, 0.07411, 0.1109, 0.1851, 0.3326, 0.6306", \
                  "0.05573, 0.0741, 0.1111, 0.1846, 0.3343, 0.6305", \
                  "0.05596, 0.07443, 0.111, 0.1854, 0.3339, 0.6314", \
                  "0.05605, 0.07441, 0.1112, 0.1856, 0.3343, 0.6294");
        }
        cell_fall (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.1753, 0.1848, 0.2027, 0.2372, 0.3042, 0.4367", \
                  "0.1847, 0.1944, 0.2123, 0.2467, 0.3137, 0.4462", \
                  "0.2093, 0.2187, 0.2366, 0.271, 0.3381, 0.4705", \
                  "0.26, 0.2696, 0.2876, 0.3221, 0.3891, 0.5216", \
                  "0.3317, 0.3413, 0.3594, 0.394, 0.461, 0.5936");
        }
        fall_transition (csc1_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.04831, 0.05908, 0.08058, 0.1239, 0.212, 0.3889", \
                  "0.04837, 0.05915, 0.08047, 0.1241, 0.212, 0.389", \
                  "0.04847, 0.05917, 0.0804, 0.1242, 0.2123, 0.3883", \
                  "0.04811, 0.05899, 0.08056, 0.1244, 0.2121, 0.3882", \
                  "0.04906, 0.0595, 0.08102, 0.1245, 0.212, 0.3887");
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (csc1_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.0241, 0.02417, 0.02429, 0.02442, 0.02453, 0.0246", \
                  "0.02392, 0.024, 0.02411, 0.02423, 0.02434, 0.02442", \
                  "0.02369, 0.02377, 0.02388, 0.024, 0.0241, 0.02418", \
                  "0.02365, 0.02372, 0.02382, 0.02395, 0.02403, 0.02413", \
                  "0.02432, 0.02444, 0.0245, 0.02455, 0.02463, 0.02469");
        }
        fall_power (csc1_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00095, 0.0019, 0.0038, 0.0076, 0.0152, 0.0304");
          values ("0.01875, 0.01879, 0.01886, 0.01896, 0.01908, 0.01921", \
                  "0.01858, 0.01862, 0.01869, 0.01878, 0.0189, 0.01903", \
                  "0.01845, 0.01849, 0.01856, 0.01865, 0.01879, 0.0189", \
                  "0.01852, 0.01854, 0.01861, 0.01871, 0.01883, 0.01894", \
                  "0.01943, 0.01946, 0.01957, 0.01973, 0.01975, 0.01988");
        }
      }
    }
  }
}
