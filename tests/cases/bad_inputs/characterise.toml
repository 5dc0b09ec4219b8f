# Netlists that dp12t.characterise must refuse

[[case]]
name = "characterise_no_ends"
command = "{python} -m dp12t.characterise INV_X4 --corners tt --netlist tests/cases/characterise/INV_X4_no_ends.spice --lef lef/{{cell}}.lef --runs {output}/runs --output {output}/lib"
says = "INV_X4_no_ends.spice: .subckt INV_X4 has no .ends"

[[case]]
name = "characterise_m_zero"
command = "{python} -m dp12t.characterise INV_X4 --corners tt --netlist tests/cases/characterise/INV_X4_m_zero.spice --lef lef/{{cell}}.lef --runs {output}/runs --output {output}/lib"
says = "INV_X4_m_zero.spice:3: X0: m=0 is not a positive whole number"
