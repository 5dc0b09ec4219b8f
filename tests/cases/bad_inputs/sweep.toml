# Arguments that dp12t.sweep must refuse before it writes anything

# netlists
[[case]]
name = "sweep_netlist_and_extract"
command = "{python} -m dp12t.sweep --output {output}/sweep --netlist today=cells/FAI_X2.cdl --extract today"
says = "sweep: --extract today: --netlist gives today a netlist already"

[[case]]
name = "sweep_netlist_twice"
command = "{python} -m dp12t.sweep --output {output}/sweep --netlist today=cells/FAI_X2.cdl --netlist today=cells/INV_X4.cdl"
says = "sweep: --netlist today=cells/INV_X4.cdl: today is given a netlist twice"

[[case]]
name = "sweep_netlist_outside_points"
command = "{python} -m dp12t.sweep --output {output}/sweep --points p2_g0.5_s0.67 --netlist today=cells/FAI_X2.cdl"
says = "sweep: --netlist: today is not a point of --points, so it would never run"

# points
[[case]]
name = "sweep_extract_outside_points"
command = "{python} -m dp12t.sweep --output {output}/sweep --points p2_g0.5_s0.67 --extract today"
says = "sweep: --extract: today is not a point of --points, so it would never run"

[[case]]
name = "sweep_sta_outside_points"
command = "{python} -m dp12t.sweep --output {output}/sweep --points p2_g0.5_s0.67 --extract p2_g0.5_s0.67 today --sta today"
says = "sweep: --extract: today is not a point of --points, so it would never run"

[[case]]
name = "sweep_points_without_names"
command = "{python} -m dp12t.sweep --output {output}/sweep --points"
says = "sweep: --points: name at least one point, or leave the option out"

[[case]]
name = "sweep_extract_without_names"
command = "{python} -m dp12t.sweep --output {output}/sweep --extract"
says = "sweep: --extract: name at least one point, or leave the option out"

[[case]]
name = "sweep_sta_without_names"
command = "{python} -m dp12t.sweep --output {output}/sweep --extract today --sta"
says = "sweep: --sta: name at least one point, or leave the option out"

[[case]]
name = "sweep_extract_unknown_point"
command = "{python} -m dp12t.sweep --output {output}/sweep --extract nosuch"
says = "sweep: --extract: no point nosuch in the grid"

[[case]]
name = "sweep_workers_not_a_number"
command = "{python} -m dp12t.sweep --output {output}/sweep --workers many"
says = "sweep: argument --workers: invalid int value: 'many'"

# output folder and tools
[[case]]
name = "sweep_output_is_a_file"
command = "{python} -m dp12t.sweep --output README.md --points today"
says = "sweep: --output README.md is a file, not a folder"

[[case]]
name = "sweep_output_under_a_file"
command = "{python} -m dp12t.sweep --output README.md/sweep --points today"
says = "sweep: --output README.md/sweep lies under README.md, which is a file, not a folder"

# A PATH of one folder that does not exist holds no signoff on any machine.
[[case]]
name = "sweep_signoff_missing"
command = "{python} -m dp12t.sweep --output {output}/sweep --points today"
says = "sweep: signoff is not on PATH"
env = { PATH = "{output}/bin" }
