library (obranch_inv_4__tt) {
  comment : "obranch inv_4, characterised by ngspice on the Magic-extracted netlist with parasitic C at tt_025C_1v80; see obranch/flow/characterise.py";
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
    cell_leakage_power : 1.039;
    leakage_power () {
      when : "!A";
      value : 0.01372;
    }
    leakage_power () {
      when : "A";
      value : 2.064;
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
      capacitance : 0.009897;
      rise_capacitance : 0.009897;
      fall_capacitance : 0.009897;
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
          values ("0.02375, 0.03072, 0.04434, 0.0711, 0.1239, 0.229", \
                  "0.03452, 0.04242, 0.05573, 0.0824, 0.1352, 0.2404", \
                  "0.04945, 0.06222, 0.08159, 0.1101, 0.1625, 0.2678", \
                  "0.07094, 0.091, 0.1225, 0.1688, 0.2348, 0.3396", \
                  "0.1034, 0.1325, 0.1799, 0.2533, 0.361, 0.5119");
        }
        rise_transition (inv_4_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ("0.01756, 0.02731, 0.04681, 0.0857, 0.1634, 0.3194", \
                  "0.02425, 0.03119, 0.04793, 0.08575, 0.1635, 0.3191", \
                  "0.04018, 0.04921, 0.06275, 0.09294, 0.1645, 0.3194", \
                  "0.06724, 0.08226, 0.1049, 0.1373, 0.1923, 0.3269", \
                  "0.115, 0.1377, 0.1749, 0.2296, 0.3056, 0.4167");
        }
        cell_fall (inv_4_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ("0.01875, 0.02322, 0.03184, 0.04879, 0.08236, 0.1492", \
                  "0.02671, 0.03316, 0.04297, 0.0599, 0.0934, 0.1603", \
                  "0.03617, 0.04646, 0.06215, 0.08529, 0.1199, 0.1866", \
                  "0.04656, 0.0628, 0.08811, 0.1257, 0.1796, 0.2559", \
                  "0.05218, 0.07738, 0.1169, 0.1762, 0.2633, 0.3866");
        }
        fall_transition (inv_4_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ("0.01033, 0.01536, 0.02627, 0.04824, 0.09227, 0.1802", \
                  "0.01653, 0.0208, 0.02908, 0.04884, 0.09227, 0.1802", \
                  "0.02815, 0.03468, 0.0448, 0.06061, 0.09633, 0.1801", \
                  "0.05064, 0.06073, 0.07643, 0.1003, 0.1352, 0.2", \
                  "0.0954, 0.1106, 0.1352, 0.1721, 0.2259, 0.304");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (inv_4_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ("0.0252, 0.0258, 0.02655, 0.02723, 0.02771, 0.02801", \
                  "0.02484, 0.02512, 0.02562, 0.02634, 0.02706, 0.02759", \
                  "0.02581, 0.02572, 0.0257, 0.02591, 0.02641, 0.02703", \
                  "0.02993, 0.02935, 0.02863, 0.02789, 0.02731, 0.02716", \
                  "0.0425, 0.04104, 0.03915, 0.03688, 0.03434, 0.03187");
        }
        fall_power (inv_4_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ("-0.007077, -0.006421, -0.005761, -0.005278, -0.00498, -0.004811", \
                  "-0.008166, -0.007589, -0.006786, -0.005995, -0.005402, -0.005038", \
                  "-0.008468, -0.00822, -0.007692, -0.006927, -0.006093, -0.005466", \
                  "-0.00598, -0.00669, -0.007128, -0.007091, -0.006652, -0.005976", \
                  "0.005316, 0.002872, -0.0001472, -0.002846, -0.004487, -0.005126");
        }
      }
    }
  }
}
