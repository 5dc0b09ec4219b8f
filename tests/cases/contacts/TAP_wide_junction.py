# TAP with a junction that holds three rows of three contacts
from dp12t import template as t
from dp12t.draw import vss_tap

GENERATOR = "klayout.db"

# three contacts at the contact pitch and the Activ enclosure each way, 0.98 um
SIDE = 3 * t.CONT_SIZE + 2 * t.CONT_SPACE + 2 * t.CONT_IN_ACTIV
LEFT = 470


def draw(layout):
    width = 4 * t.SITE_WIDTH
    cell = layout.create_cell("TAP")
    t.draw_frame(cell, width)

    # ties under both rails, as layout/TAP.py draws them
    t.box(cell, t.ACTIV, t.DIFFUSION_TO_SIDE, t.NTIE_BAND[0], width - t.DIFFUSION_TO_SIDE, t.NTIE_BAND[1])
    t.draw_contact(cell, width // 2, sum(t.NTIE_BAND) // 2)
    t.draw_substrate_tie(cell, width)

    # square junction strapped to VSS at its lower left place
    t.box(cell, t.ACTIV, LEFT, t.NMOS_BAND[0], LEFT + SIDE, t.NMOS_BAND[0] + SIDE)
    vss_tap(cell, LEFT + t.CONT_IN_ACTIV + t.CONT_SIZE // 2)
    return cell
