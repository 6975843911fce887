library (obranch_inv_1__ss) {
  comment : "obranch inv_1, characterised by ngspice on the Magic-extracted netlist with parasitic C at ss_100C_1v60; see obranch/flow/characterise.py";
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
  lu_table_template (inv_1_delay_5x6) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
    index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
  }
  power_lut_template (inv_1_energy_5x6) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
    index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
  }
  cell (inv_1) {
    area : 4.692;
    cell_leakage_power : 1.419;
    leakage_power () {
      when : "!A";
      value : 0.009128;
    }
    leakage_power () {
      when : "A";
      value : 2.828;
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
      capacitance : 0.002581;
      rise_capacitance : 0.002581;
      fall_capacitance : 0.002581;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : vdd;
      related_ground_pin : vss;
      max_capacitance : 0.04;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (inv_1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.03273, 0.04164, 0.05897, 0.09284, 0.1603, 0.2943", \
                  "0.04463, 0.05332, 0.07061, 0.1046, 0.1721, 0.3066", \
                  "0.06567, 0.07878, 0.09933, 0.133, 0.2005, 0.3346", \
                  "0.09321, 0.1161, 0.1511, 0.2022, 0.2751, 0.4091", \
                  "0.1235, 0.1603, 0.2184, 0.3052, 0.428, 0.5968");
        }
        rise_transition (inv_1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.02783, 0.04018, 0.06503, 0.1146, 0.2148, 0.4123", \
                  "0.03119, 0.04144, 0.06518, 0.1143, 0.2137, 0.4143", \
                  "0.05016, 0.05765, 0.0752, 0.1177, 0.2134, 0.4129", \
                  "0.08675, 0.1005, 0.1222, 0.156, 0.231, 0.4155", \
                  "0.1495, 0.1742, 0.212, 0.2678, 0.3459, 0.4832");
        }
        cell_fall (inv_1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.02856, 0.03533, 0.04853, 0.07412, 0.1249, 0.2266", \
                  "0.04056, 0.04743, 0.06074, 0.08649, 0.1376, 0.2389", \
                  "0.06083, 0.07189, 0.08933, 0.1161, 0.167, 0.2687", \
                  "0.09247, 0.1111, 0.1402, 0.1829, 0.2444, 0.3456", \
                  "0.14, 0.1703, 0.2179, 0.2885, 0.3902, 0.5327");
        }
        fall_transition (inv_1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.01872, 0.02723, 0.04414, 0.07795, 0.1458, 0.2815", \
                  "0.02172, 0.02854, 0.04426, 0.07801, 0.1459, 0.2816", \
                  "0.0359, 0.0428, 0.05425, 0.08218, 0.1459, 0.2818", \
                  "0.06339, 0.07436, 0.09244, 0.1189, 0.1671, 0.2864", \
                  "0.1162, 0.1333, 0.1618, 0.2037, 0.266, 0.3612");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (inv_1_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.005961, 0.006064, 0.006172, 0.006253, 0.006303, 0.006334", \
                  "0.005795, 0.005885, 0.005998, 0.006126, 0.006222, 0.006287", \
                  "0.005773, 0.005802, 0.005872, 0.005974, 0.006103, 0.006208", \
                  "0.006099, 0.006071, 0.006024, 0.006005, 0.006039, 0.00612", \
                  "0.007279, 0.007145, 0.006971, 0.006746, 0.006518, 0.006359");
        }
        fall_power (inv_1_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("-0.0007036, -0.0006061, -0.0005083, -0.0004305, -0.0003798, -0.0003449", \
                  "-0.0009565, -0.0008328, -0.0006882, -0.0005477, -0.0004491, -0.0003817", \
                  "-0.001119, -0.00103, -0.0009064, -0.0007345, -0.0005716, -0.0004548", \
                  "-0.00103, -0.001027, -0.0009873, -0.0008866, -0.0007325, -0.0005635", \
                  "-8.456e-05, -0.0002493, -0.0004316, -0.0005731, -0.0006212, -0.0005671");
        }
      }
    }
  }
}
