# Inputs that layout/generate.py must refuse

# cell names
[[case]]
name = "generate_unknown_cell"
command = "{python} layout/generate.py NAND9_X1 --output {output}/gds/NAND9_X1.gds"
says = "NAND9_X1 is not a cell of dp12t/cells.py"

[[case]]
name = "generate_path_for_a_name"
command = "{python} layout/generate.py ../tech/make_tech --output {output}/gds/make_tech.gds"
says = "../tech/make_tech is not a cell of dp12t/cells.py"

# hash seeds just past each end of PYTHONHASHSEED's range, and one that is no number
[[case]]
name = "generate_hash_seed_above_range"
command = "{python} layout/generate.py INV_X4 --output {output}/gds/INV_X4.gds --hash-seed 4294967296"
says = "--hash-seed 4294967296 lies outside PYTHONHASHSEED's range 0 to 4294967295"

[[case]]
name = "generate_hash_seed_below_range"
command = "{python} layout/generate.py INV_X4 --output {output}/gds/INV_X4.gds --hash-seed -1"
says = "--hash-seed -1 lies outside PYTHONHASHSEED's range 0 to 4294967295"

[[case]]
name = "generate_hash_seed_not_a_number"
command = "{python} layout/generate.py INV_X4 --output {output}/gds/INV_X4.gds --hash-seed random"
says = "argument --hash-seed: invalid int value: 'random'"

[[case]]
name = "generate_unknown_option"
command = "{python} layout/generate.py INV_X4 --output {output}/gds/INV_X4.gds --seed 1"
says = "unrecognized arguments: --seed 1"

# output paths
[[case]]
name = "generate_output_under_a_file"
command = "{python} layout/generate.py INV_X4 --output README.md/gds/INV_X4.gds"
says = "--output README.md/gds/INV_X4.gds lies under README.md, which is a file, not a folder"

[[case]]
name = "generate_output_is_a_folder"
command = "{python} layout/generate.py INV_X4 --output tests/cases/layout"
says = "--output tests/cases/layout is a folder, not a GDS file"

# generator sources
[[case]]
name = "generate_source_missing"
command = "{python} layout/generate.py INV_X4 --source tests/cases/layout/INV_X4_absent.py --output {output}/gds/INV_X4.gds"
says = "no generator source tests/cases/layout/INV_X4_absent.py"

[[case]]
name = "generate_source_not_python"
command = "{python} layout/generate.py INV_X4 --source tests/cases/carry_chain/empty.txt --output {output}/gds/INV_X4.gds"
says = "tests/cases/carry_chain/empty.txt is not a Python file"

[[case]]
name = "generate_source_empty"
command = "{python} layout/generate.py INV_X4 --source tests/cases/layout/empty.py --output {output}/gds/INV_X4.gds"
says = "tests/cases/layout/empty.py sets no GENERATOR"

[[case]]
name = "generate_source_cut_in_a_line"
command = "{python} layout/generate.py INV_X4 --source tests/cases/layout/INV_X4_cut.py --output {output}/gds/INV_X4.gds"
says = "tests/cases/layout/INV_X4_cut.py, line 21: '{' was never closed"

[[case]]
name = "generate_source_cut_in_draw"
command = "{python} layout/generate.py FA_X2 --source tests/cases/layout/FA_X2_cut.py --output {output}/gds/FA_X2.gds"
says = "tests/cases/layout/FA_X2_cut.py: draw returned nothing, not the cell FA_X2"

[[case]]
name = "generate_source_import_fails"
command = "{python} layout/generate.py FA_X2 --source tests/cases/layout/FA_X2_import_fails.py --output {output}/gds/FA_X2.gds"
says = "tests/cases/layout/FA_X2_import_fails.py, line 2: ImportError: cannot import name 'absent'"

[[case]]
name = "generate_source_unknown_generator"
command = "{python} layout/generate.py TAP --source tests/cases/layout/unknown_generator.py --output {output}/gds/TAP.gds"
says = "tests/cases/layout/unknown_generator.py names an unknown generator 'magic'"

[[case]]
name = "generate_source_other_generator"
command = "{python} layout/generate.py INV_X4 --source tests/cases/layout/INV_X4_klayout.py --output {output}/gds/INV_X4.gds"
says = "INV_X4_klayout.py sets GENERATOR klayout.db, where dp12t/cells.py gives INV_X4 lclayout"

[[case]]
name = "generate_source_no_pins_setting"
command = "{python} layout/generate.py INV_X4 --source tests/cases/layout/INV_X4_no_pins.py --output {output}/gds/INV_X4.gds"
says = "tests/cases/layout/INV_X4_no_pins.py sets no PINS"

[[case]]
name = "generate_source_no_draw"
command = "{python} layout/generate.py FA_X2 --source tests/cases/layout/FA_X2_no_draw.py --output {output}/gds/FA_X2.gds"
says = "tests/cases/layout/FA_X2_no_draw.py sets no draw"

[[case]]
name = "generate_source_draw_not_a_function"
command = "{python} layout/generate.py FA_X2 --source tests/cases/layout/FA_X2_draw_not_function.py --output {output}/gds/FA_X2.gds"
says = "tests/cases/layout/FA_X2_draw_not_function.py sets draw to a str, not a function"

# drawn cells
[[case]]
name = "generate_draw_fails"
command = "{python} layout/generate.py FA_X2 --source tests/cases/layout/FA_X2_draw_fails.py --output {output}/gds/FA_X2.gds"
says = "tests/cases/layout/FA_X2_draw_fails.py, line 10: TypeError: box() missing 1 required positional argument"

[[case]]
name = "generate_draw_other_cell"
command = "{python} layout/generate.py FA_X2 --source tests/cases/layout/FA_X2_other_cell.py --output {output}/gds/FA_X2.gds"
says = "tests/cases/layout/FA_X2_other_cell.py: draw returned the cell INV_X4, not FA_X2"

[[case]]
name = "generate_draw_two_top_cells"
command = "{python} layout/generate.py FA_X2 --source tests/cases/layout/FA_X2_two_tops.py --output {output}/gds/FA_X2.gds"
says = "tests/cases/layout/FA_X2_two_tops.py drew the top cells ['FA_X2', 'SPARE'], not FA_X2 alone"

[[case]]
name = "generate_draw_no_outline"
command = "{python} layout/generate.py FA_X2 --source tests/cases/layout/FA_X2_no_outline.py --output {output}/gds/FA_X2.gds"
says = "tests/cases/layout/FA_X2_no_outline.py drew no outline for FA_X2"

[[case]]
name = "generate_draw_part_site"
command = "{python} layout/generate.py FA_X2 --source tests/cases/layout/FA_X2_part_site.py --output {output}/gds/FA_X2.gds"
says = "drew an outline of 9500 by 5040 nm for FA_X2, not whole 480 nm sites by 5040 nm"

[[case]]
name = "generate_draw_no_pins"
command = "{python} layout/generate.py FA_X2 --source tests/cases/layout/FA_X2_frame.py --output {output}/gds/FA_X2.gds"
says = "tests/cases/layout/FA_X2_frame.py drew no pin A, B, CI, CO, S for FA_X2"

[[case]]
name = "generate_draw_extra_pin"
command = "{python} layout/generate.py TAP --source tests/cases/layout/TAP_extra_pin.py --output {output}/gds/TAP.gds"
says = "tests/cases/layout/TAP_extra_pin.py drew pin A, which dp12t/cells.py does not give TAP"
