# Netlists that dp12t.characterise must refuse

[[case]]
name = "characterise_no_ends"
command = "{python} -m dp12t.characterise INV_X4 --corners tt --netlist tests/cases/characterise/INV_X4_no_ends.spice --lef lef/{{cell}}.lef --runs {output}/runs --output {output}/lib"
says = "INV_X4_no_ends.spice: .subckt INV_X4 has no .ends"

[[case]]
name = "characterise_m_zero"
command = "{python} -m dp12t.characterise INV_X4 --corners tt --netlist tests/cases/characterise/INV_X4_m_zero.spice --lef lef/{{cell}}.lef --runs {output}/runs --output {output}/lib"
says = "INV_X4_m_zero.spice:3: X0: m=0 is not a positive whole number"

[[case]]
name = "characterise_no_workers"
command = "{python} -m dp12t.characterise INV_X4 --corners tt --workers 0 --runs {output}/runs --output {output}/lib"
says = "characterise: FAILED: --workers is '0', not a whole number of 1 or more"

[[case]]
name = "characterise_negative_workers"
command = "{python} -m dp12t.characterise INV_X4 --corners tt --workers=-2 --runs {output}/runs --output {output}/lib"
says = "characterise: FAILED: --workers is '-2', not a whole number of 1 or more"

[[case]]
name = "characterise_garbled_workers"
command = "{python} -m dp12t.characterise INV_X4 --corners tt --workers 2x --runs {output}/runs --output {output}/lib"
says = "characterise: FAILED: --workers is '2x', not a whole number of 1 or more"

[[case]]
name = "characterise_fractional_workers"
command = "{python} -m dp12t.characterise INV_X4 --corners tt --workers 1.5 --runs {output}/runs --output {output}/lib"
says = "characterise: FAILED: --workers is '1.5', not a whole number of 1 or more"
