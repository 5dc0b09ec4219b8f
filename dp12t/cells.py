# dp12t cell table
from dataclasses import dataclass, field


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple = ()
    outputs: tuple = ()
    functions: dict = field(default_factory=dict)
    three_state: dict = field(default_factory=dict)
    drive: int = 0
    generator: str = "klayout.db"
    kit_cell: str = ""
    kit_area_um2: float = 0.0
    lef_class: str = "CORE"
    note: str = ""


CELLS = {
    cell.name: cell
    for cell in (
        Cell(
            name="INV_X4",
            inputs=("A",),
            outputs=("Y",),
            functions={"Y": "!A"},
            drive=4,
            generator="lclayout",
            kit_cell="sg13g2_inv_4",
            kit_area_um2=10.8864,
        ),
        Cell(
            name="TAP",
            generator="klayout.db",
            lef_class="CORE WELLTAP",
            note="N+ NWell tie under VDD, P+ substrate tie under VSS; also the row endcap",
        ),
        Cell(
            name="FILL1",
            generator="klayout.db",
            kit_cell="sg13g2_fill_1",
            kit_area_um2=1.8144,
            lef_class="CORE SPACER",
        ),
        Cell(
            name="FILL2",
            generator="klayout.db",
            kit_cell="sg13g2_fill_2",
            kit_area_um2=3.6288,
            lef_class="CORE SPACER",
        ),
    )
}

SUPPLY = "VDD"
GROUND = "VSS"


def pin_direction(cell, pin):
    """Return the LEF direction of a pin of a cell."""
    if pin in (SUPPLY, GROUND):
        return "INOUT"
    if pin in cell.inputs:
        return "INPUT"
    if pin in cell.outputs:
        return "OUTPUT TRISTATE" if pin in cell.three_state else "OUTPUT"
    raise KeyError(f"{cell.name} has no pin {pin}")
