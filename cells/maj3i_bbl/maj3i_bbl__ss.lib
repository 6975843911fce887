library (obranch_maj3i_bbl__ss) {
  comment : "obranch maj3i_bbl, characterised by ngspice on the Magic-extracted netlist with parasitic C at ss_100C_1v60; see obranch/flow/characterise.py";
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
    cell_leakage_power : 1.544;
    leakage_power () {
      when : "!A&!B&!C";
      value : 0.01597;
    }
    leakage_power () {
      when : "!A&!B&C";
      value : 0.03088;
    }
    leakage_power () {
      when : "!A&B&!C";
      value : 0.02199;
    }
    leakage_power () {
      when : "!A&B&C";
      value : 3.871;
    }
    leakage_power () {
      when : "A&!B&!C";
      value : 0.02644;
    }
    leakage_power () {
      when : "A&!B&C";
      value : 4.672;
    }
    leakage_power () {
      when : "A&B&!C";
      value : 3.069;
    }
    leakage_power () {
      when : "A&B&C";
      value : 0.6442;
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
      capacitance : 0.005065;
      rise_capacitance : 0.005066;
      fall_capacitance : 0.005064;
    }
    pin (B) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.004149;
      rise_capacitance : 0.00416;
      fall_capacitance : 0.004139;
    }
    pin (C) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.004435;
      rise_capacitance : 0.004435;
      fall_capacitance : 0.004434;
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
          values ("0.2003, 0.2414, 0.3226, 0.4833, 0.8017, 1.436", \
                  "0.2076, 0.2492, 0.3312, 0.4925, 0.8117, 1.447", \
                  "0.2276, 0.2696, 0.352, 0.5142, 0.8342, 1.47", \
                  "0.2878, 0.3291, 0.411, 0.5731, 0.8938, 1.531", \
                  "0.4168, 0.4724, 0.5685, 0.7309, 1.049, 1.685");
        }
        rise_transition (maj3i_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.197, 0.254, 0.3669, 0.5953, 1.046, 1.946", \
                  "0.1968, 0.2538, 0.3679, 0.594, 1.046, 1.945", \
                  "0.1968, 0.2538, 0.3677, 0.595, 1.045, 1.945", \
                  "0.2079, 0.26, 0.3681, 0.5955, 1.046, 1.945", \
                  "0.3024, 0.3505, 0.4369, 0.6265, 1.047, 1.945");
        }
        cell_fall (maj3i_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.07942, 0.09999, 0.141, 0.2225, 0.3858, 0.7118", \
                  "0.09091, 0.1116, 0.1526, 0.2344, 0.3976, 0.7238", \
                  "0.1144, 0.1355, 0.1766, 0.259, 0.4224, 0.7487", \
                  "0.1636, 0.1902, 0.2366, 0.3196, 0.4842, 0.8114", \
                  "0.2458, 0.2857, 0.3508, 0.4569, 0.6349, 0.9644");
        }
        fall_transition (maj3i_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.09671, 0.1243, 0.1793, 0.2886, 0.5091, 0.9467", \
                  "0.09622, 0.1238, 0.1789, 0.2889, 0.5081, 0.9463", \
                  "0.09794, 0.124, 0.1782, 0.2886, 0.5078, 0.946", \
                  "0.1222, 0.1438, 0.1899, 0.2922, 0.5076, 0.9458", \
                  "0.1813, 0.2061, 0.2548, 0.3448, 0.533, 0.9491");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B&C";
        rise_power (maj3i_bbl_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.01814, 0.01821, 0.0183, 0.0184, 0.0185, 0.01859", \
                  "0.01796, 0.01806, 0.01821, 0.01836, 0.0185, 0.01862", \
                  "0.01766, 0.0178, 0.01801, 0.0182, 0.01841, 0.01858", \
                  "0.01744, 0.01753, 0.0177, 0.01793, 0.01821, 0.01846", \
                  "0.01785, 0.01787, 0.01788, 0.01792, 0.01807, 0.0183");
        }
        fall_power (maj3i_bbl_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("-0.00046, -0.0004126, -0.0003613, -0.0003102, -0.0002622, -0.0002141", \
                  "-0.0007176, -0.0006264, -0.0005323, -0.0004478, -0.0003729, -0.0003045", \
                  "-0.001035, -0.000918, -0.0007593, -0.0006225, -0.0005028, -0.0004059", \
                  "-0.00135, -0.001249, -0.001075, -0.0008707, -0.0006818, -0.0005338", \
                  "-0.001305, -0.001298, -0.001218, -0.001072, -0.0008735, -0.0006754");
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
          values ("0.1451, 0.186, 0.266, 0.4266, 0.7468, 1.383", \
                  "0.1543, 0.1954, 0.2763, 0.437, 0.7581, 1.395", \
                  "0.1746, 0.2162, 0.2974, 0.459, 0.7804, 1.417", \
                  "0.2281, 0.2706, 0.351, 0.5122, 0.8342, 1.472", \
                  "0.3136, 0.3722, 0.4739, 0.6482, 0.9697, 1.608");
        }
        rise_transition (maj3i_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.2184, 0.2757, 0.389, 0.6179, 1.068, 1.969", \
                  "0.2177, 0.2749, 0.3894, 0.6177, 1.069, 1.969", \
                  "0.2176, 0.2736, 0.3886, 0.6175, 1.068, 1.969", \
                  "0.2374, 0.2873, 0.3921, 0.616, 1.068, 1.97", \
                  "0.3185, 0.3712, 0.4555, 0.6486, 1.073, 1.969");
        }
        cell_fall (maj3i_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.1134, 0.135, 0.177, 0.2597, 0.4235, 0.7495", \
                  "0.1246, 0.1463, 0.1886, 0.2713, 0.4351, 0.7612", \
                  "0.1508, 0.1729, 0.2154, 0.2985, 0.4622, 0.7878", \
                  "0.2188, 0.2426, 0.2854, 0.3685, 0.5325, 0.8581", \
                  "0.3315, 0.3697, 0.4347, 0.5404, 0.7099, 1.034");
        }
        fall_transition (maj3i_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.09889, 0.1265, 0.1809, 0.2909, 0.5099, 0.949", \
                  "0.09873, 0.126, 0.1811, 0.2904, 0.51, 0.9467", \
                  "0.09828, 0.1257, 0.1808, 0.29, 0.5099, 0.9472", \
                  "0.1197, 0.1427, 0.1906, 0.2919, 0.5091, 0.947", \
                  "0.1969, 0.2246, 0.2729, 0.3573, 0.5386, 0.9495");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B&!C";
        rise_power (maj3i_bbl_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.01533, 0.01541, 0.01549, 0.01557, 0.01563, 0.01568", \
                  "0.01513, 0.01524, 0.01538, 0.0155, 0.01559, 0.01566", \
                  "0.01489, 0.01501, 0.01516, 0.01534, 0.0155, 0.0156", \
                  "0.01474, 0.0148, 0.01492, 0.01511, 0.01531, 0.01548", \
                  "0.01501, 0.01497, 0.01495, 0.01499, 0.01513, 0.0153");
        }
        fall_power (maj3i_bbl_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.003653, 0.003691, 0.003749, 0.003822, 0.003907, 0.003994", \
                  "0.003501, 0.003568, 0.003659, 0.003768, 0.003882, 0.003991", \
                  "0.003251, 0.003339, 0.003476, 0.00364, 0.003815, 0.003962", \
                  "0.00289, 0.002992, 0.003166, 0.0034, 0.003659, 0.003875", \
                  "0.00281, 0.002843, 0.00296, 0.00317, 0.003448, 0.003727");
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
          values ("0.1927, 0.2331, 0.3136, 0.4735, 0.7917, 1.426", \
                  "0.2033, 0.2438, 0.3243, 0.4846, 0.8024, 1.437", \
                  "0.2256, 0.2662, 0.3469, 0.5072, 0.8254, 1.46", \
                  "0.2804, 0.3211, 0.4019, 0.5623, 0.8807, 1.516", \
                  "0.3857, 0.4384, 0.5323, 0.6982, 1.017, 1.653");
        }
        rise_transition (maj3i_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.1968, 0.2536, 0.3673, 0.5937, 1.046, 1.945", \
                  "0.1968, 0.2526, 0.3671, 0.5952, 1.045, 1.945", \
                  "0.1956, 0.2539, 0.3675, 0.5929, 1.046, 1.945", \
                  "0.2057, 0.2593, 0.3696, 0.5937, 1.045, 1.945", \
                  "0.276, 0.3256, 0.4199, 0.6192, 1.049, 1.945");
        }
        cell_fall (maj3i_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.09226, 0.1131, 0.1544, 0.2366, 0.4003, 0.7262", \
                  "0.1032, 0.124, 0.1653, 0.2475, 0.4112, 0.7371", \
                  "0.1273, 0.1481, 0.1897, 0.2719, 0.4356, 0.7614", \
                  "0.181, 0.2057, 0.25, 0.3329, 0.4972, 0.8243", \
                  "0.274, 0.3103, 0.3712, 0.4735, 0.6487, 0.9778");
        }
        fall_transition (maj3i_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.09967, 0.1267, 0.1814, 0.2907, 0.5106, 0.9484", \
                  "0.09942, 0.1268, 0.1812, 0.2907, 0.5095, 0.948", \
                  "0.1011, 0.1274, 0.1814, 0.2906, 0.5101, 0.9479", \
                  "0.1221, 0.1438, 0.1918, 0.2941, 0.5095, 0.9476", \
                  "0.184, 0.2081, 0.2544, 0.3434, 0.5344, 0.9513");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A&C";
        rise_power (maj3i_bbl_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.01765, 0.01767, 0.01772, 0.01778, 0.01785, 0.01794", \
                  "0.01759, 0.01763, 0.01768, 0.01774, 0.01782, 0.0179", \
                  "0.01752, 0.01757, 0.01763, 0.01771, 0.0178, 0.01788", \
                  "0.01744, 0.01748, 0.01754, 0.01763, 0.01774, 0.01785", \
                  "0.0176, 0.0176, 0.01761, 0.01765, 0.01772, 0.01782");
        }
        fall_power (maj3i_bbl_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.0009016, 0.0009185, 0.0009467, 0.0009825, 0.001033, 0.001095", \
                  "0.0006957, 0.0007184, 0.0007536, 0.0007982, 0.0008557, 0.0009229", \
                  "0.0005237, 0.0005605, 0.0006074, 0.0006649, 0.0007317, 0.0008056", \
                  "0.0003929, 0.0004272, 0.0004863, 0.0005584, 0.0006402, 0.00072", \
                  "0.0005076, 0.0005077, 0.0005275, 0.0005574, 0.0006173, 0.0006902");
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
          values ("0.17, 0.2102, 0.2903, 0.4503, 0.7688, 1.405", \
                  "0.1801, 0.2209, 0.301, 0.4614, 0.7805, 1.416", \
                  "0.2022, 0.2428, 0.3235, 0.4837, 0.8027, 1.438", \
                  "0.2565, 0.2972, 0.3782, 0.5389, 0.8585, 1.494", \
                  "0.3532, 0.4079, 0.5052, 0.6743, 0.9946, 1.632");
        }
        rise_transition (maj3i_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.2109, 0.2678, 0.3816, 0.6076, 1.06, 1.96", \
                  "0.2109, 0.2673, 0.3813, 0.6078, 1.059, 1.96", \
                  "0.2105, 0.2681, 0.3807, 0.6078, 1.059, 1.959", \
                  "0.2265, 0.2782, 0.3848, 0.6074, 1.059, 1.959", \
                  "0.3044, 0.3523, 0.4402, 0.6378, 1.064, 1.96");
        }
        cell_fall (maj3i_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.1066, 0.1277, 0.1695, 0.2519, 0.4158, 0.7418", \
                  "0.1175, 0.1386, 0.1805, 0.2629, 0.4268, 0.7526", \
                  "0.1417, 0.1628, 0.2046, 0.2871, 0.4512, 0.7768", \
                  "0.1985, 0.2224, 0.2654, 0.3482, 0.513, 0.8394", \
                  "0.3001, 0.3335, 0.3921, 0.4913, 0.6648, 0.9925");
        }
        fall_transition (maj3i_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.0985, 0.1261, 0.1812, 0.2907, 0.5097, 0.948", \
                  "0.09823, 0.1259, 0.1806, 0.2903, 0.5094, 0.948", \
                  "0.09916, 0.126, 0.1807, 0.2899, 0.5095, 0.9478", \
                  "0.1168, 0.1404, 0.1888, 0.2928, 0.5093, 0.948", \
                  "0.173, 0.1983, 0.2463, 0.3382, 0.5317, 0.9513");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A&!C";
        rise_power (maj3i_bbl_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.0167, 0.01672, 0.01676, 0.01681, 0.01688, 0.01693", \
                  "0.01663, 0.01666, 0.01671, 0.01677, 0.01684, 0.0169", \
                  "0.01654, 0.01659, 0.01665, 0.01673, 0.01681, 0.01688", \
                  "0.01649, 0.01652, 0.01658, 0.01666, 0.01676, 0.01684", \
                  "0.01675, 0.01671, 0.01669, 0.0167, 0.01675, 0.01681");
        }
        fall_power (maj3i_bbl_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.002424, 0.002447, 0.002487, 0.002541, 0.002611, 0.002688", \
                  "0.002226, 0.002253, 0.002296, 0.002357, 0.002434, 0.002519", \
                  "0.002067, 0.002103, 0.002156, 0.002227, 0.002311, 0.002402", \
                  "0.001942, 0.001979, 0.00204, 0.002123, 0.002217, 0.002318", \
                  "0.002027, 0.002034, 0.002063, 0.002118, 0.002195, 0.002291");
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
          values ("0.1359, 0.1775, 0.2588, 0.4197, 0.7401, 1.377", \
                  "0.1429, 0.1853, 0.2675, 0.429, 0.7506, 1.388", \
                  "0.1642, 0.2064, 0.2885, 0.4511, 0.7731, 1.412", \
                  "0.2274, 0.269, 0.3493, 0.5102, 0.8327, 1.472", \
                  "0.3297, 0.3939, 0.5004, 0.6709, 0.9895, 1.626");
        }
        rise_transition (maj3i_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.2188, 0.275, 0.3887, 0.6178, 1.068, 1.97", \
                  "0.2181, 0.2743, 0.3887, 0.6176, 1.068, 1.97", \
                  "0.2163, 0.2737, 0.3878, 0.6173, 1.068, 1.969", \
                  "0.2446, 0.2903, 0.3932, 0.6157, 1.067, 1.969", \
                  "0.3519, 0.3995, 0.4807, 0.6591, 1.072, 1.969");
        }
        cell_fall (maj3i_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.09053, 0.1121, 0.154, 0.2366, 0.4004, 0.7265", \
                  "0.1026, 0.1244, 0.1666, 0.2494, 0.4134, 0.7393", \
                  "0.1302, 0.152, 0.1941, 0.2769, 0.4406, 0.7668", \
                  "0.1956, 0.2216, 0.2653, 0.3478, 0.5115, 0.8369", \
                  "0.2961, 0.3377, 0.4068, 0.5175, 0.6895, 1.013");
        }
        fall_transition (maj3i_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.09718, 0.1248, 0.1795, 0.2893, 0.5087, 0.9474", \
                  "0.09666, 0.1241, 0.1792, 0.2888, 0.5086, 0.9471", \
                  "0.09599, 0.1231, 0.1788, 0.2889, 0.5082, 0.9464", \
                  "0.1242, 0.1444, 0.1897, 0.2906, 0.5076, 0.9456", \
                  "0.194, 0.2236, 0.2761, 0.3617, 0.5379, 0.9465");
        }
      }
      internal_power () {
        related_pin : "C";
        when : "!A&B";
        rise_power (maj3i_bbl_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.01431, 0.01444, 0.01459, 0.01472, 0.01482, 0.01488", \
                  "0.01405, 0.01424, 0.01447, 0.01467, 0.01483, 0.01493", \
                  "0.01383, 0.014, 0.01422, 0.01447, 0.01472, 0.01489", \
                  "0.01376, 0.01384, 0.01396, 0.01421, 0.01448, 0.01473", \
                  "0.01435, 0.01429, 0.01424, 0.01424, 0.01435, 0.01456");
        }
        fall_power (maj3i_bbl_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.002489, 0.002553, 0.002634, 0.002721, 0.002808, 0.002888", \
                  "0.002387, 0.002475, 0.0026, 0.002736, 0.002861, 0.002971", \
                  "0.002122, 0.002228, 0.002408, 0.002631, 0.002818, 0.002974", \
                  "0.001718, 0.001841, 0.002074, 0.002338, 0.002641, 0.002883", \
                  "0.001665, 0.001686, 0.001821, 0.002057, 0.002386, 0.002701");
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
          values ("0.1599, 0.201, 0.2825, 0.4433, 0.7626, 1.398", \
                  "0.1673, 0.2093, 0.2914, 0.453, 0.7732, 1.409", \
                  "0.1883, 0.2302, 0.3129, 0.4751, 0.7959, 1.433", \
                  "0.2523, 0.2924, 0.3728, 0.5345, 0.8557, 1.493", \
                  "0.3668, 0.4264, 0.5284, 0.6943, 1.012, 1.648");
        }
        rise_transition (maj3i_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.2044, 0.2621, 0.3769, 0.6029, 1.055, 1.956", \
                  "0.2042, 0.262, 0.3762, 0.6027, 1.056, 1.956", \
                  "0.202, 0.2608, 0.3756, 0.6042, 1.055, 1.955", \
                  "0.2217, 0.2707, 0.3767, 0.6035, 1.055, 1.956", \
                  "0.3194, 0.3713, 0.4553, 0.6426, 1.059, 1.955");
        }
        cell_fall (maj3i_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.07732, 0.09836, 0.1398, 0.2216, 0.385, 0.711", \
                  "0.0891, 0.1105, 0.1522, 0.2342, 0.3981, 0.7238", \
                  "0.1163, 0.1377, 0.1794, 0.2621, 0.4254, 0.7513", \
                  "0.1757, 0.2037, 0.2502, 0.3323, 0.4959, 0.8216", \
                  "0.2631, 0.3082, 0.3824, 0.4981, 0.674, 0.998");
        }
        fall_transition (maj3i_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.09708, 0.1245, 0.1794, 0.2888, 0.5089, 0.9469", \
                  "0.09648, 0.124, 0.1789, 0.289, 0.5089, 0.9466", \
                  "0.09805, 0.1237, 0.1783, 0.2882, 0.5082, 0.9461", \
                  "0.1321, 0.1504, 0.1939, 0.2926, 0.5072, 0.9456", \
                  "0.208, 0.2361, 0.2851, 0.3684, 0.5419, 0.9483");
        }
      }
      internal_power () {
        related_pin : "C";
        when : "A&!B";
        rise_power (maj3i_bbl_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.01532, 0.01543, 0.01556, 0.01568, 0.01579, 0.01586", \
                  "0.01513, 0.01527, 0.01545, 0.01564, 0.0158, 0.01591", \
                  "0.01487, 0.01503, 0.01523, 0.01546, 0.01569, 0.01587", \
                  "0.01477, 0.01481, 0.01497, 0.01518, 0.01546, 0.01572", \
                  "0.01522, 0.01521, 0.01518, 0.0152, 0.01532, 0.01554");
        }
        fall_power (maj3i_bbl_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.0009425, 0.001019, 0.001105, 0.001184, 0.00125, 0.001304", \
                  "0.0007774, 0.0008894, 0.001044, 0.00119, 0.001301, 0.001386", \
                  "0.0004305, 0.0005946, 0.0008229, 0.001052, 0.001249, 0.001386", \
                  "7.872e-05, 0.0002122, 0.0004501, 0.0007688, 0.001055, 0.001295", \
                  "0.0001573, 0.0001573, 0.0002629, 0.0004914, 0.0008042, 0.001106");
        }
      }
    }
  }
}
