library (obranch_maj3i_mirror__tt) {
  comment : "obranch maj3i_mirror, characterised by ngspice on the Magic-extracted netlist with parasitic C at tt_025C_1v80; see obranch/flow/characterise.py";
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
  lu_table_template (maj3i_mirror_delay_5x6) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
    index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
  }
  power_lut_template (maj3i_mirror_energy_5x6) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
    index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
  }
  cell (maj3i_mirror) {
    area : 10.95;
    cell_leakage_power : 0.2181;
    leakage_power () {
      when : "!A&!B&!C";
      value : 0.006677;
    }
    leakage_power () {
      when : "!A&!B&C";
      value : 0.01437;
    }
    leakage_power () {
      when : "!A&B&!C";
      value : 0.01187;
    }
    leakage_power () {
      when : "!A&B&C";
      value : 0.7667;
    }
    leakage_power () {
      when : "A&!B&!C";
      value : 0.006862;
    }
    leakage_power () {
      when : "A&!B&C";
      value : 0.565;
    }
    leakage_power () {
      when : "A&B&!C";
      value : 0.3466;
    }
    leakage_power () {
      when : "A&B&C";
      value : 0.02655;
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
      capacitance : 0.00419;
      rise_capacitance : 0.00419;
      fall_capacitance : 0.00419;
    }
    pin (B) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.004654;
      rise_capacitance : 0.004665;
      fall_capacitance : 0.004643;
    }
    pin (C) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.00242;
      rise_capacitance : 0.00242;
      fall_capacitance : 0.00242;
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
        cell_rise (maj3i_mirror_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.1127, 0.1435, 0.2043, 0.3248, 0.5643, 1.042", \
                  "0.1221, 0.1529, 0.2141, 0.3348, 0.5741, 1.052", \
                  "0.1432, 0.1741, 0.2353, 0.3562, 0.5963, 1.074", \
                  "0.1922, 0.2274, 0.2895, 0.4105, 0.651, 1.129", \
                  "0.2767, 0.3245, 0.4061, 0.5453, 0.789, 1.268");
        }
        rise_transition (maj3i_mirror_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.1092, 0.1527, 0.2387, 0.4098, 0.7554, 1.436", \
                  "0.1094, 0.1528, 0.2382, 0.4119, 0.7549, 1.436", \
                  "0.1108, 0.1528, 0.2393, 0.4105, 0.7534, 1.437", \
                  "0.133, 0.1708, 0.2472, 0.412, 0.7548, 1.437", \
                  "0.196, 0.2377, 0.3126, 0.4572, 0.7709, 1.437");
        }
        cell_fall (maj3i_mirror_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.04934, 0.06216, 0.08729, 0.1368, 0.2352, 0.4314", \
                  "0.05906, 0.07189, 0.09709, 0.1467, 0.2452, 0.4415", \
                  "0.07843, 0.09285, 0.1185, 0.1682, 0.2669, 0.4633", \
                  "0.1095, 0.13, 0.1642, 0.2208, 0.3211, 0.5188", \
                  "0.1452, 0.1783, 0.2315, 0.3143, 0.4422, 0.6529");
        }
        fall_transition (maj3i_mirror_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.0391, 0.05563, 0.0886, 0.154, 0.2859, 0.5493", \
                  "0.03929, 0.05563, 0.08854, 0.1542, 0.2858, 0.5488", \
                  "0.04638, 0.06046, 0.09055, 0.1544, 0.2858, 0.549", \
                  "0.07119, 0.08628, 0.1137, 0.1694, 0.2906, 0.5488", \
                  "0.1231, 0.1433, 0.1775, 0.2377, 0.3456, 0.5742");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B&C";
        rise_power (maj3i_mirror_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.01748, 0.01751, 0.01756, 0.01761, 0.01766, 0.01763", \
                  "0.01732, 0.01738, 0.01745, 0.01753, 0.0176, 0.01759", \
                  "0.01717, 0.01723, 0.01732, 0.01743, 0.01753, 0.01754", \
                  "0.01717, 0.01719, 0.01724, 0.01732, 0.01742, 0.01748", \
                  "0.01802, 0.01797, 0.01785, 0.0177, 0.01762, 0.01756");
        }
        fall_power (maj3i_mirror_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("-0.00159, -0.001578, -0.001562, -0.001543, -0.001518, -0.001484", \
                  "-0.001708, -0.001677, -0.001644, -0.001613, -0.001577, -0.001537", \
                  "-0.001851, -0.0018, -0.001739, -0.00168, -0.001624, -0.001565", \
                  "-0.001912, -0.001881, -0.001823, -0.001747, -0.001668, -0.001585", \
                  "-0.001306, -0.001409, -0.001509, -0.001541, -0.001553, -0.001508");
        }
      }
      timing () {
        related_pin : "A";
        when : "B&!C";
        sdf_cond : "B&!C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (maj3i_mirror_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.1068, 0.1372, 0.1977, 0.3179, 0.5568, 1.034", \
                  "0.1168, 0.1476, 0.2083, 0.3287, 0.568, 1.045", \
                  "0.1391, 0.1698, 0.2303, 0.3512, 0.5909, 1.069", \
                  "0.1874, 0.223, 0.2855, 0.4063, 0.6467, 1.124", \
                  "0.2673, 0.3163, 0.3993, 0.5399, 0.7844, 1.263");
        }
        rise_transition (maj3i_mirror_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.1012, 0.1448, 0.2315, 0.4034, 0.7471, 1.428", \
                  "0.1016, 0.1444, 0.2315, 0.4032, 0.7471, 1.428", \
                  "0.1035, 0.1451, 0.2308, 0.4037, 0.7471, 1.428", \
                  "0.1276, 0.1634, 0.2403, 0.4048, 0.7464, 1.428", \
                  "0.1919, 0.2334, 0.3072, 0.4492, 0.7621, 1.427");
        }
        cell_fall (maj3i_mirror_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.04869, 0.06192, 0.08766, 0.1377, 0.2366, 0.4331", \
                  "0.05799, 0.07125, 0.09694, 0.1471, 0.246, 0.4425", \
                  "0.07726, 0.09196, 0.118, 0.1682, 0.2674, 0.4643", \
                  "0.1095, 0.13, 0.164, 0.2207, 0.3217, 0.519", \
                  "0.1483, 0.1806, 0.2332, 0.3151, 0.4427, 0.6537");
        }
        fall_transition (maj3i_mirror_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.0424, 0.05892, 0.09173, 0.1574, 0.2887, 0.5518", \
                  "0.04226, 0.0585, 0.09171, 0.1573, 0.289, 0.5516", \
                  "0.04951, 0.06388, 0.09372, 0.1575, 0.2889, 0.5519", \
                  "0.07369, 0.08881, 0.1176, 0.1728, 0.2932, 0.5525", \
                  "0.126, 0.1451, 0.1798, 0.2398, 0.3489, 0.5761");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B&!C";
        rise_power (maj3i_mirror_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.01597, 0.016, 0.01605, 0.0161, 0.01614, 0.01611", \
                  "0.01586, 0.01591, 0.01598, 0.01606, 0.01611, 0.01609", \
                  "0.01576, 0.01581, 0.01589, 0.01599, 0.01607, 0.01607", \
                  "0.01579, 0.01578, 0.01583, 0.01589, 0.01599, 0.01602", \
                  "0.01661, 0.01646, 0.01632, 0.0162, 0.01612, 0.01607");
        }
        fall_power (maj3i_mirror_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("5.022e-06, 3.24e-05, 6.768e-05, 0.0001211, 0.000198, 0.0002902", \
                  "-0.0002656, -0.0002299, -0.0001829, -0.0001228, -4.374e-05, 5.184e-05", \
                  "-0.0004747, -0.0004227, -0.000353, -0.0002741, -0.0001845, -8.352e-05", \
                  "-0.0005611, -0.000529, -0.0004637, -0.0003755, -0.000272, -0.0001543", \
                  "8.276e-05, -3.472e-05, -0.0001269, -0.0001696, -0.0001645, -9.972e-05");
        }
      }
      timing () {
        related_pin : "B";
        when : "!A&C";
        sdf_cond : "!A&C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (maj3i_mirror_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.1127, 0.1444, 0.2063, 0.3275, 0.5678, 1.045", \
                  "0.1193, 0.1513, 0.2137, 0.3359, 0.5767, 1.055", \
                  "0.1408, 0.1723, 0.2344, 0.3568, 0.5987, 1.077", \
                  "0.2001, 0.2352, 0.2962, 0.4166, 0.6576, 1.136", \
                  "0.2934, 0.346, 0.4345, 0.5774, 0.8157, 1.291");
        }
        rise_transition (maj3i_mirror_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.1093, 0.1528, 0.2386, 0.4113, 0.7545, 1.436", \
                  "0.1088, 0.1525, 0.2391, 0.4102, 0.754, 1.436", \
                  "0.1103, 0.1526, 0.2384, 0.4102, 0.7538, 1.437", \
                  "0.1425, 0.176, 0.2511, 0.4135, 0.7555, 1.436", \
                  "0.2168, 0.2635, 0.3437, 0.478, 0.775, 1.436");
        }
        cell_fall (maj3i_mirror_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.04105, 0.05344, 0.07809, 0.1272, 0.2255, 0.4213", \
                  "0.05103, 0.06353, 0.08831, 0.1376, 0.236, 0.432", \
                  "0.06825, 0.08353, 0.1098, 0.1594, 0.258, 0.4543", \
                  "0.09321, 0.1163, 0.1527, 0.2111, 0.3123, 0.5097", \
                  "0.1175, 0.1552, 0.2131, 0.3001, 0.4311, 0.6434");
        }
        fall_transition (maj3i_mirror_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.03768, 0.0546, 0.08788, 0.1535, 0.2852, 0.5489", \
                  "0.03806, 0.0543, 0.08768, 0.1535, 0.2856, 0.5482", \
                  "0.04689, 0.06045, 0.0906, 0.1537, 0.2854, 0.548", \
                  "0.06901, 0.0852, 0.115, 0.1697, 0.2899, 0.5484", \
                  "0.1217, 0.1412, 0.1758, 0.2378, 0.3483, 0.5752");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A&C";
        rise_power (maj3i_mirror_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.01733, 0.01748, 0.01765, 0.0178, 0.01791, 0.01792", \
                  "0.01689, 0.01708, 0.01734, 0.01761, 0.01782, 0.01789", \
                  "0.01655, 0.01671, 0.01695, 0.01727, 0.01759, 0.01777", \
                  "0.01678, 0.01679, 0.01685, 0.01702, 0.0173, 0.01755", \
                  "0.0184, 0.01825, 0.01804, 0.0178, 0.01765, 0.01762");
        }
        fall_power (maj3i_mirror_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("-0.003111, -0.003032, -0.002965, -0.002919, -0.002889, -0.002868", \
                  "-0.003302, -0.003165, -0.003036, -0.002942, -0.002878, -0.002836", \
                  "-0.003576, -0.003418, -0.003226, -0.003062, -0.002939, -0.002853", \
                  "-0.00372, -0.003637, -0.003471, -0.003269, -0.003076, -0.002921", \
                  "-0.002814, -0.00307, -0.003227, -0.003232, -0.00312, -0.002956");
        }
      }
      timing () {
        related_pin : "B";
        when : "A&!C";
        sdf_cond : "A&!C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (maj3i_mirror_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.08253, 0.1133, 0.174, 0.2943, 0.5347, 1.012", \
                  "0.09237, 0.1233, 0.1841, 0.3051, 0.5451, 1.024", \
                  "0.1158, 0.1458, 0.2064, 0.3269, 0.5679, 1.046", \
                  "0.1599, 0.1972, 0.2621, 0.3825, 0.6223, 1.102", \
                  "0.2284, 0.2821, 0.37, 0.5141, 0.7607, 1.239");
        }
        rise_transition (maj3i_mirror_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.1052, 0.1487, 0.2357, 0.4083, 0.7524, 1.434", \
                  "0.1047, 0.1483, 0.2365, 0.4072, 0.7518, 1.434", \
                  "0.1078, 0.1492, 0.2354, 0.4084, 0.7522, 1.434", \
                  "0.1366, 0.1708, 0.2452, 0.4104, 0.7503, 1.434", \
                  "0.191, 0.2355, 0.315, 0.4565, 0.7669, 1.433");
        }
        cell_fall (maj3i_mirror_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.05031, 0.06393, 0.08976, 0.14, 0.2388, 0.4354", \
                  "0.06039, 0.07421, 0.1002, 0.1505, 0.2494, 0.4459", \
                  "0.08417, 0.09887, 0.1247, 0.1749, 0.2738, 0.4704", \
                  "0.1198, 0.1425, 0.1801, 0.2388, 0.3378, 0.5336", \
                  "0.1597, 0.1959, 0.2549, 0.3471, 0.4865, 0.6949");
        }
        fall_transition (maj3i_mirror_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.04249, 0.05903, 0.0919, 0.1573, 0.2891, 0.552", \
                  "0.04201, 0.05877, 0.09155, 0.1573, 0.289, 0.5523", \
                  "0.0516, 0.06449, 0.09365, 0.1572, 0.289, 0.5519", \
                  "0.08163, 0.09859, 0.1267, 0.1783, 0.2944, 0.5526", \
                  "0.1384, 0.1641, 0.2057, 0.2713, 0.3769, 0.5887");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A&!C";
        rise_power (maj3i_mirror_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.01335, 0.01349, 0.01364, 0.01375, 0.01382, 0.01377", \
                  "0.01311, 0.01326, 0.01345, 0.01363, 0.01375, 0.01375", \
                  "0.01297, 0.01306, 0.01322, 0.01344, 0.01362, 0.01367", \
                  "0.01307, 0.01306, 0.01311, 0.01321, 0.0134, 0.01352", \
                  "0.01405, 0.01386, 0.01368, 0.01353, 0.01345, 0.01344");
        }
        fall_power (maj3i_mirror_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.001697, 0.001749, 0.001818, 0.001897, 0.001988, 0.002086", \
                  "0.001413, 0.001504, 0.001634, 0.001774, 0.001906, 0.00203", \
                  "0.001008, 0.001144, 0.00135, 0.001581, 0.00179, 0.001967", \
                  "0.0007511, 0.0008618, 0.001022, 0.001296, 0.001604, 0.001875", \
                  "0.001455, 0.001278, 0.001284, 0.001332, 0.001553, 0.001831");
        }
      }
      timing () {
        related_pin : "C";
        when : "!A&B";
        sdf_cond : "!A&B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (maj3i_mirror_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.09165, 0.1227, 0.1837, 0.3046, 0.544, 1.021", \
                  "0.09946, 0.1308, 0.1921, 0.3134, 0.5529, 1.03", \
                  "0.1225, 0.1532, 0.214, 0.3351, 0.5759, 1.053", \
                  "0.1792, 0.2159, 0.2773, 0.3963, 0.6354, 1.114", \
                  "0.2632, 0.3186, 0.4112, 0.5571, 0.7953, 1.269");
        }
        rise_transition (maj3i_mirror_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.1015, 0.1448, 0.2311, 0.4045, 0.7461, 1.428", \
                  "0.1015, 0.1448, 0.2311, 0.4043, 0.7472, 1.427", \
                  "0.1043, 0.1444, 0.2308, 0.4039, 0.7459, 1.427", \
                  "0.1411, 0.1741, 0.2467, 0.4049, 0.7473, 1.428", \
                  "0.2133, 0.2613, 0.3416, 0.4763, 0.77, 1.428");
        }
        cell_fall (maj3i_mirror_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.03617, 0.04889, 0.07361, 0.1227, 0.221, 0.4172", \
                  "0.04648, 0.05924, 0.08394, 0.1333, 0.2315, 0.4274", \
                  "0.06548, 0.08227, 0.1087, 0.1581, 0.2562, 0.4518", \
                  "0.08977, 0.1165, 0.1582, 0.221, 0.3204, 0.5159", \
                  "0.1134, 0.1548, 0.2204, 0.3198, 0.4653, 0.6772");
        }
        fall_transition (maj3i_mirror_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.03929, 0.05581, 0.08865, 0.1547, 0.286, 0.5499", \
                  "0.0409, 0.05621, 0.08873, 0.1547, 0.2864, 0.5498", \
                  "0.0563, 0.06778, 0.09447, 0.1552, 0.2862, 0.5488", \
                  "0.09122, 0.1067, 0.1334, 0.1823, 0.2945, 0.5495", \
                  "0.1572, 0.1803, 0.2181, 0.2815, 0.3832, 0.5913");
        }
      }
      internal_power () {
        related_pin : "C";
        when : "!A&B";
        rise_power (maj3i_mirror_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.01127, 0.01138, 0.01149, 0.01159, 0.01165, 0.01161", \
                  "0.01102, 0.01115, 0.0113, 0.01147, 0.01158, 0.01159", \
                  "0.01087, 0.01093, 0.01107, 0.01126, 0.01143, 0.0115", \
                  "0.01125, 0.01121, 0.01116, 0.01121, 0.01131, 0.01138", \
                  "0.013, 0.01283, 0.01251, 0.01215, 0.01184, 0.01163");
        }
        fall_power (maj3i_mirror_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("3.362e-05, 0.0001166, 0.0001899, 0.0002378, 0.0002684, 0.000288", \
                  "-0.0001265, 9.648e-06, 0.0001488, 0.0002444, 0.0003094, 0.0003506", \
                  "-0.0003125, -0.0001743, 5.148e-06, 0.0001535, 0.0002776, 0.0003613", \
                  "-0.0002947, -0.0002616, -0.000151, 1.08e-05, 0.0001919, 0.000326", \
                  "0.0009499, 0.0006205, 0.0004046, 0.0002655, 0.0002975, 0.0003919");
        }
      }
      timing () {
        related_pin : "C";
        when : "A&!B";
        sdf_cond : "A&!B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (maj3i_mirror_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.07326, 0.1044, 0.1653, 0.2859, 0.526, 1.004", \
                  "0.08125, 0.1126, 0.1737, 0.295, 0.5353, 1.014", \
                  "0.1052, 0.1352, 0.196, 0.3168, 0.5582, 1.037", \
                  "0.1549, 0.1951, 0.2595, 0.3786, 0.6178, 1.097", \
                  "0.2274, 0.2878, 0.3857, 0.5373, 0.7779, 1.252");
        }
        rise_transition (maj3i_mirror_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.1094, 0.1535, 0.2395, 0.4107, 0.7539, 1.435", \
                  "0.109, 0.1534, 0.2396, 0.4098, 0.7523, 1.436", \
                  "0.1168, 0.1553, 0.2387, 0.4098, 0.7524, 1.435", \
                  "0.1599, 0.1909, 0.2588, 0.4143, 0.752, 1.435", \
                  "0.24, 0.2851, 0.3602, 0.4913, 0.7805, 1.435");
        }
        cell_fall (maj3i_mirror_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.04372, 0.05673, 0.08191, 0.1314, 0.2298, 0.4261", \
                  "0.05402, 0.06717, 0.09231, 0.142, 0.2402, 0.4362", \
                  "0.0766, 0.09164, 0.1172, 0.1667, 0.2649, 0.4608", \
                  "0.1079, 0.1319, 0.1705, 0.2306, 0.3292, 0.5244", \
                  "0.142, 0.1794, 0.2403, 0.3348, 0.4765, 0.6859");
        }
        fall_transition (maj3i_mirror_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.03915, 0.05555, 0.08857, 0.1542, 0.2857, 0.5491", \
                  "0.03943, 0.05538, 0.08853, 0.1541, 0.2858, 0.5493", \
                  "0.05134, 0.0639, 0.09211, 0.1541, 0.2858, 0.549", \
                  "0.08189, 0.09936, 0.1283, 0.1782, 0.2924, 0.5489", \
                  "0.1404, 0.166, 0.2094, 0.274, 0.3791, 0.5888");
        }
      }
      internal_power () {
        related_pin : "C";
        when : "A&!B";
        rise_power (maj3i_mirror_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.009898, 0.01006, 0.01021, 0.01032, 0.01037, 0.01031", \
                  "0.009642, 0.009802, 0.01, 0.01018, 0.0103, 0.01028", \
                  "0.009552, 0.009629, 0.009767, 0.009968, 0.01014, 0.0102", \
                  "0.01006, 0.009972, 0.009903, 0.009914, 0.01002, 0.01008", \
                  "0.012, 0.01172, 0.01135, 0.01094, 0.01059, 0.01035");
        }
        fall_power (maj3i_mirror_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.001876, 0.001936, 0.002001, 0.002056, 0.002105, 0.002147", \
                  "0.001782, 0.001865, 0.001975, 0.002068, 0.002149, 0.002209", \
                  "0.001588, 0.001692, 0.001835, 0.001988, 0.002119, 0.002222", \
                  "0.001555, 0.001604, 0.001695, 0.001854, 0.002038, 0.002198", \
                  "0.002569, 0.002308, 0.002134, 0.002085, 0.002144, 0.002252");
        }
      }
    }
  }
}
