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
says = "the block places no TAP"
