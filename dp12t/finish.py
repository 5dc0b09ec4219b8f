# lclayout finishing step
import klayout.db as db

from dp12t import template as t

COPIED = (t.ACTIV, t.GATPOLY, t.CONT, t.METAL1)
PIN_BAR_HEIGHT = 260
VIA_END = 50
M1_SPACE = 180
M1_WIDE_SPACE = 220
SIDE_KEEPOUT = 90


class FinishError(Exception):
    pass


def region(layout, cell, pair):
    index = layout.find_layer(pair[0], pair[1])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def labelled_pins(layout, cell):
    """Return lclayout's pin shapes keyed by their labels."""
    pins = region(layout, cell, t.METAL1_PIN)
    index = layout.find_layer(*t.METAL1_TEXT)
    found = {}
    if index is None:
        return found
    for shape in cell.shapes(index).each():
        if shape.is_text():
            label = shape.text
            spot = db.Region(db.Box(label.x - 1, label.y - 1, label.x + 1, label.y + 1))
            found.setdefault(label.string, db.Region())
            found[label.string] += pins.interacting(spot)
    return found


def pin_bar(pin_track, first_m2, last_m2):
    """Return the Metal1 bar on a signal track that reaches Metal2 tracks first_m2 to last_m2."""
    y = t.M1_TRACKS[pin_track]
    reach = t.VIA1_SIZE // 2 + VIA_END
    left = t.M2_OFFSET + first_m2 * t.M2_PITCH - reach
    right = t.M2_OFFSET + last_m2 * t.M2_PITCH + reach
    return db.Box(left, y - PIN_BAR_HEIGHT // 2, right, y + PIN_BAR_HEIGHT // 2)


def finish(raw_path, name, pins):
    """Finish an lclayout cell: site width, template bands and rails, pin bars."""
    raw = db.Layout()
    raw.read(raw_path)
    source = raw.cell(name)
    if source is None:
        raise FinishError(f"{raw_path} has no cell {name}")
    outline = region(raw, source, t.PRBOUNDARY).bbox()
    diffusion = region(raw, source, t.ACTIV).bbox()
    if outline.empty() or diffusion.empty():
        raise FinishError(f"{name}: lclayout gave no outline or no diffusion")

    # widen to whole sites and centre the devices
    width = t.width_in_sites(max(outline.width(), diffusion.width() + 2 * t.DIFFUSION_TO_SIDE))
    shift = (width - outline.width()) // 2 // 5 * 5
    move = db.Trans(shift, 0)
    if diffusion.left + shift < t.DIFFUSION_TO_SIDE or diffusion.right + shift > width - t.DIFFUSION_TO_SIDE:
        raise FinishError(f"{name}: diffusion comes within {t.DIFFUSION_TO_SIDE} nm of a side")

    layout = t.new_layout()
    cell = layout.create_cell(name)
    for pair in COPIED:
        shapes = region(raw, source, pair).merged().transformed(move)
        cell.shapes(t.layer(layout, pair)).insert(shapes)
    t.draw_frame(cell, width)

    # draw each signal pin's bar on its track
    metal = region(raw, source, t.METAL1).merged().transformed(move)
    half = t.RAIL_WIDTH // 2
    rails = db.Region(db.Box(0, -half, width, half)) + db.Region(db.Box(0, t.ROW_HEIGHT - half, width, t.ROW_HEIGHT + half))
    raw_pins = labelled_pins(raw, source)
    for pin, (pin_track, first_m2, last_m2) in pins.items():
        if pin not in raw_pins or raw_pins[pin].is_empty():
            raise FinishError(f"{name}: lclayout gave no pin {pin}")
        net = metal.interacting(raw_pins[pin].transformed(move))
        bar = db.Region(pin_bar(pin_track, first_m2, last_m2))
        if not bar.interacting(net).count():
            raise FinishError(f"{name}: the bar of pin {pin} does not touch its net")
        if bar.bbox().left < SIDE_KEEPOUT or bar.bbox().right > width - SIDE_KEEPOUT:
            raise FinishError(f"{name}: the bar of pin {pin} reaches the cell side")
        others = metal.not_interacting(net) - rails
        if not (bar.sized(M1_SPACE) & others).is_empty():
            raise FinishError(f"{name}: the bar of pin {pin} comes within {M1_SPACE} nm of another net")
        if not (bar.sized(M1_WIDE_SPACE) & rails).is_empty():
            raise FinishError(f"{name}: the bar of pin {pin} comes within {M1_WIDE_SPACE} nm of a rail")
        box = bar.bbox()
        t.draw_pin(cell, pin, box.left, box.bottom, box.right, box.top)

    # merge Metal1 so the drawn bars and the routing form one shape a net
    metal1 = t.layer(layout, t.METAL1)
    merged = db.Region(cell.shapes(metal1)).merged()
    cell.shapes(metal1).clear()
    cell.shapes(metal1).insert(merged)
    return layout, cell
