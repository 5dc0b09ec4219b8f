# DEF files that block/merge_gds.py must refuse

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
says = "tests/cases/block/no_tap.def places no TAP"

[[case]]
name = "merge_gds_empty_def"
command = "{python} block/merge_gds.py tests/cases/block/empty.def {output}/block.gds"
says = "tests/cases/block/empty.def is empty"

[[case]]
name = "merge_gds_output_under_a_file"
command = "{python} block/merge_gds.py tests/cases/block/every_cell.def tests/cases/block/not_a_folder/block.gds"
says = "tests/cases/block/not_a_folder/block.gds cannot be written, as tests/cases/block/not_a_folder is not a folder"
