/* Two dp12t cells with 4 by 4 tables, the smallest Liberty that dp12t.verilog models */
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
              "4.21, 4.22, 4.23, 4.24", \
              "4.31, 4.32, 4.33, 4.34" \
            );
          }
          fall_transition (delay_4x4) {
            index_1 ("0.02, 0.1, 0.17, 0.33");
            index_2 ("0.002, 0.008, 0.02, 0.048");
            values ( \
              "4.01, 4.02, 4.03, 4.04", \
              "4.11, 4.12, 4.13, 4.14", \
              "4.21, 4.22, 4.23, 4.24", \
              "4.31, 4.32, 4.33, 4.34" \
            );
          }
        }
        timing () {
          related_pin : "CI";
          timing_sense : positive_unate;
          timing_type : combinational;
          cell_rise (delay_4x4) {
            index_1 ("0.02, 0.1, 0.17, 0.33");
            index_2 ("0.002, 0.008, 0.02, 0.048");
            values ( \
              "4.01, 4.02, 4.03, 4.04", \
              "4.11, 4.12, 4.13, 4.14", \
              "4.21, 4.22, 4.23, 4.24", \
              "4.31, 4.32, 4.33, 4.34" \
            );
          }
          rise_transition (delay_4x4) {
            index_1 ("0.02, 0.1, 0.17, 0.33");
            index_2 ("0.002, 0.008, 0.02, 0.048");
            values ( \
              "4.01, 4.02, 4.03, 4.04", \
              "4.11, 4.12, 4.13, 4.14", \
              "4.21, 4.22, 4.23, 4.24", \
              "4.31, 4.32, 4.33, 4.34" \
            );
          }
          cell_fall (delay_4x4) {
            index_1 ("0.02, 0.1, 0.17, 0.33");
            index_2 ("0.002, 0.008, 0.02, 0.048");
            values ( \
              "5.01, 5.02, 5.03, 5.04", \
              "5.11, 5.12, 5.13, 5.14", \
              "5.21, 5.22, 5.23, 5.24", \
              "5.31, 5.32, 5.33, 5.34" \
            );
          }
          fall_transition (delay_4x4) {
            index_1 ("0.02, 0.1, 0.17, 0.33");
            index_2 ("0.002, 0.008, 0.02, 0.048");
            values ( \
              "5.01, 5.02, 5.03, 5.04", \
              "5.11, 5.12, 5.13, 5.14", \
              "5.21, 5.22, 5.23, 5.24", \
              "5.31, 5.32, 5.33, 5.34" \
            );
          }
        }
    }
    pin (S) {
      direction : output;
      function : "A^B^CI";
      max_capacitance : 0.048;
        timing () {
          related_pin : "A";
          timing_sense : non_unate;
          timing_type : combinational;
          cell_rise (delay_4x4) {
            index_1 ("0.02, 0.1, 0.17, 0.33");
            index_2 ("0.002, 0.008, 0.02, 0.048");
            values ( \
              "5.01, 5.02, 5.03, 5.04", \
              "5.11, 5.12, 5.13, 5.14", \
              "5.21, 5.22, 5.23, 5.24", \
              "5.31, 5.32, 5.33, 5.34" \
            );
          }
          rise_transition (delay_4x4) {
            index_1 ("0.02, 0.1, 0.17, 0.33");
            index_2 ("0.002, 0.008, 0.02, 0.048");
            values ( \
              "5.01, 5.02, 5.03, 5.04", \
              "5.11, 5.12, 5.13, 5.14", \
              "5.21, 5.22, 5.23, 5.24", \
              "5.31, 5.32, 5.33, 5.34" \
            );
          }
          cell_fall (delay_4x4) {
            index_1 ("0.02, 0.1, 0.17, 0.33");
            index_2 ("0.002, 0.008, 0.02, 0.048");
            values ( \
              "6.01, 6.02, 6.03, 6.04", \
              "6.11, 6.12, 6.13, 6.14", \
              "6.21, 6.22, 6.23, 6.24", \
              "6.31, 6.32, 6.33, 6.34" \
            );
          }
          fall_transition (delay_4x4) {
            index_1 ("0.02, 0.1, 0.17, 0.33");
            index_2 ("0.002, 0.008, 0.02, 0.048");
            values ( \
              "6.01, 6.02, 6.03, 6.04", \
              "6.11, 6.12, 6.13, 6.14", \
              "6.21, 6.22, 6.23, 6.24", \
              "6.31, 6.32, 6.33, 6.34" \
            );
          }
        }
        timing () {
          related_pin : "B";
          timing_sense : non_unate;
          timing_type : combinational;
          cell_rise (delay_4x4) {
            index_1 ("0.02, 0.1, 0.17, 0.33");
            index_2 ("0.002, 0.008, 0.02, 0.048");
            values ( \
              "5.01, 5.02, 5.03, 5.04", \
              "5.11, 5.12, 5.13, 5.14", \
              "5.21, 5.22, 5.23, 5.24", \
              "5.31, 5.32, 5.33, 5.34" \
            );
          }
          rise_transition (delay_4x4) {
            index_1 ("0.02, 0.1, 0.17, 0.33");
            index_2 ("0.002, 0.008, 0.02, 0.048");
            values ( \
              "5.01, 5.02, 5.03, 5.04", \
              "5.11, 5.12, 5.13, 5.14", \
              "5.21, 5.22, 5.23, 5.24", \
              "5.31, 5.32, 5.33, 5.34" \
            );
          }
          cell_fall (delay_4x4) {
            index_1 ("0.02, 0.1, 0.17, 0.33");
            index_2 ("0.002, 0.008, 0.02, 0.048");
            values ( \
              "6.01, 6.02, 6.03, 6.04", \
              "6.11, 6.12, 6.13, 6.14", \
              "6.21, 6.22, 6.23, 6.24", \
              "6.31, 6.32, 6.33, 6.34" \
            );
          }
          fall_transition (delay_4x4) {
            index_1 ("0.02, 0.1, 0.17, 0.33");
            index_2 ("0.002, 0.008, 0.02, 0.048");
            values ( \
              "6.01, 6.02, 6.03, 6.04", \
              "6.11, 6.12, 6.13, 6.14", \
              "6.21, 6.22, 6.23, 6.24", \
              "6.31, 6.32, 6.33, 6.34" \
            );
          }
        }
        timing () {
          related_pin : "CI";
          timing_sense : non_unate;
          timing_type : combinational;
          cell_rise (delay_4x4) {
            index_1 ("0.02, 0.1, 0.17, 0.33");
            index_2 ("0.002, 0.008, 0.02, 0.048");
            values ( \
              "5.01, 5.02, 5.03, 5.04", \
              "5.11, 5.12, 5.13, 5.14", \
              "5.21, 5.22, 5.23, 5.24", \
              "5.31, 5.32, 5.33, 5.34" \
            );
          }
          rise_transition (delay_4x4) {
            index_1 ("0.02, 0.1, 0.17, 0.33");
            index_2 ("0.002, 0.008, 0.02, 0.048");
            values ( \
              "5.01, 5.02, 5.03, 5.04", \
              "5.11, 5.12, 5.13, 5.14", \
              "5.21, 5.22, 5.23, 5.24", \
              "5.31, 5.32, 5.33, 5.34" \
            );
          }
          cell_fall (delay_4x4) {
            index_1 ("0.02, 0.1, 0.17, 0.33");
            index_2 ("0.002, 0.008, 0.02, 0.048");
            values ( \
              "6.01, 6.02, 6.03, 6.04", \
              "6.11, 6.12, 6.13, 6.14", \
              "6.21, 6.22, 6.23, 6.24", \
              "6.31, 6.32, 6.33, 6.34" \
            );
          }
          fall_transition (delay_4x4) {
            index_1 ("0.02, 0.1, 0.17, 0.33");
            index_2 ("0.002, 0.008, 0.02, 0.048");
            values ( \
              "6.01, 6.02, 6.03, 6.04", \
              "6.11, 6.12, 6.13, 6.14", \
              "6.21, 6.22, 6.23, 6.24", \
              "6.31, 6.32, 6.33, 6.34" \
            );
          }
        }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0134;
      rise_capacitance : 0.0134;
      fall_capacitance : 0.0134;
      max_transition : 0.33;
    }
    pin (B) {
      direction : input;
      capacitance : 0.013;
      rise_capacitance : 0.013;
      fall_capacitance : 0.013;
      max_transition : 0.33;
    }
    pin (CI) {
      direction : input;
      capacitance : 0.0099;
      rise_capacitance : 0.0099;
      fall_capacitance : 0.0099;
      max_transition : 0.33;
    }
  }
  cell (INV_X4) {
    area : 14.5152;
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.048;
        timing () {
          related_pin : "A";
          timing_sense : negative_unate;
          timing_type : combinational;
          cell_rise (delay_4x4) {
            index_1 ("0.02, 0.1, 0.17, 0.33");
            index_2 ("0.002, 0.008, 0.02, 0.048");
            values ( \
              "7.01, 7.02, 7.03, 7.04", \
              "7.11, 7.12, 7.13, 7.14", \
              "7.21, 7.22, 7.23, 7.24", \
              "7.31, 7.32, 7.33, 7.34" \
            );
          }
          rise_transition (delay_4x4) {
            index_1 ("0.02, 0.1, 0.17, 0.33");
            index_2 ("0.002, 0.008, 0.02, 0.048");
            values ( \
              "7.01, 7.02, 7.03, 7.04", \
              "7.11, 7.12, 7.13, 7.14", \
              "7.21, 7.22, 7.23, 7.24", \
              "7.31, 7.32, 7.33, 7.34" \
            );
          }
          cell_fall (delay_4x4) {
            index_1 ("0.02, 0.1, 0.17, 0.33");
            index_2 ("0.002, 0.008, 0.02, 0.048");
            values ( \
              "8.01, 8.02, 8.03, 8.04", \
              "8.11, 8.12, 8.13, 8.14", \
              "8.21, 8.22, 8.23, 8.24", \
              "8.31, 8.32, 8.33, 8.34" \
            );
          }
          fall_transition (delay_4x4) {
            index_1 ("0.02, 0.1, 0.17, 0.33");
            index_2 ("0.002, 0.008, 0.02, 0.048");
            values ( \
              "8.01, 8.02, 8.03, 8.04", \
              "8.11, 8.12, 8.13, 8.14", \
              "8.21, 8.22, 8.23, 8.24", \
              "8.31, 8.32, 8.33, 8.34" \
            );
          }
        }
    }
    pin (A) {
      direction : input;
      capacitance : 0.012;
      rise_capacitance : 0.012;
      fall_capacitance : 0.012;
      max_transition : 0.33;
    }
  }
}
