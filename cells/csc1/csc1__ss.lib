library (obranch_csc1__ss) {
  comment : "obranch csc1, characterised by ngspice on the Magic-extracted netlist with parasitic C at ss_100C_1v60; see obranch/flow/characterise.py";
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
    cell_leakage_power : 2.067;
    leakage_power () {
      when : "!A0&!A1&!B0&!B1&!CI";
      value : 0.01098;
    }
    leakage_power () {
      when : "!A0&!A1&!B0&!B1&CI";
      value : 0.01607;
    }
    leakage_power () {
      when : "!A0&!A1&!B0&B1&!CI";
      value : 0.01098;
    }
    leakage_power () {
      when : "!A0&!A1&!B0&B1&CI";
      value : 0.01608;
    }
    leakage_power () {
      when : "!A0&!A1&B0&B1&!CI";
      value : 0.01099;
    }
    leakage_power () {
      when : "!A0&!A1&B0&B1&CI";
      value : 0.0161;
    }
    leakage_power () {
      when : "!A0&A1&!B0&!B1&!CI";
      value : 0.01609;
    }
    leakage_power () {
      when : "!A0&A1&!B0&!B1&CI";
      value : 0.02609;
    }
    leakage_power () {
      when : "!A0&A1&!B0&B1&!CI";
      value : 0.0161;
    }
    leakage_power () {
      when : "!A0&A1&!B0&B1&CI";
      value : 5.884;
    }
    leakage_power () {
      when : "!A0&A1&B0&B1&!CI";
      value : 5.012;
    }
    leakage_power () {
      when : "!A0&A1&B0&B1&CI";
      value : 3.872;
    }
    leakage_power () {
      when : "A0&A1&!B0&!B1&!CI";
      value : 5.885;
    }
    leakage_power () {
      when : "A0&A1&!B0&!B1&CI";
      value : 4.673;
    }
    leakage_power () {
      when : "A0&A1&!B0&B1&!CI";
      value : 3.871;
    }
    leakage_power () {
      when : "A0&A1&!B0&B1&CI";
      value : 2.659;
    }
    leakage_power () {
      when : "A0&A1&B0&B1&!CI";
      value : 2.655;
    }
    leakage_power () {
      when : "A0&A1&B0&B1&CI";
      value : 2.56;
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
      capacitance : 0.004352;
      rise_capacitance : 0.004352;
      fall_capacitance : 0.004352;
    }
    pin (A1) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.00344;
      rise_capacitance : 0.00344;
      fall_capacitance : 0.00344;
    }
    pin (B0) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.002046;
      rise_capacitance : 0.002046;
      fall_capacitance : 0.002046;
    }
    pin (B1) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.002064;
      rise_capacitance : 0.002064;
      fall_capacitance : 0.002064;
    }
    pin (CI) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.002121;
      rise_capacitance : 0.002121;
      fall_capacitance : 0.002121;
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
          values ("0.0992, 0.1173, 0.1531, 0.2241, 0.365, 0.6464", \
                  "0.1081, 0.1262, 0.1623, 0.2334, 0.3748, 0.656", \
                  "0.1302, 0.1485, 0.1845, 0.2559, 0.3975, 0.6787", \
                  "0.1762, 0.2001, 0.2421, 0.3139, 0.4554, 0.7373", \
                  "0.2289, 0.2663, 0.3305, 0.4353, 0.6011, 0.8835");
        }
        rise_transition (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.1011, 0.1263, 0.176, 0.2758, 0.4745, 0.8721", \
                  "0.1015, 0.1264, 0.1761, 0.2759, 0.4743, 0.8716", \
                  "0.1043, 0.127, 0.1761, 0.2758, 0.4753, 0.8701", \
                  "0.1416, 0.1592, 0.1991, 0.2852, 0.4755, 0.8716", \
                  "0.2242, 0.2519, 0.2961, 0.3778, 0.5305, 0.8861");
        }
        cell_fall (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.0863, 0.1006, 0.129, 0.1845, 0.2948, 0.5142", \
                  "0.09754, 0.1122, 0.1408, 0.1968, 0.3072, 0.5266", \
                  "0.1255, 0.1403, 0.1692, 0.2257, 0.3364, 0.5559", \
                  "0.1954, 0.214, 0.2462, 0.3024, 0.4132, 0.6334", \
                  "0.3146, 0.3449, 0.3973, 0.4815, 0.6111, 0.8295");
        }
        fall_transition (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.07621, 0.09469, 0.1315, 0.2048, 0.3514, 0.6443", \
                  "0.07645, 0.09483, 0.1317, 0.2049, 0.3515, 0.6441", \
                  "0.0776, 0.09496, 0.1317, 0.205, 0.3515, 0.6441", \
                  "0.1093, 0.1223, 0.1506, 0.2125, 0.3515, 0.6446", \
                  "0.1914, 0.2096, 0.2442, 0.2987, 0.4032, 0.6573");
        }
      }
      internal_power () {
        related_pin : "A0";
        when : "A1&!B0&!B1&!CI";
        rise_power (csc1_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.01496, 0.015, 0.01505, 0.0151, 0.01515, 0.01519", \
                  "0.01481, 0.01487, 0.01495, 0.01504, 0.01511, 0.01517", \
                  "0.01463, 0.0147, 0.0148, 0.01491, 0.01502, 0.01512", \
                  "0.01455, 0.01458, 0.01465, 0.01476, 0.01489, 0.01502", \
                  "0.01494, 0.01491, 0.01487, 0.01486, 0.01488, 0.01496");
        }
        fall_power (csc1_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.001753, 0.001812, 0.00188, 0.001956, 0.002028, 0.002099", \
                  "0.00144, 0.001556, 0.001703, 0.001848, 0.001986, 0.002098", \
                  "0.0009653, 0.001104, 0.00131, 0.001565, 0.001807, 0.002004", \
                  "0.0005422, 0.0006495, 0.0008274, 0.001116, 0.001455, 0.001763", \
                  "0.0007268, 0.0007316, 0.0007837, 0.0008936, 0.001117, 0.001457");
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
          values ("0.1677, 0.1978, 0.2572, 0.3745, 0.607, 1.069", \
                  "0.1758, 0.2062, 0.2661, 0.3836, 0.6163, 1.079", \
                  "0.1968, 0.2277, 0.2883, 0.4062, 0.6396, 1.102", \
                  "0.2598, 0.2899, 0.3494, 0.4672, 0.7003, 1.163", \
                  "0.3725, 0.4181, 0.4974, 0.6271, 0.8576, 1.32");
        }
        rise_transition (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.1761, 0.2166, 0.2988, 0.4654, 0.7922, 1.447", \
                  "0.1762, 0.2173, 0.2995, 0.4655, 0.7922, 1.448", \
                  "0.1761, 0.2161, 0.2986, 0.463, 0.793, 1.447", \
                  "0.1958, 0.231, 0.3054, 0.4647, 0.7929, 1.447", \
                  "0.2971, 0.3306, 0.3932, 0.5231, 0.8104, 1.448");
        }
        cell_fall (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.06729, 0.08145, 0.1094, 0.1644, 0.2741, 0.494", \
                  "0.07962, 0.09398, 0.1218, 0.177, 0.2866, 0.5056", \
                  "0.1091, 0.1235, 0.1518, 0.207, 0.3164, 0.535", \
                  "0.1724, 0.1933, 0.2287, 0.2855, 0.395, 0.6142", \
                  "0.2731, 0.3084, 0.367, 0.4576, 0.5926, 0.8111");
        }
        fall_transition (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.07401, 0.09317, 0.1313, 0.2062, 0.3542, 0.6473", \
                  "0.0736, 0.09295, 0.131, 0.2057, 0.3537, 0.6464", \
                  "0.07804, 0.09512, 0.1309, 0.2056, 0.3533, 0.6461", \
                  "0.1198, 0.1308, 0.1549, 0.2167, 0.3543, 0.6464", \
                  "0.2138, 0.2295, 0.2604, 0.312, 0.4129, 0.6629");
        }
      }
      internal_power () {
        related_pin : "A0";
        when : "A1&!B0&!B1&CI";
        rise_power (csc1_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.01638, 0.01642, 0.01648, 0.01656, 0.01664, 0.01672", \
                  "0.01627, 0.01632, 0.0164, 0.0165, 0.01661, 0.0167", \
                  "0.01613, 0.01619, 0.01627, 0.0164, 0.01653, 0.01666", \
                  "0.01604, 0.0161, 0.01617, 0.01627, 0.01642, 0.01658", \
                  "0.01636, 0.01636, 0.01635, 0.01636, 0.01641, 0.01652");
        }
        fall_power (csc1_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("-0.0002795, -0.0002356, -0.0001848, -0.0001277, -7.536e-05, -2.832e-05", \
                  "-0.000588, -0.0005081, -0.0004008, -0.000306, -0.0002144, -0.0001382", \
                  "-0.0009681, -0.0008633, -0.0007189, -0.0005599, -0.000413, -0.0002973", \
                  "-0.001295, -0.001177, -0.001062, -0.0008668, -0.0006586, -0.0004757", \
                  "-0.001173, -0.001197, -0.001175, -0.001054, -0.0008694, -0.0006582");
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
          values ("0.2191, 0.2658, 0.3564, 0.5374, 0.8976, 1.614", \
                  "0.2273, 0.2733, 0.3646, 0.5463, 0.9067, 1.624", \
                  "0.246, 0.2925, 0.3836, 0.5656, 0.927, 1.645", \
                  "0.2979, 0.3433, 0.4348, 0.616, 0.9776, 1.696", \
                  "0.3951, 0.4537, 0.559, 0.7449, 1.105, 1.824");
        }
        rise_transition (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.286, 0.3489, 0.4764, 0.7267, 1.226, 2.223", \
                  "0.2849, 0.3499, 0.4762, 0.7265, 1.226, 2.223", \
                  "0.2829, 0.3486, 0.4753, 0.7262, 1.226, 2.222", \
                  "0.2936, 0.3532, 0.4735, 0.7247, 1.225, 2.222", \
                  "0.3793, 0.4254, 0.5275, 0.7474, 1.225, 2.22");
        }
        cell_fall (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.08734, 0.1019, 0.1302, 0.1858, 0.2961, 0.5151", \
                  "0.09964, 0.1147, 0.1434, 0.1993, 0.3094, 0.5287", \
                  "0.1292, 0.1444, 0.1733, 0.2294, 0.34, 0.5581", \
                  "0.2012, 0.2199, 0.2516, 0.3077, 0.4182, 0.6377", \
                  "0.3193, 0.3505, 0.4032, 0.4875, 0.6161, 0.8344");
        }
        fall_transition (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.07657, 0.09515, 0.1319, 0.2053, 0.3517, 0.6447", \
                  "0.07658, 0.09492, 0.1319, 0.2049, 0.3516, 0.6446", \
                  "0.07706, 0.09479, 0.1318, 0.2049, 0.3515, 0.6444", \
                  "0.1054, 0.1176, 0.1461, 0.2111, 0.3514, 0.6444", \
                  "0.1872, 0.2053, 0.2379, 0.2914, 0.3996, 0.6566");
        }
      }
      internal_power () {
        related_pin : "A0";
        when : "A1&!B0&B1&!CI";
        rise_power (csc1_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.01487, 0.01492, 0.01497, 0.01503, 0.01508, 0.0151", \
                  "0.01473, 0.01479, 0.01488, 0.01497, 0.01504, 0.01508", \
                  "0.01457, 0.01463, 0.01473, 0.01485, 0.01497, 0.01503", \
                  "0.01445, 0.01449, 0.01456, 0.01468, 0.01483, 0.01494", \
                  "0.01452, 0.01452, 0.01454, 0.01458, 0.01468, 0.0148");
        }
        fall_power (csc1_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.00238, 0.002418, 0.00247, 0.002534, 0.002603, 0.00267", \
                  "0.002242, 0.002304, 0.002396, 0.002505, 0.002613, 0.002708", \
                  "0.001945, 0.002036, 0.002178, 0.002369, 0.002542, 0.002688", \
                  "0.001511, 0.001602, 0.001786, 0.002051, 0.002332, 0.002573", \
                  "0.001253, 0.001303, 0.001445, 0.001701, 0.002024, 0.00236");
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
          values ("0.07123, 0.08515, 0.1125, 0.1669, 0.2749, 0.4902", \
                  "0.08305, 0.09719, 0.1248, 0.1791, 0.2872, 0.5026", \
                  "0.1115, 0.1256, 0.1531, 0.2078, 0.3163, 0.5319", \
                  "0.1699, 0.1909, 0.2258, 0.2823, 0.3903, 0.6063", \
                  "0.2442, 0.2806, 0.3413, 0.4363, 0.5756, 0.7935");
        }
        rise_transition (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.08494, 0.1055, 0.1459, 0.2259, 0.3879, 0.7055", \
                  "0.08487, 0.1055, 0.146, 0.2266, 0.3872, 0.7055", \
                  "0.09077, 0.1085, 0.1465, 0.2261, 0.3879, 0.7056", \
                  "0.1383, 0.1504, 0.1758, 0.2406, 0.3884, 0.7057", \
                  "0.245, 0.2643, 0.3002, 0.3543, 0.4617, 0.7271");
        }
        cell_fall (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.1935, 0.2318, 0.3073, 0.457, 0.7547, 1.348", \
                  "0.2037, 0.2425, 0.3186, 0.469, 0.7667, 1.36", \
                  "0.228, 0.2664, 0.3426, 0.4936, 0.7919, 1.386", \
                  "0.2911, 0.3283, 0.4048, 0.5558, 0.8547, 1.45", \
                  "0.4287, 0.476, 0.5614, 0.7134, 1.014, 1.609");
        }
        fall_transition (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.2116, 0.2608, 0.3591, 0.5582, 0.9532, 1.738", \
                  "0.2112, 0.261, 0.3591, 0.5582, 0.9528, 1.739", \
                  "0.2103, 0.2607, 0.3591, 0.5573, 0.9526, 1.738", \
                  "0.2172, 0.2624, 0.3591, 0.5563, 0.9515, 1.738", \
                  "0.2747, 0.317, 0.3969, 0.5744, 0.9531, 1.737");
        }
      }
      internal_power () {
        related_pin : "A1";
        when : "!A0&!B0&B1&CI";
        rise_power (csc1_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.01282, 0.01285, 0.0129, 0.01295, 0.013, 0.01304", \
                  "0.01274, 0.0128, 0.01288, 0.01295, 0.01303, 0.01308", \
                  "0.01259, 0.01268, 0.01277, 0.01289, 0.013, 0.01308", \
                  "0.01246, 0.01253, 0.01263, 0.01277, 0.01292, 0.01304", \
                  "0.01274, 0.01275, 0.01277, 0.01279, 0.01288, 0.013");
        }
        fall_power (csc1_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.002989, 0.003017, 0.003056, 0.003102, 0.00315, 0.003203", \
                  "0.002879, 0.002918, 0.002978, 0.003048, 0.003117, 0.003185", \
                  "0.002695, 0.002754, 0.002835, 0.002943, 0.003048, 0.003145", \
                  "0.002483, 0.002544, 0.002625, 0.002765, 0.002915, 0.003061", \
                  "0.002473, 0.002491, 0.00251, 0.00261, 0.002737, 0.002911");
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
          values ("0.06106, 0.07483, 0.102, 0.156, 0.2639, 0.4796", \
                  "0.07251, 0.08668, 0.114, 0.1681, 0.2763, 0.4924", \
                  "0.1014, 0.1153, 0.1424, 0.1968, 0.3047, 0.5207", \
                  "0.1539, 0.1763, 0.2135, 0.2713, 0.3794, 0.5954", \
                  "0.2185, 0.2579, 0.322, 0.4207, 0.5637, 0.7829");
        }
        rise_transition (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.1014, 0.123, 0.1654, 0.2488, 0.4115, 0.7309", \
                  "0.1014, 0.123, 0.1653, 0.2489, 0.4119, 0.7306", \
                  "0.1122, 0.1296, 0.1676, 0.249, 0.412, 0.7312", \
                  "0.1679, 0.1777, 0.2037, 0.2675, 0.4151, 0.7311", \
                  "0.3012, 0.3133, 0.342, 0.3903, 0.4943, 0.7586");
        }
        cell_fall (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.1766, 0.2039, 0.2571, 0.3605, 0.5644, 0.9682", \
                  "0.187, 0.2146, 0.2683, 0.3716, 0.5752, 0.9788", \
                  "0.2142, 0.2413, 0.2949, 0.3988, 0.6025, 1.006", \
                  "0.2858, 0.3129, 0.3666, 0.4703, 0.6739, 1.077", \
                  "0.4472, 0.4835, 0.5473, 0.6539, 0.8555, 1.258");
        }
        fall_transition (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.1698, 0.2031, 0.2704, 0.4058, 0.6745, 1.211", \
                  "0.1689, 0.2034, 0.2705, 0.4054, 0.6747, 1.212", \
                  "0.1691, 0.2032, 0.2706, 0.4056, 0.6748, 1.211", \
                  "0.1751, 0.2085, 0.2718, 0.4049, 0.6742, 1.212", \
                  "0.2574, 0.2852, 0.3348, 0.4432, 0.6838, 1.212");
        }
      }
      internal_power () {
        related_pin : "A1";
        when : "!A0&B0&B1&!CI";
        rise_power (csc1_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.01327, 0.0133, 0.01335, 0.0134, 0.01346, 0.01351", \
                  "0.01318, 0.01323, 0.01329, 0.01337, 0.01343, 0.01349", \
                  "0.01306, 0.01312, 0.0132, 0.0133, 0.01339, 0.01347", \
                  "0.01305, 0.01311, 0.01314, 0.01322, 0.01333, 0.01343", \
                  "0.01355, 0.0135, 0.01343, 0.01338, 0.01339, 0.01343");
        }
        fall_power (csc1_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.005935, 0.005976, 0.006038, 0.006121, 0.00622, 0.00633", \
                  "0.005849, 0.005895, 0.005968, 0.006075, 0.006192, 0.006314", \
                  "0.005716, 0.005767, 0.005858, 0.005984, 0.006131, 0.006277", \
                  "0.005589, 0.005621, 0.005702, 0.005841, 0.006023, 0.006208", \
                  "0.005644, 0.005659, 0.005697, 0.005785, 0.005923, 0.006102");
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
          values ("0.0704, 0.08436, 0.1117, 0.166, 0.2742, 0.4896", \
                  "0.08136, 0.09542, 0.1233, 0.1779, 0.2863, 0.5018", \
                  "0.109, 0.1234, 0.1509, 0.2058, 0.3143, 0.5303", \
                  "0.1671, 0.1885, 0.2235, 0.28, 0.3882, 0.6043", \
                  "0.2455, 0.2815, 0.3411, 0.4348, 0.5739, 0.7914");
        }
        rise_transition (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.08549, 0.106, 0.1465, 0.2272, 0.3881, 0.7042", \
                  "0.08554, 0.1061, 0.1465, 0.2263, 0.3875, 0.7055", \
                  "0.0926, 0.1101, 0.1477, 0.2271, 0.3864, 0.7043", \
                  "0.1417, 0.1519, 0.1798, 0.2433, 0.3894, 0.7052", \
                  "0.2448, 0.2675, 0.3018, 0.3555, 0.4621, 0.7286");
        }
        cell_fall (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.08751, 0.1032, 0.134, 0.1946, 0.3152, 0.5552", \
                  "0.09835, 0.1141, 0.1452, 0.206, 0.3266, 0.5665", \
                  "0.1245, 0.1406, 0.1717, 0.2326, 0.3534, 0.5937", \
                  "0.1853, 0.2052, 0.2402, 0.3012, 0.4225, 0.6628", \
                  "0.2842, 0.3152, 0.3681, 0.4553, 0.5951, 0.8363");
        }
        fall_transition (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.08056, 0.1005, 0.1401, 0.2199, 0.3796, 0.6992", \
                  "0.08052, 0.1002, 0.1402, 0.2202, 0.3803, 0.6993", \
                  "0.08219, 0.101, 0.14, 0.22, 0.3802, 0.6987", \
                  "0.1091, 0.1257, 0.1581, 0.2275, 0.3805, 0.6989", \
                  "0.1785, 0.1978, 0.2357, 0.3029, 0.4289, 0.7134");
        }
      }
      internal_power () {
        related_pin : "A1";
        when : "!A0&B0&B1&CI";
        rise_power (csc1_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.01265, 0.01269, 0.01275, 0.0128, 0.01284, 0.01288", \
                  "0.01246, 0.01253, 0.01262, 0.01272, 0.0128, 0.01286", \
                  "0.01231, 0.01233, 0.01244, 0.01256, 0.0127, 0.0128", \
                  "0.01231, 0.01224, 0.01231, 0.0124, 0.01254, 0.01268", \
                  "0.01289, 0.01284, 0.01274, 0.01266, 0.01261, 0.01265");
        }
        fall_power (csc1_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.003006, 0.003038, 0.00308, 0.003131, 0.003184, 0.003235", \
                  "0.002885, 0.002934, 0.002995, 0.003068, 0.003142, 0.003209", \
                  "0.002709, 0.002764, 0.002849, 0.002959, 0.003065, 0.003158", \
                  "0.002555, 0.002617, 0.002686, 0.002815, 0.002944, 0.003072", \
                  "0.002769, 0.002746, 0.002744, 0.002774, 0.002866, 0.002988");
        }
      }
      timing () {
        related_pin : "B0";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.2334, 0.2794, 0.3698, 0.5506, 0.9107, 1.628", \
                  "0.2442, 0.2902, 0.3808, 0.5618, 0.9224, 1.639", \
                  "0.2652, 0.3108, 0.4022, 0.5829, 0.9439, 1.661", \
                  "0.3093, 0.3553, 0.4463, 0.6274, 0.9888, 1.707", \
                  "0.3884, 0.4433, 0.544, 0.7293, 1.091, 1.81");
        }
        rise_transition (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.2925, 0.3545, 0.4805, 0.732, 1.231, 2.228", \
                  "0.2941, 0.3567, 0.48, 0.7315, 1.231, 2.228", \
                  "0.2928, 0.3574, 0.4813, 0.7321, 1.231, 2.228", \
                  "0.3013, 0.3617, 0.4816, 0.7321, 1.231, 2.227", \
                  "0.3618, 0.4119, 0.5212, 0.7524, 1.234, 2.228");
        }
        cell_fall (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.179, 0.2059, 0.2588, 0.362, 0.5656, 0.9692", \
                  "0.1899, 0.2172, 0.2698, 0.3731, 0.5769, 0.9805", \
                  "0.2152, 0.2421, 0.2949, 0.3984, 0.6023, 1.006", \
                  "0.2796, 0.3071, 0.3593, 0.4633, 0.6676, 1.072", \
                  "0.4198, 0.4536, 0.515, 0.6244, 0.8284, 1.234");
        }
        fall_transition (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.1697, 0.2034, 0.2706, 0.4058, 0.674, 1.212", \
                  "0.17, 0.2031, 0.2707, 0.4057, 0.6747, 1.212", \
                  "0.1698, 0.2026, 0.2707, 0.4057, 0.6741, 1.211", \
                  "0.1746, 0.2075, 0.2717, 0.4056, 0.6747, 1.212", \
                  "0.2246, 0.2555, 0.312, 0.4298, 0.6826, 1.212");
        }
      }
      internal_power () {
        related_pin : "B0";
        rise_power (csc1_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.01414, 0.01416, 0.01419, 0.01423, 0.01427, 0.0143", \
                  "0.01411, 0.01413, 0.01416, 0.01421, 0.01425, 0.01428", \
                  "0.01406, 0.01409, 0.01413, 0.01418, 0.01424, 0.01427", \
                  "0.01402, 0.01405, 0.01409, 0.01415, 0.01421, 0.01426", \
                  "0.01407, 0.01407, 0.01409, 0.01413, 0.01419, 0.01424");
        }
        fall_power (csc1_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.005978, 0.006003, 0.006046, 0.006111, 0.006195, 0.006296", \
                  "0.005892, 0.005918, 0.005963, 0.006028, 0.006113, 0.006213", \
                  "0.005812, 0.005843, 0.005891, 0.005958, 0.006049, 0.006154", \
                  "0.005735, 0.005767, 0.005824, 0.005903, 0.006004, 0.006117", \
                  "0.00577, 0.005775, 0.005815, 0.005889, 0.005991, 0.006108");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.1708, 0.2005, 0.2595, 0.3769, 0.609, 1.071", \
                  "0.1814, 0.2115, 0.2707, 0.388, 0.6203, 1.082", \
                  "0.2042, 0.2341, 0.2934, 0.4106, 0.643, 1.105", \
                  "0.2596, 0.2899, 0.3493, 0.4663, 0.6987, 1.161", \
                  "0.3552, 0.3963, 0.471, 0.6008, 0.8353, 1.299");
        }
        rise_transition (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.1766, 0.2172, 0.2983, 0.4662, 0.7941, 1.448", \
                  "0.1751, 0.2171, 0.2984, 0.4662, 0.794, 1.448", \
                  "0.1761, 0.2163, 0.2983, 0.4658, 0.7929, 1.448", \
                  "0.1884, 0.2259, 0.3039, 0.4634, 0.7918, 1.448", \
                  "0.2618, 0.2967, 0.3629, 0.5045, 0.8063, 1.448");
        }
        cell_fall (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.2034, 0.2413, 0.3166, 0.4662, 0.7637, 1.357", \
                  "0.2139, 0.252, 0.3274, 0.4772, 0.7746, 1.368", \
                  "0.2356, 0.2734, 0.3495, 0.4996, 0.7977, 1.392", \
                  "0.2876, 0.3267, 0.4023, 0.5532, 0.8521, 1.446", \
                  "0.4006, 0.4468, 0.529, 0.684, 0.9836, 1.58");
        }
        fall_transition (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.214, 0.2636, 0.3623, 0.5594, 0.954, 1.741", \
                  "0.2141, 0.2639, 0.3625, 0.56, 0.9551, 1.741", \
                  "0.2141, 0.2631, 0.3621, 0.5591, 0.9539, 1.741", \
                  "0.2193, 0.2665, 0.3624, 0.5602, 0.9551, 1.74", \
                  "0.2618, 0.3065, 0.3911, 0.5751, 0.957, 1.74");
        }
      }
      internal_power () {
        related_pin : "B1";
        rise_power (csc1_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.01434, 0.01436, 0.01439, 0.01443, 0.01449, 0.01456", \
                  "0.0143, 0.01432, 0.01435, 0.0144, 0.01446, 0.01453", \
                  "0.01426, 0.01429, 0.01432, 0.01438, 0.01444, 0.01451", \
                  "0.01422, 0.01425, 0.01429, 0.01435, 0.01442, 0.01449", \
                  "0.01429, 0.01431, 0.01432, 0.01436, 0.01441, 0.01448");
        }
        fall_power (csc1_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.003119, 0.003128, 0.003144, 0.003167, 0.003199, 0.003241", \
                  "0.003038, 0.003054, 0.003077, 0.003109, 0.003146, 0.003192", \
                  "0.002937, 0.002968, 0.003003, 0.003052, 0.003102, 0.003159", \
                  "0.002822, 0.002849, 0.002901, 0.00297, 0.003044, 0.003122", \
                  "0.002826, 0.002828, 0.002855, 0.00291, 0.002989, 0.003076");
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.1902, 0.2362, 0.327, 0.5071, 0.867, 1.583", \
                  "0.1984, 0.2445, 0.3358, 0.5164, 0.8762, 1.592", \
                  "0.2176, 0.2639, 0.3556, 0.5368, 0.8971, 1.614", \
                  "0.2721, 0.3181, 0.4092, 0.5907, 0.9514, 1.668", \
                  "0.3839, 0.446, 0.5507, 0.7316, 1.09, 1.806");
        }
        rise_transition (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.2928, 0.3572, 0.4811, 0.7322, 1.231, 2.228", \
                  "0.2922, 0.3544, 0.4814, 0.732, 1.231, 2.227", \
                  "0.2931, 0.3573, 0.4811, 0.7313, 1.231, 2.228", \
                  "0.3077, 0.3624, 0.4814, 0.7323, 1.231, 2.228", \
                  "0.4107, 0.4575, 0.5535, 0.7637, 1.234, 2.228");
        }
        cell_fall (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.189, 0.2272, 0.3026, 0.4522, 0.7491, 1.342", \
                  "0.1996, 0.238, 0.3139, 0.4639, 0.7611, 1.354", \
                  "0.2237, 0.2632, 0.3396, 0.4902, 0.7866, 1.38", \
                  "0.2894, 0.3292, 0.4052, 0.5564, 0.8534, 1.446", \
                  "0.4388, 0.4892, 0.5759, 0.7267, 1.023, 1.617");
        }
        fall_transition (csc1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.2139, 0.2631, 0.362, 0.5596, 0.955, 1.741", \
                  "0.2143, 0.2633, 0.3623, 0.5597, 0.9545, 1.741", \
                  "0.2141, 0.2629, 0.3623, 0.5601, 0.9551, 1.741", \
                  "0.2214, 0.2663, 0.3623, 0.5601, 0.9547, 1.741", \
                  "0.3044, 0.3405, 0.4155, 0.5836, 0.9574, 1.741");
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (csc1_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.01172, 0.01174, 0.01177, 0.0118, 0.01182, 0.01182", \
                  "0.01169, 0.01172, 0.01176, 0.0118, 0.01184, 0.01184", \
                  "0.01161, 0.01166, 0.0117, 0.01176, 0.01182, 0.01184", \
                  "0.01158, 0.01158, 0.01162, 0.01169, 0.01177, 0.01182", \
                  "0.01178, 0.01178, 0.01177, 0.01176, 0.01178, 0.01181");
        }
        fall_power (csc1_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.0016, 0.0032, 0.0064, 0.0128, 0.0256, 0.0512");
          values ("0.00343, 0.003456, 0.003492, 0.003532, 0.003578, 0.003625", \
                  "0.003423, 0.003461, 0.003514, 0.003577, 0.003639, 0.003696", \
                  "0.003338, 0.003382, 0.00346, 0.003555, 0.003651, 0.00373", \
                  "0.003199, 0.003216, 0.003324, 0.003448, 0.003592, 0.003713", \
                  "0.003138, 0.003163, 0.003213, 0.003321, 0.003469, 0.003626");
        }
      }
    }
  }
}
