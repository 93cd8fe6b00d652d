import argparse
import sys

import klayout.db as db


def instances(cell, name):
    found = [inst for inst in cell.each_inst() if inst.cell.name == name]
    if not found:
        sys.exit(f"layout_damage: no instance of {name} in {cell.name}")
    return found


def centre(inst):
    box = inst.bbox()
    return ((box.left + box.right) / 2, (box.bottom + box.top) / 2)


def um(layout, x, y):
    return f"({x * layout.dbu:.3f}, {y * layout.dbu:.3f}) um"


# PICKS
# Each pick is away from the corners, so that only the part named is hit.
def pick(cell, what):
    if what in ("row_end_dummy", "top_dummy", "corner_dummy"):
        dummies = instances(cell, "res_dummy")
        heights = sorted({centre(inst)[1] for inst in dummies})
        if what == "row_end_dummy":
            height = heights[1:-1][len(heights[1:-1]) // 2]
            row = [inst for inst in dummies if centre(inst)[1] == height]
            return min(row, key=lambda inst: centre(inst)[0])
        row = sorted((inst for inst in dummies if centre(inst)[1] == heights[-1]), key=lambda inst: centre(inst)[0])
        return row[-1] if what == "corner_dummy" else row[len(row) // 2]
    if what == "unit":
        units = instances(cell, "res_unit")
        heights = sorted({centre(inst)[1] for inst in units})
        row = sorted((inst for inst in units if centre(inst)[1] == heights[len(heights) // 2]),
                     key=lambda inst: centre(inst)[0])
        return row[len(row) // 2]
    if what == "ring_segment":
        segments = instances(cell, "ring_seg")
        east = max(centre(inst)[0] for inst in segments)
        side = sorted((inst for inst in segments if centre(inst)[0] == east), key=lambda inst: centre(inst)[1])
        return side[len(side) // 2]
    sys.exit(f"layout_damage: unknown part '{what}'")


def drop(layout, cell, arguments):
    inst = pick(cell, arguments.what)
    box = inst.bbox()
    print(f"removed {inst.cell.name} at {um(layout, *centre(inst))},"
          f" {um(layout, box.left, box.bottom)} to {um(layout, box.right, box.top)}")
    inst.delete()


def shift(layout, cell, arguments):
    inst = pick(cell, arguments.what)
    step = round(arguments.um / layout.dbu)
    print(f"moved {inst.cell.name} at {um(layout, *centre(inst))} by {step * layout.dbu:.3f} um in x")
    inst.transform(db.Trans(db.Vector(step, 0)))


# The slit crosses one segment of the east side on every layer that the
# ring leaves use, after the cell is flattened, so the segment stays.
def slit(layout, cell, arguments):
    segment = pick(cell, "ring_segment")
    box = segment.bbox()
    width = round(arguments.um / layout.dbu)
    middle = (box.bottom + box.top) // 2
    cut = db.Box(box.left, middle - width // 2, box.right, middle - width // 2 + width)
    layers = set()
    for name in ("ring_seg", "ring_corner"):
        leaf = layout.cell(name)
        layers |= {index for index in layout.layer_indexes() if not leaf.shapes(index).is_empty()}
    cell.flatten(True)
    for index in layers:
        shapes = cell.shapes(index)
        texts = [shape.text for shape in shapes.each(db.Shapes.STexts)]
        kept = db.Region(shapes) - db.Region(cut)
        shapes.clear()
        shapes.insert(kept)
        for text in texts:
            shapes.insert(text)
    print(f"cut the ring at {um(layout, cut.left, cut.bottom)} to {um(layout, cut.right, cut.top)}")


# The ring leaves are replaced by a plain ptap frame whose inner edge lies
# one row pitch plus the offset away from the resistor bodies.
def frame(layout, cell, arguments):
    dummies = instances(cell, "res_dummy")
    heights = sorted({centre(inst)[1] for inst in dummies})
    pitch = min(b - a for a, b in zip(heights, heights[1:]))
    bodies = db.Region(cell.begin_shapes_rec(layout.layer(66, 13))).bbox()
    clearance = pitch + round(arguments.um / layout.dbu)
    depth = round(0.34 / layout.dbu)
    inner = bodies.enlarged(clearance, clearance)
    ring = db.Region(inner.enlarged(depth, depth)) - db.Region(inner)
    for inst in list(cell.each_inst()):
        if inst.cell.name in ("ring_seg", "ring_corner"):
            inst.delete()
    for layer in ((65, 44), (94, 20)):
        cell.shapes(layout.layer(*layer)).insert(ring)
    print(f"framed the bodies with ptap at {um(layout, inner.left, inner.bottom)} to"
          f" {um(layout, inner.right, inner.top)}, {clearance * layout.dbu:.3f} um clear")


def strip(layout, cell, arguments):
    count = 0
    for each in layout.each_cell():
        for index in layout.layer_indexes():
            shapes = each.shapes(index)
            for shape in list(shapes.each(db.Shapes.STexts)):
                shapes.erase(shape)
                count += 1
    print(f"removed {count} labels")


def main():
    parser = argparse.ArgumentParser(prog="layout_damage.py")
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("cell")
    actions = parser.add_subparsers(dest="action", required=True)
    action = actions.add_parser("drop")
    action.add_argument("what", choices=["row_end_dummy", "top_dummy", "corner_dummy", "unit", "ring_segment"])
    action.set_defaults(run=drop)
    action = actions.add_parser("shift")
    action.add_argument("what", choices=["row_end_dummy", "top_dummy", "unit"])
    action.add_argument("um", type=float)
    action.set_defaults(run=shift)
    action = actions.add_parser("slit")
    action.add_argument("um", type=float)
    action.set_defaults(run=slit)
    action = actions.add_parser("frame")
    action.add_argument("um", type=float)
    action.set_defaults(run=frame)
    action = actions.add_parser("strip")
    action.set_defaults(run=strip)
    arguments = parser.parse_args()

    layout = db.Layout()
    layout.read(arguments.source)
    cell = layout.cell(arguments.cell)
    if cell is None:
        sys.exit(f"layout_damage: no cell {arguments.cell} in {arguments.source}")
    arguments.run(layout, cell, arguments)
    layout.write(arguments.target)


if __name__ == "__main__":
    main()
