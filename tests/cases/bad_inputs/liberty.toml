# Liberty files that the reader dp12t.liberty must refuse

[[case]]
name = "liberty_garbled_number"
command = "{python} -m dp12t.liberty lib/dp12t_tt_1p20V_25C.lib tests/cases/liberty/garbled_number.lib"
says = "liberty: FAILED: tests/cases/liberty/garbled_number.lib: cell (INV_X4): pin (Y): timing (related_pin A, timing_type combinational): cell_rise (delay_7x7): values holds '0.20x6138', which is no number"

[[case]]
name = "liberty_negative_delay"
command = "{python} -m dp12t.liberty lib/dp12t_tt_1p20V_25C.lib tests/cases/liberty/negative_delay.lib"
says = "liberty: FAILED: tests/cases/liberty/negative_delay.lib: cell (INV_X4): pin (Y): timing (related_pin A, timing_type combinational): cell_fall (delay_7x7): values holds -0.0163722 at slew 0.0186, before the input ramp begins at -0.0155"

[[case]]
name = "liberty_negative_slew"
command = "{python} -m dp12t.liberty lib/dp12t_tt_1p20V_25C.lib tests/cases/liberty/negative_slew.lib"
says = "liberty: FAILED: tests/cases/liberty/negative_slew.lib: cell (INV_X4): pin (Y): timing (related_pin A, timing_type combinational): rise_transition (delay_7x7): values holds -0.0100317, which is negative"

[[case]]
name = "liberty_infinite_load"
command = "{python} -m dp12t.liberty lib/dp12t_tt_1p20V_25C.lib tests/cases/liberty/infinite_load.lib"
says = "liberty: FAILED: tests/cases/liberty/infinite_load.lib: cell (INV_X4): pin (Y): timing (related_pin A, timing_type combinational): fall_transition (delay_7x7): values holds '1e999', which is not finite"

[[case]]
name = "liberty_negative_load_index"
command = "{python} -m dp12t.liberty lib/dp12t_tt_1p20V_25C.lib tests/cases/liberty/negative_load_index.lib"
says = "liberty: FAILED: tests/cases/liberty/negative_load_index.lib: cell (INV_X4): pin (Y): timing (related_pin A, timing_type combinational): cell_rise (delay_7x7): index_2 holds -0.004, which is negative"

[[case]]
name = "liberty_negative_capacitance"
command = "{python} -m dp12t.liberty lib/dp12t_tt_1p20V_25C.lib tests/cases/liberty/negative_capacitance.lib"
says = "liberty: FAILED: tests/cases/liberty/negative_capacitance.lib: cell (INV_X4): pin (A): rise_capacitance is -0.0120548, which is negative"

[[case]]
name = "liberty_max_capacitance_nan"
command = "{python} -m dp12t.liberty lib/dp12t_tt_1p20V_25C.lib tests/cases/liberty/max_capacitance_nan.lib"
says = "liberty: FAILED: tests/cases/liberty/max_capacitance_nan.lib: cell (INV_X4): pin (Y): max_capacitance is 'nan', which is no number"

[[case]]
name = "liberty_time_unit_ps"
command = "{python} -m dp12t.liberty lib/dp12t_tt_1p20V_25C.lib tests/cases/liberty/time_unit_ps.lib"
says = "liberty: FAILED: tests/cases/liberty/time_unit_ps.lib: time_unit is 1ps, not 1ns"

[[case]]
name = "liberty_load_unit_ff"
command = "{python} -m dp12t.liberty lib/dp12t_tt_1p20V_25C.lib tests/cases/liberty/load_unit_ff.lib"
says = "liberty: FAILED: tests/cases/liberty/load_unit_ff.lib: capacitive_load_unit is (1,ff), not (1,pf)"

[[case]]
name = "liberty_unknown_attribute"
command = "{python} -m dp12t.liberty lib/dp12t_tt_1p20V_25C.lib tests/cases/liberty/unknown_attribute.lib"
says = "liberty: FAILED: tests/cases/liberty/unknown_attribute.lib: cell (INV_X4): unknown attribute cell_footprint"

[[case]]
name = "liberty_unknown_group"
command = "{python} -m dp12t.liberty lib/dp12t_tt_1p20V_25C.lib tests/cases/liberty/unknown_group.lib"
says = "liberty: FAILED: tests/cases/liberty/unknown_group.lib: cell (INV_X4): pin (A): unknown group receiver_capacitance"

[[case]]
name = "liberty_energy_not_a_number"
command = "{python} -m dp12t.liberty lib/dp12t_tt_1p20V_25C.lib tests/cases/liberty/energy_not_a_number.lib"
says = "liberty: FAILED: tests/cases/liberty/energy_not_a_number.lib: cell (INV_X4): pin (Y): internal_power (related_pin A): rise_power (energy_7x7): values holds 'nan', which is no number"

[[case]]
name = "liberty_missing_file"
command = "{python} -m dp12t.liberty tests/cases/liberty/absent.lib"
says = "liberty: FAILED: tests/cases/liberty/absent.lib: cannot read: No such file or directory"

[[case]]
name = "liberty_related_pin_not_in_the_cell"
command = "{python} -m dp12t.liberty tests/cases/liberty/mux2_x4_related_q.lib"
says = "liberty: FAILED: tests/cases/liberty/mux2_x4_related_q.lib: cell (MUX2_X4): pin (X): timing (related_pin Q, timing_type combinational): related_pin is Q, which is no input of the cell"

[[case]]
name = "liberty_related_pin_is_the_output"
command = "{python} -m dp12t.liberty tests/cases/liberty/mux2_x4_related_x.lib"
says = "liberty: FAILED: tests/cases/liberty/mux2_x4_related_x.lib: cell (MUX2_X4): pin (X): timing (related_pin X, timing_type combinational): related_pin is X, which is no input of the cell"

[[case]]
name = "liberty_when_names_a_pin_not_in_the_cell"
command = "{python} -m dp12t.liberty tests/cases/liberty/mux2_x4_when_q.lib"
says = "liberty: FAILED: tests/cases/liberty/mux2_x4_when_q.lib: cell (MUX2_X4): pin (X): timing (related_pin S, when !D0&Q, timing_type combinational): when \"!D0&Q\" names Q, which is no input of the cell"

[[case]]
name = "liberty_no_arc_without_a_when"
command = "{python} -m dp12t.liberty tests/cases/liberty/mux2_x4_no_plain_s.lib"
says = "liberty: FAILED: tests/cases/liberty/mux2_x4_no_plain_s.lib: cell (MUX2_X4): pin (X): no combinational timing from S without a when"

[[case]]
name = "liberty_function_names_a_pin_not_in_the_cell"
command = "{python} -m dp12t.liberty tests/cases/liberty/inv_x4_function_q.lib"
says = "liberty: FAILED: tests/cases/liberty/inv_x4_function_q.lib: cell (INV_X4): pin (Y): function \"!Q\" names Q, which is no input of the cell"

[[case]]
name = "liberty_function_unbalanced"
command = "{python} -m dp12t.liberty tests/cases/liberty/inv_x4_function_unbalanced.lib"
says = "liberty: FAILED: tests/cases/liberty/inv_x4_function_unbalanced.lib: cell (INV_X4): pin (Y): function '!(A': expected ), found the end"

[[case]]
name = "liberty_input_pin_removed"
command = "{python} -m dp12t.liberty tests/cases/liberty/inv_x4_no_input.lib"
says = "liberty: FAILED: tests/cases/liberty/inv_x4_no_input.lib: cell (INV_X4): no pin (A), which the cell table's INV_X4 has as an input"

[[case]]
name = "liberty_output_without_function"
command = "{python} -m dp12t.liberty tests/cases/liberty/inv_x4_no_function.lib"
says = "liberty: FAILED: tests/cases/liberty/inv_x4_no_function.lib: cell (INV_X4): pin (Y): no function"

[[case]]
name = "liberty_output_without_timing"
command = "{python} -m dp12t.liberty tests/cases/liberty/inv_x4_no_timing.lib"
says = "liberty: FAILED: tests/cases/liberty/inv_x4_no_timing.lib: cell (INV_X4): pin (Y): no timing"

[[case]]
name = "liberty_timing_without_cell_rise"
command = "{python} -m dp12t.liberty tests/cases/liberty/inv_x4_no_cell_rise.lib"
says = "liberty: FAILED: tests/cases/liberty/inv_x4_no_cell_rise.lib: cell (INV_X4): pin (Y): timing (related_pin A, timing_type combinational): no cell_rise"

[[case]]
name = "liberty_function_on_an_input"
command = "{python} -m dp12t.liberty tests/cases/liberty/inv_x4_function_on_input.lib"
says = "liberty: FAILED: tests/cases/liberty/inv_x4_function_on_input.lib: cell (INV_X4): pin (A): function on an input"

[[case]]
name = "liberty_three_state_on_an_input"
command = "{python} -m dp12t.liberty tests/cases/liberty/inv_x4_three_state_on_input.lib"
says = "liberty: FAILED: tests/cases/liberty/inv_x4_three_state_on_input.lib: cell (INV_X4): pin (A): three_state on an input"

[[case]]
name = "liberty_timing_on_an_input"
command = "{python} -m dp12t.liberty tests/cases/liberty/inv_x4_timing_on_input.lib"
says = "liberty: FAILED: tests/cases/liberty/inv_x4_timing_on_input.lib: cell (INV_X4): pin (A): timing on an input"

[[case]]
name = "liberty_input_without_capacitance"
command = "{python} -m dp12t.liberty tests/cases/liberty/inv_x4_no_input_capacitance.lib"
says = "liberty: FAILED: tests/cases/liberty/inv_x4_no_input_capacitance.lib: cell (INV_X4): pin (A): no capacitance"

[[case]]
name = "liberty_inverter_positive_unate"
command = "{python} -m dp12t.liberty tests/cases/liberty/inv_x4_positive_unate.lib"
says = "liberty: FAILED: tests/cases/liberty/inv_x4_positive_unate.lib: cell (INV_X4): pin (Y): timing (related_pin A, timing_type combinational): timing_sense is positive_unate, but function \"!A\" makes it negative_unate"

[[case]]
name = "liberty_enable_arc_without_three_state"
command = "{python} -m dp12t.liberty tests/cases/liberty/inv_x4_three_state_enable.lib"
says = "liberty: FAILED: tests/cases/liberty/inv_x4_three_state_enable.lib: cell (INV_X4): pin (Y): timing (related_pin A, timing_type three_state_enable): three_state_enable timing on an output without three_state"

[[case]]
name = "liberty_dont_use_on_a_logic_cell"
command = "{python} -m dp12t.liberty tests/cases/liberty/inv_x4_dont_use.lib"
says = "liberty: FAILED: tests/cases/liberty/inv_x4_dont_use.lib: cell (INV_X4): dont_use on a cell with an output"

[[case]]
name = "liberty_filler_mark_on_a_logic_cell"
command = "{python} -m dp12t.liberty tests/cases/liberty/inv_x4_filler.lib"
says = "liberty: FAILED: tests/cases/liberty/inv_x4_filler.lib: cell (INV_X4): is_filler_cell on a cell with pins"

[[case]]
name = "liberty_area_zero"
command = "{python} -m dp12t.liberty tests/cases/liberty/inv_x4_area_zero.lib"
says = "liberty: FAILED: tests/cases/liberty/inv_x4_area_zero.lib: cell (INV_X4): area is 0, which is not above zero"

[[case]]
name = "liberty_max_capacitance_zero"
command = "{python} -m dp12t.liberty tests/cases/liberty/inv_x4_max_capacitance_zero.lib"
says = "liberty: FAILED: tests/cases/liberty/inv_x4_max_capacitance_zero.lib: cell (INV_X4): pin (Y): max_capacitance is 0, which is not above zero"

[[case]]
name = "liberty_antenna_without_its_pin"
command = "{python} -m dp12t.liberty tests/cases/liberty/antenna_no_pin.lib"
says = "liberty: FAILED: tests/cases/liberty/antenna_no_pin.lib: cell (ANTENNA): no pin (A), which the cell table's ANTENNA has as an input"

[[case]]
name = "liberty_antenna_pin_an_output"
command = "{python} -m dp12t.liberty tests/cases/liberty/antenna_output.lib"
says = "liberty: FAILED: tests/cases/liberty/antenna_output.lib: cell (ANTENNA): pin (A): direction is output, the cell table's A is an input"
