# Inputs that the LEF writer dp12t/lef.py must refuse
# GDS are never committed, so faults of a GDS and its labels are cases of tests/test_lef.py

# arguments
[[case]]
name = "lef_no_arguments"
command = "{python} -m dp12t.lef"
says = "nothing to write: give --cell NAME GDS LEF, --site LEF or --tracks TCL"

[[case]]
name = "lef_unknown_cell"
command = "{python} -m dp12t.lef --cell FOO {output}/FOO.gds {output}/FOO.lef"
says = "--cell FOO is not a cell of dp12t/cells.py"

[[case]]
name = "lef_cell_short_of_arguments"
command = "{python} -m dp12t.lef --cell INV_X4 {output}/INV_X4.gds"
says = "argument --cell: expected 3 arguments"

[[case]]
name = "lef_unknown_option"
command = "{python} -m dp12t.lef --sites {output}/dp12t_site.lef"
says = "unrecognized arguments: --sites"

[[case]]
name = "lef_site_empty_name"
command = "{python} -m dp12t.lef --site ''"
says = "--site names no file"

# outputs, checked before any GDS is read
[[case]]
name = "lef_output_folder_missing"
command = "{python} -m dp12t.lef --cell INV_X4 {output}/INV_X4.gds {output}/lef/INV_X4.lef"
says = "output/lef/INV_X4.lef lies in a folder that does not exist"

[[case]]
name = "lef_output_is_a_folder"
command = "{python} -m dp12t.lef --cell INV_X4 {output}/INV_X4.gds tests/cases/lef"
says = "--cell INV_X4 LEF tests/cases/lef is a folder, not a file"

[[case]]
name = "lef_site_folder_missing"
command = "{python} -m dp12t.lef --site {output}/lef/dp12t_site.lef"
says = "output/lef/dp12t_site.lef lies in a folder that does not exist"

[[case]]
name = "lef_tracks_is_a_folder"
command = "{python} -m dp12t.lef --tracks tests/cases/lef"
says = "--tracks tests/cases/lef is a folder, not a file"

[[case]]
name = "lef_output_over_its_gds"
command = "{python} -m dp12t.lef --cell INV_X4 {output}/INV_X4.gds {output}/INV_X4.gds"
says = "--cell INV_X4 would write its LEF over its own GDS"

[[case]]
name = "lef_one_output_twice"
command = "{python} -m dp12t.lef --site {output}/dp12t.lef --tracks {output}/dp12t.lef"
says = "--site and --tracks both write"
