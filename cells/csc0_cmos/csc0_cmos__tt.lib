library (obranch_csc0_cmos__tt) {
  comment : "obranch csc0_cmos, characterised by ngspice on the Magic-extracted netlist with parasitic C at tt_025C_1v80; see obranch/flow/characterise.py";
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
    cell_leakage_power : 0.1615;
    leakage_power () {
      when : "!C0&!C1&!CI";
      value : 0.006762;
    }
    leakage_power () {
      when : "!C0&!C1&CI";
      value : 0.006864;
    }
    leakage_power () {
      when : "!C0&C1&!CI";
      value : 0.01187;
    }
    leakage_power () {
      when : "!C0&C1&CI";
      value : 0.4122;
    }
    leakage_power () {
      when : "C0&C1&!CI";
      value : 0.5159;
    }
    leakage_power () {
      when : "C0&C1&CI";
      value : 0.01511;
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
      capacitance : 0.002602;
      rise_capacitance : 0.002602;
      fall_capacitance : 0.002602;
    }
    pin (C1) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.002517;
      rise_capacitance : 0.002517;
      fall_capacitance : 0.002517;
    }
    pin (CI) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.002498;
      rise_capacitance : 0.002498;
      fall_capacitance : 0.002498;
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
          values ("0.06724, 0.08168, 0.11, 0.1659, 0.2763, 0.4961", \
                  "0.07566, 0.09009, 0.1184, 0.1744, 0.2851, 0.5054", \
                  "0.1003, 0.114, 0.1416, 0.197, 0.3075, 0.5272", \
                  "0.1472, 0.1677, 0.203, 0.2609, 0.3692, 0.5882", \
                  "0.2144, 0.2449, 0.2978, 0.3867, 0.5265, 0.7479");
        }
        rise_transition (csc0_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.07221, 0.09245, 0.1314, 0.2102, 0.3677, 0.6812", \
                  "0.0718, 0.09187, 0.1315, 0.2096, 0.3668, 0.6803", \
                  "0.08015, 0.0973, 0.1331, 0.2096, 0.3682, 0.6827", \
                  "0.1175, 0.1345, 0.1659, 0.2288, 0.3715, 0.682", \
                  "0.1787, 0.2055, 0.2519, 0.3268, 0.45, 0.7125");
        }
        cell_fall (csc0_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.02382, 0.02826, 0.03688, 0.05368, 0.08708, 0.1538", \
                  "0.03409, 0.03933, 0.04813, 0.06506, 0.09852, 0.1651", \
                  "0.04759, 0.05612, 0.06991, 0.09122, 0.1252, 0.1919", \
                  "0.06373, 0.07745, 0.1, 0.1347, 0.1865, 0.2612", \
                  "0.07596, 0.09749, 0.1334, 0.1894, 0.2731, 0.3941");
        }
        fall_transition (csc0_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.01885, 0.02467, 0.03595, 0.05805, 0.1021, 0.1901", \
                  "0.02412, 0.0282, 0.03768, 0.05822, 0.1021, 0.1902", \
                  "0.04064, 0.04516, 0.05307, 0.06848, 0.1057, 0.1902", \
                  "0.07175, 0.0783, 0.09058, 0.1107, 0.1422, 0.2091", \
                  "0.1317, 0.1412, 0.1596, 0.19, 0.2399, 0.3154");
        }
      }
      internal_power () {
        related_pin : "C0";
        rise_power (csc0_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.01273, 0.01279, 0.01291, 0.01302, 0.01313, 0.01321", \
                  "0.0125, 0.01256, 0.01267, 0.01281, 0.01298, 0.01312", \
                  "0.01255, 0.01257, 0.01258, 0.01265, 0.0128, 0.01297", \
                  "0.01319, 0.01315, 0.01305, 0.01295, 0.01289, 0.01292", \
                  "0.01549, 0.01539, 0.01517, 0.01475, 0.01428, 0.01383");
        }
        fall_power (csc0_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("-0.0004254, -0.0003294, -0.0002253, -0.000134, -7.38e-05, -3.924e-05", \
                  "-0.0006451, -0.0005263, -0.0003652, -0.000206, -7.83e-05, 2.52e-06", \
                  "-0.0008285, -0.0007743, -0.0005917, -0.0003975, -0.0002025, -5.148e-05", \
                  "-0.0006287, -0.0007215, -0.0006989, -0.00052, -0.0003827, -0.0001726", \
                  "0.001282, 0.0009188, 0.0004678, 0.000123, -3.69e-05, -4.104e-05");
        }
      }
      timing () {
        related_pin : "C1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (csc0_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.07021, 0.08463, 0.1127, 0.1683, 0.2787, 0.498", \
                  "0.07992, 0.09423, 0.1227, 0.1785, 0.289, 0.5091", \
                  "0.1012, 0.1161, 0.1444, 0.2003, 0.3113, 0.5322", \
                  "0.1379, 0.1581, 0.1938, 0.2552, 0.3662, 0.5876", \
                  "0.1911, 0.2222, 0.2743, 0.3589, 0.4959, 0.7254");
        }
        rise_transition (csc0_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.06064, 0.08022, 0.1197, 0.1982, 0.3557, 0.6699", \
                  "0.06065, 0.08047, 0.1197, 0.1982, 0.3556, 0.6698", \
                  "0.06681, 0.0843, 0.1207, 0.1979, 0.355, 0.6675", \
                  "0.0961, 0.1125, 0.1443, 0.2106, 0.3589, 0.67", \
                  "0.1572, 0.1782, 0.2143, 0.2827, 0.4101, 0.69");
        }
        cell_fall (csc0_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.04387, 0.05171, 0.06669, 0.09556, 0.1522, 0.2644", \
                  "0.05395, 0.06155, 0.07675, 0.1057, 0.1622, 0.2743", \
                  "0.07665, 0.08562, 0.1015, 0.1302, 0.1867, 0.2986", \
                  "0.1097, 0.1238, 0.1482, 0.1883, 0.2514, 0.3628", \
                  "0.1482, 0.1698, 0.2077, 0.2702, 0.3687, 0.5173");
        }
        fall_transition (csc0_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.03926, 0.04837, 0.06716, 0.1042, 0.179, 0.3284", \
                  "0.03932, 0.04824, 0.06695, 0.1045, 0.179, 0.3286", \
                  "0.05077, 0.05811, 0.07329, 0.107, 0.1789, 0.3287", \
                  "0.0809, 0.09161, 0.1099, 0.1408, 0.1981, 0.3321", \
                  "0.1367, 0.1529, 0.1798, 0.2247, 0.2964, 0.4117");
        }
      }
      internal_power () {
        related_pin : "C1";
        rise_power (csc0_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.01237, 0.01247, 0.01259, 0.0127, 0.0128, 0.01287", \
                  "0.01211, 0.01221, 0.01236, 0.01253, 0.01269, 0.01281", \
                  "0.0119, 0.01197, 0.01208, 0.01227, 0.01248, 0.01267", \
                  "0.0119, 0.01192, 0.01196, 0.01204, 0.0122, 0.01242", \
                  "0.0129, 0.01279, 0.01266, 0.01251, 0.0124, 0.01239");
        }
        fall_power (csc0_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.002784, 0.002802, 0.002839, 0.002894, 0.002956, 0.003026", \
                  "0.002565, 0.002613, 0.002664, 0.002738, 0.002827, 0.002914", \
                  "0.00235, 0.002394, 0.002473, 0.002582, 0.002712, 0.002821", \
                  "0.002357, 0.002378, 0.002443, 0.002499, 0.002632, 0.002753", \
                  "0.003422, 0.003337, 0.003224, 0.003073, 0.002989, 0.002982");
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (csc0_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.08347, 0.09749, 0.1255, 0.181, 0.291, 0.5106", \
                  "0.09383, 0.108, 0.136, 0.1917, 0.3023, 0.522", \
                  "0.1165, 0.1306, 0.1587, 0.2143, 0.325, 0.5451", \
                  "0.159, 0.1776, 0.2109, 0.2697, 0.3806, 0.6013", \
                  "0.224, 0.252, 0.2995, 0.3799, 0.513, 0.74");
        }
        rise_transition (csc0_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.0721, 0.09202, 0.1312, 0.2106, 0.3681, 0.682", \
                  "0.07245, 0.09213, 0.1315, 0.2105, 0.3677, 0.6801", \
                  "0.07645, 0.0947, 0.132, 0.2104, 0.3683, 0.6812", \
                  "0.1041, 0.1203, 0.152, 0.2214, 0.3707, 0.6804", \
                  "0.1636, 0.183, 0.2238, 0.2921, 0.4186, 0.7012");
        }
        cell_fall (csc0_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.04752, 0.05529, 0.07026, 0.09923, 0.156, 0.2681", \
                  "0.05663, 0.06439, 0.07935, 0.1084, 0.1652, 0.2775", \
                  "0.07544, 0.08414, 0.1002, 0.1293, 0.1863, 0.2989", \
                  "0.1065, 0.119, 0.1407, 0.1773, 0.2396, 0.3528", \
                  "0.1443, 0.1639, 0.1983, 0.2534, 0.3402, 0.4783");
        }
        fall_transition (csc0_cmos_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.03922, 0.04855, 0.06724, 0.1044, 0.179, 0.3287", \
                  "0.0393, 0.0484, 0.06709, 0.1045, 0.1791, 0.3285", \
                  "0.04634, 0.05408, 0.07104, 0.106, 0.1791, 0.3288", \
                  "0.06949, 0.07855, 0.09544, 0.1278, 0.1915, 0.3317", \
                  "0.1205, 0.132, 0.1519, 0.1903, 0.2569, 0.3816");
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (csc0_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.01495, 0.01499, 0.01503, 0.01509, 0.01515, 0.01521", \
                  "0.01481, 0.01486, 0.01492, 0.01501, 0.01509, 0.01517", \
                  "0.01469, 0.01473, 0.01479, 0.01489, 0.015, 0.01511", \
                  "0.01472, 0.01473, 0.01475, 0.01481, 0.01489, 0.01501", \
                  "0.01564, 0.01562, 0.01549, 0.01534, 0.01521, 0.01514");
        }
        fall_power (csc0_cmos_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.002823, 0.002844, 0.002873, 0.002918, 0.002975, 0.003042", \
                  "0.002644, 0.002676, 0.002726, 0.00279, 0.002865, 0.002942", \
                  "0.002431, 0.002481, 0.002551, 0.002647, 0.002753, 0.002858", \
                  "0.002363, 0.002383, 0.002432, 0.002523, 0.002651, 0.002783", \
                  "0.003117, 0.003044, 0.00295, 0.002867, 0.002854, 0.002882");
        }
      }
    }
  }
}
