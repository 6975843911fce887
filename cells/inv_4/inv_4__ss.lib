library (obranch_inv_4__ss) {
  comment : "obranch inv_4, characterised by ngspice on the Magic-extracted netlist with parasitic C at ss_100C_1v60; see obranch/flow/characterise.py";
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
  lu_table_template (inv_4_delay_5x6) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
    index_2 ("0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
  }
  power_lut_template (inv_4_energy_5x6) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
    index_2 ("0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
  }
  cell (inv_4) {
    area : 9.384;
    cell_leakage_power : 5.667;
    leakage_power () {
      when : "!A";
      value : 0.0316;
    }
    leakage_power () {
      when : "A";
      value : 11.3;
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
      capacitance : 0.009736;
      rise_capacitance : 0.009736;
      fall_capacitance : 0.009736;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : vdd;
      related_ground_pin : vss;
      max_capacitance : 0.16;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (inv_4_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ("0.02955, 0.03848, 0.05588, 0.0898, 0.1571, 0.2914", \
                  "0.04159, 0.05029, 0.06754, 0.1017, 0.1691, 0.3033", \
                  "0.06017, 0.07456, 0.09604, 0.13, 0.1976, 0.3319", \
                  "0.08437, 0.1089, 0.1456, 0.1984, 0.2722, 0.4061", \
                  "0.1098, 0.1487, 0.2094, 0.2987, 0.4236, 0.5938");
        }
        rise_transition (inv_4_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ("0.02313, 0.0355, 0.06029, 0.11, 0.2093, 0.407", \
                  "0.02701, 0.03725, 0.06026, 0.1099, 0.209, 0.4078", \
                  "0.04561, 0.05488, 0.07106, 0.113, 0.2092, 0.408", \
                  "0.07929, 0.09498, 0.1184, 0.1525, 0.2272, 0.4081", \
                  "0.1357, 0.1631, 0.2053, 0.2634, 0.3425, 0.4779");
        }
        cell_fall (inv_4_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ("0.02598, 0.0328, 0.04593, 0.0717, 0.1227, 0.2246", \
                  "0.03769, 0.04495, 0.05816, 0.08395, 0.1351, 0.2371", \
                  "0.05633, 0.06828, 0.0864, 0.1136, 0.1644, 0.2661", \
                  "0.08551, 0.1053, 0.1354, 0.1794, 0.2419, 0.3431", \
                  "0.1289, 0.1611, 0.2101, 0.2829, 0.3862, 0.5303");
        }
        fall_transition (inv_4_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ("0.01546, 0.02397, 0.04096, 0.07489, 0.1429, 0.2788", \
                  "0.01906, 0.02569, 0.04118, 0.07484, 0.1428, 0.2787", \
                  "0.03247, 0.03997, 0.05209, 0.07942, 0.143, 0.2788", \
                  "0.05824, 0.07022, 0.08851, 0.1162, 0.165, 0.2838", \
                  "0.1071, 0.1268, 0.1566, 0.1996, 0.2631, 0.3579");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (inv_4_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ("0.02077, 0.02124, 0.0217, 0.02206, 0.02228, 0.0224", \
                  "0.02015, 0.02052, 0.02101, 0.02154, 0.02195, 0.02221", \
                  "0.02019, 0.0203, 0.02054, 0.02096, 0.02146, 0.02189", \
                  "0.02161, 0.02141, 0.02121, 0.02111, 0.02123, 0.02155", \
                  "0.02652, 0.02589, 0.02506, 0.02412, 0.02318, 0.02249");
        }
        fall_power (inv_4_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ("-0.004878, -0.004368, -0.003901, -0.003569, -0.003358, -0.003212", \
                  "-0.005847, -0.005296, -0.004645, -0.004044, -0.003628, -0.003358", \
                  "-0.006419, -0.006073, -0.005512, -0.004788, -0.004117, -0.003639", \
                  "-0.005843, -0.005896, -0.005779, -0.005398, -0.004756, -0.004095", \
                  "-0.001824, -0.002639, -0.003452, -0.004118, -0.004375, -0.004152");
        }
      }
    }
  }
}
