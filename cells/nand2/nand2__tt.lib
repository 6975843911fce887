library (obranch_nand2__tt) {
  comment : "obranch nand2, characterised by ngspice on the Magic-extracted netlist with parasitic C at tt_025C_1v80; see obranch/flow/characterise.py";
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
    cell_leakage_power : 0.2618;
    leakage_power () {
      when : "!A&!B";
      value : 0.00333;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.00844;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.003432;
    }
    leakage_power () {
      when : "A&B";
      value : 1.032;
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
      capacitance : 0.002483;
      rise_capacitance : 0.002483;
      fall_capacitance : 0.002483;
    }
    pin (B) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.002557;
      rise_capacitance : 0.002557;
      fall_capacitance : 0.002557;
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
          values ("0.03743, 0.04427, 0.05769, 0.08432, 0.1369, 0.2419", \
                  "0.04903, 0.05579, 0.0692, 0.09577, 0.1485, 0.2537", \
                  "0.07263, 0.08173, 0.09705, 0.1236, 0.1761, 0.2811", \
                  "0.1081, 0.123, 0.1479, 0.188, 0.2487, 0.353", \
                  "0.1578, 0.1804, 0.2199, 0.2841, 0.3834, 0.5279");
        }
        rise_transition (nand2_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.03403, 0.04369, 0.06308, 0.102, 0.1808, 0.3368", \
                  "0.03601, 0.04464, 0.06328, 0.1022, 0.18, 0.3355", \
                  "0.053, 0.05934, 0.07349, 0.1065, 0.1802, 0.3363", \
                  "0.08906, 0.1005, 0.1181, 0.1469, 0.2053, 0.3424", \
                  "0.1501, 0.1679, 0.1995, 0.2469, 0.3172, 0.4289");
        }
        cell_fall (nand2_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.03742, 0.04466, 0.05889, 0.08697, 0.1429, 0.2546", \
                  "0.04599, 0.05336, 0.06772, 0.09614, 0.1523, 0.264", \
                  "0.0613, 0.07072, 0.08733, 0.1166, 0.1731, 0.2853", \
                  "0.08356, 0.09798, 0.1221, 0.1612, 0.2253, 0.3396", \
                  "0.1075, 0.1296, 0.1686, 0.2287, 0.3208, 0.4624");
        }
        fall_transition (nand2_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.02793, 0.03726, 0.05587, 0.09303, 0.168, 0.3175", \
                  "0.02919, 0.03798, 0.056, 0.0932, 0.1678, 0.3174", \
                  "0.03902, 0.04701, 0.06195, 0.09588, 0.1681, 0.3173", \
                  "0.06339, 0.07249, 0.08915, 0.1203, 0.1829, 0.3209", \
                  "0.1127, 0.1244, 0.1471, 0.1854, 0.2504, 0.3739");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (nand2_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.01082, 0.01087, 0.01092, 0.01098, 0.01104, 0.01109", \
                  "0.01063, 0.01068, 0.01077, 0.01086, 0.01095, 0.01103", \
                  "0.01067, 0.01068, 0.01072, 0.01078, 0.01087, 0.01097", \
                  "0.01141, 0.01135, 0.01125, 0.01114, 0.01106, 0.01104", \
                  "0.01406, 0.01387, 0.01359, 0.01313, 0.0126, 0.01207");
        }
        fall_power (nand2_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.001386, 0.001456, 0.001533, 0.0016, 0.001648, 0.001677", \
                  "0.001117, 0.001213, 0.00134, 0.001459, 0.001562, 0.00163", \
                  "0.0008843, 0.0009625, 0.00108, 0.001245, 0.001401, 0.00153", \
                  "0.0009441, 0.0009445, 0.0009667, 0.001059, 0.001216, 0.001371", \
                  "0.002481, 0.002157, 0.00183, 0.001549, 0.001421, 0.001396");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (nand2_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.03132, 0.0383, 0.05183, 0.07845, 0.1311, 0.2364", \
                  "0.04281, 0.04951, 0.06303, 0.08964, 0.1426, 0.2478", \
                  "0.06237, 0.07282, 0.08994, 0.1172, 0.1697, 0.2752", \
                  "0.09041, 0.1074, 0.1354, 0.1785, 0.2418, 0.3466", \
                  "0.1295, 0.1546, 0.1982, 0.2673, 0.3712, 0.5196");
        }
        rise_transition (nand2_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.02828, 0.03791, 0.05734, 0.09612, 0.174, 0.33", \
                  "0.03181, 0.03977, 0.05771, 0.09648, 0.1738, 0.33", \
                  "0.05108, 0.05733, 0.07054, 0.1018, 0.1744, 0.3309", \
                  "0.08573, 0.09756, 0.1153, 0.1463, 0.2007, 0.3377", \
                  "0.1458, 0.164, 0.1956, 0.2443, 0.3159, 0.4278");
        }
        cell_fall (nand2_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.03358, 0.04083, 0.0552, 0.08324, 0.1391, 0.2507", \
                  "0.04341, 0.05071, 0.06508, 0.09336, 0.1493, 0.2607", \
                  "0.0604, 0.07107, 0.08874, 0.1178, 0.1737, 0.2851", \
                  "0.08223, 0.099, 0.1269, 0.171, 0.2375, 0.3491", \
                  "0.106, 0.1317, 0.1744, 0.2423, 0.3465, 0.5011");
        }
        fall_transition (nand2_delay_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.02795, 0.03726, 0.05578, 0.09326, 0.168, 0.3171", \
                  "0.03025, 0.03833, 0.05612, 0.09331, 0.168, 0.3175", \
                  "0.04469, 0.05225, 0.06648, 0.09796, 0.1678, 0.3174", \
                  "0.07361, 0.08408, 0.1036, 0.1349, 0.1918, 0.3229", \
                  "0.1269, 0.1431, 0.1715, 0.2172, 0.2921, 0.4048");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (nand2_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.00817, 0.008294, 0.008442, 0.008567, 0.008664, 0.008723", \
                  "0.007913, 0.008019, 0.008188, 0.008367, 0.008534, 0.00865", \
                  "0.007957, 0.00797, 0.008071, 0.008206, 0.008361, 0.008517", \
                  "0.008738, 0.008676, 0.008568, 0.008497, 0.008438, 0.008469", \
                  "0.01147, 0.01121, 0.01088, 0.01045, 0.009884, 0.009408");
        }
        fall_power (nand2_energy_5x6) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.75");
          index_2 ("0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.001303, 0.001389, 0.001486, 0.001574, 0.001632, 0.001667", \
                  "0.001015, 0.001119, 0.001266, 0.00141, 0.00153, 0.001617", \
                  "0.0008148, 0.0008937, 0.001019, 0.001184, 0.001355, 0.001509", \
                  "0.001093, 0.001061, 0.001024, 0.001068, 0.001242, 0.001359", \
                  "0.003075, 0.00273, 0.002254, 0.001887, 0.001666, 0.001561");
        }
      }
    }
  }
}
