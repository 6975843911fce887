library (obranch_ha_cmos__ss) {
  comment : "obranch ha_cmos, characterised by ngspice on the Magic-extracted netlist with parasitic C at ss_100C_1v60; see obranch/flow/characterise.py";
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
    cell_leakage_power : 7.52;
    leakage_power () {
      when : "!A&!B";
      value : 5.683;
    }
    leakage_power () {
      when : "!A&B";
      value : 8.506;
    }
    leakage_power () {
      when : "A&!B";
      value : 7.395;
    }
    leakage_power () {
      when : "A&B";
      value : 8.498;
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
      capacitance : 0.004682;
      rise_capacitance : 0.004682;
      fall_capacitance : 0.004682;
    }
    pin (B) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.004622;
      rise_capacitance : 0.004607;
      fall_capacitance : 0.004637;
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
          values ("0.1564, 0.1773, 0.2141, 0.2832, 0.4189, 0.6875", \
                  "0.1685, 0.1892, 0.2261, 0.2953, 0.4305, 0.6995", \
                  "0.1929, 0.2137, 0.2504, 0.3196, 0.4548, 0.7241", \
                  "0.2491, 0.27, 0.307, 0.3762, 0.5121, 0.7805", \
                  "0.3519, 0.3747, 0.4135, 0.4843, 0.62, 0.8896");
        }
        rise_transition (ha_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.05392, 0.07645, 0.123, 0.2188, 0.4176, 0.8111", \
                  "0.05391, 0.07664, 0.1231, 0.2188, 0.4172, 0.811", \
                  "0.05389, 0.0765, 0.1229, 0.2187, 0.4172, 0.8121", \
                  "0.05555, 0.07775, 0.1233, 0.22, 0.4176, 0.8125", \
                  "0.06471, 0.08566, 0.1299, 0.2223, 0.4166, 0.8127");
        }
        cell_fall (ha_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.2071, 0.2279, 0.2622, 0.3205, 0.4265, 0.6317", \
                  "0.2175, 0.2383, 0.2725, 0.3309, 0.4371, 0.6423", \
                  "0.2393, 0.2603, 0.2946, 0.353, 0.4591, 0.6641", \
                  "0.2936, 0.3142, 0.3484, 0.4071, 0.5134, 0.719", \
                  "0.3868, 0.4103, 0.448, 0.5097, 0.619, 0.8257");
        }
        fall_transition (ha_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.05067, 0.06782, 0.1001, 0.1634, 0.2929, 0.5607", \
                  "0.05073, 0.06782, 0.1002, 0.1632, 0.2929, 0.5607", \
                  "0.05074, 0.06789, 0.1002, 0.1632, 0.2929, 0.5602", \
                  "0.05137, 0.06858, 0.1007, 0.1637, 0.2931, 0.5608", \
                  "0.06072, 0.07809, 0.1101, 0.1717, 0.298, 0.5627");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power (ha_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.008003, 0.008114, 0.008269, 0.008427, 0.008558, 0.008659", \
                  "0.007883, 0.007995, 0.008149, 0.008309, 0.008443, 0.008542", \
                  "0.007722, 0.00783, 0.007981, 0.008144, 0.008285, 0.008389", \
                  "0.007605, 0.007677, 0.007814, 0.007954, 0.008101, 0.008221", \
                  "0.007784, 0.007824, 0.007888, 0.007992, 0.008133, 0.008266");
        }
        fall_power (ha_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.0185, 0.01866, 0.01887, 0.01908, 0.01925, 0.01939", \
                  "0.0184, 0.01855, 0.01876, 0.01897, 0.01914, 0.01927", \
                  "0.01828, 0.01842, 0.01862, 0.01883, 0.019, 0.01914", \
                  "0.01818, 0.01829, 0.01848, 0.01868, 0.01887, 0.01902", \
                  "0.01844, 0.01851, 0.01865, 0.01879, 0.01899, 0.01916");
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
          values ("0.2244, 0.2439, 0.2795, 0.3475, 0.4812, 0.749", \
                  "0.2357, 0.2552, 0.2907, 0.3587, 0.4926, 0.7603", \
                  "0.2639, 0.2833, 0.3189, 0.3869, 0.5208, 0.7886", \
                  "0.3312, 0.3503, 0.3859, 0.4541, 0.5877, 0.8551", \
                  "0.4369, 0.4558, 0.4908, 0.5585, 0.692, 0.9596");
        }
        rise_transition (ha_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.05307, 0.07541, 0.1216, 0.217, 0.413, 0.8079", \
                  "0.05316, 0.0756, 0.1217, 0.217, 0.413, 0.8079", \
                  "0.05321, 0.07539, 0.1214, 0.217, 0.4129, 0.8079", \
                  "0.0534, 0.07588, 0.1214, 0.2168, 0.413, 0.8079", \
                  "0.05451, 0.07702, 0.1224, 0.2173, 0.4128, 0.8077");
        }
        cell_fall (ha_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.2217, 0.2371, 0.2648, 0.317, 0.419, 0.6224", \
                  "0.2321, 0.2477, 0.2753, 0.3276, 0.4296, 0.6333", \
                  "0.255, 0.2708, 0.2984, 0.3506, 0.4527, 0.6557", \
                  "0.311, 0.3263, 0.3542, 0.4064, 0.5086, 0.7124", \
                  "0.414, 0.4296, 0.4579, 0.5099, 0.6124, 0.8157");
        }
        fall_transition (ha_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.03754, 0.05315, 0.08453, 0.1498, 0.2839, 0.5555", \
                  "0.03756, 0.0531, 0.08454, 0.15, 0.284, 0.5559", \
                  "0.03757, 0.05302, 0.08471, 0.1499, 0.2841, 0.5556", \
                  "0.03767, 0.05319, 0.08488, 0.15, 0.2842, 0.5558", \
                  "0.03882, 0.0544, 0.08576, 0.1506, 0.2842, 0.5559");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (ha_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.03146, 0.03175, 0.03207, 0.03234, 0.03254, 0.03267", \
                  "0.03134, 0.03162, 0.03194, 0.03221, 0.03241, 0.03254", \
                  "0.03115, 0.03143, 0.03172, 0.03203, 0.03222, 0.03238", \
                  "0.03105, 0.03131, 0.03161, 0.0319, 0.03215, 0.03239", \
                  "0.03178, 0.03197, 0.03219, 0.03248, 0.0328, 0.03304");
        }
        fall_power (ha_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.02172, 0.02837, 0.04146, 0.06727, 0.1186, 0.2211", \
                  "0.02149, 0.02814, 0.04123, 0.06707, 0.1184, 0.2209", \
                  "0.02118, 0.02782, 0.04091, 0.06676, 0.1181, 0.2206", \
                  "0.02098, 0.02763, 0.04066, 0.0665, 0.1179, 0.2204", \
                  "0.02131, 0.02788, 0.04084, 0.06664, 0.118, 0.2205");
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
          values ("0.1402, 0.1605, 0.197, 0.2654, 0.4006, 0.668", \
                  "0.1514, 0.1718, 0.2082, 0.2766, 0.4115, 0.68", \
                  "0.174, 0.195, 0.2307, 0.3001, 0.4351, 0.7036", \
                  "0.2257, 0.2468, 0.2836, 0.3518, 0.487, 0.7563", \
                  "0.3153, 0.3386, 0.3782, 0.4483, 0.5843, 0.8532");
        }
        rise_transition (ha_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.05218, 0.07505, 0.1209, 0.2173, 0.4165, 0.8112", \
                  "0.0525, 0.07517, 0.1212, 0.2174, 0.4141, 0.8116", \
                  "0.05251, 0.07518, 0.1214, 0.2174, 0.4162, 0.8111", \
                  "0.05553, 0.07758, 0.1228, 0.2188, 0.4161, 0.81", \
                  "0.06626, 0.08736, 0.1307, 0.2235, 0.4181, 0.8112");
        }
        cell_fall (ha_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.1926, 0.2133, 0.2474, 0.3058, 0.4115, 0.6165", \
                  "0.2008, 0.2213, 0.2557, 0.3139, 0.4196, 0.6247", \
                  "0.2231, 0.2435, 0.2778, 0.336, 0.442, 0.6468", \
                  "0.2849, 0.306, 0.3402, 0.3984, 0.5047, 0.7094", \
                  "0.3931, 0.4156, 0.4525, 0.5132, 0.6226, 0.8288");
        }
        fall_transition (ha_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.05076, 0.0679, 0.1001, 0.1632, 0.2929, 0.5607", \
                  "0.05077, 0.06802, 0.1001, 0.1634, 0.2929, 0.5607", \
                  "0.05061, 0.06787, 0.1002, 0.1633, 0.2929, 0.5607", \
                  "0.0516, 0.06886, 0.1009, 0.1639, 0.2933, 0.5607", \
                  "0.06115, 0.07791, 0.1097, 0.1721, 0.2993, 0.5639");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        rise_power (ha_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.006984, 0.00712, 0.007286, 0.007427, 0.007523, 0.007586", \
                  "0.006754, 0.006885, 0.007056, 0.007205, 0.007307, 0.007379", \
                  "0.006426, 0.006536, 0.006706, 0.006851, 0.006978, 0.007064", \
                  "0.006138, 0.00623, 0.006357, 0.006512, 0.006651, 0.00675", \
                  "0.00632, 0.006413, 0.006454, 0.00659, 0.00671, 0.006851");
        }
        fall_power (ha_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.01771, 0.01787, 0.01806, 0.01826, 0.01841, 0.01852", \
                  "0.01757, 0.01773, 0.01791, 0.01811, 0.01826, 0.01838", \
                  "0.01744, 0.01759, 0.01776, 0.01796, 0.01812, 0.01826", \
                  "0.01753, 0.01764, 0.0178, 0.018, 0.01819, 0.01835", \
                  "0.01832, 0.01836, 0.01849, 0.01864, 0.01883, 0.01902");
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
          values ("0.2354, 0.2552, 0.2908, 0.359, 0.4933, 0.7611", \
                  "0.2456, 0.2655, 0.3014, 0.3694, 0.5037, 0.7717", \
                  "0.2722, 0.292, 0.3277, 0.3962, 0.5304, 0.7985", \
                  "0.3345, 0.3544, 0.39, 0.4583, 0.5925, 0.8605", \
                  "0.4283, 0.4475, 0.4825, 0.5505, 0.6848, 0.9531");
        }
        rise_transition (ha_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.05444, 0.07684, 0.1229, 0.2182, 0.414, 0.8088", \
                  "0.05436, 0.07681, 0.123, 0.2182, 0.414, 0.8086", \
                  "0.05432, 0.07694, 0.1233, 0.2182, 0.4139, 0.8088", \
                  "0.05454, 0.0769, 0.1227, 0.2182, 0.414, 0.8089", \
                  "0.05529, 0.07763, 0.1233, 0.2188, 0.4145, 0.8094");
        }
        cell_fall (ha_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.2185, 0.2339, 0.2615, 0.3137, 0.4155, 0.6189", \
                  "0.2282, 0.2435, 0.2713, 0.3232, 0.425, 0.6286", \
                  "0.2531, 0.2685, 0.2964, 0.3485, 0.4505, 0.6536", \
                  "0.3194, 0.3349, 0.3627, 0.4149, 0.5167, 0.7201", \
                  "0.4325, 0.4479, 0.4756, 0.528, 0.6295, 0.8328");
        }
        fall_transition (ha_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.03751, 0.05306, 0.08465, 0.15, 0.284, 0.5562", \
                  "0.03757, 0.05301, 0.08482, 0.15, 0.284, 0.5563", \
                  "0.0376, 0.05326, 0.08483, 0.15, 0.2841, 0.5561", \
                  "0.03783, 0.05332, 0.08491, 0.15, 0.284, 0.5558", \
                  "0.03916, 0.05463, 0.08594, 0.1506, 0.2841, 0.5558");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (ha_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.03136, 0.03162, 0.03191, 0.03214, 0.03231, 0.03242", \
                  "0.03104, 0.03129, 0.0316, 0.03185, 0.03204, 0.03214", \
                  "0.03051, 0.03076, 0.03105, 0.03133, 0.03155, 0.03169", \
                  "0.03012, 0.0303, 0.03055, 0.03087, 0.03115, 0.03133", \
                  "0.03058, 0.0307, 0.03094, 0.03127, 0.03154, 0.03176");
        }
        fall_power (ha_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.02319, 0.02981, 0.04291, 0.06874, 0.1201, 0.2226", \
                  "0.0229, 0.02955, 0.04264, 0.0685, 0.1198, 0.2223", \
                  "0.02256, 0.02921, 0.04229, 0.06812, 0.1195, 0.222", \
                  "0.02243, 0.02899, 0.04203, 0.06787, 0.1193, 0.2218", \
                  "0.02312, 0.0295, 0.04257, 0.06826, 0.1197, 0.2222");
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
          values ("0.1584, 0.1808, 0.2201, 0.2914, 0.4268, 0.6948", \
                  "0.1686, 0.191, 0.2303, 0.3018, 0.437, 0.7055", \
                  "0.1915, 0.2141, 0.2532, 0.3246, 0.4602, 0.7284", \
                  "0.2467, 0.2694, 0.309, 0.3804, 0.516, 0.7842", \
                  "0.3466, 0.3722, 0.415, 0.4883, 0.6252, 0.894");
        }
        rise_transition (ha_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.05864, 0.08161, 0.1283, 0.2225, 0.4149, 0.8082", \
                  "0.05856, 0.08175, 0.1283, 0.2223, 0.4149, 0.8084", \
                  "0.05856, 0.08186, 0.1283, 0.2225, 0.415, 0.8084", \
                  "0.06141, 0.08407, 0.1295, 0.223, 0.4151, 0.8083", \
                  "0.07218, 0.09483, 0.1382, 0.2284, 0.4174, 0.809");
        }
        cell_fall (ha_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.1289, 0.1462, 0.1762, 0.2314, 0.335, 0.5391", \
                  "0.1402, 0.1575, 0.1875, 0.2428, 0.3465, 0.5506", \
                  "0.1687, 0.1859, 0.2159, 0.2713, 0.3751, 0.5793", \
                  "0.2359, 0.2538, 0.2845, 0.3404, 0.4442, 0.648", \
                  "0.3356, 0.3574, 0.3924, 0.4521, 0.558, 0.7626");
        }
        fall_transition (ha_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.04016, 0.05683, 0.08982, 0.1556, 0.288, 0.5569", \
                  "0.04021, 0.05687, 0.08978, 0.1555, 0.288, 0.5569", \
                  "0.04037, 0.05695, 0.08992, 0.1555, 0.2878, 0.557", \
                  "0.04423, 0.06004, 0.09205, 0.1565, 0.2881, 0.557", \
                  "0.05785, 0.07333, 0.1048, 0.1661, 0.2934, 0.5586");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (ha_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.01532, 0.01557, 0.01586, 0.01607, 0.0162, 0.01628", \
                  "0.01509, 0.01534, 0.01563, 0.01587, 0.01601, 0.01608", \
                  "0.01478, 0.01502, 0.01531, 0.01556, 0.01572, 0.0158", \
                  "0.01458, 0.01483, 0.01506, 0.0153, 0.01547, 0.01558", \
                  "0.01491, 0.01508, 0.01524, 0.01544, 0.0156, 0.01574");
        }
        fall_power (ha_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.03786, 0.04455, 0.05767, 0.08354, 0.1349, 0.2375", \
                  "0.03774, 0.04442, 0.05754, 0.08341, 0.1348, 0.2373", \
                  "0.03755, 0.04423, 0.05732, 0.08323, 0.1346, 0.2372", \
                  "0.03745, 0.04411, 0.05721, 0.0831, 0.1346, 0.2372", \
                  "0.03818, 0.04477, 0.05779, 0.08368, 0.1352, 0.2378");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ha_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.1546, 0.1771, 0.2162, 0.2874, 0.4224, 0.691", \
                  "0.1644, 0.1866, 0.226, 0.2971, 0.432, 0.7006", \
                  "0.1896, 0.2118, 0.251, 0.3222, 0.4576, 0.7259", \
                  "0.2553, 0.2782, 0.3176, 0.3889, 0.5241, 0.7919", \
                  "0.3643, 0.3905, 0.433, 0.5069, 0.6437, 0.912");
        }
        rise_transition (ha_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.05841, 0.08192, 0.1283, 0.2223, 0.415, 0.8085", \
                  "0.0587, 0.08186, 0.1283, 0.2226, 0.415, 0.8085", \
                  "0.05861, 0.08168, 0.1283, 0.2226, 0.415, 0.8085", \
                  "0.06229, 0.08467, 0.1299, 0.2231, 0.4151, 0.8083", \
                  "0.07794, 0.09805, 0.1401, 0.2297, 0.4184, 0.8093");
        }
        cell_fall (ha_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.1218, 0.1387, 0.168, 0.2226, 0.3267, 0.5304", \
                  "0.1327, 0.1497, 0.1793, 0.2336, 0.3378, 0.5416", \
                  "0.1612, 0.178, 0.2074, 0.2623, 0.3664, 0.5703", \
                  "0.2244, 0.2426, 0.2732, 0.3287, 0.4328, 0.6367", \
                  "0.3134, 0.3356, 0.3709, 0.4309, 0.5377, 0.7425");
        }
        fall_transition (ha_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.03924, 0.05559, 0.08844, 0.155, 0.2882, 0.5566", \
                  "0.03918, 0.05556, 0.08825, 0.1551, 0.2881, 0.5568", \
                  "0.03942, 0.05564, 0.08851, 0.155, 0.2881, 0.5566", \
                  "0.04476, 0.06047, 0.09192, 0.1564, 0.2881, 0.5567", \
                  "0.05906, 0.07468, 0.1059, 0.1675, 0.2944, 0.5591");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (ha_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.01679, 0.01701, 0.01731, 0.01754, 0.0177, 0.01776", \
                  "0.0165, 0.01675, 0.01704, 0.0173, 0.01743, 0.01753", \
                  "0.01616, 0.01641, 0.01669, 0.01692, 0.0171, 0.0172", \
                  "0.01603, 0.01619, 0.01643, 0.01667, 0.01686, 0.01699", \
                  "0.01672, 0.0167, 0.01697, 0.01706, 0.01725, 0.01741");
        }
        fall_power (ha_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.03776, 0.04442, 0.05751, 0.08334, 0.1347, 0.2372", \
                  "0.03744, 0.04409, 0.0572, 0.08305, 0.1344, 0.2369", \
                  "0.03691, 0.04356, 0.05665, 0.08253, 0.1339, 0.2365", \
                  "0.03652, 0.0431, 0.05615, 0.08207, 0.1336, 0.2361", \
                  "0.03698, 0.0435, 0.05654, 0.08247, 0.1339, 0.2366");
        }
      }
    }
  }
}
