/* INV_X4 of the tt Liberty at e34fc7c, marked is_filler_cell */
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
    is_filler_cell : true;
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
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.016, 0.04, 0.096, 0.22, 0.52, 1.2");
          values ( \
            "0.0176656, 0.0264128, 0.0434175, 0.0824158, 0.168127, 0.374999, 0.844653", \
            "0.036086, 0.0539626, 0.076562, 0.115795, 0.201519, 0.40904, 0.87783", \
            "0.0452526, 0.0701866, 0.102193, 0.149388, 0.235164, 0.442633, 0.912403", \
            "0.0567995, 0.0915445, 0.137634, 0.206354, 0.302969, 0.510299, 0.979604", \
            "0.0701634, 0.117896, 0.183265, 0.284231, 0.425036, 0.645724, 1.11519", \
            "0.0835242, 0.148555, 0.23949, 0.384396, 0.592735, 0.905159, 1.38683", \
            "0.0928989, 0.180218, 0.30468, 0.507365, 0.809482, 1.27472, 1.92248" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.016, 0.04, 0.096, 0.22, 0.52, 1.2");
          values ( \
            "0.0101929, 0.0215461, 0.0457111, 0.102037, 0.226744, 0.526967, 1.21268", \
            "0.0270192, 0.0379569, 0.054335, 0.103171, 0.226265, 0.528775, 1.21172", \
            "0.0388153, 0.0542528, 0.0739204, 0.113949, 0.227127, 0.528833, 1.21278", \
            "0.0573339, 0.0796938, 0.108371, 0.150926, 0.24339, 0.528466, 1.21321", \
            "0.0867096, 0.119048, 0.16125, 0.223551, 0.312318, 0.550489, 1.21252", \
            "0.135305, 0.180575, 0.241707, 0.335372, 0.464029, 0.672664, 1.23819", \
            "0.219899, 0.281476, 0.368733, 0.503903, 0.698399, 0.985015, 1.45296" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.016, 0.04, 0.096, 0.22, 0.52, 1.2");
          values ( \
            "0.0165037, 0.0235294, 0.0370547, 0.068034, 0.136155, 0.300587, 0.67448", \
            "0.0356035, 0.0514318, 0.0712376, 0.10305, 0.171419, 0.336381, 0.708856", \
            "0.0461457, 0.0685314, 0.0968206, 0.13812, 0.206495, 0.371077, 0.745661", \
            "0.0603992, 0.0921726, 0.133601, 0.1944, 0.277587, 0.441896, 0.816066", \
            "0.0792284, 0.12394, 0.183784, 0.274024, 0.398447, 0.584411, 0.957259", \
            "0.103316, 0.165252, 0.250215, 0.382485, 0.569267, 0.844111, 1.24127", \
            "0.133915, 0.218344, 0.336988, 0.526022, 0.800659, 1.21653, 1.78549" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.016, 0.04, 0.096, 0.22, 0.52, 1.2");
          values ( \
            "0.00786759, 0.0160078, 0.0338657, 0.0756614, 0.167948, 0.391638, 0.897762", \
            "0.0234565, 0.0320519, 0.0436929, 0.0774493, 0.168143, 0.391502, 0.898358", \
            "0.0348417, 0.0472708, 0.062641, 0.0898239, 0.169863, 0.391641, 0.898556", \
            "0.0531445, 0.0718507, 0.0946023, 0.127672, 0.190073, 0.392799, 0.898565", \
            "0.0825569, 0.110417, 0.145305, 0.19497, 0.26272, 0.422751, 0.899005", \
            "0.131504, 0.172037, 0.22496, 0.300888, 0.402767, 0.555671, 0.940654", \
            "0.216377, 0.273842, 0.351034, 0.467783, 0.625217, 0.850054, 1.1819" \
          );
        }
      }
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
