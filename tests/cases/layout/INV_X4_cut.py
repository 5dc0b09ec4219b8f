# INV_X4 generator source
GENERATOR = "lclayout"

# Layout netlist for lclayout, which reads the channel type from the model
# name's first letter, so the kit's sg13_lv_* names are replaced here.
NETLIST = """\
.SUBCKT INV_X4 A Y VDD VSS
MN0 Y A VSS VSS nmos W=0.74u L=0.13u
MN1 Y A VSS VSS nmos W=0.74u L=0.13u
MN2 Y A VSS VSS nmos W=0.74u L=0.13u
MN3 Y A VSS VSS nmos W=0.74u L=0.13u
MP0 Y A VDD VDD pmos W=1.12u L=0.13u
MP1 Y A VDD VDD pmos W=1.12u L=0.13u
MP2 Y A VDD VDD pmos W=1.12u L=0.13u
MP3 Y A VDD VDD pmos W=1.12u L=0.13u
.ENDS
"""

# four fingers sharing diffusion: VSS Y VSS Y VSS
PLACEMENT = {
    "transistor_locations": {
        "N0": [0, 0], "N1": [1, 0], "N2": [2, 0], "N3": [3, 0],
