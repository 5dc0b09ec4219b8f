# INV_X4 lclayout source without pin bars
GENERATOR = "lclayout"

NETLIST = """\
.SUBCKT INV_X4 A Y VDD VSS
MN0 Y A VSS VSS nmos W=0.74u L=0.13u
MP0 Y A VDD VDD pmos W=1.12u L=0.13u
.ENDS
"""

PLACEMENT = {
    "transistor_locations": {"N0": [0, 0], "P0": [0, 1]},
    "transistor_nets": {"N0": ["VSS", "A", "Y"], "P0": ["VDD", "A", "Y"]},
}
