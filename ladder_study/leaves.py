import math
import numbers

from ladder_study import area, corners

KINDS = ("tg", "iso", "nw", "bulk", "row", "sorted")
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
PW_DNW = corners.WELL_MODELS["pw2dn"]
PS_NW = corners.WELL_MODELS["ps2nw"]
PORTS = "a0 a1 y s s_b vdd vss"
ROW_PORTS = PORTS + " pw nw"   # the row leaf's wells belong to its local tree

# INTENDED DRAWING (um)
# Fingers of equal width, at most FINGER_MAX each, with contacted diffusion
# stripes STRIPE wide between and beside the gates.  The two devices of one
# kind in a pair sit side by side in a row with their well or substrate tap.
FINGER_MAX = 2.0
STRIPE = 0.29
DIFF_SPACE = 0.27      # diffusion to diffusion or tap
TAP = 0.29             # width of a well or substrate tap stripe
NWELL_OVER_P = 0.18    # n-well beyond p+ diffusion
PWELL_MARGIN = 0.34    # n+ diffusion to the n-well ring of an isolated p-well
TIE_W = 0.42           # bulk leaf well ties
TIE_L = 0.5

# The kit's wrappers take w, l and pd in um and ad in um^2 (the models set
# scale=1u), and its parasitic diodes take area in um^2 and perim in um.


class LeafError(Exception):
    pass


def check_spec(spec):
    if not isinstance(spec, dict):
        raise LeafError(f"a leaf spec is a dict, not {type(spec).__name__}")
    if spec.get("kind") not in KINDS:
        raise LeafError(f"leaf kind {spec.get('kind')!r} is not one of {', '.join(KINDS)}")
    for key, least in (("wn", 0.42), ("wp", 0.42), ("ln", 0.15), ("lp", 0.15)):
        value = spec.get(key)
        if not isinstance(value, numbers.Real) or isinstance(value, bool) or not math.isfinite(value):
            raise LeafError(f"leaf {key} must be a number of um, found {value!r}")
        if value < least - 1e-9:
            raise LeafError(f"leaf {key} = {value:g} um is below the least drawn {least:g} um")
    return spec


def spec_name(spec):
    check_spec(spec)
    return "_".join([spec["kind"]] + [f"{float(spec[key]):g}" for key in ("wn", "wp", "ln", "lp")])


def fingers(width):
    """Number of fingers for a total width in um, each at most FINGER_MAX wide."""
    if not isinstance(width, numbers.Real) or not width > 0 or not math.isfinite(width):
        raise LeafError(f"width must be a positive number of um, found {width!r}")
    return max(1, math.ceil(width / FINGER_MAX - 1e-9))


def device(width, length):
    """Fingers, finger width, junctions of terminals a and y, and drawn extent of one device."""
    count = fingers(width)
    finger = width / count
    stripes_a = count // 2 + 1
    stripes_y = count + 1 - stripes_a

    def terminal(stripes):
        return {"stripes": stripes, "area": stripes * finger * STRIPE,
                "perim": stripes * 2 * (finger + STRIPE)}

    return {"nf": count, "finger": finger, "a": terminal(stripes_a), "y": terminal(stripes_y),
            "x": (count + 1) * STRIPE + count * length, "height": finger}


def _rectangle(name, model, anode, cathode, width, height):
    return {"name": name, "model": model, "anode": anode, "cathode": cathode,
            "area": width * height, "perim": 2 * (width + height), "size": (width, height)}


def ports(kind):
    return ROW_PORTS if kind == "row" else PORTS


def junctions(spec):
    """Junctions of the leaf's drawing in um^2 and um.

    "n", "p" (and "tie" for bulk): one device of each gate, with nf, finger
    width and the area and perimeter of its terminals a and y.  "wells": the
    well junctions that the leaf owns, each with its kit diode model, anode,
    cathode (ports, or wb0/wb1 for the bulk leaf's switched wells), area and
    perimeter.  A row leaf owns none: its local tree's wells are drawn once
    for all its pairs (area.local_wells).  The deep n-well's own junction to
    the substrate lies between the rails and is left out.
    """
    check_spec(spec)
    kind = spec["kind"]
    nfet = device(spec["wn"], spec["ln"])
    pfet = device(spec["wp"], spec["lp"])
    result = {"n": nfet, "p": pfet, "wells": []}

    # N-WELL OF BOTH PFETS, TIED TO Y
    if kind in ("iso", "nw"):
        width = 2 * pfet["x"] + 2 * DIFF_SPACE + TAP + 2 * NWELL_OVER_P
        height = pfet["height"] + 2 * NWELL_OVER_P
        result["wells"].append(_rectangle("nwell_y", PS_NW, "vss", "y", width, height))

    # ISOLATED P-WELL OF BOTH NFETS, TIED TO Y
    # Both nfets and a p-tap in a p-well hole inside an n-well ring over deep
    # n-well at vdd; the hole's bottom and sides meet n-type at vdd.
    if kind == "iso":
        width = 2 * nfet["x"] + 2 * DIFF_SPACE + TAP + 2 * PWELL_MARGIN
        height = nfet["height"] + 2 * PWELL_MARGIN
        result["wells"].append(_rectangle("pwell_y", PW_DNW, "y", "vdd", width, height))

    # SORTED PAIR: P-WELL ON A0, N-WELL ON A1
    if kind == "sorted":
        hole, well = area.sorted_wells(spec)
        result["wells"].append(_rectangle("pwell_a0", PW_DNW, "a0", "vdd", *hole))
        result["wells"].append(_rectangle("nwell_a1", PS_NW, "vss", "a1", *well))

    # SWITCHED N-WELLS OF THE BULK LEAF
    # Each gate's pfet sits in its own n-well with an n-tap.  Its two ties sit
    # in an n-well at vdd shared with other leaves, so a tie's p+ stripes at
    # wb and at y or vdd meet a well at vdd and no tie well is counted here.
    if kind == "bulk":
        result["tie"] = device(TIE_W, TIE_L)
        width = pfet["x"] + DIFF_SPACE + TAP + 2 * NWELL_OVER_P
        height = pfet["height"] + 2 * NWELL_OVER_P
        for gate in (0, 1):
            result["wells"].append(_rectangle(f"nwell_wb{gate}", PS_NW, "vss", f"wb{gate}", width, height))
    return result


def _number(value):
    return f"{value:.6g}"


# One instance per drawn finger, as Magic extracts them.  The kit's models
# are binned by width, and a single wide instance (nf=1 or nf=N alike) takes
# a wider bin that leaks 2 to 3 times less off current at ff and 125 C.
def _fet(name, drain, gate, source, body, model, width, length, parts):
    count = parts["nf"]
    finger = width / count
    return "\n".join(
        f"{name}_{index} {drain} {gate} {source} {body} {model} w={_number(finger)} l={_number(length)} nf=1"
        f" ad={_number(parts['a']['area'] / count)} as={_number(parts['y']['area'] / count)}"
        f" pd={_number(parts['a']['perim'] / count)} ps={_number(parts['y']['perim'] / count)}"
        for index in range(count))


def mux2_subckt(spec, name):
    """.subckt text of one mux2 leaf with ports a0 a1 y s s_b vdd vss (and pw nw for a row leaf).

    Gate 1 (a1 to y) is on when s is high, gate 0 (a0 to y) when s is low.
    Every device is drawn with drain at its input and source at y.  Well
    junctions use the kit's diode models, which corners.header loads.
    """
    check_spec(spec)
    if not name or not name.replace("_", "").isalnum():
        raise LeafError(f"subckt name {name!r} must be letters, digits and _")
    kind = spec["kind"]
    parts = junctions(spec)
    n_body = {"iso": "y", "row": "pw", "sorted": "a0"}.get(kind, "vss")
    p_body = {"tg": ("vdd", "vdd"), "iso": ("y", "y"), "nw": ("y", "y"), "bulk": ("wb0", "wb1"),
              "row": ("nw", "nw"), "sorted": ("a1", "a1")}[kind]
    wn, wp, ln, lp = spec["wn"], spec["wp"], spec["ln"], spec["lp"]

    lines = [f".subckt {name} {ports(kind)}"]
    # gate 0 on when s is low, gate 1 when s is high
    lines.append(_fet("xn0", "a0", "s_b", "y", n_body, NFET, wn, ln, parts["n"]))
    lines.append(_fet("xp0", "a0", "s", "y", p_body[0], PFET, wp, lp, parts["p"]))
    lines.append(_fet("xn1", "a1", "s", "y", n_body, NFET, wn, ln, parts["n"]))
    lines.append(_fet("xp1", "a1", "s_b", "y", p_body[1], PFET, wp, lp, parts["p"]))

    # well ties, each on while its own gate is on (to y) or off (to vdd)
    if kind == "bulk":
        tie = parts["tie"]
        lines.append(_fet("xt0y", "wb0", "s", "y", "vdd", PFET, TIE_W, TIE_L, tie))
        lines.append(_fet("xt0v", "wb0", "s_b", "vdd", "vdd", PFET, TIE_W, TIE_L, tie))
        lines.append(_fet("xt1y", "wb1", "s_b", "y", "vdd", PFET, TIE_W, TIE_L, tie))
        lines.append(_fet("xt1v", "wb1", "s", "vdd", "vdd", PFET, TIE_W, TIE_L, tie))

    for well in parts["wells"]:
        lines.append(well_line(f"d_{well['name']}", well["anode"], well["cathode"], well["model"],
                               well["area"], well["perim"]))
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def well_line(name, anode, cathode, model, area_um2, perim_um):
    """One kit well diode, area in um^2 and perimeter in um."""
    return f"{name} {anode} {cathode} {model} area={_number(area_um2)} pj={_number(perim_um)}"
