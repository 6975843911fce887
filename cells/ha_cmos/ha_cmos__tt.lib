library (obranch_ha_cmos__tt) {
  comment : "obranch ha_cmos, characterised by ngspice on the Magic-extracted netlist with parasitic C at tt_025C_1v80; see obranch/flow/characterise.py";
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
  lu_table_template (ha_cmos_delay_5x6) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
    index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
  }
  power_lut_template (ha_cmos_energy_5x6) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
    index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
  }
  cell (ha_cmos) {
    area : 20.33;
    cell_leakage_power : 1.356;
    leakage_power () {
      when : "!A&!B";
      value : 1.046;
    }
    leakage_power () {
      when : "!A&B";
      value : 1.56;
    }
    leakage_power () {
      when : "A&!B";
      value : 1.262;
    }
    leakage_power () {
      when : "A&B";
      value : 1.555;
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
      capacitance : 0.004756;
      rise_capacitance : 0.004756;
      fall_capacitance : 0.004756;
    }
    pin (B) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.004685;
      rise_capacitance : 0.004683;
      fall_capacitance : 0.004687;
    }
    pin (SUM) {
      direction : output;
      function : "A^B";
      related_power_pin : vdd;
      related_ground_pin : vss;
      max_capacitance : 0.08;
      timing () {
        related_pin : "A";
        when : "!B";
        sdf_cond : "!B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ha_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.1004, 0.1156, 0.1434, 0.1969, 0.3027, 0.5121", \
                  "0.1103, 0.1255, 0.1532, 0.2066, 0.3126, 0.5228", \
                  "0.1304, 0.1455, 0.1733, 0.2268, 0.3323, 0.5424", \
                  "0.1695, 0.1853, 0.2135, 0.2671, 0.373, 0.5832", \
                  "0.224, 0.2417, 0.2716, 0.3257, 0.4314, 0.6417");
        }
        rise_transition (ha_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.03784, 0.05557, 0.09274, 0.1694, 0.3259, 0.6372", \
                  "0.03791, 0.05589, 0.09309, 0.1689, 0.3258, 0.6381", \
                  "0.03809, 0.05605, 0.09297, 0.1699, 0.3248, 0.6368", \
                  "0.04127, 0.0585, 0.09432, 0.1705, 0.3252, 0.6365", \
                  "0.05065, 0.06661, 0.09982, 0.1728, 0.3257, 0.635");
        }
        cell_fall (ha_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.1461, 0.1603, 0.1836, 0.2229, 0.293, 0.4277", \
                  "0.1557, 0.17, 0.1934, 0.2325, 0.3028, 0.4375", \
                  "0.1776, 0.1917, 0.215, 0.2546, 0.3249, 0.4595", \
                  "0.2272, 0.2419, 0.2659, 0.3057, 0.3763, 0.511", \
                  "0.3124, 0.3293, 0.3562, 0.3991, 0.4717, 0.6084");
        }
        fall_transition (ha_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.03474, 0.04605, 0.0671, 0.1079, 0.1909, 0.3629", \
                  "0.03471, 0.04599, 0.06698, 0.1079, 0.1909, 0.363", \
                  "0.03474, 0.04614, 0.06711, 0.1079, 0.1908, 0.3629", \
                  "0.03728, 0.04845, 0.06906, 0.109, 0.1915, 0.3632", \
                  "0.04498, 0.05673, 0.07804, 0.1173, 0.1976, 0.3661");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power (ha_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.009431, 0.009576, 0.009778, 0.009982, 0.01015, 0.01027", \
                  "0.00926, 0.0094, 0.009598, 0.00981, 0.009979, 0.0101", \
                  "0.009097, 0.009211, 0.009377, 0.00958, 0.00976, 0.009897", \
                  "0.009036, 0.009096, 0.009196, 0.009382, 0.009556, 0.009728", \
                  "0.009827, 0.009807, 0.009807, 0.009913, 0.01005, 0.01021");
        }
        fall_power (ha_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.02285, 0.02304, 0.02328, 0.02352, 0.02371, 0.02385", \
                  "0.02271, 0.02289, 0.02312, 0.02336, 0.02354, 0.02368", \
                  "0.02253, 0.02269, 0.02292, 0.02315, 0.02335, 0.02351", \
                  "0.02257, 0.02264, 0.02286, 0.02308, 0.0233, 0.02346", \
                  "0.02359, 0.02362, 0.02374, 0.02392, 0.02413, 0.02432");
        }
      }
      timing () {
        related_pin : "A";
        when : "B";
        sdf_cond : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ha_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.1556, 0.1699, 0.197, 0.2497, 0.3545, 0.5638", \
                  "0.1666, 0.1809, 0.208, 0.2609, 0.3656, 0.575", \
                  "0.194, 0.2083, 0.2354, 0.288, 0.3929, 0.6022", \
                  "0.2525, 0.2665, 0.2934, 0.3461, 0.4509, 0.6602", \
                  "0.3401, 0.3537, 0.3801, 0.4324, 0.537, 0.7462");
        }
        rise_transition (ha_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.03757, 0.05552, 0.09215, 0.1682, 0.3227, 0.6327", \
                  "0.03768, 0.05557, 0.09207, 0.1682, 0.3227, 0.6328", \
                  "0.03769, 0.05554, 0.09224, 0.1682, 0.3227, 0.6329", \
                  "0.03785, 0.05587, 0.09234, 0.1683, 0.3226, 0.633", \
                  "0.03953, 0.05678, 0.09292, 0.1685, 0.3227, 0.633");
        }
        cell_fall (ha_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.1427, 0.1531, 0.1717, 0.2062, 0.2733, 0.4069", \
                  "0.1515, 0.162, 0.1807, 0.2151, 0.2822, 0.4159", \
                  "0.1711, 0.1816, 0.2001, 0.2345, 0.3016, 0.4352", \
                  "0.2108, 0.2213, 0.2401, 0.2745, 0.3417, 0.4753", \
                  "0.2677, 0.2785, 0.2976, 0.3321, 0.3992, 0.5323");
        }
        fall_transition (ha_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.02471, 0.0349, 0.05524, 0.09711, 0.1837, 0.3594", \
                  "0.02472, 0.03486, 0.0553, 0.09716, 0.1838, 0.3593", \
                  "0.02475, 0.0349, 0.0553, 0.09715, 0.1837, 0.3594", \
                  "0.02519, 0.03528, 0.05556, 0.09741, 0.1838, 0.3592", \
                  "0.02651, 0.03644, 0.05645, 0.09797, 0.1841, 0.3594");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (ha_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.03901, 0.03937, 0.03977, 0.04011, 0.04037, 0.04053", \
                  "0.03884, 0.03918, 0.03957, 0.03991, 0.04018, 0.04033", \
                  "0.03868, 0.03899, 0.03936, 0.0398, 0.04006, 0.04026", \
                  "0.03913, 0.03939, 0.03977, 0.04014, 0.04049, 0.04074", \
                  "0.04176, 0.04195, 0.04207, 0.04242, 0.04281, 0.04308");
        }
        fall_power (ha_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.02671, 0.03513, 0.05173, 0.08442, 0.1494, 0.2791", \
                  "0.02637, 0.03479, 0.05135, 0.08407, 0.1491, 0.2788", \
                  "0.02608, 0.03443, 0.05096, 0.08367, 0.1487, 0.2784", \
                  "0.02601, 0.03429, 0.05074, 0.08344, 0.1485, 0.2782", \
                  "0.02737, 0.03555, 0.05183, 0.08448, 0.1495, 0.2793");
        }
      }
      timing () {
        related_pin : "B";
        when : "!A";
        sdf_cond : "!A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ha_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.09095, 0.106, 0.1336, 0.1869, 0.2921, 0.5019", \
                  "0.1005, 0.1155, 0.143, 0.1962, 0.3017, 0.512", \
                  "0.1187, 0.1338, 0.1613, 0.2147, 0.3201, 0.5301", \
                  "0.1521, 0.1681, 0.1964, 0.2498, 0.3552, 0.5653", \
                  "0.1952, 0.2139, 0.2445, 0.2986, 0.4049, 0.6149");
        }
        rise_transition (ha_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.03689, 0.05507, 0.09177, 0.1694, 0.3246, 0.6376", \
                  "0.03705, 0.0551, 0.09191, 0.1684, 0.3248, 0.6378", \
                  "0.03753, 0.05541, 0.09193, 0.1694, 0.3248, 0.6353", \
                  "0.04185, 0.059, 0.09431, 0.1697, 0.3245, 0.6368", \
                  "0.05307, 0.06901, 0.1016, 0.1739, 0.3272, 0.6354");
        }
        cell_fall (ha_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.135, 0.1492, 0.1725, 0.2117, 0.2817, 0.4161", \
                  "0.1433, 0.1576, 0.1808, 0.22, 0.29, 0.4245", \
                  "0.1665, 0.1807, 0.204, 0.2432, 0.3134, 0.4481", \
                  "0.2254, 0.2396, 0.2638, 0.3036, 0.374, 0.5087", \
                  "0.3167, 0.334, 0.3602, 0.4026, 0.4756, 0.6118");
        }
        fall_transition (ha_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.03469, 0.04604, 0.0671, 0.1078, 0.1909, 0.3628", \
                  "0.03465, 0.04608, 0.06699, 0.1079, 0.1908, 0.3629", \
                  "0.03472, 0.04616, 0.06717, 0.1078, 0.1909, 0.3629", \
                  "0.03789, 0.04892, 0.06947, 0.1095, 0.1918, 0.3633", \
                  "0.04801, 0.05921, 0.07862, 0.1174, 0.1981, 0.3676");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        rise_power (ha_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.008105, 0.008288, 0.008512, 0.008707, 0.008836, 0.008915", \
                  "0.007759, 0.007932, 0.00815, 0.008358, 0.0085, 0.008592", \
                  "0.007387, 0.007512, 0.0077, 0.007901, 0.008071, 0.008191", \
                  "0.00721, 0.007259, 0.007381, 0.007565, 0.007756, 0.007903", \
                  "0.008392, 0.008363, 0.008362, 0.008462, 0.00857, 0.008718");
        }
        fall_power (ha_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.02195, 0.02213, 0.02235, 0.02257, 0.02275, 0.02287", \
                  "0.02173, 0.0219, 0.02213, 0.02235, 0.02253, 0.02265", \
                  "0.02166, 0.02181, 0.02202, 0.02224, 0.02243, 0.02259", \
                  "0.02234, 0.02234, 0.02253, 0.02275, 0.02299, 0.02314", \
                  "0.02451, 0.02453, 0.02461, 0.02476, 0.02498, 0.02517");
        }
      }
      timing () {
        related_pin : "B";
        when : "A";
        sdf_cond : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ha_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.1606, 0.175, 0.2021, 0.2549, 0.3599, 0.5693", \
                  "0.1706, 0.1851, 0.2121, 0.2651, 0.3701, 0.5795", \
                  "0.1963, 0.2108, 0.2378, 0.2906, 0.3958, 0.6053", \
                  "0.2496, 0.2638, 0.2908, 0.3437, 0.4486, 0.6581", \
                  "0.3277, 0.3412, 0.3674, 0.42, 0.5246, 0.7344");
        }
        rise_transition (ha_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.0384, 0.05599, 0.09307, 0.1687, 0.3232, 0.6332", \
                  "0.03828, 0.05603, 0.09307, 0.1687, 0.3231, 0.6332", \
                  "0.03845, 0.05632, 0.09293, 0.1686, 0.3231, 0.6333", \
                  "0.0386, 0.05636, 0.09322, 0.1689, 0.3232, 0.6334", \
                  "0.03996, 0.05716, 0.09346, 0.1691, 0.3236, 0.6338");
        }
        cell_fall (ha_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.1407, 0.1511, 0.1697, 0.204, 0.271, 0.4048", \
                  "0.15, 0.1605, 0.1791, 0.2135, 0.2805, 0.4139", \
                  "0.1733, 0.1837, 0.2023, 0.2367, 0.3037, 0.4371", \
                  "0.2183, 0.2289, 0.2474, 0.2819, 0.3487, 0.4825", \
                  "0.2798, 0.2902, 0.3088, 0.3434, 0.4101, 0.5437");
        }
        fall_transition (ha_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.02474, 0.03491, 0.05522, 0.09716, 0.1837, 0.3594", \
                  "0.02474, 0.03488, 0.05523, 0.09721, 0.1837, 0.3595", \
                  "0.02481, 0.03495, 0.05533, 0.09719, 0.1837, 0.3595", \
                  "0.02535, 0.03541, 0.0556, 0.09739, 0.1838, 0.3594", \
                  "0.02691, 0.03683, 0.05668, 0.09801, 0.184, 0.3593");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (ha_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.03874, 0.03906, 0.03943, 0.03975, 0.03998, 0.04014", \
                  "0.03816, 0.03847, 0.03885, 0.03916, 0.03941, 0.03958", \
                  "0.03747, 0.03774, 0.03814, 0.03851, 0.0388, 0.03897", \
                  "0.03752, 0.03776, 0.0381, 0.0385, 0.03891, 0.03914", \
                  "0.03978, 0.0399, 0.04018, 0.04049, 0.04089, 0.04114");
        }
        fall_power (ha_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.02845, 0.03685, 0.05341, 0.08612, 0.1511, 0.2808", \
                  "0.02806, 0.03647, 0.05303, 0.08574, 0.1508, 0.2805", \
                  "0.02774, 0.0361, 0.05256, 0.08528, 0.1503, 0.28", \
                  "0.02787, 0.03613, 0.05254, 0.08519, 0.1503, 0.28", \
                  "0.02987, 0.03791, 0.05418, 0.08675, 0.1518, 0.2815");
        }
      }
    }
    pin (COUT) {
      direction : output;
      function : "A&B";
      related_power_pin : vdd;
      related_ground_pin : vss;
      max_capacitance : 0.08;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ha_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.1028, 0.1189, 0.148, 0.2025, 0.3079, 0.5173", \
                  "0.1115, 0.1276, 0.1568, 0.2113, 0.3166, 0.5261", \
                  "0.1311, 0.1471, 0.1762, 0.2307, 0.336, 0.5456", \
                  "0.1699, 0.1868, 0.2167, 0.2717, 0.3772, 0.5867", \
                  "0.2241, 0.2439, 0.2764, 0.3325, 0.4384, 0.6482");
        }
        rise_transition (ha_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.04071, 0.05879, 0.0956, 0.1706, 0.3234, 0.6332", \
                  "0.04074, 0.05882, 0.0956, 0.1705, 0.3234, 0.6331", \
                  "0.04096, 0.05892, 0.09568, 0.1706, 0.3235, 0.6331", \
                  "0.04548, 0.06281, 0.09837, 0.1719, 0.3238, 0.6331", \
                  "0.05684, 0.07337, 0.1059, 0.1763, 0.3257, 0.6338");
        }
        cell_fall (ha_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.09308, 0.1051, 0.1255, 0.1623, 0.2305, 0.3645", \
                  "0.1041, 0.1162, 0.1367, 0.1735, 0.2418, 0.3758", \
                  "0.1317, 0.1438, 0.1643, 0.201, 0.2694, 0.403", \
                  "0.1883, 0.2018, 0.2238, 0.262, 0.3306, 0.4644", \
                  "0.2687, 0.2863, 0.3127, 0.355, 0.4261, 0.5609");
        }
        fall_transition (ha_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.02755, 0.03837, 0.05976, 0.1018, 0.1865, 0.36", \
                  "0.02761, 0.03845, 0.05981, 0.1017, 0.1864, 0.3601", \
                  "0.0278, 0.03866, 0.05993, 0.1018, 0.1864, 0.3601", \
                  "0.03378, 0.04429, 0.06448, 0.1046, 0.1875, 0.3603", \
                  "0.04709, 0.05832, 0.07786, 0.1151, 0.1937, 0.3628");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (ha_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.01861, 0.01893, 0.01933, 0.01962, 0.01977, 0.01986", \
                  "0.01827, 0.01859, 0.01895, 0.01927, 0.01948, 0.01958", \
                  "0.01798, 0.01823, 0.01856, 0.01887, 0.0191, 0.01922", \
                  "0.01791, 0.01809, 0.01834, 0.01864, 0.01889, 0.01905", \
                  "0.01927, 0.01935, 0.01943, 0.01968, 0.01992, 0.02008");
        }
        fall_power (ha_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.04711, 0.05557, 0.07217, 0.1049, 0.17, 0.2997", \
                  "0.04694, 0.05538, 0.07197, 0.1047, 0.1698, 0.2995", \
                  "0.04678, 0.05519, 0.07176, 0.1046, 0.1697, 0.2995", \
                  "0.04723, 0.05559, 0.07217, 0.1049, 0.1701, 0.2999", \
                  "0.04986, 0.05815, 0.07447, 0.1072, 0.1724, 0.3023");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ha_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.1005, 0.1166, 0.1457, 0.2001, 0.3053, 0.5148", \
                  "0.1099, 0.126, 0.1551, 0.2096, 0.3148, 0.5242", \
                  "0.1334, 0.1494, 0.1784, 0.2328, 0.3381, 0.5476", \
                  "0.1773, 0.1945, 0.2244, 0.2796, 0.3847, 0.5943", \
                  "0.2356, 0.2556, 0.288, 0.3442, 0.4499, 0.6605");
        }
        rise_transition (ha_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.04082, 0.0587, 0.09559, 0.1706, 0.3235, 0.6332", \
                  "0.0407, 0.05875, 0.09562, 0.1706, 0.3235, 0.633", \
                  "0.04119, 0.05903, 0.09574, 0.1706, 0.3235, 0.633", \
                  "0.04723, 0.06387, 0.09924, 0.1725, 0.324, 0.6331", \
                  "0.0611, 0.07646, 0.1076, 0.1771, 0.3266, 0.6347");
        }
        cell_fall (ha_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.08736, 0.0991, 0.1192, 0.1555, 0.2239, 0.3577", \
                  "0.09817, 0.1099, 0.13, 0.1665, 0.235, 0.3686", \
                  "0.1253, 0.1371, 0.1573, 0.1938, 0.2624, 0.3962", \
                  "0.1768, 0.1906, 0.2127, 0.2511, 0.3199, 0.4535", \
                  "0.2482, 0.2659, 0.2928, 0.3359, 0.4075, 0.5424");
        }
        fall_transition (ha_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.02672, 0.03742, 0.0587, 0.1014, 0.1867, 0.36", \
                  "0.0268, 0.03746, 0.05881, 0.1013, 0.1866, 0.36", \
                  "0.02727, 0.03784, 0.0591, 0.1014, 0.1865, 0.3597", \
                  "0.03441, 0.0445, 0.065, 0.1051, 0.188, 0.36", \
                  "0.04821, 0.05955, 0.07938, 0.1166, 0.195, 0.3633");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (ha_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.02035, 0.02065, 0.02101, 0.02132, 0.0215, 0.02161", \
                  "0.01996, 0.02027, 0.02063, 0.02094, 0.02115, 0.02126", \
                  "0.01964, 0.0199, 0.02016, 0.02048, 0.0207, 0.02084", \
                  "0.01977, 0.01993, 0.02014, 0.02039, 0.02066, 0.02082", \
                  "0.02177, 0.02171, 0.02178, 0.02195, 0.02218, 0.02234");
        }
        fall_power (ha_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.04684, 0.05526, 0.07183, 0.1046, 0.1696, 0.2993", \
                  "0.04626, 0.05467, 0.07125, 0.104, 0.169, 0.2988", \
                  "0.04557, 0.05394, 0.07054, 0.1033, 0.1684, 0.2982", \
                  "0.04562, 0.05396, 0.0705, 0.1033, 0.1685, 0.2983", \
                  "0.04788, 0.0561, 0.07258, 0.1053, 0.1705, 0.3003");
        }
      }
    }
  }
}
