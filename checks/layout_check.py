import argparse
import collections
import re
import sys

import klayout.db as db

# GDS LAYERS
POLY = (66, 20)
POLY_RESISTOR = (66, 13)
P_RESISTOR_IMPLANT = (86, 20)     # rpm
XHIGH_RESISTOR_IMPLANT = (79, 20) # urpm, marks res_xhigh_po
TAP = (65, 44)
P_IMPLANT = (94, 20)              # psdm
METAL1_TEXT = [(68, 5), (68, 16), (68, 20)]

SIDES = [("on its left", -1, 0), ("on its right", 1, 0), ("below it", 0, -1), ("above it", 0, 1)]


class Refused(Exception):
    pass


def region(layout, cell, layer):
    index = layout.find_layer(db.LayerInfo(*layer))
    if index is None or index < 0:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def texts(layout, cell, layers):
    found = []
    for layer in layers:
        index = layout.find_layer(db.LayerInfo(*layer))
        if index is None or index < 0:
            continue
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            point = shape.text.trans.disp
            found.append((shape.text.string, point.x, point.y))
    return sorted(set(found))


def mode(values):
    return collections.Counter(values).most_common(1)[0][0]


class Check:
    def __init__(self, path, name):
        self.name = name
        self.misses = []
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except Exception as error:
            raise Refused(f"cannot read {path}: {str(error).splitlines()[0]}")
        if not self.layout.has_cell(name):
            raise Refused(f"{path} has no cell {name}")
        self.cell = self.layout.cell(name)
        self.dbu = self.layout.dbu

    def miss(self, text):
        self.misses.append(text)

    def um(self, x, y):
        return f"({x * self.dbu:.3f}, {y * self.dbu:.3f}) um"

    def centre(self, box):
        return self.um((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)

    # BODIES
    # Resistor bodies are flattened and merged, so two bodies that touch
    # come out as one shape that is not a box.
    def find_bodies(self):
        layout, cell = self.layout, self.cell
        bodies = (region(layout, cell, POLY) & region(layout, cell, POLY_RESISTOR)
                  & region(layout, cell, P_RESISTOR_IMPLANT)) - region(layout, cell, XHIGH_RESISTOR_IMPLANT)
        self.bodies = set()
        for polygon in bodies.merged().each():
            box = polygon.bbox()
            if not polygon.is_box():
                self.miss(f"resistor body at {self.centre((box.left, box.bottom, box.right, box.top))}"
                          " is not a rectangle")
                continue
            self.bodies.add((box.left, box.bottom, box.right, box.top))
        if not self.bodies:
            raise Refused("no res_high_po body")

    # Each pitch is the most common step to the next body in the same row
    # or column, so one moved body cannot set it.
    def find_pitch(self):
        rows = collections.defaultdict(list)
        columns = collections.defaultdict(list)
        for box in self.bodies:
            rows[box[1], box[3]].append(box[0])
            columns[box[0], box[2]].append(box[1])
        steps = {}
        for axis, lines in (("x", rows), ("y", columns)):
            found = []
            for starts in lines.values():
                starts.sort()
                found += [b - a for a, b in zip(starts, starts[1:])]
            if not found:
                raise Refused(f"no two resistor bodies share a {'row' if axis == 'x' else 'column'},"
                              f" so there is no {axis} pitch")
            steps[axis] = mode(found)
        self.pitch = (steps["x"], steps["y"])

    # UNITS
    # Tap k is labelled on jumper A of unit k, inside that unit's cell, so
    # unit k is the body in the label's row whose edge lies nearest in x.
    def body_at_label(self, label, x, y):
        def vertical(box):
            return max(box[1] - y, y - box[3], 0)

        def horizontal(box):
            return max(box[0] - x, x - box[2], 0)

        nearest_row = min(vertical(box) for box in self.bodies)
        row = sorted((horizontal(box), box) for box in self.bodies if vertical(box) == nearest_row)
        if len(row) > 1 and row[0][0] == row[1][0]:
            self.miss(f"label {label} at {self.um(x, y)} is as near to the body at {self.centre(row[0][1])}"
                      f" as to the body at {self.centre(row[1][1])}")
            return None
        return row[0][1]

    def find_units(self):
        labels = texts(self.layout, self.cell, METAL1_TEXT)
        taps = {}
        ports = {}
        for label, x, y in labels:
            match = re.fullmatch(r"T([1-9][0-9]*)", label)
            if match:
                taps.setdefault(int(match.group(1)), []).append((x, y))
            elif label in ("VREFL", "VREFH"):
                ports.setdefault(label, []).append((x, y))
        if not taps:
            raise Refused("no tap labels (T1, T2, ...) on metal 1 in the top cell")
        for tap, places in sorted(taps.items()):
            if len(places) > 1:
                self.miss(f"label T{tap} is placed {len(places)} times, at "
                          + ", ".join(self.um(x, y) for x, y in places))

        count = max(taps) + 1
        self.units = {}
        for tap in range(1, count):
            if tap not in taps:
                self.miss(f"no label T{tap} on metal 1")
                continue
            x, y = taps[tap][0]
            body = self.body_at_label(f"T{tap}", x, y)
            if body is not None:
                self.units[tap] = body

        # Unit 0 has no tap of its own, and in a strapped array its port
        # VREFL is not on metal 1, so it is found across T1 from unit 1.
        if 1 in self.units:
            one = self.units[1]
            x, y = taps[1][0]
            step = -self.pitch[0] if x < (one[0] + one[2]) / 2 else self.pitch[0]
            zero = (one[0] + step, one[1], one[2] + step, one[3])
            if zero in self.bodies:
                self.units[0] = zero
            else:
                self.miss(f"no unit 0 at {self.centre(zero)}, one pitch from unit 1 across label T1")
        for port, unit in (("VREFL", 0), ("VREFH", count - 1)):
            for x, y in ports.get(port, []):
                body = self.body_at_label(port, x, y)
                if body is not None and self.units.get(unit) != body:
                    self.miss(f"label {port} at {self.um(x, y)} is not on unit {unit}")

        owners = collections.defaultdict(list)
        for unit, body in self.units.items():
            owners[body].append(unit)
        for body, units in owners.items():
            if len(units) > 1:
                self.miss(f"units {', '.join(map(str, sorted(units)))} share the body at {self.centre(body)}")

    # GRID
    def find_grid(self):
        boxes = list(self.units.values())
        if not boxes:
            raise Refused("no tap label could be placed on a unit")
        pitch_x, pitch_y = self.pitch
        self.outline = mode([(box[2] - box[0], box[3] - box[1]) for box in boxes])
        for box in sorted(self.bodies):
            size = (box[2] - box[0], box[3] - box[1])
            if size != self.outline:
                self.miss(f"body at {self.centre(box)} is {size[0] * self.dbu:.3f} x {size[1] * self.dbu:.3f} um,"
                          f" not the units' {self.outline[0] * self.dbu:.3f} x {self.outline[1] * self.dbu:.3f} um")

        phase = mode([(box[0] % pitch_x, box[1] % pitch_y) for box in boxes])
        self.origin = phase
        places = {}
        for unit, box in sorted(self.units.items()):
            if (box[0] % pitch_x, box[1] % pitch_y) != phase:
                self.miss(f"unit {unit} at {self.centre(box)} is off the unit grid")
                continue
            places[(box[0] - phase[0]) // pitch_x, (box[1] - phase[1]) // pitch_y] = unit
        columns = [column for column, _ in places]
        rows = [row for _, row in places]
        self.span = (min(columns), min(rows), max(columns), max(rows))
        for column in range(self.span[0], self.span[2] + 1):
            for row in range(self.span[1], self.span[3] + 1):
                if (column, row) not in places:
                    self.miss(f"no unit at {self.centre(self.box_at(column, row))}")
        self.columns = self.span[2] - self.span[0] + 1
        self.rows = self.span[3] - self.span[1] + 1

    def box_at(self, column, row):
        x = self.origin[0] + column * self.pitch[0]
        y = self.origin[1] + row * self.pitch[1]
        return (x, y, x + self.outline[0], y + self.outline[1])

    # NEIGHBOURS
    # A neighbour counts only at exactly the pitch, so a body moved by any
    # amount, or the next body beyond a missing one, does not stand in.
    def check_neighbours(self):
        pitch_x, pitch_y = self.pitch
        for unit, box in sorted(self.units.items()):
            for side, step_x, step_y in SIDES:
                dx = step_x * pitch_x
                dy = step_y * pitch_y
                wanted = (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)
                if wanted not in self.bodies:
                    self.miss(f"unit {unit} at {self.centre(box)} has no body at the pitch {side},"
                              f" expected at {self.centre(wanted)}")

    # DUMMIES
    # The dummies frame the unit grid: one at each row end and a dummy row
    # of columns + 2 above and below.
    def check_dummies(self):
        left, bottom, right, top = self.span
        expected = set()
        for column in range(left - 1, right + 2):
            for row in range(bottom - 1, top + 2):
                box = self.box_at(column, row)
                expected.add(box)
                if left <= column <= right and bottom <= row <= top:
                    continue
                if box in self.bodies:
                    continue
                if row == top + 1:
                    where = "in the top dummy row"
                elif row == bottom - 1:
                    where = "in the bottom dummy row"
                else:
                    where = f"at the {'left' if column < left else 'right'} end of a row"
                self.miss(f"no dummy at {self.centre(box)}, {where}")
        for box in sorted(self.bodies - expected):
            self.miss(f"body at {self.centre(box)} lies off the grid of units and dummies")

        units = self.rows * self.columns
        self.expected_dummies = 2 * self.rows + 2 * (self.columns + 2)
        self.dummies = len(self.bodies) - len(self.units)
        if len(self.bodies) != units + self.expected_dummies:
            self.miss(f"{len(self.bodies)} resistor bodies, expected {units} units and"
                      f" {self.expected_dummies} dummies for {self.rows} rows of {self.columns}")

    # RING
    # Only ptap within one pitch of the bodies counts as ring, so that taps
    # of other blocks in a larger cell are left alone.
    def check_ring(self):
        ptap = (region(self.layout, self.cell, TAP) & region(self.layout, self.cell, P_IMPLANT)).merged()
        array = db.Box(min(box[0] for box in self.bodies), min(box[1] for box in self.bodies),
                       max(box[2] for box in self.bodies), max(box[3] for box in self.bodies))
        near = array.enlarged(self.pitch[0], self.pitch[1])
        pieces = ptap.interacting(db.Region(near))
        if pieces.is_empty():
            self.miss("no ptap ring (tap with p implant) within one pitch of the bodies, around"
                      f" {self.um(near.left, near.bottom)} to {self.um(near.right, near.top)}")
            return
        loops = [polygon for polygon in pieces.each() if polygon.holes() > 0]
        if not loops:
            self.report_gaps(pieces)
            return
        if len(loops) > 1:
            self.miss(f"{len(loops)} closed ptap loops around the array, not one")
            return
        loop = loops[0]
        if loop.holes() != 1:
            box = loop.bbox()
            self.miss(f"ptap ring at {self.um(box.left, box.bottom)} to {self.um(box.right, box.top)}"
                      f" has {loop.holes()} holes, not one")
            return
        hole = db.Region(db.Polygon(list(loop.each_point_hole(0))))
        outside = db.Region()
        for box in self.bodies:
            outside.insert(db.Box(*box))
        outside = outside.not_inside(hole)
        for box in sorted((polygon.bbox() for polygon in outside.each()), key=lambda box: (box.bottom, box.left)):
            self.miss(f"body at {self.centre((box.left, box.bottom, box.right, box.top))}"
                      " lies outside the ptap ring")

    # A closed ring fills the band of its own depth inside its bounding
    # box, so whatever of that band has no ptap is where the ring is open.
    def report_gaps(self, pieces):
        outer = pieces.bbox()
        widths = pieces.width_check(max(self.pitch))
        depth = min((pair.distance() for pair in widths.each()), default=0)
        gaps = db.Region()
        if depth > 0 and outer.width() > 2 * depth and outer.height() > 2 * depth:
            band = db.Region(outer) - db.Region(outer.enlarged(-depth, -depth))
            gaps = (band - pieces).merged()
        if gaps.is_empty():
            self.miss(f"ptap ring at {self.um(outer.left, outer.bottom)} to {self.um(outer.right, outer.top)}"
                      " is open")
        for polygon in gaps.each():
            box = polygon.bbox()
            self.miss(f"ptap ring is open at {self.um(box.left, box.bottom)} to {self.um(box.right, box.top)}")

    def run(self):
        self.find_bodies()
        self.find_pitch()
        self.find_units()
        self.find_grid()
        self.check_neighbours()
        self.check_dummies()
        self.check_ring()


def report(cell, misses, limit):
    for text in misses[:limit]:
        print(f"layout_check: {cell}: {text}", file=sys.stderr)
    if len(misses) > limit:
        print(f"layout_check: {cell}: and {len(misses) - limit} more", file=sys.stderr)


def main():
    parser = argparse.ArgumentParser(prog="layout_check.py")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--misses", type=int, default=20, help="misses to list before counting the rest")
    arguments = parser.parse_args()

    try:
        check = Check(arguments.gds, arguments.cell)
    except Refused as error:
        print(f"layout_check: {arguments.cell}: {error}", file=sys.stderr)
        return 1
    try:
        check.run()
    except Refused as error:
        report(arguments.cell, check.misses, arguments.misses)
        print(f"layout_check: {arguments.cell}: {error} in {arguments.gds}", file=sys.stderr)
        return 1

    count = len(check.misses)
    if count:
        report(arguments.cell, check.misses, arguments.misses)
        print(f"layout_check: {arguments.cell}: FAILED with {count} miss{'' if count == 1 else 'es'}"
              f" in {arguments.gds}", file=sys.stderr)
        return 1

    print(f"layout_check: {arguments.cell} {len(check.units)} units, {check.dummies} dummies, ring closed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
