# Diffusion contact filling
from collections import namedtuple

import klayout.db as db

from dp12t import finish, template as t

# kit rules that the template leaves out, nm
CONT_TO_GATE = 110  # Cnt.f
PSD_TO_CONT = 90  # Cnt.g1 and Cnt.g2
M1_END_CAP = 50  # M1.c1
M1_WIDE = 300  # M1.e, lines wider than this
M1_WIDE_RUN = 1000  # M1.e, parallel runs longer than this
ARRAY_PLACES = 4  # Cnt.b1, rows or columns of an array at the Cnt.b space

CONT_PITCH = t.CONT_SIZE + t.CONT_SPACE
BAR_HALF = max(t.CONT_SIZE, t.M1_MIN_WIDTH) // 2
TIE_BANDS = (t.PTIE_BAND, t.NTIE_BAND)
EUCLIDIAN = db.Metrics.Euclidian


# Diffusion contacts before and after filling, and what the Cont rules alone would allow on the grid
# at the contact pitch through each drawn contact (a tie's grid steps by sites along its band).
Counts = namedtuple("Counts", "before after allowed")


class ContactError(Exception):
    pass


def near(box, other, distance):
    """True where other overlaps box or comes closer than distance to it."""
    shape = db.Region(box)
    close = other & db.Region(box.enlarged(distance, distance))
    if close.is_empty():
        return False
    return not (shape & close).is_empty() or not shape.separation_check(close, distance, False, EUCLIDIAN).is_empty()


def enclosed(box, other, distance):
    """True where other covers box with at least distance all round."""
    shape = db.Region(box)
    if not (shape - other).is_empty():
        return False
    outside = db.Region(box.enlarged(2 * distance, 2 * distance)) - other
    return outside.is_empty() or shape.separation_check(outside, distance, False, EUCLIDIAN).is_empty()


def metal_faults(metal):
    """Width, space, notch and wide-metal space faults of Metal1 (M1.a, M1.b, M1.e)."""
    merged = metal.merged()
    found = merged.width_check(t.M1_MIN_WIDTH, False, EUCLIDIAN)
    found += merged.space_check(finish.M1_SPACE, False, EUCLIDIAN)
    # Take wide lines and runs as the kit's deck does, above M1_WIDE and from M1_WIDE_RUN + 1 nm.
    wide = merged.sized(-M1_WIDE // 2).sized(M1_WIDE // 2)
    found += merged.separation_check(wide, finish.M1_WIDE_SPACE, False, db.Metrics.Projection, None, M1_WIDE_RUN + 1)
    return {str(pair) for pair in found.each()}


def where(box):
    centre = box.center()
    return f"({centre.x * t.DBU:.3f}, {centre.y * t.DBU:.3f}) um"


def in_tie_band(box):
    centre = box.center().y
    return any(bottom < centre < top for bottom, top in TIE_BANDS)


class Filler:
    """The contacts that fit a cell's contacted junctions in rows and columns, joined by Metal1 unless wiring
    is False."""

    def __init__(self, layout, name, wiring=True):
        cell = layout.cell(name) if layout is not None else None
        if cell is None:
            raise ContactError(f"{name}: no cell to fill with contacts")
        self.layout = layout
        self.cell = cell
        self.name = name
        self.wiring = wiring
        self.activ = finish.region(layout, cell, t.ACTIV).merged()
        self.gate = finish.region(layout, cell, t.GATPOLY).merged()
        self.psd = finish.region(layout, cell, t.PSD).merged()
        self.contacts = finish.region(layout, cell, t.CONT)
        self.metal = (finish.region(layout, cell, t.METAL1) + finish.region(layout, cell, t.METAL1_PIN)).merged()
        self.junctions = self.activ - self.gate
        self.faults = metal_faults(self.metal)
        outline = finish.region(layout, cell, t.PRBOUNDARY).bbox()
        if outline.empty():
            raise ContactError(f"{name}: no outline to keep new Metal1 inside")
        self.left = outline.left + finish.SIDE_KEEPOUT
        self.right = outline.right - finish.SIDE_KEEPOUT

    def diffusion_contacts(self):
        """Every contact on Activ, checked to sit wholly in Activ, off GatPoly and under Metal1."""
        found = []
        for polygon in self.contacts.each():
            box = polygon.bbox()
            shape = db.Region(box)
            if (shape & self.activ).is_empty():
                continue
            if not polygon.is_box() or box.width() != t.CONT_SIZE or box.height() != t.CONT_SIZE:
                raise ContactError(f"{self.name}: the contact at {where(box)} is not a {t.CONT_SIZE} nm square")
            if not (shape - self.activ).is_empty():
                raise ContactError(f"{self.name}: the contact at {where(box)} crosses the edge of Activ")
            if not (shape & self.gate).is_empty():
                raise ContactError(f"{self.name}: the diffusion contact at {where(box)} lies on GatPoly")
            if (shape & self.metal).is_empty():
                raise ContactError(f"{self.name}: the diffusion contact at {where(box)} has no Metal1 over it")
            if not (shape - self.metal).is_empty():
                raise ContactError(f"{self.name}: the diffusion contact at {where(box)} is only partly under Metal1")
            found.append(box)
        return sorted(found, key=lambda box: (box.left, box.bottom))

    def fits(self, candidate, first, junction, contacts):
        """True where a new contact keeps the kit's Cont rules in its own junction, on the first contact's implant."""
        if not (db.Region(candidate) - junction).is_empty():
            return False
        if not enclosed(candidate, self.activ, t.CONT_IN_ACTIV):
            return False
        if near(candidate, self.gate, CONT_TO_GATE) or near(candidate, contacts, t.CONT_SPACE):
            return False
        if (db.Region(first) & self.psd).is_empty():
            return not near(candidate, self.psd, PSD_TO_CONT)
        return enclosed(candidate, self.psd, PSD_TO_CONT)

    def joins(self, bar, first, metal, faults):
        """Return Metal1 with the bar added and its faults, or None where the bar breaks a Metal1 rule."""
        if not self.wiring:
            return metal, faults
        if bar.left < self.left or bar.right > self.right:
            return None
        # A cell carries no net names, so the bar may touch only the Metal1 over its own contact.
        shape = db.Region(bar)
        touched = metal.interacting(shape)
        if touched.count() != 1 or touched.interacting(db.Region(first)).is_empty():
            return None
        grown = (metal + shape).merged()
        found = metal_faults(grown)
        if found - faults:
            return None
        return grown, found

    def column(self, first, anchor, axis, step, state, places=None):
        """Grow a column out of the anchor contact along one axis; return its new contacts and the state after.
        Where places, the spots along the axis that the array already holds, is given, the array keeps to
        ARRAY_PLACES spots."""
        junction = self.junctions.interacting(db.Region(first))
        contacts, metal, faults = state
        centre = anchor.center()
        reach = t.CONT_SIZE // 2 + M1_END_CAP
        placed = []
        for sign in (1, -1):
            for k in range(1, t.ROW_HEIGHT // step + 1):
                offset = sign * k * step
                if axis == "y":
                    spot = centre.y + offset
                    candidate = anchor.moved(0, offset)
                    tip = spot + sign * reach
                    bar = db.Box(centre.x - BAR_HALF, min(centre.y, tip), centre.x + BAR_HALF, max(centre.y, tip))
                else:
                    spot = centre.x + offset
                    candidate = anchor.moved(offset, 0)
                    tip = spot + sign * reach
                    bar = db.Box(min(centre.x, tip), centre.y - BAR_HALF, max(centre.x, tip), centre.y + BAR_HALF)
                if places is not None and len(places | {spot}) > ARRAY_PLACES:
                    break
                if not self.fits(candidate, first, junction, contacts):
                    break
                joined = self.joins(bar, anchor, metal, faults)
                if joined is None:
                    break
                metal, faults = joined
                contacts = contacts + db.Region(candidate)
                placed.append(candidate)
                if places is not None:
                    places.add(spot)
        return placed, (contacts, metal, faults)

    def grid(self, first, axes, step):
        """Grow a column out of the first contact along axes[0], then a row along axes[1] out of each of its
        contacts; return the new contacts and the state after."""
        state = (self.contacts, self.metal, self.faults)
        column, state = self.column(first, first, axes[0], step, state)
        placed = list(column)
        for axis in axes[1:]:
            # Keep the rows of a long column within four places, as a larger array needs the wider Cnt.b1 space.
            across = first.center().x if axis == "x" else first.center().y
            places = {across} if len(column) + 1 > ARRAY_PLACES else None
            for anchor in [first] + column:
                row, state = self.column(first, anchor, axis, step, state, places)
                placed += row
        return placed, state

    def plan(self):
        """Return the diffusion contacts there are and the ones to add."""
        existing = self.diffusion_contacts()
        added = []
        for first in existing:
            # Step a tie by whole sites along the row only, so that ties of rows shifted by any
            # number of sites put their contacts on the same spots or a site apart.
            if in_tie_band(first):
                choices = [self.grid(first, ("x",), t.SITE_WIDTH)]
            else:
                choices = [self.grid(first, axes, CONT_PITCH) for axes in (("y", "x"), ("x", "y"))]
            placed, (self.contacts, self.metal, self.faults) = max(choices, key=lambda choice: len(choice[0]))
            added += placed
        return existing, added

    def draw(self, added):
        """Draw the new contacts and their Metal1, and merge Metal1."""
        contact_layer = t.layer(self.layout, t.CONT)
        for box in added:
            self.cell.shapes(contact_layer).insert(box)
        metal1 = t.layer(self.layout, t.METAL1)
        drawn = db.Region(self.cell.shapes(metal1))
        drawn_pins = finish.region(self.layout, self.cell, t.METAL1_PIN)
        bars = self.metal - finish.region(self.layout, self.cell, t.METAL1) - drawn_pins
        self.cell.shapes(metal1).clear()
        self.cell.shapes(metal1).insert((drawn + bars).merged())


def fill(layout, name):
    """Fill every contacted junction of a finished cell with contacts and return the counts."""
    allowed = len(Filler(layout, name, wiring=False).plan()[1])
    filler = Filler(layout, name)
    existing, added = filler.plan()
    filler.draw(added)
    return Counts(len(existing), len(existing) + len(added), len(existing) + allowed)
