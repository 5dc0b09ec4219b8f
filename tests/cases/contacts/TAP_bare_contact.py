# TAP with a diffusion contact that no Metal1 covers
from dp12t import template as t

GENERATOR = "klayout.db"


def draw(layout):
    width = 2 * t.SITE_WIDTH
    cell = layout.create_cell("TAP")
    t.draw_frame(cell, width)
    t.box(cell, t.ACTIV, t.DIFFUSION_TO_SIDE, 1700, width - t.DIFFUSION_TO_SIDE, 2300)
    t.draw_contact(cell, t.SITE_WIDTH, 2000)
    return cell
