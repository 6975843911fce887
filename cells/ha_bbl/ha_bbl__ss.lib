library (obranch_ha_bbl__ss) {
  comment : "obranch ha_bbl, characterised by ngspice on the Magic-extracted netlist with parasitic C at ss_100C_1v60; see obranch/flow/characterise.py";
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
  lu_table_template (ha_bbl_delay_5x6) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
    index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
  }
  power_lut_template (ha_bbl_energy_5x6) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
    index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
  }
  cell (ha_bbl) {
    area : 18.77;
    cell_leakage_power : 6.317;
    leakage_power () {
      when : "!A&!B";
      value : 5.895;
    }
    leakage_power () {
      when : "!A&B";
      value : 5.689;
    }
    leakage_power () {
      when : "A&!B";
      value : 4.574;
    }
    leakage_power () {
      when : "A&B";
      value : 9.109;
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
      capacitance : 0.005479;
      rise_capacitance : 0.005479;
      fall_capacitance : 0.005478;
    }
    pin (B) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.005562;
      rise_capacitance : 0.005562;
      fall_capacitance : 0.005562;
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
        cell_rise (ha_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.1509, 0.1877, 0.2601, 0.4039, 0.6909, 1.264", \
                  "0.1635, 0.2004, 0.2731, 0.4173, 0.7045, 1.278", \
                  "0.1913, 0.2284, 0.3011, 0.4458, 0.7337, 1.307", \
                  "0.25, 0.2872, 0.3602, 0.5053, 0.7935, 1.367", \
                  "0.3443, 0.3816, 0.4545, 0.5996, 0.8882, 1.462");
        }
        rise_transition (ha_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.108, 0.159, 0.2608, 0.4651, 0.8733, 1.686", \
                  "0.1081, 0.1589, 0.2614, 0.4673, 0.8744, 1.686", \
                  "0.1079, 0.1598, 0.2612, 0.4661, 0.8749, 1.687", \
                  "0.1102, 0.1603, 0.2614, 0.4679, 0.875, 1.687", \
                  "0.1173, 0.1636, 0.2623, 0.4678, 0.8757, 1.687");
        }
        cell_fall (ha_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.1486, 0.1739, 0.2215, 0.3148, 0.5001, 0.8694", \
                  "0.1594, 0.1846, 0.2325, 0.326, 0.5113, 0.8807", \
                  "0.1874, 0.2129, 0.2609, 0.3543, 0.5393, 0.9089", \
                  "0.2491, 0.2754, 0.3244, 0.4182, 0.6032, 0.9727", \
                  "0.3379, 0.367, 0.4185, 0.5147, 0.7014, 1.071");
        }
        fall_transition (ha_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.06961, 0.09959, 0.1596, 0.2827, 0.5308, 1.028", \
                  "0.06971, 0.09961, 0.1594, 0.2822, 0.5299, 1.028", \
                  "0.06973, 0.09967, 0.16, 0.282, 0.5306, 1.027", \
                  "0.07411, 0.1025, 0.1614, 0.2829, 0.5307, 1.027", \
                  "0.08671, 0.1139, 0.1699, 0.2882, 0.5329, 1.028");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power (ha_bbl_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.007938, 0.00804, 0.008109, 0.008139, 0.008131, 0.008099", \
                  "0.007715, 0.007826, 0.00791, 0.007941, 0.007939, 0.007902", \
                  "0.007365, 0.007477, 0.007598, 0.007654, 0.007678, 0.007646", \
                  "0.007106, 0.007219, 0.007331, 0.007454, 0.007515, 0.00753", \
                  "0.00761, 0.007667, 0.007765, 0.007896, 0.008013, 0.008094");
        }
        fall_power (ha_bbl_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.02045, 0.02056, 0.02065, 0.02071, 0.02075, 0.02075", \
                  "0.02024, 0.02035, 0.02045, 0.02052, 0.02055, 0.02056", \
                  "0.02003, 0.02017, 0.02029, 0.02036, 0.02041, 0.02045", \
                  "0.02008, 0.02021, 0.02033, 0.02046, 0.02057, 0.02062", \
                  "0.02092, 0.02101, 0.02119, 0.02136, 0.02152, 0.0216");
        }
      }
      timing () {
        related_pin : "A";
        when : "B";
        sdf_cond : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ha_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.1179, 0.1503, 0.2223, 0.3671, 0.6551, 1.23", \
                  "0.128, 0.1607, 0.2327, 0.3778, 0.666, 1.241", \
                  "0.1499, 0.1838, 0.2543, 0.3998, 0.6883, 1.263", \
                  "0.1984, 0.2387, 0.3081, 0.4538, 0.743, 1.318", \
                  "0.2726, 0.3293, 0.4218, 0.5881, 0.8797, 1.456");
        }
        rise_transition (ha_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.1183, 0.1698, 0.2814, 0.4938, 0.9026, 1.718", \
                  "0.1183, 0.1695, 0.2812, 0.4936, 0.9035, 1.718", \
                  "0.1186, 0.1688, 0.2783, 0.4927, 0.903, 1.718", \
                  "0.1413, 0.1857, 0.2815, 0.493, 0.9032, 1.718", \
                  "0.2137, 0.2606, 0.3487, 0.5397, 0.9174, 1.719");
        }
        cell_fall (ha_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.0808, 0.1024, 0.1463, 0.2402, 0.4262, 0.7964", \
                  "0.09152, 0.1134, 0.1572, 0.2511, 0.4372, 0.8074", \
                  "0.1152, 0.1377, 0.181, 0.2748, 0.4613, 0.8316", \
                  "0.1671, 0.1944, 0.2411, 0.335, 0.5216, 0.8926", \
                  "0.255, 0.2957, 0.3597, 0.4764, 0.6739, 1.045");
        }
        fall_transition (ha_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.07564, 0.1057, 0.172, 0.307, 0.5589, 1.057", \
                  "0.0752, 0.1061, 0.1715, 0.3066, 0.5587, 1.057", \
                  "0.07666, 0.1064, 0.1694, 0.3054, 0.5595, 1.056", \
                  "0.09751, 0.1245, 0.1793, 0.3078, 0.5592, 1.056", \
                  "0.152, 0.1833, 0.2401, 0.3601, 0.5848, 1.06");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (ha_bbl_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.02609, 0.02625, 0.02641, 0.02654, 0.02663, 0.02668", \
                  "0.02578, 0.02597, 0.02615, 0.0263, 0.0264, 0.02648", \
                  "0.02542, 0.02562, 0.02587, 0.02605, 0.0262, 0.0263", \
                  "0.02535, 0.02552, 0.02576, 0.02603, 0.02624, 0.02641", \
                  "0.02663, 0.02664, 0.02672, 0.02695, 0.02714, 0.02735");
        }
        fall_power (ha_bbl_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.01664, 0.02316, 0.0361, 0.06181, 0.1131, 0.2155", \
                  "0.01627, 0.0228, 0.03576, 0.06151, 0.1128, 0.2153", \
                  "0.01585, 0.02236, 0.03534, 0.06112, 0.1125, 0.215", \
                  "0.01554, 0.02207, 0.03504, 0.06087, 0.1123, 0.2148", \
                  "0.01641, 0.02279, 0.03563, 0.06138, 0.1128, 0.2154");
        }
      }
      timing () {
        related_pin : "B";
        when : "!A";
        sdf_cond : "!A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ha_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.1874, 0.2231, 0.2941, 0.4372, 0.7228, 1.296", \
                  "0.199, 0.2349, 0.3063, 0.4492, 0.7356, 1.309", \
                  "0.226, 0.2622, 0.3342, 0.4781, 0.7645, 1.338", \
                  "0.2848, 0.3216, 0.3944, 0.5386, 0.8255, 1.399", \
                  "0.3797, 0.4171, 0.4903, 0.6349, 0.923, 1.496");
        }
        rise_transition (ha_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.1376, 0.1893, 0.2925, 0.4983, 0.9047, 1.718", \
                  "0.1379, 0.1898, 0.2925, 0.4967, 0.9065, 1.718", \
                  "0.1385, 0.19, 0.2916, 0.4991, 0.9064, 1.719", \
                  "0.1382, 0.1893, 0.2934, 0.4984, 0.9061, 1.72", \
                  "0.1366, 0.1867, 0.2878, 0.4946, 0.9055, 1.72");
        }
        cell_fall (ha_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.1575, 0.1822, 0.2297, 0.3229, 0.5088, 0.8781", \
                  "0.1685, 0.1934, 0.2408, 0.3341, 0.5194, 0.889", \
                  "0.1969, 0.2216, 0.2693, 0.3628, 0.5485, 0.9178", \
                  "0.2599, 0.2857, 0.3341, 0.428, 0.614, 0.9833", \
                  "0.3525, 0.3799, 0.43, 0.5258, 0.7124, 1.083");
        }
        fall_transition (ha_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.06792, 0.09816, 0.1588, 0.2823, 0.5312, 1.027", \
                  "0.06783, 0.09833, 0.159, 0.2826, 0.5309, 1.028", \
                  "0.06805, 0.09833, 0.1591, 0.282, 0.5307, 1.028", \
                  "0.0702, 0.09979, 0.1601, 0.2824, 0.5304, 1.028", \
                  "0.07767, 0.1061, 0.1645, 0.2851, 0.5308, 1.028");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        rise_power (ha_bbl_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.01024, 0.01016, 0.01004, 0.009934, 0.009853, 0.0098", \
                  "0.009931, 0.009856, 0.009752, 0.009638, 0.009554, 0.00951", \
                  "0.00952, 0.009499, 0.009429, 0.009336, 0.00928, 0.009224", \
                  "0.00921, 0.009226, 0.009189, 0.009194, 0.009147, 0.009091", \
                  "0.009666, 0.009691, 0.009701, 0.009736, 0.009715, 0.009696");
        }
        fall_power (ha_bbl_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.02235, 0.02245, 0.02254, 0.02261, 0.02268, 0.02276", \
                  "0.02213, 0.02224, 0.02234, 0.02242, 0.02249, 0.02255", \
                  "0.02191, 0.02202, 0.02214, 0.02224, 0.02233, 0.02239", \
                  "0.02185, 0.02196, 0.02215, 0.02228, 0.02239, 0.02253", \
                  "0.0226, 0.02273, 0.02292, 0.0231, 0.02326, 0.0234");
        }
      }
      timing () {
        related_pin : "B";
        when : "A";
        sdf_cond : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ha_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.1033, 0.1383, 0.2091, 0.3526, 0.64, 1.214", \
                  "0.1131, 0.1483, 0.2195, 0.3634, 0.6511, 1.226", \
                  "0.1343, 0.1695, 0.2409, 0.385, 0.6732, 1.248", \
                  "0.1788, 0.2206, 0.2941, 0.4384, 0.7274, 1.303", \
                  "0.2422, 0.3035, 0.4047, 0.5728, 0.8644, 1.44");
        }
        rise_transition (ha_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.1038, 0.1541, 0.2564, 0.4619, 0.8702, 1.685", \
                  "0.1038, 0.154, 0.2567, 0.4619, 0.8706, 1.685", \
                  "0.1059, 0.1541, 0.2564, 0.4616, 0.8697, 1.685", \
                  "0.134, 0.1737, 0.265, 0.4618, 0.8702, 1.684", \
                  "0.2067, 0.252, 0.3383, 0.5075, 0.8824, 1.686");
        }
        cell_fall (ha_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.07654, 0.09907, 0.1417, 0.2352, 0.4212, 0.7914", \
                  "0.08711, 0.11, 0.1527, 0.2459, 0.4319, 0.8023", \
                  "0.114, 0.137, 0.1798, 0.273, 0.4591, 0.8294", \
                  "0.1747, 0.2043, 0.2507, 0.3438, 0.5299, 0.9005", \
                  "0.2678, 0.3144, 0.3874, 0.5145, 0.7089, 1.078");
        }
        fall_transition (ha_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.07566, 0.1068, 0.1698, 0.3039, 0.5595, 1.055", \
                  "0.07548, 0.1069, 0.1696, 0.304, 0.5586, 1.056", \
                  "0.07834, 0.1077, 0.169, 0.3029, 0.5589, 1.057", \
                  "0.1108, 0.1353, 0.1851, 0.3091, 0.5593, 1.057", \
                  "0.1817, 0.2167, 0.2746, 0.3894, 0.5959, 1.059");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (ha_bbl_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.0275, 0.02759, 0.02769, 0.02778, 0.02786, 0.02792", \
                  "0.02713, 0.02727, 0.02741, 0.02754, 0.02764, 0.02771", \
                  "0.02674, 0.02689, 0.02708, 0.02728, 0.02743, 0.02754", \
                  "0.02666, 0.0268, 0.02699, 0.02724, 0.02742, 0.02759", \
                  "0.02795, 0.028, 0.02799, 0.02811, 0.02829, 0.02848");
        }
        fall_power (ha_bbl_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.01757, 0.02407, 0.03697, 0.06268, 0.114, 0.2164", \
                  "0.01719, 0.02369, 0.03662, 0.06235, 0.1137, 0.2161", \
                  "0.01675, 0.02324, 0.03619, 0.06198, 0.1133, 0.2158", \
                  "0.01647, 0.023, 0.03599, 0.06172, 0.1131, 0.2156", \
                  "0.01747, 0.02377, 0.03662, 0.06231, 0.1137, 0.2162");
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
        cell_rise (ha_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.1359, 0.1738, 0.2472, 0.3919, 0.6795, 1.254", \
                  "0.1477, 0.1856, 0.2591, 0.4038, 0.6917, 1.266", \
                  "0.1754, 0.213, 0.2867, 0.4318, 0.7199, 1.295", \
                  "0.2322, 0.2699, 0.3439, 0.4894, 0.7781, 1.354", \
                  "0.3209, 0.3601, 0.4351, 0.5816, 0.8715, 1.448");
        }
        rise_transition (ha_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.09639, 0.1472, 0.2486, 0.4522, 0.8591, 1.674", \
                  "0.09656, 0.1468, 0.2485, 0.4522, 0.859, 1.674", \
                  "0.09629, 0.1473, 0.2489, 0.4522, 0.8593, 1.673", \
                  "0.09928, 0.1481, 0.2494, 0.4523, 0.8595, 1.673", \
                  "0.1072, 0.153, 0.2506, 0.4524, 0.8592, 1.674");
        }
        cell_fall (ha_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.116, 0.1327, 0.1621, 0.2154, 0.318, 0.5219", \
                  "0.1272, 0.1439, 0.1735, 0.2268, 0.3295, 0.5332", \
                  "0.1551, 0.172, 0.2017, 0.2553, 0.3582, 0.5621", \
                  "0.2144, 0.233, 0.2647, 0.3197, 0.423, 0.6275", \
                  "0.2955, 0.3185, 0.3551, 0.4157, 0.5232, 0.7295");
        }
        fall_transition (ha_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.03908, 0.05532, 0.087, 0.1516, 0.2847, 0.5565", \
                  "0.03907, 0.05534, 0.08688, 0.1516, 0.2849, 0.5565", \
                  "0.03937, 0.0554, 0.08697, 0.1516, 0.2849, 0.5563", \
                  "0.04495, 0.06013, 0.09096, 0.1532, 0.2855, 0.5563", \
                  "0.0578, 0.0729, 0.1027, 0.163, 0.2912, 0.5583");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (ha_bbl_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.01024, 0.01036, 0.0105, 0.01061, 0.01069, 0.01075", \
                  "0.009869, 0.01, 0.01016, 0.01031, 0.01041, 0.01048", \
                  "0.009446, 0.009555, 0.009742, 0.009918, 0.01007, 0.01017", \
                  "0.009138, 0.009274, 0.00944, 0.009666, 0.00989, 0.01001", \
                  "0.01001, 0.009992, 0.01003, 0.01018, 0.01037, 0.01057");
        }
        fall_power (ha_bbl_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.03249, 0.03905, 0.05201, 0.07774, 0.129, 0.2315", \
                  "0.03218, 0.03877, 0.05175, 0.0775, 0.1288, 0.2313", \
                  "0.03182, 0.03842, 0.05147, 0.07725, 0.1286, 0.2311", \
                  "0.03175, 0.03832, 0.05136, 0.07723, 0.1286, 0.2312", \
                  "0.03303, 0.03944, 0.05232, 0.07815, 0.1295, 0.2321");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ha_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.1545, 0.1918, 0.2651, 0.4098, 0.6978, 1.272", \
                  "0.1664, 0.2037, 0.2769, 0.4215, 0.7095, 1.284", \
                  "0.195, 0.2321, 0.3053, 0.4502, 0.7384, 1.313", \
                  "0.2529, 0.2905, 0.3641, 0.5094, 0.7981, 1.374", \
                  "0.3441, 0.3829, 0.4571, 0.6035, 0.8927, 1.469");
        }
        rise_transition (ha_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.09781, 0.148, 0.2489, 0.4521, 0.8596, 1.673", \
                  "0.09735, 0.1477, 0.249, 0.4523, 0.8593, 1.674", \
                  "0.09739, 0.148, 0.2494, 0.4523, 0.8592, 1.674", \
                  "0.09874, 0.1484, 0.2494, 0.4524, 0.8594, 1.674", \
                  "0.103, 0.1515, 0.2502, 0.4522, 0.8592, 1.674");
        }
        cell_fall (ha_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.1279, 0.1438, 0.1721, 0.2248, 0.3273, 0.531", \
                  "0.1391, 0.155, 0.1833, 0.2362, 0.3385, 0.5423", \
                  "0.1675, 0.1834, 0.212, 0.2648, 0.3674, 0.5712", \
                  "0.2294, 0.2468, 0.2765, 0.3299, 0.4328, 0.6363", \
                  "0.3163, 0.3371, 0.3709, 0.4282, 0.5337, 0.7386");
        }
        fall_transition (ha_bbl_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.0473, 0.06336, 0.0952, 0.1603, 0.2942, 0.5662", \
                  "0.04719, 0.06333, 0.09515, 0.1603, 0.2942, 0.5662", \
                  "0.04744, 0.06349, 0.09524, 0.1603, 0.2941, 0.5661", \
                  "0.05212, 0.06776, 0.09834, 0.1618, 0.2947, 0.5656", \
                  "0.0645, 0.0798, 0.11, 0.1713, 0.3006, 0.5679");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (ha_bbl_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.01117, 0.01127, 0.01137, 0.01148, 0.01155, 0.01161", \
                  "0.01079, 0.01089, 0.01102, 0.01115, 0.01126, 0.01133", \
                  "0.01035, 0.01044, 0.01059, 0.01078, 0.01094, 0.01103", \
                  "0.01007, 0.0102, 0.01039, 0.01052, 0.01072, 0.01083", \
                  "0.01107, 0.01097, 0.01102, 0.01111, 0.0113, 0.01142");
        }
        fall_power (ha_bbl_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.0339, 0.04039, 0.05329, 0.07898, 0.1303, 0.2327", \
                  "0.03353, 0.04007, 0.05301, 0.07874, 0.13, 0.2325", \
                  "0.03314, 0.03969, 0.05268, 0.07848, 0.1298, 0.2323", \
                  "0.03306, 0.0396, 0.05259, 0.07844, 0.1298, 0.2324", \
                  "0.03435, 0.0408, 0.05359, 0.07931, 0.1307, 0.2333");
        }
      }
    }
  }
}
