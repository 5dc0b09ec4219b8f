# dp12t cell table
import math
from collections.abc import Mapping
from dataclasses import dataclass, field
from numbers import Real


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple = ()
    outputs: tuple = ()
    functions: dict = field(default_factory=dict)
    three_state: dict = field(default_factory=dict)
    drive: int = 0
    # a cell whose outputs are another cell's inner stages, and whose drive names that cell's strength
    stages_of: str = ""
    # {output: {other output: farads}}: loads held on other outputs while this output's tables are taken
    held: dict = field(default_factory=dict)
    # {output: farads}: a max_capacitance below the table's largest load
    max_capacitance: dict = field(default_factory=dict)
    generator: str = "klayout.db"
    kit_cell: str = ""
    kit_area_um2: float = 0.0
    lef_class: str = "CORE"
    note: str = ""


KIT_ADDER = "sg13g2_and2_1, two sg13g2_xor2_1 and sg13g2_a21o_1, as Yosys maps a full adder"
MAJORITY = "(A&B)|(CI&(A|B))"

# FAI_X2's SN stage switches only after CON, so SN is characterised with this load on CON, which is
# also CON's limit: one FAI_X2 CI (10.0 fF at tt) and 5 fF of wire (29 um at 0.173 fF/um)
FAI_CON_LOAD = 15e-15

CELLS = {
    cell.name: cell
    for cell in (
        Cell(
            name="FA_X2",
            inputs=("A", "B", "CI"),
            outputs=("CO", "S"),
            functions={"CO": MAJORITY, "S": "A^B^CI"},
            drive=2,
            generator="klayout.db",
            kit_cell=KIT_ADDER,
            kit_area_um2=50.8032,
        ),
        Cell(
            name="FAI_X2",
            inputs=("A", "B", "CI"),
            outputs=("CON", "SN"),
            functions={"CON": f"!({MAJORITY})", "SN": "!(A^B^CI)"},
            drive=2,
            stages_of="FA_X2",
            held={"SN": {"CON": FAI_CON_LOAD}},
            max_capacitance={"CON": FAI_CON_LOAD},
            generator="klayout.db",
            kit_cell=KIT_ADDER,
            kit_area_um2=50.8032,
        ),
        Cell(
            name="MUX2_X4",
            inputs=("D0", "D1", "S"),
            outputs=("X",),
            functions={"X": "(S&D1)|(!S&D0)"},
            drive=4,
            generator="klayout.db",
            kit_cell="sg13g2_mux2_2",
            kit_area_um2=19.9584,
        ),
        Cell(
            name="EINV_X4",
            inputs=("A", "EN"),
            outputs=("ZN",),
            functions={"ZN": "!A"},
            three_state={"ZN": "!EN"},
            drive=4,
            generator="klayout.db",
            kit_cell="sg13g2_einvn_4",
            kit_area_um2=23.5872,
        ),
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


class CellError(Exception):
    pass


def check_held(cell):
    """Fail on a held load that is not on another output of the cell or is no finite load above zero."""
    if not isinstance(cell.held, Mapping):
        raise CellError(f"{cell.name}: held is {cell.held!r}, not a mapping of outputs")
    for output, loads in cell.held.items():
        if output not in cell.outputs:
            raise CellError(f"{cell.name}: held names {output!r}, which is no output of the cell")
        if not isinstance(loads, Mapping):
            raise CellError(f"{cell.name}: held on {output} is {loads!r}, not a mapping of other outputs to farads")
        for other, farads in loads.items():
            if other not in cell.outputs or other == output:
                raise CellError(f"{cell.name}: {output} holds a load on {other!r}, which is no other output")
            if isinstance(farads, bool) or not isinstance(farads, Real):
                raise CellError(f"{cell.name}: {output} holds {farads!r} on {other}, which is no number of farads")
            if not math.isfinite(farads):
                raise CellError(f"{cell.name}: {output} holds {farads!r} F on {other}, which is not finite")
            if farads <= 0:
                raise CellError(f"{cell.name}: {output} holds {farads!r} F on {other}, which is not above zero")


def pin_direction(cell, pin):
    """Return the LEF direction of a pin of a cell."""
    if pin in (SUPPLY, GROUND):
        return "INOUT"
    if pin in cell.inputs:
        return "INPUT"
    if pin in cell.outputs:
        return "OUTPUT TRISTATE" if pin in cell.three_state else "OUTPUT"
    raise KeyError(f"{cell.name} has no pin {pin}")


def drawn(root):
    """Return the cells that have a generator source under root/layout."""
    import os

    return [name for name in CELLS if os.path.exists(os.path.join(root, "layout", f"{name}.py"))]
