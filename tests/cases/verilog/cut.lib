/* two_cells.lib cut off in the middle of a table */
library (two_cells) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  lu_table_template (delay_4x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.17, 0.33");
    index_2 ("0.002, 0.008, 0.02, 0.048");
  }
  cell (FA_X2) {
    area : 48.384;
    pin (CO) {
      direction : output;
      function : "(A&B)|(CI&(A|B))";
      max_capacitance : 0.048;
        timing () {
          related_pin : "A";
          when : "B&!CI";
          timing_sense : positive_unate;
          timing_type : combinational;
          cell_rise (delay_4x4) {
            index_1 ("0.02, 0.1, 0.17, 0.33");
            index_2 ("0.002, 0.008, 0.02, 0.048");
            values ( \
              "1.01, 1.02, 1.03, 1.04", \
              "1.11, 1.12, 1.13, 1.14", \
              "1.21, 1.22, 1.23, 1.24", \
              "1.31, 1.32, 1.33, 1.34" \
            );
          }
          rise_transition (delay_4x4) {
            index_1 ("0.02, 0.1, 0.17, 0.33");
            index_2 ("0.002, 0.008, 0.02, 0.048");
            values ( \
              "1.01, 1.02, 1.03, 1.04", \
              "1.11, 1.12, 1.13, 1.14", \
              "1.21, 1.22, 1.23, 1.24", \
              "1.31, 1.32, 1.33, 1.34" \
            );
          }
          cell_fall (delay_4x4) {
            index_1 ("0.02, 0.1, 0.17, 0.33");
            index_2 ("0.002, 0.008, 0.02, 0.048");
            values ( \
              "2.01, 2.02, 2.03, 2.04", \
              "2.11, 2.12, 2.13, 2.14", \
              "2.21, 2.22, 2.23, 2.24", \
              "2.31, 2.32, 2.33, 2.34" \
            );
          }
          fall_transition (delay_4x4) {
            index_1 ("0.02, 0.1, 0.17, 0.33");
            index_2 ("0.002, 0.008, 0.02, 0.048");
            values ( \
              "2.01, 2.02, 2.03, 2.04", \
              "2.11, 2.12, 2.13, 2.14", \
              "2.21, 2.22, 2.23, 2.24", \
              "2.31, 2.32, 2.33, 2.34" \
            );
          }
        }
        timing () {
          related_pin : "A";
          when : "!B&CI";
          timing_sense : positive_unate;
          timing_type : combinational;
          cell_rise (delay_4x4) {
            index_1 ("0.02, 0.1, 0.17, 0.33");
            index_2 ("0.002, 0.008, 0.02, 0.048");
            values ( \
              "2.01, 2.02, 2.03, 2.04", \
              "2.11, 2.12, 2.13, 2.14", \
              "2.21, 2.22, 2.23, 2.24", \
              "2.31, 2.32, 2.33, 2.34" \
            );
          }
          rise_transition (delay_4x4) {
            index_1 ("0.02, 0.1, 0.17, 0.33");
            index_2 ("0.002, 0.008, 0.02, 0.048");
            values ( \
              "2.01, 2.02, 2.03, 2.04", \
              "2.11, 2.12, 2.13, 2.14", \
              "2.21, 2.22, 2.23, 2.24", \
              "2.31, 2.32, 2.33, 2.34" \
            );
          }
          cell_fall (delay_4x4) {
            index_1 ("0.02, 0.1, 0.17, 0.33");
            index_2 ("0.002, 0.008, 0.02, 0.048");
            values ( \
              "3.01, 3.02, 3.03, 3.04", \
              "3.11, 3.12, 3.13, 3.14", \
              "3.21, 3.22, 3.23, 3.24", \
              "3.31, 3.32, 3.33, 3.34" \
            );
          }
          fall_transition (delay_4x4) {
            index_1 ("0.02, 0.1, 0.17, 0.33");
            index_2 ("0.002, 0.008, 0.02, 0.048");
            values ( \
              "3.01, 3.02, 3.03, 3.04", \
              "3.11, 3.12, 3.13, 3.14", \
              "3.21, 3.22, 3.23, 3.24", \
              "3.31, 3.32, 3.33, 3.34" \
            );
          }
        }
        timing () {
          related_pin : "A";
          timing_sense : positive_unate;
          timing_type : combinational;
          cell_rise (delay_4x4) {
            index_1 ("0.02, 0.1, 0.17, 0.33");
            index_2 ("0.002, 0.008, 0.02, 0.048");
            values ( \
              "2.01, 2.02, 2.03, 2.04", \
              "2.11, 2.12, 2.13, 2.14", \
              "2.21, 2.22, 2.23, 2.24", \
              "2.31, 2.32, 2.33, 2.34" \
            );
          }
          rise_transition (delay_4x4) {
            index_1 ("0.02, 0.1, 0.17, 0.33");
            index_2 ("0.002, 0.008, 0.02, 0.048");
            values ( \
              "2.01, 2.02, 2.03, 2.04", \
              "2.11, 2.12, 2.13, 2.14", \
              "2.21, 2.22, 2.23, 2.24", \
              "2.31, 2.32, 2.33, 2.34" \
            );
          }
          cell_fall (delay_4x4) {
            index_1 ("0.02, 0.1, 0.17, 0.33");
            index_2 ("0.002, 0.008, 0.02, 0.048");
            values ( \
              "3.01, 3.02, 3.03, 3.04", \
              "3.11, 3.12, 3.13, 3.14", \
              "3.21, 3.22, 3.23, 3.24", \
              "3.31, 3.32, 3.33, 3.34" \
            );
          }
          fall_transition (delay_4x4) {
            index_1 ("0.02, 0.1, 0.17, 0.33");
            index_2 ("0.002, 0.008, 0.02, 0.048");
            values ( \
              "3.01, 3.02, 3.03, 3.04", \
              "3.11, 3.12, 3.13, 3.14", \
              "3.21, 3.22, 3.23, 3.24", \
              "3.31, 3.32, 3.33, 3.34" \
            );
          }
        }
        timing () {
          related_pin : "B";
          timing_sense : positive_unate;
          timing_type : combinational;
          cell_rise (delay_4x4) {
            index_1 ("0.02, 0.1, 0.17, 0.33");
            index_2 ("0.002, 0.008, 0.02, 0.048");
            values ( \
              "3.01, 3.02, 3.03, 3.04", \
              "3.11, 3.12, 3.13, 3.14", \
              "3.21, 3.22, 3.23, 3.24", \
              "3.31, 3.32, 3.33, 3.34" \
            );
          }
          rise_transition (delay_4x4) {
            index_1 ("0.02, 0.1, 0.17, 0.33");
            index_2 ("0.002, 0.008, 0.02, 0.048");
            values ( \
              "3.01, 3.02, 3.03, 3.04", \
              "3.11, 3.12, 3.13, 3.14", \
              "3.21, 3.22, 3.23, 3.24", \
              "3.31, 3.32, 3.33, 3.34" \
            );
          }
          cell_fall (delay_4x4) {
            index_1 ("0.02, 0.1, 0.17, 0.33");
            index_2 ("0.002, 0.008, 0.02, 0.048");
            values ( \
              "4.01, 4.02, 4.03, 4.04", \
              "4.11, 4.12, 4.13, 4.14", \
              "4.21, 4.2