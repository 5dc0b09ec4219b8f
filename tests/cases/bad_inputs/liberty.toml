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
