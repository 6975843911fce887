library (obranch_inv_1__tt) {
  comment : "obranch inv_1, characterised by ngspice on the Magic-extracted netlist with parasitic C at tt_025C_1v80; see obranch/flow/characterise.py";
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
    cell_leakage_power : 0.2597;
    leakage_power () {
      when : "!A";
      value : 0.003432;
    }
    leakage_power () {
      when : "A";
      value : 0.5159;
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
      capacitance : 0.002621;
      rise_capacitance : 0.002621;
      fall_capacitance : 0.002621;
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
          values ("0.02598, 0.03302, 0.0466, 0.07322, 0.126, 0.2311", \
                  "0.03734, 0.04462, 0.05794, 0.08457, 0.1376, 0.2426", \
                  "0.05388, 0.06579, 0.08427, 0.1123, 0.1647, 0.27", \
                  "0.07784, 0.09661, 0.1269, 0.172, 0.237, 0.3417", \
                  "0.1132, 0.141, 0.1865, 0.2586, 0.3646, 0.5144");
        }
        rise_transition (inv_1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.02077, 0.03045, 0.05005, 0.08905, 0.1671, 0.322", \
                  "0.02668, 0.03391, 0.0509, 0.08915, 0.1673, 0.3222", \
                  "0.04433, 0.0527, 0.06569, 0.09596, 0.1676, 0.3235", \
                  "0.07336, 0.08775, 0.1086, 0.1398, 0.1955, 0.3307", \
                  "0.1251, 0.1458, 0.181, 0.234, 0.3087, 0.4207");
        }
        cell_fall (inv_1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.02028, 0.02473, 0.03339, 0.05021, 0.08367, 0.1504", \
                  "0.029, 0.03507, 0.04449, 0.06144, 0.09488, 0.1615", \
                  "0.03963, 0.04934, 0.06445, 0.087, 0.1214, 0.188", \
                  "0.05207, 0.06726, 0.0916, 0.1283, 0.1815, 0.2573", \
                  "0.06074, 0.08433, 0.1223, 0.1803, 0.2659, 0.3881");
        }
        fall_transition (inv_1_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.01203, 0.01711, 0.02814, 0.05003, 0.09402, 0.182", \
                  "0.01821, 0.02218, 0.03069, 0.05048, 0.09403, 0.1819", \
                  "0.03062, 0.03676, 0.04631, 0.06205, 0.09806, 0.182", \
                  "0.05494, 0.0641, 0.07931, 0.1025, 0.137, 0.2015", \
                  "0.1019, 0.1153, 0.1389, 0.1748, 0.2289, 0.3063");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (inv_1_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.007217, 0.007356, 0.007527, 0.007691, 0.0078, 0.00787", \
                  "0.007084, 0.00715, 0.007283, 0.007457, 0.007635, 0.007767", \
                  "0.007287, 0.007293, 0.007281, 0.007336, 0.007465, 0.007624", \
                  "0.008275, 0.008166, 0.008, 0.007835, 0.007683, 0.007645", \
                  "0.01135, 0.01106, 0.01061, 0.01007, 0.009447, 0.008827");
        }
        fall_power (inv_1_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("-0.001179, -0.001048, -0.0009072, -0.0007915, -0.000719, -0.0006797", \
                  "-0.001474, -0.001337, -0.001157, -0.0009653, -0.0008276, -0.0007371", \
                  "-0.001567, -0.001507, -0.001391, -0.001199, -0.0009937, -0.0008451", \
                  "-0.001053, -0.001185, -0.001249, -0.001248, -0.001139, -0.0009598", \
                  "0.001643, 0.001099, 0.0004119, -0.0002117, -0.0005704, -0.0007296");
        }
      }
    }
  }
}
