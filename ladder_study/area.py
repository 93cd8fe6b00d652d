import math

# DRAWING RULES (um, sky130 periphery rules)
FINGER_MAX = 2.0
STRIPE = 0.29              # contacted diffusion stripe: licon.1 0.17 plus licon.5c 0.06 each side
GATE_TO_STRIPE = 0.0       # licon.5c 0.06 already exceeds licon.11 0.055, so the stripe abuts the gate
POLY_ENDCAP = 0.13         # poly.8
GATE_HEAD = 0.44           # licon.14 0.19 to the diffusion, licon.1 0.17, licon.8a 0.08
GATE_HEAD_P = 0.485        # licon.9 with psdm.5a sets 0.235 to a p+ diffusion (found by the DRC of the iso trial cells)
POLY_SPACE = 0.21          # poly.2
DIFF_SPACE = 0.27          # difftap.3
TAP = 0.29                 # tap stripe holding one licon
NWELL_OVER_P = 0.18        # difftap.8
N_TO_NWELL = 0.34          # difftap.9
NWELL_WIDTH = 0.84         # nwell.1, the web between two p-well holes
NWELL_SPACE = 1.27         # nwell.2a
RING_OVER_DNW = 0.4        # nwell.5
DNW_OVER_HOLE = 1.03       # nwell.6
NWELL_TO_DNW = 4.5         # nwell.7
DNW_WIDTH = 3.0            # dnwell.2
DNW_SPACE = 6.3            # dnwell.3
TIE_W = 0.42               # bulk leaf well ties, drawn long to keep their leak low
TIE_L = 0.5

# FLOORPLAN
ROW_HEIGHT = 7.87          # one row of ladder256
ROW_WIDTH = 116.0
LOCAL_LEVELS = range(0, 4)
GLOBAL_LEVELS = range(4, 8)
LOCAL_TREES = 16
ROW_UNITS = 16             # taps a row, and a local tree's inputs
DRAWINGS = ("shared", "islands")


class AreaError(Exception):
    pass


def centre_tap(tap):
    """Centre tap of the row that holds tap (a number or an array of them)."""
    return (tap // ROW_UNITS) * ROW_UNITS + ROW_UNITS // 2


# ONE DEVICE
def device(width, length):
    """(x, y) of one device: diffusion length across the fingers, and finger plus poly."""
    if not width > 0 or not length > 0:
        raise AreaError(f"device w = {width!r}, l = {length!r} must be positive")
    fingers = max(1, math.ceil(width / FINGER_MAX - 1e-9))
    finger = width / fingers
    x = fingers * (length + STRIPE + 2 * GATE_TO_STRIPE) + STRIPE
    return x, finger + POLY_ENDCAP + GATE_HEAD, finger


def pair_row(width, length):
    """(x, finger) of the two devices of one type side by side with their tap."""
    x, _, finger = device(width, length)
    return 2 * x + 2 * DIFF_SPACE + TAP, finger


# LEAF DRAWINGS
# Every leaf stacks an n row over a p row, the gate heads facing outward and
# the poly end caps inside the n to p gap.  Half of every spacing to a
# neighbour is counted in the leaf.  The tg leaf's n-well is at vdd and merges
# with its neighbours' wells, so the n-well spacing never applies to it.
def _tg(spec):
    n_x, n_finger = pair_row(spec["wn"], spec["ln"])
    p_x, p_finger = pair_row(spec["wp"], spec["lp"])
    width = max(n_x, p_x) + DIFF_SPACE
    height = n_finger + p_finger + GATE_HEAD + GATE_HEAD_P + N_TO_NWELL + NWELL_OVER_P + POLY_SPACE
    return width * height


def _p_well_cell(spec):
    """(x, y) pitch of both pfets in one n-well tied to y, spaced from other wells."""
    p_x, p_finger = pair_row(spec["wp"], spec["lp"])
    return p_x + 2 * NWELL_OVER_P + NWELL_SPACE, p_finger + 2 * NWELL_OVER_P + NWELL_SPACE


def _nw(spec):
    n_x, n_finger = pair_row(spec["wn"], spec["ln"])
    well_x, _ = _p_well_cell(spec)
    _, p_finger = pair_row(spec["wp"], spec["lp"])
    width = max(n_x + DIFF_SPACE, well_x)
    outer = max(NWELL_OVER_P + NWELL_SPACE / 2, GATE_HEAD_P + POLY_SPACE / 2)
    height = POLY_SPACE / 2 + GATE_HEAD + n_finger + N_TO_NWELL + NWELL_OVER_P + p_finger + outer
    return width * height


def _hole(spec):
    """(x, y) of the isolated p-well hole around both nfets and their p-tap."""
    n_x, n_finger = pair_row(spec["wn"], spec["ln"])
    return n_x + 2 * N_TO_NWELL, n_finger + 2 * N_TO_NWELL


def _iso_shared(spec):
    hole_x, hole_y = _hole(spec)
    well_x, well_y = _p_well_cell(spec)
    return max(hole_x + NWELL_WIDTH, well_x) * (hole_y + NWELL_WIDTH + well_y)


def _iso_islands(spec):
    hole_x, hole_y = _hole(spec)
    well_x, well_y = _p_well_cell(spec)
    dnw_x = max(DNW_WIDTH, hole_x + 2 * DNW_OVER_HOLE)
    dnw_y = max(DNW_WIDTH, hole_y + 2 * DNW_OVER_HOLE)
    pitch_x = max(dnw_x + DNW_SPACE, well_x)
    pitch_y = dnw_y + 2 * NWELL_TO_DNW + well_y - NWELL_SPACE
    return pitch_x * pitch_y


def _bulk(spec):
    n_x, n_finger = pair_row(spec["wn"], spec["ln"])
    p_x, _, p_finger = device(spec["wp"], spec["lp"])
    tie_x, _, tie_finger = device(TIE_W, TIE_L)
    well_x = p_x + DIFF_SPACE + TAP + 2 * NWELL_OVER_P
    ties_x = 4 * tie_x + 4 * DIFF_SPACE + 2 * NWELL_OVER_P
    width = max(n_x + DIFF_SPACE, 2 * (well_x + NWELL_SPACE), ties_x + NWELL_SPACE)
    height = (POLY_SPACE / 2 + GATE_HEAD + n_finger + N_TO_NWELL + NWELL_OVER_P + p_finger
              + NWELL_OVER_P + NWELL_SPACE + NWELL_OVER_P + tie_finger + GATE_HEAD_P + POLY_SPACE / 2)
    return width * height


# BODY-FREE LEAVES
# A sorted pair (global tree) is drawn as an iso pair: its nfets in their own
# p-well hole (on a0) in the global tree's deep n-well, its pfets in their own
# n-well (on a1) beside it.  Its wells are its own.
def sorted_wells(spec):
    """(p-well hole, n-well) of one sorted pair, each as (x, y) in um."""
    hole = _hole(spec)
    p_x, p_finger = pair_row(spec["wp"], spec["lp"])
    return hole, (p_x + 2 * NWELL_OVER_P, p_finger + 2 * NWELL_OVER_P)


# A row pair (local tree) owns no well: the 15 pairs of a local tree share
# one p-well hole and one n-well, both on the row's centre tap.  The expected
# floorplan splits the tree into an n half and a p half beside its row: the
# 16 rows' p-well holes in one deep n-well column at vdd, 0.84 um apart
# (nwell.1), and the rows' n-wells in a second column nwell.7 away, 1.27 um
# apart (nwell.2a).  Each half lays its pairs (two devices and a tap) in
# strips along the row, as many strips as fit in the row pitch, gate heads
# one poly spacing apart.
def _strip(width, length, head, margin, room):
    """(pair pitch along a strip, strip pitch, strips that fit) of one device kind."""
    x, finger = pair_row(width, length)
    pitch_y = finger + POLY_ENDCAP + head + POLY_SPACE
    strips = int((room - 2 * margin + POLY_SPACE) // pitch_y)
    if strips < 1:
        raise AreaError(f"a {width:g} um device does not fit the row pitch of {ROW_HEIGHT} um")
    return x + DIFF_SPACE, pitch_y, strips


def _half(pitches, pitch_y, strips, margin):
    """(x, y) of one well holding the given pair pitches in strips."""
    strips = min(strips, len(pitches))
    length = math.ceil(sum(pitches) / strips / 1e-6 - 1e-6) * 1e-6
    length = max(length, max(pitches)) - DIFF_SPACE
    return length + 2 * margin, strips * pitch_y - POLY_SPACE + 2 * margin


def local_wells(choice):
    """Wells of one local tree: its p-well hole and n-well as (x, y), the band beside the row, in um.

    Only the row leaves of levels 0 to 3 go in the shared wells; None if there are none.
    """
    levels = _levels(choice)
    n_pitches, p_pitches = [], []
    n_room, p_room = ROW_HEIGHT - NWELL_WIDTH, ROW_HEIGHT - NWELL_SPACE
    n_strips, p_strips = [], []
    for level in LOCAL_LEVELS:
        entry = levels[level]
        spec = entry["spec"]
        if spec.get("kind") != "row":
            continue
        n_strips.append(_strip(spec["wn"], spec["ln"], GATE_HEAD, N_TO_NWELL, n_room))
        p_strips.append(_strip(spec["wp"], spec["lp"], GATE_HEAD_P, NWELL_OVER_P, p_room))
        pairs = entry["count"] << (max(LOCAL_LEVELS) - level)
        n_pitches += [n_strips[-1][0]] * pairs
        p_pitches += [p_strips[-1][0]] * pairs
    if not n_pitches:
        return None

    # the tallest device of the tree sets each half's strip pitch
    n_strip = max(n_strips, key=lambda strip: strip[1])
    p_strip = max(p_strips, key=lambda strip: strip[1])
    pwell = _half(n_pitches, n_strip[1], n_strip[2], N_TO_NWELL)
    nwell = _half(p_pitches, p_strip[1], p_strip[2], NWELL_OVER_P)
    band = pwell[0] + 2 * DNW_OVER_HOLE + RING_OVER_DNW + NWELL_TO_DNW + nwell[0] + NWELL_SPACE / 2
    return {"pwell": pwell, "nwell": nwell, "band_um": band}


def well_junction(size):
    """(area um^2, perimeter um) of a well of (x, y) um."""
    x, y = size
    return x * y, 2 * (x + y)


def area_um2(spec, drawing="shared"):
    """Area of one mux2 leaf in um^2.  drawing picks the deep n-well of an iso leaf.

    A row leaf's area is its share of the local tree's two halves, without
    the wells' borders, which local_tree_area_um2 adds.
    """
    kind = spec.get("kind") if isinstance(spec, dict) else None
    for key in ("wn", "wp", "ln", "lp"):
        value = spec.get(key) if isinstance(spec, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise AreaError(f"leaf {key} must be a positive number of um, found {value!r}")
    if kind == "tg":
        return _tg(spec)
    if kind == "nw":
        return _nw(spec)
    if kind == "bulk":
        return _bulk(spec)
    if kind == "row":
        n_pitch, n_y, _ = _strip(spec["wn"], spec["ln"], GATE_HEAD, N_TO_NWELL, ROW_HEIGHT - NWELL_WIDTH)
        p_pitch, p_y, _ = _strip(spec["wp"], spec["lp"], GATE_HEAD_P, NWELL_OVER_P, ROW_HEIGHT - NWELL_SPACE)
        return n_pitch * n_y + p_pitch * p_y
    if kind == "sorted":
        return _iso_shared(spec)
    if kind == "iso":
        if drawing == "shared":
            return _iso_shared(spec)
        if drawing == "islands":
            return _iso_islands(spec)
        raise AreaError(f"iso drawing {drawing!r} is not one of {', '.join(DRAWINGS)}")
    raise AreaError(f"leaf kind {kind!r} has no drawing")


# SHARED DEEP N-WELL
# One deep n-well holds the holes of one tree, in strips no longer than the
# row.  Each strip adds the deep n-well beyond its outer holes, its n-well
# ring, and the gap to the y-tied n-wells of the pfets beside it.
BORDER_Y = 2 * (DNW_OVER_HOLE - NWELL_WIDTH / 2) + RING_OVER_DNW + NWELL_TO_DNW
BORDER_X = 2 * (DNW_OVER_HOLE - NWELL_WIDTH / 2 + RING_OVER_DNW + NWELL_SPACE / 2)


def shared_overhead_um2(levels, pairs):
    holes = [(_hole(entry["spec"]), _p_well_cell(entry["spec"])[0], entry["count"] * pairs[level])
             for level, entry in levels if entry["spec"]["kind"] in ("iso", "sorted")]
    if not holes:
        return 0.0

    # the pfet well sets the leaf pitch along the strip where it is the wider
    length = sum(max(hole_x + NWELL_WIDTH, well_x) * count for (hole_x, _), well_x, count in holes)
    strip = max(hole_y for (_, hole_y), _, _ in holes) + NWELL_WIDTH
    strips = math.ceil(length / ROW_WIDTH - 1e-9)
    return min(length, ROW_WIDTH) * BORDER_Y * strips + BORDER_X * strip * strips


# TREES
def _levels(choice):
    levels = choice["levels"] if isinstance(choice, dict) else choice
    if len(levels) != 8:
        raise AreaError(f"a tree has 8 levels, found {len(levels)}")
    for level, entry in enumerate(levels):
        count = entry.get("count")
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise AreaError(f"level {level}: count must be a whole number of leaves, found {count!r}")
    return levels


def subtree_area_um2(choice, tree_levels, drawing="shared"):
    """Area of one tree holding the given levels, with one pair at its top level."""
    levels = _levels(choice)
    pairs = {level: 1 << (max(tree_levels) - level) for level in tree_levels}
    area = sum(area_um2(levels[level]["spec"], drawing) * levels[level]["count"] * pairs[level]
               for level in tree_levels)
    if drawing == "shared":
        area += shared_overhead_um2([(level, levels[level]) for level in tree_levels], pairs)
    return area


def local_tree_area_um2(choice, drawing="shared"):
    """A local tree; its row leaves count as the band of their two halves at the row pitch."""
    levels = _levels(choice)
    wells = local_wells(levels)
    if wells is None:
        return subtree_area_um2(choice, LOCAL_LEVELS, drawing)
    others = [level for level in LOCAL_LEVELS if levels[level]["spec"]["kind"] != "row"]
    rest = 0.0
    for level in others:
        pairs = 1 << (max(LOCAL_LEVELS) - level)
        rest += area_um2(levels[level]["spec"], drawing) * levels[level]["count"] * pairs
    return wells["band_um"] * ROW_HEIGHT + rest


def tree_area_um2(choice, drawing="shared"):
    """The 16 local trees and the global tree."""
    return (LOCAL_TREES * local_tree_area_um2(choice, drawing)
            + subtree_area_um2(choice, GLOBAL_LEVELS, drawing))


def row_area_um2():
    return ROW_HEIGHT * ROW_WIDTH


# The rows abut at their pitch, so a local tree can only sit at its row's end,
# in a band one row pitch tall.  Packed without loss it is local / ROW_HEIGHT
# wide, a lower bound, because a leaf shorter than the pitch wastes the rest.
def beside_row(choice, drawing="shared"):
    """Local tree area, the least width of its band at the row pitch, and its ratio to the row."""
    local = local_tree_area_um2(choice, drawing)
    return {"local_tree_um2": local, "band_um": local / ROW_HEIGHT, "row_ratio": local / row_area_um2()}
