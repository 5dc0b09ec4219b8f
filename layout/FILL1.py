# FILL1 row filler

from dp12t import template

GENERATOR = "klayout.db"


def draw(layout):
    cell = layout.create_cell("FILL1")
    template.draw_frame(cell, template.SITE_WIDTH)
    return cell
