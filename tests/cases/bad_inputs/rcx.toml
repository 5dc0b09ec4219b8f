# Set-ups that dp12t.rcx must refuse before it writes anything

# A PATH of one folder that does not exist holds no magic on any machine.
[[case]]
name = "rcx_magic_missing"
command = "{python} -m dp12t.rcx INV_X4 --output {output}/rcx"
says = "rcx: FAILED: magic is not on PATH"
env = { PATH = "{output}/bin" }

[[case]]
name = "rcx_output_is_a_file"
command = "{python} -m dp12t.rcx INV_X4 --output tests/cases/rcx/not_a_folder.txt"
says = "rcx: FAILED: --output tests/cases/rcx/not_a_folder.txt is a file, not a folder"

[[case]]
name = "rcx_gds_missing"
command = "{python} -m dp12t.rcx INV_X4 --gds {output}/{{cell}}.gds --output {output}/rcx"
says = "INV_X4: no GDS at"
