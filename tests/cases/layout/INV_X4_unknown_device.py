# INV_X4 source whose placement names a transistor N9 that the netlist lacks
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
        "N0": [0, 0], "N1": [1, 0], "N2": [2, 0], "N3": [3, 0], "N9": [4, 0],
        "P0": [0, 1], "P1": [1, 1], "P2": [2, 1], "P3": [3, 1],
    },
    "transistor_nets": {
        "N0": ["VSS", "A", "Y"], "N1": ["Y", "A", "VSS"],
        "N2": ["VSS", "A", "Y"], "N3": ["Y", "A", "VSS"],
        "P0": ["VDD", "A", "Y"], "P1": ["Y", "A", "VDD"],
        "P2": ["VDD", "A", "Y"], "P3": ["Y", "A", "VDD"],
    },
}

# pin bars: Metal1 track, first and last Metal2 track reached
PINS = {
    "A": (2, 0, 2),
    "Y": (4, 3, 4),
}
