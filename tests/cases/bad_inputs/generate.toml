# Cell names that layout/generate.py must refuse

[[case]]
name = "generate_unknown_cell"
command = "{python} layout/generate.py NAND9_X1 --output {output}/gds/NAND9_X1.gds"
says = "NAND9_X1 is not a cell of dp12t/cells.py"

[[case]]
name = "generate_path_for_a_name"
command = "{python} layout/generate.py ../tech/make_tech --output {output}/gds/make_tech.gds"
says = "../tech/make_tech is not a cell of dp12t/cells.py"
