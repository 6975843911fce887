library (obranch_csc1__tt) {
  comment : "obranch csc1, characterised by ngspice on the Magic-extracted netlist with parasitic C at tt_025C_1v80; see obranch/flow/characterise.py";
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
  lu_table_template (csc1_delay_5x6) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
    index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
  }
  power_lut_template (csc1_energy_5x6) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
    index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
  }
  cell (csc1) {
    area : 14.08;
    dont_use : true;
    cell_leakage_power : 0.3282;
    leakage_power () {
      when : "!A0&!A1&!B0&!B1&!CI";
      value : 0.009851;
    }
    leakage_power () {
      when : "!A0&!A1&!B0&!B1&CI";
      value : 0.01477;
    }
    leakage_power () {
      when : "!A0&!A1&!B0&B1&!CI";
      value : 0.009851;
    }
    leakage_power () {
      when : "!A0&!A1&!B0&B1&CI";
      value : 0.01478;
    }
    leakage_power () {
      when : "!A0&!A1&B0&B1&!CI";
      value : 0.009868;
    }
    leakage_power () {
      when : "!A0&!A1&B0&B1&CI";
      value : 0.0148;
    }
    leakage_power () {
      when : "!A0&A1&!B0&!B1&!CI";
      value : 0.01479;
    }
    leakage_power () {
      when : "!A0&A1&!B0&!B1&CI";
      value : 0.0244;
    }
    leakage_power () {
      when : "!A0&A1&!B0&B1&!CI";
      value : 0.0148;
    }
    leakage_power () {
      when : "!A0&A1&!B0&B1&CI";
      value : 0.9484;
    }
    leakage_power () {
      when : "!A0&A1&B0&B1&!CI";
      value : 0.7359;
    }
    leakage_power () {
      when : "!A0&A1&B0&B1&CI";
      value : 0.5765;
    }
    leakage_power () {
      when : "A0&A1&!B0&!B1&!CI";
      value : 0.9484;
    }
    leakage_power () {
      when : "A0&A1&!B0&!B1&CI";
      value : 0.7777;
    }
    leakage_power () {
      when : "A0&A1&!B0&B1&!CI";
      value : 0.576;
    }
    leakage_power () {
      when : "A0&A1&!B0&B1&CI";
      value : 0.4054;
    }
    leakage_power () {
      when : "A0&A1&B0&B1&!CI";
      value : 0.4086;
    }
    leakage_power () {
      when : "A0&A1&B0&B1&CI";
      value : 0.4027;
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
      capacitance : 0.004388;
      rise_capacitance : 0.004388;
      fall_capacitance : 0.004388;
    }
    pin (A1) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.003502;
      rise_capacitance : 0.003502;
      fall_capacitance : 0.003502;
    }
    pin (B0) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.002078;
      rise_capacitance : 0.002078;
      fall_capacitance : 0.002078;
    }
    pin (B1) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.002096;
      rise_capacitance : 0.002096;
      fall_capacitance : 0.002096;
    }
    pin (CI) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.002154;
      rise_capacitance : 0.002154;
      fall_capacitance : 0.002154;
    }
    pin (Y) {
      direction : output;
      function : "!(A0|(A1&(B0|(B1&CI))))";
      related_power_pin : vdd;
      related_ground_pin : vss;
      max_capacitance : 0.0512;
      timing () {
        related_pin : "A0";
        when : "A1&!B0&!B1&!CI";
        sdf_cond : "A1&!B0&!B1&!CI";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.07372, 0.08734, 0.1144, 0.1676, 0.2736, 0.4851", \
                  "0.08219, 0.09606, 0.1231, 0.1768, 0.2829, 0.4943", \
                  "0.1045, 0.1183, 0.1452, 0.1988, 0.3052, 0.5164", \
                  "0.1433, 0.1634, 0.1985, 0.2574, 0.3632, 0.5748", \
                  "0.1923, 0.223, 0.2758, 0.3632, 0.502, 0.7225");
        }
        rise_transition (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.07485, 0.09372, 0.1311, 0.2068, 0.3573, 0.6572", \
                  "0.07478, 0.09373, 0.1314, 0.2061, 0.3574, 0.6591", \
                  "0.08208, 0.09835, 0.1332, 0.2067, 0.3579, 0.6587", \
                  "0.1195, 0.1356, 0.165, 0.2247, 0.3621, 0.6584", \
                  "0.1886, 0.2115, 0.2496, 0.319, 0.4394, 0.6908");
        }
        cell_fall (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.05273, 0.06147, 0.07853, 0.1121, 0.1784, 0.3103", \
                  "0.06287, 0.07182, 0.08904, 0.1228, 0.1891, 0.3213", \
                  "0.08711, 0.09691, 0.1144, 0.1482, 0.2148, 0.3471", \
                  "0.1266, 0.1423, 0.1692, 0.2132, 0.2826, 0.4146", \
                  "0.181, 0.2052, 0.2472, 0.3167, 0.425, 0.5863");
        }
        fall_transition (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.04458, 0.05552, 0.07707, 0.1204, 0.2074, 0.3808", \
                  "0.04445, 0.05533, 0.07716, 0.1204, 0.2073, 0.381", \
                  "0.05413, 0.06272, 0.0811, 0.1213, 0.2073, 0.381", \
                  "0.09155, 0.1015, 0.1195, 0.1505, 0.22, 0.3822", \
                  "0.1562, 0.172, 0.1993, 0.2464, 0.3178, 0.4436");
        }
      }
      internal_power () {
        related_pin : "A0";
        when : "A1&!B0&!B1&!CI";
        rise_power (csc1_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.01852, 0.0186, 0.01869, 0.0188, 0.01888, 0.01895", \
                  "0.01825, 0.01834, 0.01847, 0.01863, 0.01877, 0.01889", \
                  "0.01806, 0.01812, 0.01824, 0.0184, 0.01859, 0.01876", \
                  "0.01833, 0.01832, 0.01831, 0.01834, 0.01845, 0.01861", \
                  "0.01992, 0.01981, 0.0196, 0.01934, 0.01908, 0.01891");
        }
        fall_power (csc1_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.001615, 0.001704, 0.001807, 0.001907, 0.001992, 0.002057", \
                  "0.001152, 0.001303, 0.001507, 0.001715, 0.001905, 0.002032", \
                  "0.0005901, 0.0007514, 0.0009965, 0.001308, 0.001631, 0.001879", \
                  "0.0003318, 0.0004117, 0.0005616, 0.0008231, 0.001206, 0.001563", \
                  "0.001503, 0.001361, 0.001205, 0.001091, 0.001151, 0.001384");
        }
      }
      timing () {
        related_pin : "A0";
        when : "A1&!B0&!B1&CI";
        sdf_cond : "A1&!B0&!B1&CI";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.1261, 0.1488, 0.1935, 0.2817, 0.4568, 0.8043", \
                  "0.134, 0.1567, 0.2018, 0.2902, 0.4658, 0.8138", \
                  "0.1561, 0.1789, 0.2237, 0.3123, 0.4879, 0.8363", \
                  "0.2182, 0.2425, 0.2868, 0.3738, 0.5484, 0.8963", \
                  "0.3172, 0.3542, 0.4199, 0.5298, 0.7085, 1.053");
        }
        rise_transition (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.1325, 0.1636, 0.2264, 0.3517, 0.6025, 1.097", \
                  "0.1318, 0.1627, 0.2255, 0.3507, 0.6018, 1.098", \
                  "0.1329, 0.1634, 0.2265, 0.3519, 0.6007, 1.098", \
                  "0.1649, 0.1882, 0.242, 0.3576, 0.6026, 1.098", \
                  "0.2522, 0.2836, 0.3387, 0.4362, 0.6422, 1.103");
        }
        cell_fall (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.04203, 0.05056, 0.0673, 0.1003, 0.1664, 0.2982", \
                  "0.053, 0.06162, 0.07843, 0.1116, 0.1776, 0.3092", \
                  "0.07547, 0.08643, 0.1046, 0.1378, 0.2036, 0.3349", \
                  "0.1074, 0.1251, 0.1548, 0.2014, 0.272, 0.4035", \
                  "0.1457, 0.1738, 0.221, 0.296, 0.4093, 0.5743");
        }
        fall_transition (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.04428, 0.05575, 0.07827, 0.1223, 0.2095, 0.3836", \
                  "0.04502, 0.05575, 0.07801, 0.122, 0.2093, 0.3831", \
                  "0.05962, 0.06711, 0.08473, 0.1241, 0.2093, 0.383", \
                  "0.1021, 0.1117, 0.1277, 0.1571, 0.2253, 0.3853", \
                  "0.1795, 0.1931, 0.2176, 0.2607, 0.3302, 0.4521");
        }
      }
      internal_power () {
        related_pin : "A0";
        when : "A1&!B0&!B1&CI";
        rise_power (csc1_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.02051, 0.02058, 0.02067, 0.02078, 0.02089, 0.02099", \
                  "0.0203, 0.02038, 0.02049, 0.02065, 0.02079, 0.02093", \
                  "0.02014, 0.02021, 0.02031, 0.02045, 0.02064, 0.02083", \
                  "0.02037, 0.02041, 0.02037, 0.02042, 0.02051, 0.02069", \
                  "0.02174, 0.0217, 0.02153, 0.02127, 0.02107, 0.02094");
        }
        fall_power (csc1_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("-0.0008439, -0.0007764, -0.0007005, -0.0006206, -0.0005576, -0.0005099", \
                  "-0.00129, -0.001189, -0.00105, -0.0009099, -0.0007929, -0.000704", \
                  "-0.001711, -0.001594, -0.001417, -0.001217, -0.001037, -0.0009023", \
                  "-0.001911, -0.001835, -0.001725, -0.00153, -0.001256, -0.001103", \
                  "-0.001046, -0.001225, -0.00137, -0.001412, -0.001329, -0.001172");
        }
      }
      timing () {
        related_pin : "A0";
        when : "A1&!B0&B1&!CI";
        sdf_cond : "A1&!B0&B1&!CI";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.1594, 0.1939, 0.2618, 0.3971, 0.6665, 1.201", \
                  "0.1663, 0.2012, 0.2693, 0.4052, 0.6753, 1.21", \
                  "0.1869, 0.2212, 0.2891, 0.4244, 0.6951, 1.231", \
                  "0.2422, 0.2762, 0.3432, 0.4777, 0.7474, 1.283", \
                  "0.3334, 0.381, 0.4646, 0.614, 0.8821, 1.416");
        }
        rise_transition (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.2097, 0.2572, 0.3534, 0.5415, 0.9168, 1.667", \
                  "0.209, 0.2578, 0.3531, 0.5393, 0.9166, 1.668", \
                  "0.2083, 0.2557, 0.3518, 0.5413, 0.9179, 1.668", \
                  "0.228, 0.2683, 0.3565, 0.5401, 0.9168, 1.667", \
                  "0.2944, 0.3397, 0.4196, 0.5796, 0.9277, 1.666");
        }
        cell_fall (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.05359, 0.06249, 0.0795, 0.1129, 0.1789, 0.3104", \
                  "0.06455, 0.07347, 0.09075, 0.1243, 0.1905, 0.3219", \
                  "0.09015, 0.09988, 0.117, 0.1507, 0.2169, 0.3482", \
                  "0.1309, 0.1463, 0.1734, 0.2167, 0.2854, 0.4166", \
                  "0.1804, 0.2057, 0.2493, 0.3196, 0.4279, 0.5879");
        }
        fall_transition (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.0445, 0.0555, 0.07707, 0.1204, 0.2074, 0.3814", \
                  "0.04434, 0.05536, 0.07705, 0.1204, 0.2072, 0.3812", \
                  "0.05277, 0.06145, 0.08022, 0.1208, 0.2073, 0.3813", \
                  "0.08787, 0.09826, 0.116, 0.1483, 0.2192, 0.3819", \
                  "0.154, 0.1697, 0.197, 0.2435, 0.316, 0.4423");
        }
      }
      internal_power () {
        related_pin : "A0";
        when : "A1&!B0&B1&!CI";
        rise_power (csc1_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.0184, 0.01847, 0.01857, 0.01865, 0.01865, 0.0185", \
                  "0.01817, 0.01825, 0.01837, 0.0185, 0.01856, 0.01845", \
                  "0.01798, 0.01804, 0.01814, 0.0183, 0.0184, 0.01835", \
                  "0.01793, 0.01796, 0.018, 0.01808, 0.01818, 0.01819", \
                  "0.01853, 0.01851, 0.01839, 0.01829, 0.01823, 0.01813");
        }
        fall_power (csc1_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.002439, 0.002483, 0.002547, 0.002622, 0.0027, 0.002772", \
                  "0.002198, 0.002276, 0.002399, 0.002538, 0.00267, 0.00278", \
                  "0.001781, 0.001888, 0.002088, 0.002321, 0.002551, 0.002741", \
                  "0.001352, 0.001533, 0.001659, 0.001958, 0.002311, 0.002618", \
                  "0.00158, 0.001526, 0.001574, 0.001756, 0.002084, 0.002495");
        }
      }
      timing () {
        related_pin : "A1";
        when : "!A0&!B0&B1&CI";
        sdf_cond : "!A0&!B0&B1&CI";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.05533, 0.066, 0.08733, 0.1289, 0.2117, 0.3768", \
                  "0.06647, 0.07728, 0.09862, 0.1405, 0.2235, 0.3887", \
                  "0.09377, 0.1049, 0.126, 0.1679, 0.2512, 0.4163", \
                  "0.1402, 0.1586, 0.19, 0.2397, 0.3227, 0.4876", \
                  "0.2016, 0.232, 0.2835, 0.3656, 0.4894, 0.67");
        }
        rise_transition (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.06372, 0.0794, 0.1106, 0.1729, 0.2956, 0.5432", \
                  "0.06375, 0.07949, 0.1106, 0.173, 0.2968, 0.5435", \
                  "0.0748, 0.08713, 0.1144, 0.1733, 0.2962, 0.5436", \
                  "0.1226, 0.1344, 0.1545, 0.1994, 0.3051, 0.5418", \
                  "0.2109, 0.2301, 0.2613, 0.3154, 0.4018, 0.5902");
        }
        cell_fall (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.1032, 0.1237, 0.164, 0.2439, 0.4029, 0.7192", \
                  "0.1122, 0.1327, 0.1732, 0.2533, 0.4124, 0.7288", \
                  "0.1323, 0.1532, 0.1936, 0.2739, 0.4336, 0.7499", \
                  "0.1789, 0.2025, 0.2467, 0.3264, 0.4869, 0.8046", \
                  "0.2533, 0.2876, 0.3474, 0.4476, 0.6191, 0.9392");
        }
        fall_transition (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.1118, 0.1387, 0.1921, 0.2981, 0.5127, 0.9388", \
                  "0.112, 0.1383, 0.1919, 0.2981, 0.5127, 0.9393", \
                  "0.1131, 0.1391, 0.1915, 0.2985, 0.5121, 0.9387", \
                  "0.1357, 0.1573, 0.2037, 0.3025, 0.5112, 0.939", \
                  "0.1912, 0.2191, 0.2664, 0.3605, 0.5421, 0.9446");
        }
      }
      internal_power () {
        related_pin : "A1";
        when : "!A0&!B0&B1&CI";
        rise_power (csc1_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.016, 0.01608, 0.01616, 0.01625, 0.01633, 0.0164", \
                  "0.01579, 0.01591, 0.01604, 0.01617, 0.01631, 0.0164", \
                  "0.01554, 0.01566, 0.01582, 0.016, 0.01619, 0.01635", \
                  "0.01567, 0.01569, 0.01579, 0.01588, 0.01606, 0.01625", \
                  "0.01701, 0.01693, 0.0168, 0.01658, 0.01645, 0.01641");
        }
        fall_power (csc1_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.003249, 0.00329, 0.003334, 0.003386, 0.003436, 0.003478", \
                  "0.00308, 0.003133, 0.003214, 0.003301, 0.00338, 0.003447", \
                  "0.002839, 0.002893, 0.003009, 0.003138, 0.00327, 0.003386", \
                  "0.002648, 0.002705, 0.002767, 0.00293, 0.003081, 0.003252", \
                  "0.003025, 0.002952, 0.002915, 0.002931, 0.003029, 0.003132");
        }
      }
      timing () {
        related_pin : "A1";
        when : "!A0&B0&B1&!CI";
        sdf_cond : "!A0&B0&B1&!CI";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.04691, 0.05739, 0.07834, 0.1198, 0.2026, 0.3679", \
                  "0.05817, 0.06887, 0.08985, 0.1315, 0.2143, 0.3795", \
                  "0.08447, 0.09656, 0.1176, 0.159, 0.2418, 0.4071", \
                  "0.1264, 0.1462, 0.1792, 0.2307, 0.314, 0.4791", \
                  "0.1823, 0.214, 0.2678, 0.3529, 0.4792, 0.6616");
        }
        rise_transition (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.07538, 0.09181, 0.1245, 0.1882, 0.3138, 0.5596", \
                  "0.07646, 0.09201, 0.1244, 0.1885, 0.3133, 0.5609", \
                  "0.09146, 0.1035, 0.1305, 0.1894, 0.314, 0.5606", \
                  "0.1481, 0.1581, 0.1758, 0.2195, 0.3252, 0.5611", \
                  "0.2544, 0.2681, 0.2961, 0.3442, 0.4256, 0.6104");
        }
        cell_fall (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.09533, 0.1106, 0.1403, 0.1975, 0.3102, 0.5333", \
                  "0.1053, 0.1206, 0.1502, 0.2076, 0.3203, 0.5433", \
                  "0.1293, 0.1447, 0.1744, 0.2317, 0.3443, 0.5672", \
                  "0.1889, 0.2065, 0.2386, 0.2958, 0.408, 0.6302", \
                  "0.2738, 0.3022, 0.3513, 0.4342, 0.5684, 0.7912");
        }
        fall_transition (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.09083, 0.1097, 0.1469, 0.2213, 0.3703, 0.668", \
                  "0.09074, 0.1094, 0.1468, 0.2216, 0.3701, 0.6679", \
                  "0.09181, 0.1095, 0.1464, 0.2213, 0.3702, 0.6687", \
                  "0.1217, 0.1375, 0.1667, 0.2319, 0.3716, 0.6681", \
                  "0.1962, 0.2178, 0.2548, 0.3187, 0.4334, 0.6899");
        }
      }
      internal_power () {
        related_pin : "A1";
        when : "!A0&B0&B1&!CI";
        rise_power (csc1_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.0163, 0.01637, 0.01645, 0.01654, 0.01661, 0.01668", \
                  "0.01612, 0.0162, 0.01631, 0.01644, 0.01655, 0.01665", \
                  "0.01606, 0.01608, 0.01617, 0.01631, 0.01646, 0.01658", \
                  "0.0165, 0.01646, 0.01636, 0.01636, 0.01642, 0.01653", \
                  "0.01824, 0.01802, 0.0177, 0.01739, 0.01708, 0.01688");
        }
        fall_power (csc1_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.006727, 0.006769, 0.006831, 0.006915, 0.007008, 0.0071", \
                  "0.006601, 0.006648, 0.006731, 0.00684, 0.006959, 0.007074", \
                  "0.006436, 0.006484, 0.006573, 0.006721, 0.00687, 0.007019", \
                  "0.00635, 0.006391, 0.006436, 0.006567, 0.006746, 0.006936", \
                  "0.006928, 0.006868, 0.006829, 0.00679, 0.006832, 0.006932");
        }
      }
      timing () {
        related_pin : "A1";
        when : "!A0&B0&B1&CI";
        sdf_cond : "!A0&B0&B1&CI";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.0541, 0.06482, 0.08605, 0.1278, 0.2106, 0.3759", \
                  "0.06474, 0.07546, 0.09683, 0.1389, 0.2221, 0.3874", \
                  "0.09207, 0.1033, 0.1242, 0.166, 0.2491, 0.4147", \
                  "0.1404, 0.1585, 0.1892, 0.2385, 0.321, 0.486", \
                  "0.2109, 0.2397, 0.289, 0.3689, 0.4905, 0.6697");
        }
        rise_transition (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.06395, 0.07962, 0.1109, 0.1731, 0.2965, 0.543", \
                  "0.06411, 0.07981, 0.1108, 0.1732, 0.2976, 0.541", \
                  "0.07663, 0.0886, 0.1151, 0.1736, 0.2957, 0.5423", \
                  "0.1229, 0.1346, 0.1559, 0.2001, 0.3048, 0.5429", \
                  "0.2029, 0.2221, 0.2558, 0.3116, 0.4007, 0.591");
        }
        cell_fall (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.04875, 0.05734, 0.07421, 0.1072, 0.1728, 0.3034", \
                  "0.05841, 0.06701, 0.08393, 0.1171, 0.1827, 0.3133", \
                  "0.07926, 0.08933, 0.1071, 0.1403, 0.2059, 0.3366", \
                  "0.1107, 0.1258, 0.152, 0.1952, 0.266, 0.3967", \
                  "0.1459, 0.1696, 0.2104, 0.2769, 0.3813, 0.5421");
        }
        fall_transition (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.04306, 0.05415, 0.07607, 0.1197, 0.2071, 0.3828", \
                  "0.04341, 0.05415, 0.07593, 0.1197, 0.2073, 0.3827", \
                  "0.05357, 0.06251, 0.08133, 0.1213, 0.2071, 0.3828", \
                  "0.08299, 0.09354, 0.1137, 0.1488, 0.2219, 0.3847", \
                  "0.1411, 0.1548, 0.1817, 0.2292, 0.3047, 0.4453");
        }
      }
      internal_power () {
        related_pin : "A1";
        when : "!A0&B0&B1&CI";
        rise_power (csc1_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.0156, 0.01571, 0.01583, 0.01595, 0.01605, 0.01612", \
                  "0.01527, 0.01541, 0.01556, 0.01573, 0.0159, 0.01604", \
                  "0.01514, 0.01522, 0.01528, 0.01547, 0.01568, 0.01588", \
                  "0.01576, 0.01566, 0.01557, 0.01554, 0.0156, 0.01575", \
                  "0.01813, 0.01791, 0.01755, 0.01711, 0.01672, 0.01632");
        }
        fall_power (csc1_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.003249, 0.003288, 0.00334, 0.003397, 0.003451, 0.003497", \
                  "0.003077, 0.003139, 0.003219, 0.003304, 0.003389, 0.003456", \
                  "0.002871, 0.002935, 0.003036, 0.003159, 0.003286, 0.003388", \
                  "0.002853, 0.002865, 0.002915, 0.003018, 0.003154, 0.003289", \
                  "0.003999, 0.003776, 0.003594, 0.00343, 0.003353, 0.003388");
        }
      }
      timing () {
        related_pin : "B0";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.1709, 0.2046, 0.272, 0.4065, 0.675, 1.21", \
                  "0.1803, 0.2145, 0.2816, 0.4167, 0.6858, 1.22", \
                  "0.1989, 0.2329, 0.3011, 0.4358, 0.7051, 1.24", \
                  "0.242, 0.2765, 0.3437, 0.4789, 0.7484, 1.284", \
                  "0.3132, 0.356, 0.436, 0.5815, 0.8512, 1.387");
        }
        rise_transition (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.2131, 0.2616, 0.355, 0.5431, 0.9206, 1.67", \
                  "0.2127, 0.2615, 0.3553, 0.5452, 0.9208, 1.67", \
                  "0.2143, 0.2619, 0.3546, 0.5429, 0.9207, 1.67", \
                  "0.2269, 0.2711, 0.3602, 0.5457, 0.9211, 1.67", \
                  "0.2875, 0.3273, 0.4064, 0.5768, 0.9302, 1.671");
        }
        cell_fall (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.09668, 0.1118, 0.1411, 0.1983, 0.3104, 0.5323", \
                  "0.1055, 0.1207, 0.1502, 0.2072, 0.3194, 0.5415", \
                  "0.1264, 0.1413, 0.171, 0.2279, 0.3407, 0.5629", \
                  "0.1737, 0.1907, 0.2225, 0.281, 0.3939, 0.6171", \
                  "0.2501, 0.2748, 0.3192, 0.3935, 0.5218, 0.7502");
        }
        fall_transition (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.09081, 0.1097, 0.1468, 0.2213, 0.37, 0.6686", \
                  "0.09106, 0.1096, 0.1469, 0.2212, 0.3703, 0.6679", \
                  "0.09193, 0.1102, 0.147, 0.221, 0.3702, 0.6674", \
                  "0.1106, 0.1266, 0.1596, 0.228, 0.3715, 0.6679", \
                  "0.1678, 0.186, 0.2194, 0.2861, 0.4129, 0.683");
        }
      }
      internal_power () {
        related_pin : "B0";
        rise_power (csc1_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.01747, 0.01749, 0.01752, 0.01753, 0.01749, 0.01732", \
                  "0.0174, 0.01743, 0.01747, 0.0175, 0.01747, 0.01731", \
                  "0.01733, 0.01736, 0.0174, 0.01745, 0.01745, 0.01731", \
                  "0.0173, 0.01732, 0.01735, 0.0174, 0.01742, 0.01731", \
                  "0.01764, 0.01761, 0.01756, 0.01752, 0.0175, 0.01739");
        }
        fall_power (csc1_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.006773, 0.006791, 0.006825, 0.006877, 0.006945, 0.007027", \
                  "0.006662, 0.006683, 0.006721, 0.006777, 0.006851, 0.006936", \
                  "0.006561, 0.00659, 0.006633, 0.006701, 0.006787, 0.006886", \
                  "0.006502, 0.006528, 0.00657, 0.006652, 0.006757, 0.006882", \
                  "0.006809, 0.006792, 0.006758, 0.006786, 0.006869, 0.00697");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.1288, 0.1511, 0.1952, 0.2831, 0.4575, 0.805", \
                  "0.1387, 0.1611, 0.2053, 0.2932, 0.4679, 0.8154", \
                  "0.1608, 0.1828, 0.2273, 0.3152, 0.4901, 0.8376", \
                  "0.2129, 0.2369, 0.2826, 0.3702, 0.5454, 0.8932", \
                  "0.2999, 0.334, 0.3947, 0.4996, 0.6827, 1.031");
        }
        rise_transition (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.132, 0.1636, 0.2263, 0.3524, 0.6032, 1.097", \
                  "0.1321, 0.1634, 0.2263, 0.352, 0.6029, 1.098", \
                  "0.1325, 0.1634, 0.2261, 0.3507, 0.6001, 1.098", \
                  "0.1528, 0.1786, 0.2351, 0.3533, 0.6023, 1.099", \
                  "0.2206, 0.2468, 0.3024, 0.4039, 0.6257, 1.102");
        }
        cell_fall (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.1081, 0.1283, 0.1684, 0.248, 0.4069, 0.7232", \
                  "0.1157, 0.136, 0.176, 0.2561, 0.4152, 0.731", \
                  "0.1319, 0.1519, 0.1922, 0.2724, 0.4321, 0.7482", \
                  "0.1664, 0.1888, 0.2312, 0.3125, 0.4725, 0.7893", \
                  "0.2236, 0.254, 0.3066, 0.4002, 0.5707, 0.8908");
        }
        fall_transition (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.1135, 0.1404, 0.1932, 0.299, 0.5132, 0.9392", \
                  "0.1129, 0.1402, 0.1928, 0.3001, 0.5135, 0.9393", \
                  "0.1147, 0.1406, 0.193, 0.3, 0.5136, 0.9398", \
                  "0.1307, 0.1532, 0.2023, 0.3039, 0.5124, 0.9391", \
                  "0.1812, 0.2028, 0.2489, 0.3433, 0.5353, 0.9461");
        }
      }
      internal_power () {
        related_pin : "B1";
        rise_power (csc1_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.01794, 0.01795, 0.01798, 0.01803, 0.01808, 0.01814", \
                  "0.01789, 0.01791, 0.01794, 0.01799, 0.01805, 0.01812", \
                  "0.01782, 0.01785, 0.01789, 0.01795, 0.01802, 0.01809", \
                  "0.01781, 0.01782, 0.01785, 0.01791, 0.01798, 0.01806", \
                  "0.01832, 0.0183, 0.01824, 0.01818, 0.01814, 0.01814");
        }
        fall_power (csc1_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.003416, 0.003426, 0.003439, 0.003458, 0.00348, 0.003504", \
                  "0.003306, 0.003328, 0.003355, 0.003384, 0.003418, 0.003449", \
                  "0.003168, 0.003205, 0.003253, 0.003307, 0.00336, 0.003408", \
                  "0.003063, 0.003093, 0.003148, 0.003211, 0.003288, 0.003363", \
                  "0.003404, 0.00335, 0.003313, 0.003293, 0.003323, 0.003367");
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.1407, 0.1749, 0.2424, 0.377, 0.6453, 1.18", \
                  "0.1477, 0.1825, 0.2504, 0.3854, 0.6546, 1.189", \
                  "0.1671, 0.2019, 0.27, 0.4051, 0.6745, 1.21", \
                  "0.2256, 0.2592, 0.3257, 0.4596, 0.7288, 1.264", \
                  "0.3232, 0.374, 0.4608, 0.6071, 0.8707, 1.403");
        }
        rise_transition (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.2138, 0.2611, 0.3547, 0.5446, 0.9207, 1.671", \
                  "0.2126, 0.2619, 0.3545, 0.5427, 0.9206, 1.671", \
                  "0.2136, 0.2603, 0.3543, 0.545, 0.9196, 1.67", \
                  "0.2386, 0.2787, 0.3613, 0.5453, 0.9209, 1.671", \
                  "0.3343, 0.376, 0.4503, 0.6004, 0.9367, 1.67");
        }
        cell_fall (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.1002, 0.1208, 0.1611, 0.2405, 0.3988, 0.7131", \
                  "0.1099, 0.1308, 0.1711, 0.2507, 0.4089, 0.7235", \
                  "0.1321, 0.1531, 0.1939, 0.2737, 0.4318, 0.7464", \
                  "0.1867, 0.211, 0.2543, 0.3339, 0.4924, 0.8073", \
                  "0.2625, 0.3002, 0.3658, 0.4737, 0.645, 0.9584");
        }
        fall_transition (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.1135, 0.1398, 0.1929, 0.2999, 0.5133, 0.9396", \
                  "0.1134, 0.14, 0.193, 0.3, 0.5133, 0.9391", \
                  "0.1143, 0.1406, 0.193, 0.2996, 0.5131, 0.939", \
                  "0.1451, 0.166, 0.2096, 0.3056, 0.5124, 0.9385", \
                  "0.2265, 0.2508, 0.299, 0.3858, 0.5555, 0.9468");
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (csc1_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.01459, 0.01463, 0.01467, 0.0147, 0.01465, 0.01447", \
                  "0.01448, 0.01453, 0.0146, 0.01465, 0.01464, 0.01448", \
                  "0.01437, 0.01441, 0.01448, 0.01456, 0.01458, 0.01446", \
                  "0.01455, 0.01451, 0.0145, 0.01452, 0.01453, 0.01444", \
                  "0.01556, 0.01548, 0.01529, 0.01509, 0.01489, 0.01467");
        }
        fall_power (csc1_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.003855, 0.00389, 0.003935, 0.003983, 0.004032, 0.004071", \
                  "0.003827, 0.003872, 0.003943, 0.004026, 0.004102, 0.004162", \
                  "0.003711, 0.003754, 0.003849, 0.003977, 0.004108, 0.004205", \
                  "0.003548, 0.003634, 0.003679, 0.003833, 0.004018, 0.004193", \
                  "0.003919, 0.003871, 0.003818, 0.003867, 0.004012, 0.004197");
        }
      }
    }
  }
}
