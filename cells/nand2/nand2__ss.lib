library (obranch_nand2__ss) {
  comment : "obranch nand2, characterised by ngspice on the Magic-extracted netlist with parasitic C at ss_100C_1v60; see obranch/flow/characterise.py";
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
  lu_table_template (nand2_delay_5x6) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
    index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
  }
  power_lut_template (nand2_energy_5x6) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
    index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
  }
  cell (nand2) {
    area : 6.256;
    cell_leakage_power : 1.421;
    leakage_power () {
      when : "!A&!B";
      value : 0.006194;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.01365;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.009205;
    }
    leakage_power () {
      when : "A&B";
      value : 5.656;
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
      capacitance : 0.002443;
      rise_capacitance : 0.002443;
      fall_capacitance : 0.002443;
    }
    pin (B) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.002517;
      rise_capacitance : 0.002516;
      fall_capacitance : 0.002517;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      related_power_pin : vdd;
      related_ground_pin : vss;
      max_capacitance : 0.04;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (nand2_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.04721, 0.0559, 0.07311, 0.1071, 0.1746, 0.3089", \
                  "0.05905, 0.06784, 0.08508, 0.1191, 0.1865, 0.3211", \
                  "0.08643, 0.09643, 0.1138, 0.1476, 0.2152, 0.3497", \
                  "0.1299, 0.147, 0.1756, 0.2203, 0.2899, 0.4238", \
                  "0.1838, 0.2116, 0.2597, 0.3366, 0.4503, 0.6123");
        }
        rise_transition (nand2_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.04472, 0.05689, 0.08172, 0.1308, 0.2311, 0.4307", \
                  "0.04476, 0.0566, 0.08152, 0.1316, 0.2312, 0.4297", \
                  "0.05795, 0.06696, 0.08773, 0.1324, 0.2302, 0.4301", \
                  "0.1007, 0.1127, 0.1318, 0.1648, 0.2443, 0.4316", \
                  "0.1754, 0.1965, 0.2298, 0.2792, 0.354, 0.4938");
        }
        cell_fall (nand2_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.05991, 0.07184, 0.09543, 0.1419, 0.2347, 0.4204", \
                  "0.07011, 0.08205, 0.1059, 0.1529, 0.2459, 0.4314", \
                  "0.09218, 0.1049, 0.129, 0.1762, 0.2698, 0.4558", \
                  "0.1344, 0.152, 0.1825, 0.235, 0.3302, 0.5165", \
                  "0.2017, 0.2298, 0.2765, 0.351, 0.4697, 0.667");
        }
        fall_transition (nand2_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.04805, 0.06358, 0.0949, 0.1567, 0.2809, 0.5296", \
                  "0.0483, 0.06359, 0.09471, 0.1567, 0.281, 0.5287", \
                  "0.05335, 0.06711, 0.09632, 0.157, 0.2808, 0.5299", \
                  "0.07708, 0.09111, 0.1174, 0.1695, 0.2843, 0.5296", \
                  "0.1299, 0.1479, 0.1766, 0.2316, 0.3359, 0.5519");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (nand2_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.008781, 0.008808, 0.008838, 0.008874, 0.008913, 0.008949", \
                  "0.008648, 0.008682, 0.008742, 0.008801, 0.00886, 0.008913", \
                  "0.008562, 0.008586, 0.008641, 0.008716, 0.008798, 0.008869", \
                  "0.008732, 0.00872, 0.008718, 0.00874, 0.00878, 0.008843", \
                  "0.009702, 0.009621, 0.009506, 0.009348, 0.009189, 0.009084");
        }
        fall_power (nand2_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.001459, 0.001502, 0.001553, 0.001598, 0.001637, 0.001674", \
                  "0.001262, 0.001336, 0.001425, 0.00151, 0.001583, 0.001644", \
                  "0.001043, 0.001114, 0.001221, 0.001354, 0.001476, 0.001581", \
                  "0.0009413, 0.0009761, 0.001041, 0.001164, 0.001306, 0.001461", \
                  "0.001321, 0.001281, 0.001233, 0.001208, 0.001252, 0.001377");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (nand2_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.03966, 0.0485, 0.0657, 0.09953, 0.1669, 0.3011", \
                  "0.05135, 0.06017, 0.07736, 0.1114, 0.1788, 0.313", \
                  "0.07568, 0.08729, 0.106, 0.1397, 0.2073, 0.3416", \
                  "0.1098, 0.1299, 0.1617, 0.2102, 0.2817, 0.4158", \
                  "0.1482, 0.1816, 0.2351, 0.3179, 0.4371, 0.6034");
        }
        rise_transition (nand2_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.03768, 0.04971, 0.07441, 0.1242, 0.2243, 0.4213", \
                  "0.03905, 0.05034, 0.07496, 0.1241, 0.2233, 0.4231", \
                  "0.05691, 0.06452, 0.08287, 0.1264, 0.2238, 0.4218", \
                  "0.09943, 0.1107, 0.1312, 0.1618, 0.2403, 0.425", \
                  "0.1739, 0.1922, 0.2276, 0.281, 0.3526, 0.4911");
        }
        cell_fall (nand2_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.05362, 0.06559, 0.08926, 0.1359, 0.2285, 0.414", \
                  "0.06357, 0.07603, 0.09969, 0.1467, 0.2395, 0.4247", \
                  "0.08923, 0.1024, 0.1263, 0.1732, 0.2662, 0.451", \
                  "0.1346, 0.1552, 0.1894, 0.2436, 0.3364, 0.5215", \
                  "0.2018, 0.2346, 0.2889, 0.3751, 0.5047, 0.6995");
        }
        fall_transition (nand2_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.0481, 0.06341, 0.09459, 0.1567, 0.2808, 0.5291", \
                  "0.0479, 0.06365, 0.09481, 0.157, 0.2808, 0.5294", \
                  "0.05751, 0.06972, 0.09707, 0.1566, 0.2805, 0.5295", \
                  "0.09144, 0.1056, 0.1304, 0.1779, 0.286, 0.5292", \
                  "0.1551, 0.1743, 0.2118, 0.2709, 0.3646, 0.5626");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (nand2_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.006689, 0.006758, 0.006834, 0.006892, 0.006936, 0.006959", \
                  "0.00649, 0.006577, 0.006692, 0.006801, 0.006884, 0.006938", \
                  "0.006369, 0.00643, 0.006525, 0.006652, 0.006778, 0.006872", \
                  "0.006573, 0.006556, 0.006581, 0.006595, 0.006678, 0.006783", \
                  "0.007577, 0.007499, 0.007384, 0.007207, 0.007028, 0.006927");
        }
        fall_power (nand2_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.001393, 0.001455, 0.001524, 0.001578, 0.001625, 0.001665", \
                  "0.001177, 0.001255, 0.00137, 0.001475, 0.001562, 0.001632", \
                  "0.000957, 0.00103, 0.001146, 0.001298, 0.001448, 0.001562", \
                  "0.00096, 0.0009896, 0.001041, 0.001131, 0.001296, 0.00146", \
                  "0.001654, 0.001575, 0.001449, 0.001363, 0.001353, 0.001417");
        }
      }
    }
  }
}
