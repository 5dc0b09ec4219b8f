/* MUX2_X4 of the tt Liberty at e34fc7c without its power and leakage groups, D1 renamed Q in the when of an S arc */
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
  cell (MUX2_X4) {
    area : 29.0304;
    cell_leakage_power : 421.027;
    pin (X) {
      direction : output;
      function : "(S&D1)|(!S&D0)";
      max_capacitance : 1.2;
      timing () {
        related_pin : "D0";
        when : "!D1&!S";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.016, 0.04, 0.096, 0.22, 0.52, 1.2");
          values ( \
            "0.113408, 0.129787, 0.153241, 0.196902, 0.284567, 0.492214, 0.961354", \
            "0.143591, 0.159945, 0.1834, 0.227051, 0.314728, 0.522723, 0.991233", \
            "0.174418, 0.190715, 0.214089, 0.257683, 0.345361, 0.553325, 1.02188", \
            "0.228999, 0.246684, 0.27101, 0.314855, 0.402334, 0.610243, 1.07953", \
            "0.305736, 0.326685, 0.354609, 0.400898, 0.488686, 0.695743, 1.16444", \
            "0.408342, 0.433455, 0.467522, 0.519956, 0.609196, 0.815361, 1.28255", \
            "0.544257, 0.573601, 0.615782, 0.68037, 0.776941, 0.981852, 1.44822" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.016, 0.04, 0.096, 0.22, 0.52, 1.2");
          values ( \
            "0.0331327, 0.0448425, 0.0663962, 0.117991, 0.238244, 0.538846, 1.22257", \
            "0.0331392, 0.0448483, 0.0664773, 0.117821, 0.238739, 0.539072, 1.21953", \
            "0.0333267, 0.0450076, 0.0666189, 0.117881, 0.238735, 0.539217, 1.22177", \
            "0.0407409, 0.0512399, 0.0705524, 0.119578, 0.238854, 0.539208, 1.22259", \
            "0.0553001, 0.0661102, 0.0838836, 0.128159, 0.242292, 0.539404, 1.22027", \
            "0.0777123, 0.0897153, 0.107908, 0.146581, 0.250866, 0.540776, 1.21905", \
            "0.111488, 0.124677, 0.145855, 0.183156, 0.272982, 0.548237, 1.22297" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.016, 0.04, 0.096, 0.22, 0.52, 1.2");
          values ( \
            "0.14355, 0.162512, 0.188573, 0.232467, 0.309736, 0.478387, 0.853245", \
            "0.170533, 0.189457, 0.21548, 0.259322, 0.336606, 0.505333, 0.880864", \
            "0.199125, 0.218046, 0.243987, 0.287797, 0.365116, 0.533839, 0.908921", \
            "0.25363, 0.273055, 0.299354, 0.343382, 0.42079, 0.589604, 0.965159", \
            "0.33094, 0.352951, 0.382769, 0.430024, 0.509553, 0.678608, 1.05253", \
            "0.431806, 0.45708, 0.492291, 0.546201, 0.630004, 0.800428, 1.17416", \
            "0.562667, 0.591457, 0.633575, 0.698394, 0.792122, 0.966183, 1.3388" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.016, 0.04, 0.096, 0.22, 0.52, 1.2");
          values ( \
            "0.043587, 0.0547109, 0.0730697, 0.112091, 0.197748, 0.413505, 0.917592", \
            "0.0436233, 0.054755, 0.0731136, 0.11217, 0.197761, 0.413761, 0.917675", \
            "0.0436906, 0.0548596, 0.0732497, 0.112264, 0.197833, 0.413704, 0.9176", \
            "0.0496285, 0.0594417, 0.0762624, 0.113721, 0.198462, 0.414026, 0.917766", \
            "0.0661464, 0.0757108, 0.0911347, 0.125274, 0.205198, 0.416101, 0.917252", \
            "0.0908368, 0.100673, 0.116612, 0.147436, 0.220292, 0.4234, 0.920221", \
            "0.126352, 0.136665, 0.154826, 0.1867, 0.250272, 0.43755, 0.926524" \
          );
        }
      }
      timing () {
        related_pin : "D0";
        when : "D1&!S";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.016, 0.04, 0.096, 0.22, 0.52, 1.2");
          values ( \
            "0.110159, 0.127496, 0.151745, 0.196062, 0.283925, 0.491906, 0.961487", \
            "0.140399, 0.157713, 0.18192, 0.226226, 0.314122, 0.522041, 0.991711", \
            "0.171248, 0.188487, 0.212624, 0.256881, 0.344721, 0.552847, 1.02253", \
            "0.224862, 0.243742, 0.269049, 0.313712, 0.401507, 0.609412, 1.07908", \
            "0.299946, 0.322315, 0.35171, 0.399355, 0.487685, 0.694528, 1.16384", \
            "0.401005, 0.427244, 0.463145, 0.517835, 0.608454, 0.814647, 1.28155", \
            "0.535757, 0.565759, 0.609628, 0.677189, 0.776716, 0.982287, 1.44919" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.016, 0.04, 0.096, 0.22, 0.52, 1.2");
          values ( \
            "0.0351365, 0.0466314, 0.0678869, 0.118893, 0.238627, 0.539077, 1.22284", \
            "0.0351308, 0.0466268, 0.0679344, 0.118868, 0.238607, 0.538613, 1.22254", \
            "0.0355632, 0.047052, 0.0681992, 0.118918, 0.238765, 0.539071, 1.22298", \
            "0.0441655, 0.0542189, 0.0728729, 0.12123, 0.239359, 0.537548, 1.22315", \
            "0.0601553, 0.070495, 0.0875272, 0.130693, 0.24321, 0.539355, 1.22229", \
            "0.0840021, 0.0952713, 0.113191, 0.151247, 0.252703, 0.541014, 1.22121", \
            "0.119377, 0.131266, 0.152392, 0.190254, 0.277974, 0.550491, 1.22319" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.016, 0.04, 0.096, 0.22, 0.52, 1.2");
          values ( \
            "0.147705, 0.165615, 0.190467, 0.232913, 0.30888, 0.476906, 0.851284", \
            "0.174675, 0.192572, 0.217364, 0.259778, 0.335769, 0.503828, 0.878251", \
            "0.203182, 0.221053, 0.245819, 0.288197, 0.364202, 0.5323, 0.9066", \
            "0.258329, 0.276584, 0.30157, 0.344109, 0.420138, 0.588186, 0.962732", \
            "0.337173, 0.357986, 0.386078, 0.431348, 0.509016, 0.677228, 1.05125", \
            "0.439555, 0.463788, 0.497003, 0.54807, 0.629171, 0.798092, 1.17144", \
            "0.571597, 0.599479, 0.639485, 0.700876, 0.790595, 0.961787, 1.33369" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.016, 0.04, 0.096, 0.22, 0.52, 1.2");
          values ( \
            "0.041686, 0.0526827, 0.0709425, 0.10998, 0.19611, 0.413393, 0.918635", \
            "0.0416885, 0.0527339, 0.0710219, 0.110027, 0.196247, 0.413431, 0.918242", \
            "0.0416978, 0.0527906, 0.0710825, 0.110029, 0.196162, 0.413391, 0.918915", \
            "0.0465626, 0.0565687, 0.0735076, 0.111294, 0.196685, 0.413171, 0.918516", \
            "0.0620524, 0.0718949, 0.0874298, 0.121843, 0.20262, 0.415278, 0.918521", \
            "0.0858587, 0.0958593, 0.111818, 0.142322, 0.216067, 0.422122, 0.919508", \
            "0.12071, 0.131161, 0.149207, 0.179454, 0.243646, 0.434451, 0.925149" \
          );
        }
      }
      timing () {
        related_pin : "D0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.016, 0.04, 0.096, 0.22, 0.52, 1.2");
          values ( \
            "0.113408, 0.129787, 0.153241, 0.196902, 0.284567, 0.492214, 0.961487", \
            "0.143591, 0.159945, 0.1834, 0.227051, 0.314728, 0.522723, 0.991711", \
            "0.174418, 0.190715, 0.214089, 0.257683, 0.345361, 0.553325, 1.02253", \
            "0.228999, 0.246684, 0.27101, 0.314855, 0.402334, 0.610243, 1.07953", \
            "0.305736, 0.326685, 0.354609, 0.400898, 0.488686, 0.695743, 1.16444", \
            "0.408342, 0.433455, 0.467522, 0.519956, 0.609196, 0.815361, 1.28255", \
            "0.544257, 0.573601, 0.615782, 0.68037, 0.776941, 0.982287, 1.44919" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.016, 0.04, 0.096, 0.22, 0.52, 1.2");
          values ( \
            "0.0351365, 0.0466314, 0.0678869, 0.118893, 0.238627, 0.539077, 1.22284", \
            "0.0351308, 0.0466268, 0.0679344, 0.118868, 0.238739, 0.539072, 1.22254", \
            "0.0355632, 0.047052, 0.0681992, 0.118918, 0.238765, 0.539217, 1.22298", \
            "0.0441655, 0.0542189, 0.0728729, 0.12123, 0.239359, 0.539208, 1.22315", \
            "0.0601553, 0.070495, 0.0875272, 0.130693, 0.24321, 0.539404, 1.22229", \
            "0.0840021, 0.0952713, 0.113191, 0.151247, 0.252703, 0.541014, 1.22121", \
            "0.119377, 0.131266, 0.152392, 0.190254, 0.277974, 0.550491, 1.22319" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.016, 0.04, 0.096, 0.22, 0.52, 1.2");
          values ( \
            "0.147705, 0.165615, 0.190467, 0.232913, 0.309736, 0.478387, 0.853245", \
            "0.174675, 0.192572, 0.217364, 0.259778, 0.336606, 0.505333, 0.880864", \
            "0.203182, 0.221053, 0.245819, 0.288197, 0.365116, 0.533839, 0.908921", \
            "0.258329, 0.276584, 0.30157, 0.344109, 0.42079, 0.589604, 0.965159", \
            "0.337173, 0.357986, 0.386078, 0.431348, 0.509553, 0.678608, 1.05253", \
            "0.439555, 0.463788, 0.497003, 0.54807, 0.630004, 0.800428, 1.17416", \
            "0.571597, 0.599479, 0.639485, 0.700876, 0.792122, 0.966183, 1.3388" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.016, 0.04, 0.096, 0.22, 0.52, 1.2");
          values ( \
            "0.043587, 0.0547109, 0.0730697, 0.112091, 0.197748, 0.413505, 0.918635", \
            "0.0436233, 0.054755, 0.0731136, 0.11217, 0.197761, 0.413761, 0.918242", \
            "0.0436906, 0.0548596, 0.0732497, 0.112264, 0.197833, 0.413704, 0.918915", \
            "0.0496285, 0.0594417, 0.0762624, 0.113721, 0.198462, 0.414026, 0.918516", \
            "0.0661464, 0.0757108, 0.0911347, 0.125274, 0.205198, 0.416101, 0.918521", \
            "0.0908368, 0.100673, 0.116612, 0.147436, 0.220292, 0.4234, 0.920221", \
            "0.126352, 0.136665, 0.154826, 0.1867, 0.250272, 0.43755, 0.926524" \
          );
        }
      }
      timing () {
        related_pin : "D1";
        when : "!D0&S";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.016, 0.04, 0.096, 0.22, 0.52, 1.2");
          values ( \
            "0.114442, 0.130784, 0.154201, 0.197833, 0.285504, 0.493256, 0.961954", \
            "0.144377, 0.160717, 0.18413, 0.227745, 0.315408, 0.523156, 0.992115", \
            "0.175248, 0.191503, 0.214832, 0.258408, 0.345995, 0.553607, 1.02329", \
            "0.229834, 0.247504, 0.271834, 0.31569, 0.403203, 0.611089, 1.08024", \
            "0.306547, 0.327566, 0.355423, 0.401729, 0.489551, 0.696651, 1.16564", \
            "0.409169, 0.434292, 0.468369, 0.520798, 0.610073, 0.816248, 1.28341", \
            "0.545069, 0.574427, 0.616631, 0.681234, 0.777763, 0.982675, 1.44953" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.016, 0.04, 0.096, 0.22, 0.52, 1.2");
          values ( \
            "0.0330021, 0.0446792, 0.0663009, 0.117746, 0.23804, 0.539062, 1.21925", \
            "0.0330067, 0.0447109, 0.0663447, 0.117914, 0.23869, 0.537488, 1.22222", \
            "0.0332211, 0.0449149, 0.0665094, 0.117779, 0.238487, 0.538329, 1.22263", \
            "0.0406952, 0.0510664, 0.0704412, 0.119764, 0.238988, 0.539003, 1.22094", \
            "0.0553181, 0.0661285, 0.083834, 0.128226, 0.241669, 0.539206, 1.22257", \
            "0.0776292, 0.0897215, 0.108113, 0.146593, 0.250962, 0.540914, 1.22342", \
            "0.111434, 0.124658, 0.145986, 0.183071, 0.272552, 0.549525, 1.22327" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.016, 0.04, 0.096, 0.22, 0.52, 1.2");
          values ( \
            "0.145297, 0.164264, 0.190346, 0.234258, 0.311535, 0.48024, 0.855133", \
            "0.171985, 0.190903, 0.216953, 0.260805, 0.338118, 0.506776, 0.882483", \
            "0.200495, 0.219366, 0.245338, 0.28917, 0.366487, 0.535195, 0.910581", \
            "0.254924, 0.274339, 0.300696, 0.344732, 0.422142, 0.590917, 0.965354", \
            "0.33216, 0.35423, 0.384005, 0.431336, 0.510985, 0.680101, 1.05496", \
            "0.432965, 0.458277, 0.493488, 0.547429, 0.631236, 0.801817, 1.17577", \
            "0.563807, 0.592573, 0.634614, 0.699543, 0.793269, 0.967426, 1.34017" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.016, 0.04, 0.096, 0.22, 0.52, 1.2");
          values ( \
            "0.0436035, 0.0547366, 0.07308, 0.11212, 0.197735, 0.413698, 0.91763", \
            "0.0436608, 0.0547746, 0.0731229, 0.112182, 0.197741, 0.413628, 0.91807", \
            "0.0437251, 0.0548815, 0.0732518, 0.112218, 0.197773, 0.413751, 0.917797", \
            "0.0496287, 0.0594079, 0.0762512, 0.113705, 0.198388, 0.41389, 0.917594", \
            "0.0661328, 0.0755999, 0.0911326, 0.125373, 0.205262, 0.416304, 0.917969", \
            "0.090821, 0.100582, 0.116574, 0.147527, 0.220413, 0.423973, 0.920181", \
            "0.126364, 0.136671, 0.154774, 0.186464, 0.250106, 0.438403, 0.926883" \
          );
        }
      }
      timing () {
        related_pin : "D1";
        when : "D0&S";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.016, 0.04, 0.096, 0.22, 0.52, 1.2");
          values ( \
            "0.111459, 0.128764, 0.152991, 0.197289, 0.285191, 0.492896, 0.962514", \
            "0.141387, 0.158684, 0.182855, 0.227155, 0.315079, 0.522746, 0.992505", \
            "0.172186, 0.189404, 0.21351, 0.257753, 0.345668, 0.553554, 1.02342", \
            "0.225768, 0.244658, 0.269959, 0.31462, 0.402416, 0.610311, 1.08003", \
            "0.300841, 0.323183, 0.352592, 0.400235, 0.488672, 0.695604, 1.16437", \
            "0.401878, 0.428117, 0.46402, 0.518728, 0.609414, 0.815569, 1.2829", \
            "0.536657, 0.566575, 0.610429, 0.678082, 0.7776, 0.983217, 1.44936" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.016, 0.04, 0.096, 0.22, 0.52, 1.2");
          values ( \
            "0.0350597, 0.0465421, 0.0678248, 0.118825, 0.238511, 0.538156, 1.2222", \
            "0.0350591, 0.0465745, 0.0678127, 0.118703, 0.238602, 0.537761, 1.22206", \
            "0.0355005, 0.0469776, 0.0680714, 0.11901, 0.238679, 0.537276, 1.22325", \
            "0.0441112, 0.0541964, 0.0728548, 0.12126, 0.239381, 0.53913, 1.223", \
            "0.0601153, 0.0704803, 0.0875889, 0.130705, 0.243349, 0.539306, 1.21984", \
            "0.0839926, 0.0952483, 0.11314, 0.151421, 0.253476, 0.541146, 1.22068", \
            "0.119366, 0.131274, 0.152387, 0.190475, 0.278081, 0.550595, 1.22317" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.016, 0.04, 0.096, 0.22, 0.52, 1.2");
          values ( \
            "0.149584, 0.16751, 0.19239, 0.23485, 0.31082, 0.478847, 0.853188", \
            "0.176217, 0.194127, 0.21897, 0.261399, 0.337388, 0.50546, 0.87987", \
            "0.204577, 0.222465, 0.247235, 0.289654, 0.365679, 0.533812, 0.908152", \
            "0.259626, 0.278011, 0.302981, 0.345507, 0.421567, 0.589699, 0.964211", \
            "0.338459, 0.35928, 0.387396, 0.4327, 0.510509, 0.678792, 1.05281", \
            "0.44077, 0.465005, 0.498266, 0.549298, 0.630541, 0.799566, 1.17308", \
            "0.572733, 0.600652, 0.640675, 0.702028, 0.791813, 0.963038, 1.33537" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.016, 0.04, 0.096, 0.22, 0.52, 1.2");
          values ( \
            "0.0417443, 0.0527675, 0.0710692, 0.110029, 0.19617, 0.413369, 0.918736", \
            "0.041728, 0.0527936, 0.0710095, 0.11007, 0.19618, 0.413354, 0.918671", \
            "0.0417341, 0.0528372, 0.0710719, 0.110097, 0.196133, 0.41366, 0.918367", \
            "0.0465885, 0.0565957, 0.0735554, 0.11129, 0.196779, 0.413576, 0.917838", \
            "0.0620674, 0.0719116, 0.0874657, 0.121979, 0.202889, 0.415553, 0.918636", \
            "0.0858594, 0.0959983, 0.111831, 0.142625, 0.216125, 0.422382, 0.920306", \
            "0.120723, 0.131115, 0.149247, 0.179483, 0.243688, 0.434836, 0.926379" \
          );
        }
      }
      timing () {
        related_pin : "D1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.016, 0.04, 0.096, 0.22, 0.52, 1.2");
          values ( \
            "0.114442, 0.130784, 0.154201, 0.197833, 0.285504, 0.493256, 0.962514", \
            "0.144377, 0.160717, 0.18413, 0.227745, 0.315408, 0.523156, 0.992505", \
            "0.175248, 0.191503, 0.214832, 0.258408, 0.345995, 0.553607, 1.02342", \
            "0.229834, 0.247504, 0.271834, 0.31569, 0.403203, 0.611089, 1.08024", \
            "0.306547, 0.327566, 0.355423, 0.401729, 0.489551, 0.696651, 1.16564", \
            "0.409169, 0.434292, 0.468369, 0.520798, 0.610073, 0.816248, 1.28341", \
            "0.545069, 0.574427, 0.616631, 0.681234, 0.777763, 0.983217, 1.44953" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.016, 0.04, 0.096, 0.22, 0.52, 1.2");
          values ( \
            "0.0350597, 0.0465421, 0.0678248, 0.118825, 0.238511, 0.539062, 1.2222", \
            "0.0350591, 0.0465745, 0.0678127, 0.118703, 0.23869, 0.537761, 1.22222", \
            "0.0355005, 0.0469776, 0.0680714, 0.11901, 0.238679, 0.538329, 1.22325", \
            "0.0441112, 0.0541964, 0.0728548, 0.12126, 0.239381, 0.53913, 1.223", \
            "0.0601153, 0.0704803, 0.0875889, 0.130705, 0.243349, 0.539306, 1.22257", \
            "0.0839926, 0.0952483, 0.11314, 0.151421, 0.253476, 0.541146, 1.22342", \
            "0.119366, 0.131274, 0.152387, 0.190475, 0.278081, 0.550595, 1.22327" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.016, 0.04, 0.096, 0.22, 0.52, 1.2");
          values ( \
            "0.149584, 0.16751, 0.19239, 0.23485, 0.311535, 0.48024, 0.855133", \
            "0.176217, 0.194127, 0.21897, 0.261399, 0.338118, 0.506776, 0.882483", \
            "0.204577, 0.222465, 0.247235, 0.289654, 0.366487, 0.535195, 0.910581", \
            "0.259626, 0.278011, 0.302981, 0.345507, 0.422142, 0.590917, 0.965354", \
            "0.338459, 0.35928, 0.387396, 0.4327, 0.510985, 0.680101, 1.05496", \
            "0.44077, 0.465005, 0.498266, 0.549298, 0.631236, 0.801817, 1.17577", \
            "0.572733, 0.600652, 0.640675, 0.702028, 0.793269, 0.967426, 1.34017" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.016, 0.04, 0.096, 0.22, 0.52, 1.2");
          values ( \
            "0.0436035, 0.0547366, 0.07308, 0.11212, 0.197735, 0.413698, 0.918736", \
            "0.0436608, 0.0547746, 0.0731229, 0.112182, 0.197741, 0.413628, 0.918671", \
            "0.0437251, 0.0548815, 0.0732518, 0.112218, 0.197773, 0.413751, 0.918367", \
            "0.0496287, 0.0594079, 0.0762512, 0.113705, 0.198388, 0.41389, 0.917838", \
            "0.0661328, 0.0755999, 0.0911326, 0.125373, 0.205262, 0.416304, 0.918636", \
            "0.090821, 0.100582, 0.116574, 0.147527, 0.220413, 0.423973, 0.920306", \
            "0.126364, 0.136671, 0.154774, 0.186464, 0.250106, 0.438403, 0.926883" \
          );
        }
      }
      timing () {
        related_pin : "S";
        when : "!D0&Q";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.016, 0.04, 0.096, 0.22, 0.52, 1.2");
          values ( \
            "0.113624, 0.129961, 0.153365, 0.196984, 0.284585, 0.492439, 0.96065", \
            "0.14242, 0.158745, 0.182126, 0.225712, 0.313372, 0.520903, 0.99028", \
            "0.170245, 0.186542, 0.209897, 0.253452, 0.341077, 0.549074, 1.01736", \
            "0.218908, 0.236315, 0.260572, 0.30454, 0.392216, 0.600004, 1.06918", \
            "0.291402, 0.311302, 0.338239, 0.384498, 0.47267, 0.679835, 1.14797", \
            "0.393138, 0.416629, 0.448544, 0.499484, 0.58949, 0.79636, 1.26357", \
            "0.533517, 0.561023, 0.600085, 0.66058, 0.756087, 0.962864, 1.42957" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.016, 0.04, 0.096, 0.22, 0.52, 1.2");
          values ( \
            "0.0330022, 0.0446701, 0.0662949, 0.117691, 0.238252, 0.539138, 1.22082", \
            "0.0330215, 0.0447099, 0.066307, 0.117911, 0.238614, 0.538479, 1.22264", \
            "0.0333387, 0.0450095, 0.0665275, 0.117951, 0.238685, 0.538641, 1.22134", \
            "0.0384267, 0.0495538, 0.0697601, 0.119519, 0.238454, 0.53786, 1.22099", \
            "0.0491518, 0.0602359, 0.0796403, 0.126357, 0.241442, 0.538609, 1.22164", \
            "0.0676964, 0.0793849, 0.0985203, 0.140736, 0.249521, 0.540386, 1.22001", \
            "0.096605, 0.109129, 0.12996, 0.169305, 0.266922, 0.548483, 1.22147" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.016, 0.04, 0.096, 0.22, 0.52, 1.2");
          values ( \
            "0.147211, 0.165164, 0.190058, 0.232575, 0.308601, 0.476677, 0.850769", \
            "0.17232, 0.19028, 0.21521, 0.257718, 0.333815, 0.502022, 0.876527", \
            "0.196482, 0.214416, 0.23927, 0.281795, 0.357906, 0.526044, 0.900374", \
            "0.240864, 0.259366, 0.284754, 0.327583, 0.403882, 0.572194, 0.946131", \
            "0.306952, 0.32723, 0.354961, 0.400474, 0.478677, 0.647331, 1.02104", \
            "0.398556, 0.421463, 0.453069, 0.503063, 0.584851, 0.754916, 1.12838", \
            "0.520236, 0.546526, 0.583783, 0.641872, 0.730674, 0.904137, 1.27759" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.016, 0.04, 0.096, 0.22, 0.52, 1.2");
          values ( \
            "0.0416558, 0.0527245, 0.0709675, 0.109923, 0.196052, 0.413091, 0.91837", \
            "0.0416785, 0.0526685, 0.0709855, 0.109987, 0.196197, 0.4136, 0.91841", \
            "0.0417102, 0.0527402, 0.0710672, 0.109965, 0.195955, 0.413197, 0.918367", \
            "0.0457669, 0.0562598, 0.0736159, 0.111496, 0.196755, 0.413754, 0.918488", \
            "0.0559277, 0.0663507, 0.0835713, 0.120009, 0.20195, 0.41528, 0.917234", \
            "0.0736778, 0.0842001, 0.101241, 0.13566, 0.213837, 0.421518, 0.920018", \
            "0.102176, 0.112732, 0.130909, 0.163709, 0.235738, 0.433615, 0.925182" \
          );
        }
      }
      timing () {
        related_pin : "S";
        when : "D0&!D1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.016, 0.04, 0.096, 0.22, 0.52, 1.2");
          values ( \
            "0.144732, 0.161155, 0.184673, 0.228417, 0.316137, 0.524177, 0.993394", \
            "0.175168, 0.191589, 0.215098, 0.258823, 0.346622, 0.554496, 1.02389", \
            "0.195995, 0.2124, 0.235904, 0.279625, 0.367438, 0.575085, 1.04459", \
            "0.224611, 0.241038, 0.264554, 0.308291, 0.39613, 0.60422, 1.07352", \
            "0.262821, 0.279278, 0.302814, 0.346574, 0.43436, 0.642097, 1.11186", \
            "0.312906, 0.329494, 0.353129, 0.396931, 0.484728, 0.692604, 1.16112", \
            "0.376224, 0.3933, 0.417411, 0.461553, 0.549368, 0.757518, 1.22688" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.016, 0.04, 0.096, 0.22, 0.52, 1.2");
          values ( \
            "0.0331361, 0.0448302, 0.0664163, 0.117758, 0.238342, 0.538836, 1.22247", \
            "0.0331621, 0.0448313, 0.0664274, 0.11801, 0.238224, 0.539082, 1.22254", \
            "0.0331393, 0.0448548, 0.0664689, 0.118022, 0.238607, 0.538017, 1.22266", \
            "0.033264, 0.0449291, 0.0664142, 0.117831, 0.23812, 0.538551, 1.22228", \
            "0.0334973, 0.0450982, 0.0667031, 0.11795, 0.237864, 0.538028, 1.22245", \
            "0.0342367, 0.0458153, 0.0671931, 0.118404, 0.23852, 0.53881, 1.22085", \
            "0.0367016, 0.0480442, 0.0689377, 0.119259, 0.238931, 0.537467, 1.2204" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.016, 0.04, 0.096, 0.22, 0.52, 1.2");
          values ( \
            "0.174735, 0.192652, 0.2175, 0.259938, 0.33588, 0.50392, 0.878287", \
            "0.205459, 0.223373, 0.248235, 0.290681, 0.366663, 0.534709, 0.909139", \
            "0.226212, 0.244127, 0.268992, 0.311448, 0.387434, 0.555421, 0.929366", \
            "0.255985, 0.273888, 0.29869, 0.341118, 0.417128, 0.585196, 0.959591", \
            "0.297678, 0.315599, 0.340446, 0.382897, 0.458855, 0.626948, 1.00086", \
            "0.355884, 0.37383, 0.398717, 0.441229, 0.517252, 0.685285, 1.05893", \
            "0.437465, 0.455608, 0.480702, 0.523423, 0.599634, 0.767806, 1.14212" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.016, 0.04, 0.096, 0.22, 0.52, 1.2");
          values ( \
            "0.0417017, 0.0527636, 0.0710041, 0.110018, 0.196099, 0.413372, 0.918273", \
            "0.0417346, 0.052785, 0.0709875, 0.109979, 0.196144, 0.413383, 0.918284", \
            "0.0417303, 0.0527586, 0.0710132, 0.109964, 0.196021, 0.413065, 0.918505", \
            "0.0417006, 0.0527164, 0.070993, 0.109949, 0.196156, 0.413531, 0.918511", \
            "0.041836, 0.0528592, 0.0710914, 0.110021, 0.195705, 0.41337, 0.918385", \
            "0.0420793, 0.053079, 0.0713828, 0.110224, 0.196123, 0.413302, 0.916487", \
            "0.0434451, 0.0543367, 0.0723763, 0.110993, 0.196697, 0.41348, 0.917615" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.016, 0.04, 0.096, 0.22, 0.52, 1.2");
          values ( \
            "0.144732, 0.161155, 0.184673, 0.228417, 0.316137, 0.524177, 0.993394", \
            "0.175168, 0.191589, 0.215098, 0.258823, 0.346622, 0.554496, 1.02389", \
            "0.195995, 0.2124, 0.235904, 0.279625, 0.367438, 0.575085, 1.04459", \
            "0.224611, 0.241038, 0.264554, 0.308291, 0.39613, 0.60422, 1.07352", \
            "0.291402, 0.311302, 0.338239, 0.384498, 0.47267, 0.679835, 1.14797", \
            "0.393138, 0.416629, 0.448544, 0.499484, 0.58949, 0.79636, 1.26357", \
            "0.533517, 0.561023, 0.600085, 0.66058, 0.756087, 0.962864, 1.42957" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.016, 0.04, 0.096, 0.22, 0.52, 1.2");
          values ( \
            "0.0331361, 0.0448302, 0.0664163, 0.117758, 0.238342, 0.539138, 1.22247", \
            "0.0331621, 0.0448313, 0.0664274, 0.11801, 0.238614, 0.539082, 1.22264", \
            "0.0333387, 0.0450095, 0.0665275, 0.118022, 0.238685, 0.538641, 1.22266", \
            "0.0384267, 0.0495538, 0.0697601, 0.119519, 0.238454, 0.538551, 1.22228", \
            "0.0491518, 0.0602359, 0.0796403, 0.126357, 0.241442, 0.538609, 1.22245", \
            "0.0676964, 0.0793849, 0.0985203, 0.140736, 0.249521, 0.540386, 1.22085", \
            "0.096605, 0.109129, 0.12996, 0.169305, 0.266922, 0.548483, 1.22147" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.016, 0.04, 0.096, 0.22, 0.52, 1.2");
          values ( \
            "0.174735, 0.192652, 0.2175, 0.259938, 0.33588, 0.50392, 0.878287", \
            "0.205459, 0.223373, 0.248235, 0.290681, 0.366663, 0.534709, 0.909139", \
            "0.226212, 0.244127, 0.268992, 0.311448, 0.387434, 0.555421, 0.929366", \
            "0.255985, 0.273888, 0.29869, 0.341118, 0.417128, 0.585196, 0.959591", \
            "0.306952, 0.32723, 0.354961, 0.400474, 0.478677, 0.647331, 1.02104", \
            "0.398556, 0.421463, 0.453069, 0.503063, 0.584851, 0.754916, 1.12838", \
            "0.520236, 0.546526, 0.583783, 0.641872, 0.730674, 0.904137, 1.27759" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.016, 0.04, 0.096, 0.22, 0.52, 1.2");
          values ( \
            "0.0417017, 0.0527636, 0.0710041, 0.110018, 0.196099, 0.413372, 0.91837", \
            "0.0417346, 0.052785, 0.0709875, 0.109987, 0.196197, 0.4136, 0.91841", \
            "0.0417303, 0.0527586, 0.0710672, 0.109965, 0.196021, 0.413197, 0.918505", \
            "0.0457669, 0.0562598, 0.0736159, 0.111496, 0.196755, 0.413754, 0.918511", \
            "0.0559277, 0.0663507, 0.0835713, 0.120009, 0.20195, 0.41528, 0.918385", \
            "0.0736778, 0.0842001, 0.101241, 0.13566, 0.213837, 0.421518, 0.920018", \
            "0.102176, 0.112732, 0.130909, 0.163709, 0.235738, 0.433615, 0.925182" \
          );
        }
      }
    }
    pin (D0) {
      direction : input;
      capacitance : 0.00278559;
      rise_capacitance : 0.00278345;
      fall_capacitance : 0.00278774;
      max_transition : 2.5074;
    }
    pin (D1) {
      direction : input;
      capacitance : 0.00282244;
      rise_capacitance : 0.0028207;
      fall_capacitance : 0.00282418;
      max_transition : 2.5074;
    }
    pin (S) {
      direction : input;
      capacitance : 0.00622249;
      rise_capacitance : 0.00624477;
      fall_capacitance : 0.0062002;
      max_transition : 2.5074;
    }
  }
}
