/* inv_x4.lib with nan in an energy table */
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
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.016, 0.04, 0.096, 0.22, 0.52, 1.2");
          values ( \
            "0.0175012, 0.0262782, 0.0432999, 0.0822626, 0.167984, 0.374941, 0.84454", \
            "0.0356744, 0.0536962, 0.0763815, 0.115612, 0.201378, 0.408878, 0.878277", \
            "0.0447133, 0.0698071, 0.101948, 0.149237, 0.234868, 0.442298, 0.912336", \
            "0.0560114, 0.0910044, 0.137293, 0.206138, 0.302697, 0.509995, 0.979291", \
            "0.0691105, 0.117197, 0.182785, 0.283983, 0.424803, 0.646128, 1.11505", \
            "0.0821713, 0.147595, 0.238807, 0.383928, 0.592363, 0.904891, 1.38693", \
            "0.0910439, 0.179055, 0.30376, 0.506363, 0.8092, 1.27445, 1.92243" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.016, 0.04, 0.096, 0.22, 0.52, 1.2");
          values ( \
            "0.0100317, 0.0213761, 0.0455005, 0.101827, 0.22641, 0.526795, 1.21265", \
            "0.0267397, 0.0377047, 0.0540521, 0.102896, 0.225929, 0.528636, 1.21284", \
            "0.0384122, 0.0539461, 0.0739225, 0.113761, 0.226441, 0.528325, 1.2117", \
            "0.0567958, 0.0793722, 0.108168, 0.150853, 0.243917, 0.528547, 1.21272", \
            "0.0858394, 0.118605, 0.160955, 0.223669, 0.312372, 0.549259, 1.21248", \
            "0.134104, 0.17987, 0.242083, 0.334817, 0.463557, 0.67264, 1.23926", \
            "0.218662, 0.280889, 0.368322, 0.503742, 0.698232, 0.984508, 1.45221" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.016, 0.04, 0.096, 0.22, 0.52, 1.2");
          values ( \
            "0.0163722, 0.0234057, 0.036897, 0.0679112, 0.13603, 0.300461, 0.674355", \
            "0.0352327, 0.0511961, 0.0710564, 0.102938, 0.17132, 0.336257, 0.70873", \
            "0.0456118, 0.0680978, 0.0966009, 0.137906, 0.20639, 0.370959, 0.745539", \
            "0.0596514, 0.0917046, 0.133265, 0.194125, 0.277412, 0.441749, 0.815942", \
            "0.0781893, 0.123308, 0.183259, 0.273621, 0.398112, 0.584268, 0.957232", \
            "0.101967, 0.164348, 0.249853, 0.38184, 0.568553, 0.844099, 1.24085", \
            "0.132144, 0.217104, 0.335906, 0.525632, 0.79986, 1.21549, 1.7854" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.016, 0.04, 0.096, 0.22, 0.52, 1.2");
          values ( \
            "0.0077619, 0.015853, 0.0337359, 0.0755074, 0.167796, 0.391485, 0.897609", \
            "0.0233048, 0.0319975, 0.043647, 0.0774252, 0.167992, 0.391347, 0.898205", \
            "0.0345176, 0.0470675, 0.062553, 0.0898517, 0.169688, 0.39149, 0.898398", \
            "0.0526895, 0.0716278, 0.0945439, 0.127664, 0.189741, 0.392499, 0.898407", \
            "0.0818466, 0.110246, 0.145287, 0.194949, 0.262745, 0.421844, 0.898789", \
            "0.130783, 0.171898, 0.224786, 0.301042, 0.403127, 0.555244, 0.940489", \
            "0.215418, 0.273092, 0.350368, 0.467406, 0.624902, 0.849292, 1.18246" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.016, 0.04, 0.096, 0.22, 0.52, 1.2");
          values ( \
            "nan, 0.00529146, 0.00574513, 0.00597932, 0.00595641, 0.00548772, 0.00478269", \
            "0.00476815, 0.00479788, 0.00494653, 0.00530513, 0.00548741, 0.00544092, 0.00472936", \
            "0.00560152, 0.00529953, 0.00517383, 0.00517322, 0.0052866, 0.00525729, 0.00438864", \
            "0.00770645, 0.00691134, 0.00626847, 0.0057311, 0.0053834, 0.00513092, 0.00441902", \
            "0.0125364, 0.0110143, 0.00950699, 0.00801939, 0.00664742, 0.005316, 0.00424935", \
            "0.0229884, 0.0204686, 0.0176244, 0.0143524, 0.0113521, 0.00794661, 0.00533606", \
            "0.0448343, 0.0411006, 0.0363574, 0.0301677, 0.0235844, 0.0171889, 0.00974984" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.016, 0.04, 0.096, 0.22, 0.52, 1.2");
          values ( \
            "0.00467624, 0.00529146, 0.00574513, 0.00597932, 0.00595641, 0.00548772, 0.00478269", \
            "0.00476815, 0.00479788, 0.00494653, 0.00530513, 0.00548741, 0.00544092, 0.00472936", \
            "0.00560152, 0.00529953, 0.00517383, 0.00517322, 0.0052866, 0.00525729, 0.00438864", \
            "0.00770645, 0.00691134, 0.00626847, 0.0057311, 0.0053834, 0.00513092, 0.00441902", \
            "0.0125364, 0.0110143, 0.00950699, 0.00801939, 0.00664742, 0.005316, 0.00424935", \
            "0.0229884, 0.0204686, 0.0176244, 0.0143524, 0.0113521, 0.00794661, 0.00533606", \
            "0.0448343, 0.0411006, 0.0363574, 0.0301677, 0.0235844, 0.0171889, 0.00974984" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0120526;
      rise_capacitance : 0.0120548;
      fall_capacitance : 0.0120505;
      max_transition : 2.5074;
    }
  }
}
