library (obranch_maj3i_mirror__ss) {
  comment : "obranch maj3i_mirror, characterised by ngspice on the Magic-extracted netlist with parasitic C at ss_100C_1v60; see obranch/flow/characterise.py";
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
    cell_leakage_power : 1.465;
    leakage_power () {
      when : "!A&!B&!C";
      value : 0.01059;
    }
    leakage_power () {
      when : "!A&!B&C";
      value : 0.02445;
    }
    leakage_power () {
      when : "!A&B&!C";
      value : 0.02024;
    }
    leakage_power () {
      when : "!A&B&C";
      value : 4.456;
    }
    leakage_power () {
      when : "A&!B&!C";
      value : 0.0158;
    }
    leakage_power () {
      when : "A&!B&C";
      value : 3.655;
    }
    leakage_power () {
      when : "A&B&!C";
      value : 2.932;
    }
    leakage_power () {
      when : "A&B&C";
      value : 0.6086;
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
      capacitance : 0.00412;
      rise_capacitance : 0.00412;
      fall_capacitance : 0.00412;
    }
    pin (B) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.004572;
      rise_capacitance : 0.004585;
      fall_capacitance : 0.00456;
    }
    pin (C) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.002379;
      rise_capacitance : 0.002379;
      fall_capacitance : 0.002379;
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
          values ("0.1506, 0.1917, 0.2727, 0.4329, 0.7515, 1.386", \
                  "0.1608, 0.202, 0.2832, 0.4443, 0.7623, 1.397", \
                  "0.1825, 0.2239, 0.3053, 0.4668, 0.7851, 1.42", \
                  "0.2358, 0.2785, 0.3598, 0.5213, 0.8403, 1.476", \
                  "0.3249, 0.3835, 0.4848, 0.6568, 0.9765, 1.613");
        }
        rise_transition (maj3i_mirror_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.1465, 0.2035, 0.3177, 0.5442, 0.9952, 1.895", \
                  "0.1463, 0.2036, 0.3174, 0.5453, 0.9958, 1.895", \
                  "0.1463, 0.2035, 0.3169, 0.5449, 0.9949, 1.895", \
                  "0.1633, 0.2133, 0.3194, 0.5455, 0.9954, 1.895", \
                  "0.234, 0.2864, 0.3792, 0.5762, 1.002, 1.895");
        }
        cell_fall (maj3i_mirror_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.07949, 0.1007, 0.1423, 0.2245, 0.3879, 0.7137", \
                  "0.09089, 0.1123, 0.1538, 0.2362, 0.3997, 0.7254", \
                  "0.1157, 0.1372, 0.1788, 0.2614, 0.4255, 0.751", \
                  "0.1673, 0.1938, 0.2396, 0.3231, 0.4873, 0.8135", \
                  "0.2516, 0.2916, 0.3562, 0.4619, 0.6385, 0.9668");
        }
        fall_transition (maj3i_mirror_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.0667, 0.09393, 0.1489, 0.2578, 0.4775, 0.915", \
                  "0.06672, 0.09421, 0.149, 0.2582, 0.4777, 0.915", \
                  "0.06878, 0.09508, 0.149, 0.2581, 0.4765, 0.9149", \
                  "0.08958, 0.1132, 0.1602, 0.2622, 0.4775, 0.9148", \
                  "0.1446, 0.1707, 0.2205, 0.3132, 0.5023, 0.9187");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B&C";
        rise_power (maj3i_mirror_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.01412, 0.01414, 0.01418, 0.01423, 0.0143, 0.01437", \
                  "0.01402, 0.01406, 0.01411, 0.01417, 0.01424, 0.01432", \
                  "0.01391, 0.01396, 0.01403, 0.01411, 0.0142, 0.01428", \
                  "0.01382, 0.01386, 0.01393, 0.01402, 0.01413, 0.01424", \
                  "0.01402, 0.01401, 0.01402, 0.01404, 0.01411, 0.0142");
        }
        fall_power (maj3i_mirror_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("-0.0009357, -0.0009246, -0.0009083, -0.0008851, -0.0008539, -0.0008139", \
                  "-0.001022, -0.001002, -0.0009736, -0.0009443, -0.0009077, -0.000865", \
                  "-0.001129, -0.001091, -0.001042, -0.0009938, -0.0009459, -0.0008944", \
                  "-0.001233, -0.001193, -0.00113, -0.001057, -0.0009876, -0.0009211", \
                  "-0.001091, -0.001105, -0.001087, -0.001052, -0.000986, -0.0009194");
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
          values ("0.1433, 0.1839, 0.2643, 0.4244, 0.7422, 1.376", \
                  "0.1539, 0.1948, 0.2756, 0.4359, 0.7533, 1.388", \
                  "0.1779, 0.2183, 0.2995, 0.4603, 0.7786, 1.413", \
                  "0.2315, 0.2742, 0.3554, 0.5162, 0.8348, 1.47", \
                  "0.3179, 0.3777, 0.4796, 0.6527, 0.9722, 1.608");
        }
        rise_transition (maj3i_mirror_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.1364, 0.1931, 0.3056, 0.5356, 0.9836, 1.884", \
                  "0.1364, 0.1933, 0.3074, 0.5358, 0.9853, 1.884", \
                  "0.1363, 0.1935, 0.3062, 0.5351, 0.9847, 1.883", \
                  "0.1536, 0.2041, 0.3104, 0.5351, 0.9848, 1.884", \
                  "0.2292, 0.2754, 0.3685, 0.5653, 0.9905, 1.884");
        }
        cell_fall (maj3i_mirror_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.07978, 0.1016, 0.1441, 0.2271, 0.3914, 0.7177", \
                  "0.09062, 0.1125, 0.155, 0.238, 0.4023, 0.7283", \
                  "0.1147, 0.1363, 0.1789, 0.2622, 0.4264, 0.7525", \
                  "0.1662, 0.193, 0.2391, 0.323, 0.4884, 0.8152", \
                  "0.2532, 0.2926, 0.3574, 0.4628, 0.6395, 0.9687");
        }
        fall_transition (maj3i_mirror_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.07256, 0.09996, 0.1548, 0.264, 0.4832, 0.9212", \
                  "0.07202, 0.09959, 0.1546, 0.2637, 0.4832, 0.9213", \
                  "0.07445, 0.1002, 0.1543, 0.2635, 0.4821, 0.92", \
                  "0.09484, 0.1186, 0.1656, 0.2675, 0.4827, 0.9205", \
                  "0.1479, 0.176, 0.2254, 0.3197, 0.5073, 0.9247");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B&!C";
        rise_power (maj3i_mirror_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.0129, 0.01292, 0.01296, 0.013, 0.01306, 0.01311", \
                  "0.01283, 0.01287, 0.01292, 0.01297, 0.01303, 0.01309", \
                  "0.01275, 0.0128, 0.01286, 0.01294, 0.01301, 0.01308", \
                  "0.01271, 0.01274, 0.01279, 0.01287, 0.01297, 0.01305", \
                  "0.01289, 0.01287, 0.01287, 0.01288, 0.01294, 0.01301");
        }
        fall_power (maj3i_mirror_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.0005189, 0.000543, 0.0005838, 0.0006459, 0.0007251, 0.0008166", \
                  "0.000294, 0.0003283, 0.0003771, 0.0004424, 0.000528, 0.0006283", \
                  "0.0001006, 0.0001499, 0.0002141, 0.0002936, 0.0003888, 0.0004915", \
                  "-4.55e-05, -9.6e-08, 7.696e-05, 0.0001749, 0.0002832, 0.0003963", \
                  "8.462e-05, 8.389e-05, 0.000104, 0.0001688, 0.0002546, 0.0003614");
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
          values ("0.1503, 0.1923, 0.274, 0.4353, 0.7536, 1.389", \
                  "0.1573, 0.1999, 0.2824, 0.4446, 0.7635, 1.399", \
                  "0.178, 0.2205, 0.3034, 0.4664, 0.7865, 1.422", \
                  "0.2397, 0.2815, 0.3633, 0.5256, 0.8461, 1.483", \
                  "0.3466, 0.4107, 0.5158, 0.6849, 1.003, 1.638");
        }
        rise_transition (maj3i_mirror_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.1459, 0.2026, 0.3175, 0.546, 0.996, 1.895", \
                  "0.1457, 0.2029, 0.3173, 0.5459, 0.996, 1.895", \
                  "0.1459, 0.2035, 0.3169, 0.5459, 0.9947, 1.895", \
                  "0.1679, 0.2164, 0.3196, 0.5458, 0.9959, 1.895", \
                  "0.2571, 0.3124, 0.3996, 0.5849, 1, 1.895");
        }
        cell_fall (maj3i_mirror_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.06365, 0.08417, 0.125, 0.2065, 0.3694, 0.6946", \
                  "0.07571, 0.09645, 0.1374, 0.2191, 0.3823, 0.7073", \
                  "0.1004, 0.1215, 0.1626, 0.2447, 0.4075, 0.7339", \
                  "0.1455, 0.1746, 0.2225, 0.3064, 0.4703, 0.7963", \
                  "0.2169, 0.2618, 0.3324, 0.4418, 0.6216, 0.9495");
        }
        fall_transition (maj3i_mirror_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.06331, 0.09119, 0.1467, 0.2563, 0.4756, 0.9128", \
                  "0.06303, 0.09093, 0.1464, 0.2564, 0.4756, 0.9121", \
                  "0.06586, 0.09186, 0.1456, 0.256, 0.4751, 0.9139", \
                  "0.08723, 0.1126, 0.1594, 0.2597, 0.4742, 0.9121", \
                  "0.1408, 0.169, 0.2208, 0.3149, 0.5012, 0.9167");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A&C";
        rise_power (maj3i_mirror_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.01396, 0.01404, 0.01413, 0.01422, 0.01431, 0.01439", \
                  "0.01372, 0.01385, 0.014, 0.01416, 0.01429, 0.0144", \
                  "0.01343, 0.01357, 0.01377, 0.014, 0.0142, 0.01436", \
                  "0.01332, 0.01339, 0.01353, 0.01376, 0.01401, 0.01425", \
                  "0.01385, 0.01382, 0.01379, 0.01381, 0.01393, 0.01413");
        }
        fall_power (maj3i_mirror_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("-0.002269, -0.002219, -0.002175, -0.002141, -0.002117, -0.002093", \
                  "-0.002385, -0.002291, -0.002205, -0.00214, -0.002093, -0.002057", \
                  "-0.002596, -0.00247, -0.002327, -0.002211, -0.002123, -0.002064", \
                  "-0.002788, -0.002696, -0.002543, -0.002368, -0.002222, -0.002116", \
                  "-0.002616, -0.002632, -0.002607, -0.002489, -0.002337, -0.00219");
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
          values ("0.1116, 0.152, 0.2326, 0.3922, 0.7113, 1.347", \
                  "0.1221, 0.1629, 0.2437, 0.404, 0.7234, 1.359", \
                  "0.1459, 0.1861, 0.2673, 0.4278, 0.7478, 1.384", \
                  "0.1967, 0.2428, 0.3233, 0.4837, 0.8036, 1.44", \
                  "0.2697, 0.3345, 0.4418, 0.6204, 0.9402, 1.577");
        }
        rise_transition (maj3i_mirror_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.1427, 0.2001, 0.3144, 0.5431, 0.995, 1.895", \
                  "0.1422, 0.2002, 0.3153, 0.5427, 0.995, 1.894", \
                  "0.142, 0.1991, 0.3135, 0.5422, 0.995, 1.894", \
                  "0.1661, 0.2134, 0.3198, 0.5425, 0.9933, 1.894", \
                  "0.2342, 0.2909, 0.3842, 0.5771, 0.9995, 1.893");
        }
        cell_fall (maj3i_mirror_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.08244, 0.1047, 0.1474, 0.2305, 0.395, 0.721", \
                  "0.09324, 0.1161, 0.159, 0.2423, 0.4067, 0.7327", \
                  "0.1199, 0.1425, 0.1858, 0.2693, 0.4334, 0.759", \
                  "0.1813, 0.2096, 0.2561, 0.3394, 0.5039, 0.829", \
                  "0.2749, 0.3199, 0.3931, 0.5068, 0.6816, 1.006");
        }
        fall_transition (maj3i_mirror_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.07289, 0.1001, 0.155, 0.2641, 0.4839, 0.9206", \
                  "0.07227, 0.09996, 0.1546, 0.2638, 0.4827, 0.9201", \
                  "0.0735, 0.09951, 0.1544, 0.2637, 0.4827, 0.9197", \
                  "0.1023, 0.1232, 0.1685, 0.2677, 0.483, 0.9208", \
                  "0.1693, 0.2014, 0.2542, 0.3393, 0.5169, 0.9234");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A&!C";
        rise_power (maj3i_mirror_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.01084, 0.01092, 0.011, 0.01107, 0.01113, 0.01116", \
                  "0.01068, 0.0108, 0.01092, 0.01103, 0.01111, 0.01116", \
                  "0.01053, 0.01064, 0.01078, 0.01092, 0.01105, 0.01113", \
                  "0.01048, 0.01052, 0.01061, 0.01076, 0.01092, 0.01104", \
                  "0.01078, 0.01075, 0.01069, 0.0107, 0.01079, 0.01091");
        }
        fall_power (maj3i_mirror_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.00181, 0.001855, 0.001915, 0.001991, 0.002079, 0.002174", \
                  "0.001641, 0.001711, 0.001812, 0.001929, 0.002045, 0.002157", \
                  "0.001347, 0.001445, 0.001614, 0.001795, 0.00197, 0.002115", \
                  "0.001006, 0.001113, 0.00131, 0.001572, 0.001816, 0.002034", \
                  "0.001089, 0.001096, 0.001187, 0.001388, 0.001651, 0.001913");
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
          values ("0.1224, 0.1635, 0.2443, 0.4047, 0.7221, 1.356", \
                  "0.1306, 0.1722, 0.2535, 0.4139, 0.7321, 1.367", \
                  "0.1524, 0.1942, 0.2755, 0.4366, 0.7552, 1.39", \
                  "0.2142, 0.2573, 0.3371, 0.4971, 0.8159, 1.452", \
                  "0.3087, 0.3764, 0.4869, 0.6584, 0.9743, 1.608");
        }
        rise_transition (maj3i_mirror_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.1359, 0.1924, 0.3069, 0.5358, 0.9849, 1.884", \
                  "0.1361, 0.1937, 0.3074, 0.5333, 0.9853, 1.884", \
                  "0.1357, 0.1934, 0.3073, 0.5335, 0.9852, 1.883", \
                  "0.165, 0.2125, 0.314, 0.5329, 0.9854, 1.884", \
                  "0.2569, 0.3136, 0.3989, 0.5823, 0.9915, 1.884");
        }
        cell_fall (maj3i_mirror_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.05683, 0.07764, 0.1186, 0.2001, 0.3632, 0.6887", \
                  "0.06781, 0.08895, 0.1303, 0.2119, 0.3744, 0.7001", \
                  "0.09458, 0.1157, 0.1573, 0.2391, 0.4023, 0.7266", \
                  "0.1425, 0.1753, 0.2269, 0.3097, 0.4726, 0.7974", \
                  "0.2121, 0.2651, 0.3475, 0.4707, 0.6511, 0.9744");
        }
        fall_transition (maj3i_mirror_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.06644, 0.09429, 0.1488, 0.258, 0.4775, 0.9144", \
                  "0.06627, 0.09392, 0.1489, 0.2581, 0.4775, 0.9137", \
                  "0.07374, 0.09722, 0.149, 0.258, 0.477, 0.9132", \
                  "0.1116, 0.1337, 0.1722, 0.2663, 0.4774, 0.9142", \
                  "0.1894, 0.2181, 0.2695, 0.3524, 0.519, 0.9202");
        }
      }
      internal_power () {
        related_pin : "C";
        when : "!A&B";
        rise_power (maj3i_mirror_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.009134, 0.009192, 0.009254, 0.009311, 0.009356, 0.009386", \
                  "0.009004, 0.009085, 0.009182, 0.009273, 0.00935, 0.009398", \
                  "0.00885, 0.008919, 0.009029, 0.009164, 0.009282, 0.009366", \
                  "0.008841, 0.008851, 0.008914, 0.009033, 0.009169, 0.009286", \
                  "0.009484, 0.009412, 0.009302, 0.009227, 0.009206, 0.009264");
        }
        fall_power (maj3i_mirror_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.000208, 0.0002617, 0.0003094, 0.0003434, 0.0003678, 0.0003898", \
                  "0.0001023, 0.0002066, 0.0002909, 0.0003614, 0.0004102, 0.000444", \
                  "-7.539e-05, 4.442e-05, 0.0001848, 0.0003096, 0.0003976, 0.0004611", \
                  "-0.0001856, -9.245e-05, 2.501e-05, 0.0001941, 0.0003258, 0.0004304", \
                  "0.0002344, 0.0001459, 0.0001211, 0.000181, 0.0002931, 0.0003955");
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
          values ("0.09879, 0.1402, 0.2205, 0.3805, 0.6999, 1.334", \
                  "0.107, 0.1484, 0.2297, 0.3902, 0.7097, 1.345", \
                  "0.1295, 0.1703, 0.2516, 0.4127, 0.7325, 1.368", \
                  "0.1866, 0.2334, 0.3134, 0.4736, 0.7935, 1.429", \
                  "0.2665, 0.3403, 0.4573, 0.6352, 0.9513, 1.586");
        }
        rise_transition (maj3i_mirror_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.1503, 0.2068, 0.3198, 0.5462, 0.999, 1.898", \
                  "0.1501, 0.2075, 0.3209, 0.5463, 0.9974, 1.898", \
                  "0.1524, 0.2072, 0.3208, 0.5469, 0.9988, 1.898", \
                  "0.1917, 0.2357, 0.331, 0.5459, 0.998, 1.898", \
                  "0.2948, 0.3441, 0.4268, 0.602, 1.007, 1.898");
        }
        cell_fall (maj3i_mirror_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.07027, 0.09172, 0.1334, 0.2155, 0.379, 0.7042", \
                  "0.08146, 0.103, 0.1451, 0.2273, 0.3903, 0.7156", \
                  "0.1085, 0.1302, 0.1721, 0.2546, 0.418, 0.7426", \
                  "0.1661, 0.1951, 0.2428, 0.3251, 0.488, 0.8129", \
                  "0.2503, 0.2974, 0.3733, 0.4906, 0.6666, 0.9898");
        }
        fall_transition (maj3i_mirror_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.0666, 0.09415, 0.1489, 0.2582, 0.4768, 0.9138", \
                  "0.06661, 0.09424, 0.1492, 0.2584, 0.4775, 0.9151", \
                  "0.06947, 0.09481, 0.1489, 0.2582, 0.4772, 0.9144", \
                  "0.1027, 0.1255, 0.1675, 0.2639, 0.477, 0.9149", \
                  "0.1717, 0.203, 0.2574, 0.345, 0.5142, 0.9168");
        }
      }
      internal_power () {
        related_pin : "C";
        when : "A&!B";
        rise_power (maj3i_mirror_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.008124, 0.008207, 0.008284, 0.008336, 0.008371, 0.00838", \
                  "0.007972, 0.008075, 0.008194, 0.008297, 0.008363, 0.008393", \
                  "0.0078, 0.007914, 0.008031, 0.008178, 0.008293, 0.00836", \
                  "0.007885, 0.007894, 0.007955, 0.008041, 0.008187, 0.008281", \
                  "0.008621, 0.00851, 0.008375, 0.008262, 0.008224, 0.008253");
        }
        fall_power (maj3i_mirror_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0022, 0.0044, 0.0088, 0.0176, 0.0352, 0.0704");
          values ("0.00177, 0.001815, 0.001863, 0.001909, 0.001954, 0.001994", \
                  "0.001716, 0.001787, 0.001857, 0.001932, 0.001996, 0.00205", \
                  "0.001581, 0.001658, 0.001774, 0.001889, 0.001988, 0.002066", \
                  "0.001433, 0.001517, 0.001614, 0.001769, 0.001932, 0.002038", \
                  "0.001741, 0.001677, 0.00168, 0.001764, 0.001883, 0.002001");
        }
      }
    }
  }
}
