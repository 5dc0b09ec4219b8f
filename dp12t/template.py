# dp12t row template
import os

import klayout.db as db

DBU = 0.001

# kit layers (GDS layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
NWELL = (31, 0)
PRBOUNDARY = (189, 4)
# the kit's diode recognition layer, Recog.diode, which marks a dantenna
RECOG_DIODE = (99, 31)

# row, in nm
SITE_WIDTH = 480
ROW_HEIGHT = 5040
RAIL_WIDTH = 600
TRACK_PITCH = 420
M1_TRACKS = [840 + TRACK_PITCH * k for k in range(9)]
M2_PITCH = 480
M2_OFFSET = 240

# device bands
NMOS_BAND = (500, 1860)
PMOS_BAND = (2960, 4560)
NWELL_BAND = (2400, 5430)
NWELL_SIDE = 240
PSD_BAND = (2400, 4860)
PSD_SIDE = 70
DIFFUSION_TO_SIDE = 110

# ties under the rails
NTIE_BAND = (4890, 5190)
PTIE_BAND = (-150, 150)
PTIE_PSD_BAND = (-180, 180)

# contact and via
CONT_SIZE = 160
CONT_SPACE = 180
CONT_IN_ACTIV = 70
VIA1_SIZE = 190
M1_MIN_WIDTH = 160


def um(value):
    """Return a length in um as integer nm."""
    return int(round(value / DBU))


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def layer(layout, pair):
    return layout.layer(pair[0], pair[1])


def box(cell, pair, left, bottom, right, top):
    cell.shapes(layer(cell.layout(), pair)).insert(db.Box(left, bottom, right, top))


def width_in_sites(width):
    """Round a width in nm up to whole sites."""
    return -(-width // SITE_WIDTH) * SITE_WIDTH


def draw_outline(cell, width):
    box(cell, PRBOUNDARY, 0, 0, width, ROW_HEIGHT)


def draw_wells(cell, width):
    """Draw the NWell and pSD bands that every cell carries."""
    box(cell, NWELL, -NWELL_SIDE, NWELL_BAND[0], width + NWELL_SIDE, NWELL_BAND[1])
    box(cell, PSD, -PSD_SIDE, PSD_BAND[0], width + PSD_SIDE, PSD_BAND[1])


def draw_label(cell, pair, x, y, text):
    cell.shapes(layer(cell.layout(), pair)).insert(db.Text(text, db.Trans(x, y)))


def draw_rails(cell, width, supply="VDD", ground="VSS"):
    """Draw both Metal1 rails with their pin shapes and labels."""
    half = RAIL_WIDTH // 2
    for name, centre in ((ground, 0), (supply, ROW_HEIGHT)):
        for pair in (METAL1, METAL1_PIN):
            box(cell, pair, 0, centre - half, width, centre + half)
        draw_label(cell, METAL1_TEXT, width // 2, centre, name)


def draw_pin(cell, name, left, bottom, right, top):
    """Draw a signal pin as a Metal1 bar with its pin shape and label."""
    for pair in (METAL1, METAL1_PIN):
        box(cell, pair, left, bottom, right, top)
    draw_label(cell, METAL1_TEXT, (left + right) // 2, (bottom + top) // 2, name)


def m2_tracks_over(left, right):
    """Return the Metal2 track x positions whose via fits on a bar from left to right."""
    half = VIA1_SIZE // 2
    tracks = []
    x = M2_OFFSET
    while x - half < right:
        if x - half >= left and x + half <= right:
            tracks.append(x)
        x += M2_PITCH
    return tracks


def draw_contact(cell, x, y):
    """Draw one contact centred on (x, y)."""
    half = CONT_SIZE // 2
    box(cell, CONT, x - half, y - half, x + half, y + half)


def draw_substrate_tie(cell, width):
    """Draw a P+ substrate tie under the VSS rail in its own pSD patch, with one contact at the cell's centre.

    The rows above and below share the tie band and may be shifted by any number of sites, so the
    contact sits on a site edge: the cell is an even number of sites wide."""
    left, right = DIFFUSION_TO_SIDE, width - DIFFUSION_TO_SIDE
    box(cell, ACTIV, left, PTIE_BAND[0], right, PTIE_BAND[1])
    box(cell, PSD, -PSD_SIDE, PTIE_PSD_BAND[0], width + PSD_SIDE, PTIE_PSD_BAND[1])
    draw_contact(cell, width // 2, sum(PTIE_BAND) // 2)


def draw_frame(cell, width):
    """Draw the rails, wells and outline that every cell shares."""
    draw_outline(cell, width)
    draw_wells(cell, width)
    draw_rails(cell, width)


def replaced(path):
    """A temporary name beside path; the writers rename it over path once it is complete."""
    path = os.fspath(path)
    return os.path.join(os.path.dirname(os.path.abspath(path)), f".{os.path.basename(path)}.tmp")


def write(layout, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    temporary = replaced(path)
    layout.write(temporary, options)
    os.replace(temporary, path)


def unwritable(path):
    """Why a file or folder cannot be made at path, or None: the nearest existing folder above it
    must be a folder that can be written."""
    existing = os.path.dirname(path) or "."
    while not os.path.exists(existing):
        existing = os.path.dirname(existing) or "."
    if not os.path.isdir(existing):
        return f"lies under {existing}, which is a file, not a folder"
    if not os.access(existing, os.W_OK | os.X_OK):
        return f"lies under {existing}, which cannot be written"
    return None


def write_text(path, text):
    temporary = replaced(path)
    with open(temporary, "w") as handle:
        handle.write(text)
    os.replace(temporary, path)
