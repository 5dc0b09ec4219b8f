/* INV_X4 of the tt Liberty at e34fc7c, Y without its timing group */
library (dp12t_tt_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (dp12t_tt_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : dp12t_tt_1p20V_25C;
  default_max_transition : 2.5074;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  power_lut_template (energy_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  power_lut_template (energy_7) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  cell (INV_X4) {
    area : 14.5152;
    cell_leakage_power : 231.991;
    leakage_power () {
      value : 149.924;
      when : "!A";
    }
    leakage_power () {
      value : 314.057;
      when : "A";
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 1.2;
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.016, 0.04, 0.096, 0.22, 0.52, 1.2");
          values ( \
            "0.00484725, 0.0054605, 0.00591703, 0.00619194, 0.00623799, 0.00596203, 0.00549707", \
            "0.004918, 0.00495235, 0.00512115, 0.00550059, 0.00578095, 0.00580887, 0.0051472", \
            "0.00574605, 0.00544742, 0.00533355, 0.00536357, 0.00556903, 0.00563906, 0.00529389", \
            "0.00783666, 0.00706508, 0.00643069, 0.00589186, 0.00562288, 0.00548121, 0.0050148", \
            "0.0126463, 0.0111458, 0.00966095, 0.00820724, 0.00686241, 0.00573169, 0.00503419", \
            "0.0230746, 0.0205812, 0.0177482, 0.0145149, 0.0115513, 0.00834867, 0.00590192", \
            "0.0449231, 0.041205, 0.0364761, 0.0302966, 0.0237832, 0.0173216, 0.0105841" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.016, 0.04, 0.096, 0.22, 0.52, 1.2");
          values ( \
            "0.00484725, 0.0054605, 0.00591703, 0.00619194, 0.00623799, 0.00596203, 0.00549707", \
            "0.004918, 0.00495235, 0.00512115, 0.00550059, 0.00578095, 0.00580887, 0.0051472", \
            "0.00574605, 0.00544742, 0.00533355, 0.00536357, 0.00556903, 0.00563906, 0.00529389", \
            "0.00783666, 0.00706508, 0.00643069, 0.00589186, 0.00562288, 0.00548121, 0.0050148", \
            "0.0126463, 0.0111458, 0.00966095, 0.00820724, 0.00686241, 0.00573169, 0.00503419", \
            "0.0230746, 0.0205812, 0.0177482, 0.0145149, 0.0115513, 0.00834867, 0.00590192", \
            "0.0449231, 0.041205, 0.0364761, 0.0302966, 0.0237832, 0.0173216, 0.0105841" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0120994;
      rise_capacitance : 0.0121013;
      fall_capacitance : 0.0120974;
      max_transition : 2.5074;
    }
  }
}
