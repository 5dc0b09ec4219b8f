# Liberty files that dp12t.verilog must refuse

[[case]]
name = "verilog_letters_in_a_when_table"
command = "{python} -m dp12t.verilog FA_X2 INV_X4 --lib tests/cases/verilog/fa_when_letters.lib --output {output}"
says = "cell (FA_X2): pin (CO): timing (related_pin A, when B&!CI, timing_type combinational): cell_rise (delay_4x4): values holds 'abc', which is no number"

[[case]]
name = "verilog_letters_in_inv_x4"
command = "{python} -m dp12t.verilog FA_X2 INV_X4 --lib tests/cases/verilog/inv_letters.lib --output {output}"
says = "cell (INV_X4): pin (Y): timing (related_pin A, timing_type combinational): cell_rise (delay_4x4): values holds '7.0z2', which is no number"

[[case]]
name = "verilog_cut_mid_table"
command = "{python} -m dp12t.verilog FA_X2 INV_X4 --lib tests/cases/verilog/cut.lib --output {output}"
says = "cut.lib: cannot parse: Error on line 197"

[[case]]
name = "verilog_row_deleted"
command = "{python} -m dp12t.verilog FA_X2 INV_X4 --lib tests/cases/verilog/inv_row_deleted.lib --output {output}"
says = "inv_row_deleted.lib: cell (INV_X4): pin (Y): timing (related_pin A, timing_type combinational): cell_rise (delay_4x4): values are 3 by 4, the indices ask for 4 by 4"

[[case]]
name = "verilog_negative_delay_at_the_models_point"
command = "{python} -m dp12t.verilog FA_X2 INV_X4 --lib tests/cases/verilog/inv_negative.lib --output {output}"
says = "inv_negative.lib: cell INV_X4: cell_rise of the arc from A is -0.206 ns at slew 0.33 ns and load 0.048 pF, and a path delay in a specify block cannot be negative"

[[case]]
name = "verilog_time_unit_in_ps"
command = "{python} -m dp12t.verilog FA_X2 INV_X4 --lib tests/cases/verilog/time_unit_ps.lib --output {output}"
says = "time_unit_ps.lib: time_unit is 1ps, not 1ns"

[[case]]
name = "verilog_cell_missing_from_the_file"
command = "{python} -m dp12t.verilog FA_X2 MUX2_X4 --lib tests/cases/verilog/two_cells.lib --output {output}"
says = "tests/cases/verilog/two_cells.lib has no cell MUX2_X4"

[[case]]
name = "verilog_related_pin_not_in_the_cell"
command = "{python} -m dp12t.verilog MUX2_X4 --lib tests/cases/liberty/mux2_x4_related_q.lib --output {output}"
says = "verilog: FAILED: tests/cases/liberty/mux2_x4_related_q.lib: cell (MUX2_X4): pin (X): timing (related_pin Q, timing_type combinational): related_pin is Q, which is no input of the cell"

[[case]]
name = "verilog_related_pin_is_the_output"
command = "{python} -m dp12t.verilog MUX2_X4 --lib tests/cases/liberty/mux2_x4_related_x.lib --output {output}"
says = "verilog: FAILED: tests/cases/liberty/mux2_x4_related_x.lib: cell (MUX2_X4): pin (X): timing (related_pin X, timing_type combinational): related_pin is X, which is no input of the cell"

[[case]]
name = "verilog_no_arc_without_a_when"
command = "{python} -m dp12t.verilog MUX2_X4 --lib tests/cases/liberty/mux2_x4_no_plain_s.lib --output {output}"
says = "verilog: FAILED: tests/cases/liberty/mux2_x4_no_plain_s.lib: cell (MUX2_X4): pin (X): no combinational timing from S without a when"

[[case]]
name = "verilog_input_pin_removed"
command = "{python} -m dp12t.verilog INV_X4 --lib tests/cases/liberty/inv_x4_no_input.lib --output {output}"
says = "verilog: FAILED: tests/cases/liberty/inv_x4_no_input.lib: cell (INV_X4): no pin (A), which the cell table's INV_X4 has as an input"

[[case]]
name = "verilog_cell_without_pins_missing_from_the_file"
command = "{python} -m dp12t.verilog TAP --lib tests/cases/verilog/two_cells.lib --output {output}"
says = "verilog: FAILED: tests/cases/verilog/two_cells.lib has no cell TAP"
