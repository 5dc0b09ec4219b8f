# Inputs that a tool must refuse with a non-zero exit, one line that names the file and the fault,
# and no file written. {python} is the venv's interpreter, {output} a fresh folder that must stay empty.

[[case]]
name = "proof_width_garbled"
command = "{python} -m dp12t.proof tests/cases/proof/FA_X2_width_garbled.cdl FA_X2"
says = "FA_X2_width_garbled.cdl:5: MN2: W=0.7x4u is not a number with a unit"

[[case]]
name = "proof_width_empty"
command = "{python} -m dp12t.proof tests/cases/proof/FA_X2_width_empty.cdl FA_X2"
says = "FA_X2_width_empty.cdl:18: MN8: W has no value"

[[case]]
name = "proof_m_zero"
command = "{python} -m dp12t.proof tests/cases/proof/FA_X2_m_zero.cdl FA_X2"
says = "FA_X2_m_zero.cdl:17: MN7: m=0 is not a positive whole number"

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
says = "cut.lib: cannot parse: Error on line 184"

[[case]]
name = "verilog_row_deleted"
command = "{python} -m dp12t.verilog FA_X2 INV_X4 --lib tests/cases/verilog/inv_row_deleted.lib --output {output}"
says = "inv_row_deleted.lib: cell (INV_X4): pin (Y): timing (related_pin A, timing_type combinational): cell_rise (delay_4x4): values are 3 by 4, the indices ask for 4 by 4"

[[case]]
name = "characterise_no_ends"
command = "{python} -m dp12t.characterise INV_X4 --corners tt --netlist tests/cases/characterise/INV_X4_no_ends.spice --lef lef/{{cell}}.lef --runs {output}/runs --output {output}/lib"
says = "INV_X4_no_ends.spice: .subckt INV_X4 has no .ends"

[[case]]
name = "characterise_m_zero"
command = "{python} -m dp12t.characterise INV_X4 --corners tt --netlist tests/cases/characterise/INV_X4_m_zero.spice --lef lef/{{cell}}.lef --runs {output}/runs --output {output}/lib"
says = "INV_X4_m_zero.spice:3: X0: m=0 is not a positive whole number"

[[case]]
name = "generate_unknown_cell"
command = "{python} layout/generate.py NAND9_X1 --output {output}/gds/NAND9_X1.gds"
says = "NAND9_X1 is not a cell of dp12t/cells.py"

[[case]]
name = "generate_path_for_a_name"
command = "{python} layout/generate.py ../tech/make_tech --output {output}/gds/make_tech.gds"
says = "../tech/make_tech is not a cell of dp12t/cells.py"

[[case]]
name = "merge_gds_missing_def"
command = "{python} block/merge_gds.py tests/cases/block/missing.def {output}/block.gds"
says = "tests/cases/block/missing.def is missing"

[[case]]
name = "merge_gds_cut_def"
command = "{python} block/merge_gds.py tests/cases/block/cut.def {output}/block.gds"
says = "tests/cases/block/cut.def cannot be read"

[[case]]
name = "merge_gds_block_without_tap"
command = "{python} block/merge_gds.py tests/cases/block/no_tap.def {output}/block.gds"
says = "the block places no TAP"
