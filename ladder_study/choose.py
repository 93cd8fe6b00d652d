import argparse
import json
import sys
from pathlib import Path

from ladder_study import area, estimate
from ladder_study import corners as study_corners

TARGET_NS = 800.0          # the estimate read 13 to 19 % over the whole tree on the first tree, 24 to 44 % on the body-free one
LEAK_BOUND_LSB = 0.05
LEAK_TARGET_LSB = 0.045    # the whole tree read 1.5 % over the estimate at ff_hot; leaves room for extraction
LEAK_CORNERS = ("ss", "ff_hot")
LOCKED_CORNERS = ("tt", "ss", "ff")
COLD_CORNERS = ("ss_cold", "tt_cold")   # held like the locked corners
DEFAULT_RESTARTS = 2
COUNTS = (1, 2, 3, 4, 6, 8)
CHOICE = Path("doc/study/choice.json")
ATTEMPT = "doc/study/attempt_{}.json"
RELATIVE_STEP = 1e-6       # least improvement of a missed figure that counts

# The search takes settling at these codes only, where every corner's slowest
# codes lie (the middle of the string and the on-resistance peak), and the
# written choice is estimated at all 256.
SEARCH_CODES = sorted(set(range(0, 256, 16)) | set(range(96, 177, 2)) | {127, 159})

# ATTEMPTS AT THE COLD CROSSINGS
# Each names a leak bound (None drops it), the kinds allowed per level and
# the number of descents that lower the missed figures, and is written to
# doc/study/attempt_NAME.json.
def tied_lower(kind):
    return {level: (kind,) if level < 5 else ("tg", "bulk") for level in range(8)}


# The body-free attempts hold the cold crossings like the locked corners.
# string_418 estimates a shorter unit, 418 ohm at tt, which string_current
# still allows at ff.  settle_1000 bounds the estimate at the row's 1000 ns
# instead of the 800 ns target, because on the body-free tree the estimate
# reads 1.3 to 1.5 times the whole tree.
STRING_418_LENGTH = 2.42     # tclsh sizing/lever.tcl: the least length at 418 ohm or more at tt

ATTEMPTS = {
    "body_free": {"leak_bound": LEAK_TARGET_LSB, "kinds": {}, "restarts": 2, "first": COLD_CORNERS},
    "string_418": {"leak_bound": LEAK_TARGET_LSB, "kinds": {}, "restarts": 2, "first": COLD_CORNERS,
                   "unit_length": STRING_418_LENGTH},
    "settle_1000": {"leak_bound": LEAK_TARGET_LSB, "kinds": {}, "restarts": 2, "first": COLD_CORNERS,
                    "target_ns": 1000.0},
    "current": {"leak_bound": LEAK_TARGET_LSB, "kinds": {}, "restarts": 1},
    "settle_first": {"leak_bound": None, "kinds": {}, "restarts": 2},
    "iso_lower": {"leak_bound": None, "kinds": tied_lower("iso"), "restarts": 2},
    "nw_lower": {"leak_bound": None, "kinds": tied_lower("nw"), "restarts": 2},
    "leak_0p05": {"leak_bound": LEAK_BOUND_LSB, "kinds": {}, "restarts": 2},
    "leak_0p1": {"leak_bound": 0.1, "kinds": {}, "restarts": 2},
    "leak_0p5": {"leak_bound": 0.5, "kinds": {}, "restarts": 2},
}


class ChoiceError(Exception):
    pass


def bounds(corners=estimate.CORNER_NAMES, leak_bound=LEAK_TARGET_LSB, target=TARGET_NS):
    """(corner, figure, limit) of every bounded figure at the given corners."""
    rows = [(corner, "settle_ns", target) for corner in corners]
    if leak_bound is not None:
        rows += [(corner, "leak_lsb", leak_bound) for corner in LEAK_CORNERS if corner in corners]
    return rows


# OPTIONS OF AN ATTEMPT
def leak_bound_option(text):
    if text == "none":
        return text
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"leak bound {text!r} is not a number of LSB or 'none'") from None
    if not (value > 0 and value < float("inf")):
        raise argparse.ArgumentTypeError(f"leak bound {text!r} must be a positive finite number of LSB")
    return value


def kinds_option(text):
    """{level: kinds} from LEVELS=KINDS, for example 0-4=iso or 7=tg,bulk."""
    def fail(reason):
        raise argparse.ArgumentTypeError(f"kinds {text!r}: {reason}")

    span, equals, names = text.partition("=")
    if not equals or not span or not names:
        fail("write LEVELS=KINDS, for example 0-4=iso or 5-7=tg,bulk")
    first, dash, last = span.partition("-")
    try:
        first, last = int(first), int(last) if dash else int(first)
    except ValueError:
        fail(f"levels {span!r} are not a level or a range of levels")
    if not 0 <= first <= last < estimate.LEVELS:
        fail(f"levels {span!r} are not a rising range within 0 to {estimate.LEVELS - 1}")
    kinds = tuple(names.split(","))
    unknown = [kind for kind in kinds if kind not in estimate.KINDS]
    if unknown or len(set(kinds)) != len(kinds):
        fail(f"kinds must be distinct names among {', '.join(estimate.KINDS)}")
    return {level: kinds for level in range(first, last + 1)}


restarts_option = estimate.whole_number_option("restarts", 1)


def merge_kinds(ranges):
    merged = {}
    for entry in ranges:
        twice = sorted(set(entry) & set(merged))
        if twice:
            raise ChoiceError(f"level {twice[0]} is given kinds twice")
        merged.update(entry)
    return dict(sorted(merged.items()))


def ratio(figures, bound):
    corner, name, limit = bound
    return abs(figures[corner][name]) / limit


def meets(figures, bound):
    return ratio(figures, bound) < 1


# TABLES OF THE CANDIDATES
class Candidates:
    """Leaves that have a table at every study corner, with cached per-level parts."""

    def __init__(self, folder, corners=estimate.CORNER_NAMES, kinds=None, unit_length=None):
        self.folder = Path(folder)
        self.corners = list(corners)
        self.unit_length = unit_length
        self.target = TARGET_NS
        self.kinds = dict(kinds or {})
        index = estimate.table_index(self.folder)
        keys = sorted({key for key, _ in index})
        self.incomplete = [key for key in keys if any((key, corner) not in index for corner in self.corners)]
        self.keys = [key for key in keys if key not in self.incomplete]
        if not self.keys:
            raise ChoiceError(f"no leaf in {self.folder} has a table at every corner ({', '.join(self.corners)})")
        self.tables = {(key, corner): estimate.read_table(index[(key, corner)])
                       for key in self.keys for corner in self.corners}
        self.ohm = {corner: estimate.unit_ohm([self.tables[(key, corner)] for key in self.keys])
                    for corner in self.corners}
        if unit_length is not None:
            self.ohm = {corner: unit_ohm(corner, unit_length) for corner in self.corners}
        self.loads = {}
        self.vdd = {corner: self.tables[(self.keys[0], corner)]["vdd"] for corner in self.corners}
        self.levels = {key: [level for level in range(estimate.LEVELS)
                             if all(level in self.tables[(key, corner)]["leak"] for corner in self.corners)]
                       for key in self.keys}
        self.parts = {}
        self.evaluated = {}
        for level in range(estimate.LEVELS):
            if not self.allowed(level):
                kinds = ", ".join(self.kinds.get(level, estimate.KINDS))
                raise ChoiceError(f"no leaf of kind {kinds} in {self.folder} has tables for level {level}")

    def fits(self, key, level):
        return level in self.levels[key] and key[0] in self.kinds.get(level, estimate.KINDS)

    def allowed(self, level):
        return [key for key in self.keys if self.fits(key, level)]

    def part(self, key, level, corner):
        if (key, level, corner) not in self.parts:
            self.parts[(key, level, corner)] = estimate.level_parts(
                self.tables[(key, corner)], level, self.ohm[corner])
        return self.parts[(key, level, corner)]

    def figure(self, tree, corner):
        if (tree, corner) not in self.evaluated:
            self.evaluated[(tree, corner)] = self.evaluate(tree, corner)
        return self.evaluated[(tree, corner)]

    def load(self, tree, corner):
        """Wells and wiring of a tree, which hang on its local levels only."""
        local = tree[:len(area.LOCAL_LEVELS)]
        if (local, corner) not in self.loads:
            self.loads[(local, corner)] = estimate.tree_load(as_levels(tree), corner, self.ohm[corner],
                                                             self.folder)
        return self.loads[(local, corner)]

    def evaluate(self, tree, corner):
        parts = [self.part(key, level, corner) for level, (key, _) in enumerate(tree)]
        counts = [count for _, count in tree]
        load = self.load(tree, corner)
        settle_ns, leak_lsb = estimate.combine(parts, counts, self.ohm[corner], self.vdd[corner],
                                               codes=SEARCH_CODES, load=load)
        figures = estimate.figures(settle_ns, leak_lsb, codes=SEARCH_CODES)

        # A tree under the target on the search codes is taken at all 256,
        # because a code between them can be slower by a few tenths of a percent.
        if figures["settle_ns"] < max(TARGET_NS, self.target):
            figures = estimate.figures(*estimate.combine(parts, counts, self.ohm[corner], self.vdd[corner],
                                                         load=load))
        return figures

    def figures(self, tree):
        return {corner: self.figure(tree, corner) for corner in self.corners}


def unit_ohm(corner, length):
    """A kit unit of another length at the corner, with the string's wiring."""
    try:
        return study_corners.unit_ohm(study_corners.corner(corner), length) + estimate.WIRING_OHM
    except study_corners.CornerError as error:
        raise ChoiceError(str(error)) from None


def as_levels(tree):
    return [{"spec": estimate.spec_dict(key), "count": count} for key, count in tree]


def tree_area(tree):
    return area.tree_area_um2(as_levels(tree))


# SEARCH
# The uniform sweep takes one kind for the levels below a split and one
# above it, one size of each kind and one count for every level.  The bounds
# are then taken in order of priority: the locked corners (tt, ss, ff) with
# the leakage at ss, the leakage at ff_hot, and the settling at the other
# crossings.  A bound is kept if a tree meets it together with every bound
# kept before it, found in the sweep or by single-level moves that lower its
# figure; otherwise it is marked missed.  Missed figures compare in the same
# order, the first deciding, so a hopeless cold crossing never outweighs a
# missed leak bound.  From the tree that holds the kept bounds with the least
# missed figures, moves first lower those figures further and then shrink the
# tree, the largest saving first, while no kept bound breaks and no missed
# figure rises.
def uniform_trees(candidates):
    kinds = sorted({key[0] for key in candidates.keys})
    seen = set()
    for split in range(estimate.LEVELS + 1):
        for lower_kind in kinds:
            for upper_kind in kinds:
                lower = [key for key in candidates.keys if key[0] == lower_kind
                         and all(candidates.fits(key, level) for level in range(split))]
                upper = [key for key in candidates.keys if key[0] == upper_kind
                         and all(candidates.fits(key, level) for level in range(split, estimate.LEVELS))]
                for low in lower if split > 0 else [None]:
                    for high in upper if split < estimate.LEVELS else [None]:
                        for count in COUNTS:
                            tree = tuple([(low, count)] * split + [(high, count)] * (estimate.LEVELS - split))
                            if tree not in seen:
                                seen.add(tree)
                                yield tree


def order(tree):
    return (tree_area(tree), tree)


def moves(candidates, tree):
    for level in range(estimate.LEVELS):
        for key in candidates.allowed(level):
            for count in COUNTS:
                if (key, count) != tree[level]:
                    yield tree[:level] + ((key, count),) + tree[level + 1:]


def priority(rows, first=()):
    locked = [row for row in rows if row[0] in LOCKED_CORNERS + tuple(first)]
    leaks = [row for row in rows if row not in locked and row[1] == "leak_lsb"]
    return locked + leaks + [row for row in rows if row not in locked and row not in leaks]


def search(candidates, log=None, leak_bound=LEAK_TARGET_LSB, restarts=1, first=(), target=TARGET_NS):
    def figures_at(tree, corner):
        return {corner: candidates.figure(tree, corner)}

    def ratio_of(tree, bound):
        return ratio(figures_at(tree, bound[0]), bound)

    def holds(tree, rows):
        return all(meets(figures_at(tree, bound[0]), bound) for bound in rows)

    def worst_of(tree, rows):
        """Ratios of the rows in their order of priority, each rounded to RELATIVE_STEP."""
        return tuple(round(ratio_of(tree, bound) / RELATIVE_STEP) for bound in rows)

    def descend(tree, rows, goal):
        """Single-level moves that keep rows and lower the ratios of goal, the first first."""
        while True:
            best = worst_of(tree, goal)
            better = [move for move in moves(candidates, tree)
                      if holds(move, rows) and worst_of(move, goal) < best]
            if not better:
                return tree
            tree = min(better, key=lambda move: worst_of(move, goal) + order(move))

    trees = sorted(uniform_trees(candidates), key=order)
    if not trees:
        raise ChoiceError("no tree of one kind below a split and one above it fits the allowed kinds")
    if log:
        log(f"uniform sweep: {len(trees)} trees")

    # KEPT AND MISSED BOUNDS
    kept, missed = [], []
    candidates.target = target
    for bound in priority(bounds(candidates.corners, leak_bound, target), first):
        if not any(holds(tree, kept + [bound]) for tree in trees):
            closest = min((tree for tree in trees if holds(tree, kept)),
                          key=lambda tree: (ratio_of(tree, bound),) + order(tree))
            closest = descend(closest, kept, [bound])
            if not meets(figures_at(closest, bound[0]), bound):
                missed.append(bound)
                continue
            trees.append(closest)
        kept.append(bound)

    # LOWER THE MISSED FIGURES
    # A descent stops at the first tree that no single-level move improves,
    # and under a leak bound there are many such trees.  Further descents
    # therefore start from trees spread evenly through the ranking.
    ranked = sorted((tree for tree in trees if holds(tree, kept)),
                    key=lambda tree: worst_of(tree, missed) + order(tree))
    tree = ranked[0]
    if missed:
        starts = ranked[::-(-len(ranked) // restarts)]
        tree = min((descend(start, kept, missed) for start in starts),
                   key=lambda tree: worst_of(tree, missed) + order(tree))
        if log and restarts > 1:
            log(f"descents from {len(starts)} of {len(ranked)} trees that hold the kept bounds")

    # SHRINK
    limits = {bound: ratio_of(tree, bound) for bound in missed}
    while True:
        current = tree_area(tree)
        smaller = [move for move in moves(candidates, tree)
                   if tree_area(move) < current and holds(move, kept)
                   and all(ratio_of(move, bound) <= limits[bound] for bound in missed)]
        if not smaller:
            break
        tree = min(smaller, key=order)
    if log:
        log(f"tree and corner figures evaluated: {len(candidates.evaluated)}")
    return tree, missed


# BODY-TIED LEAVES ON THE LOWER LEVELS
# Each iso and nw candidate takes levels 0 to 4 of the chosen tree, one leaf
# per pair, so that the drawings compare by area, capacitance and settling.
TIED_LEVELS = range(0, 5)


def tied_comparison(candidates, tree):
    rows = []
    for key in candidates.keys:
        if key[0] not in ("iso", "nw") or not all(level in candidates.levels[key] for level in TIED_LEVELS):
            continue
        trial = tuple((key, 1) if level in TIED_LEVELS else tree[level] for level in range(estimate.LEVELS))
        levels = as_levels(trial)
        drawings = area.DRAWINGS if key[0] == "iso" else ("nw",)
        figures = candidates.figures(trial)
        tables = [candidates.tables[(key, corner)] for corner in candidates.corners]
        rows.append({
            "spec": estimate.spec_dict(key),
            "leaf_um2": {drawing: area.area_um2(levels[0]["spec"], drawing) for drawing in drawings},
            "tree_um2": {drawing: area.tree_area_um2(levels, drawing) for drawing in drawings},
            "y_farad": max(table["cap"]["y"] for table in tables),
            "peak_ron_ohm": max(float(table["ron"]["ohms"].max()) for table in tables),
            "settle_ns": {corner: figures[corner]["settle_ns"] for corner in candidates.corners},
            "leak_lsb": {corner: figures[corner]["leak_lsb"] for corner in candidates.corners},
        })
    return rows


# REPORT
def summary(folder, tree, missed, command, corners=estimate.CORNER_NAMES, tied=(),
            leak_bound=LEAK_TARGET_LSB, attempt=None, kinds=None, restarts=1, unit_length=None, first=(),
            target=TARGET_NS):
    levels = as_levels(tree)
    index = estimate.table_index(folder)
    figures_by_corner = {}
    loads = {}
    for corner in corners:
        loaded = estimate.load_levels(folder, levels, corner, index)
        if unit_length is None:
            ohm = estimate.unit_ohm([entry["table"] for entry in loaded])
        else:
            ohm = unit_ohm(corner, unit_length)
        load = estimate.tree_load(levels, corner, ohm, folder)
        settle_ns, leak_lsb = estimate.estimate(loaded, folder=folder, ohm=ohm, load=load)
        loads[corner] = {"well_farad_max": max(load["well_farad"]), "wire_farad": load["wire_farad"],
                         "centre_amps_max": float(max(abs(load["centre_amps"])))}
        figures = estimate.figures(settle_ns, leak_lsb)
        leak_bounded = leak_bound is not None and corner in LEAK_CORNERS
        figures["bounded"] = ["settle_ns"] + (["leak_lsb"] if leak_bounded else [])
        figures["missed"] = [name for bound_corner, name, _ in missed if bound_corner == corner]
        figures_by_corner[corner] = figures
    result = {
        "command": command,
        "levels": levels,
        "area_um2": area.tree_area_um2(levels),
        "area_islands_um2": area.tree_area_um2(levels, "islands"),
        "local_tree": area.beside_row(levels),
        "row_um2": area.row_area_um2(),
        "target_ns": target,
        "leak_bound_lsb": leak_bound,
        "corners": figures_by_corner,
        "not_run": [corner for corner in estimate.CORNER_NAMES if corner not in corners],
        "tied_lower_levels": list(tied),
    }
    wells = area.local_wells(levels)
    if wells is not None:
        result["local_wells"] = {"pwell_um": list(wells["pwell"]), "nwell_um": list(wells["nwell"]),
                                 "band_um": wells["band_um"], "per_corner": loads}
    if unit_length is not None:
        result["unit_length_um"] = unit_length
    if first:
        result["held_first"] = list(first)

    # the default choice keeps its former keys
    if attempt is not None:
        result["attempt"] = attempt
    if kinds:
        result["kinds_by_level"] = {str(level): list(names) for level, names in sorted(kinds.items())}
    if restarts > 1:
        result["restarts"] = restarts
    return result


def print_summary(result, stream=sys.stdout):
    print("level  kind     wn     wp     ln     lp  count  leaf um2", file=stream)
    for level, entry in enumerate(result["levels"]):
        spec = entry["spec"]
        print(f"{level:5d}  {spec['kind']:4s} {spec['wn']:6g} {spec['wp']:6g} {spec['ln']:6g} {spec['lp']:6g}"
              f"  {entry['count']:5d}  {area.area_um2(spec):8.1f}", file=stream)
    local = result["local_tree"]
    print(f"tree area {result['area_um2']:.0f} um2 ({result['area_islands_um2']:.0f} um2 with deep n-well islands)",
          file=stream)
    print(f"local tree {local['local_tree_um2']:.0f} um2, a band at least {local['band_um']:.1f} um wide"
          f" beside its row ({local['row_ratio']:.2f} of the row's {result['row_um2']:.0f} um2)", file=stream)
    print("corner     settle_ns  code   leak_lsb  code  bounded             missed", file=stream)
    for corner, figures in result["corners"].items():
        print(f"{corner:9s}  {figures['settle_ns']:9.1f}  {figures['settle_code']:4d}  {figures['leak_lsb']:+9.4f}"
              f"  {figures['leak_code']:4d}  {' '.join(figures['bounded']):18s}  {' '.join(figures['missed']) or '-'}",
              file=stream)


def print_tied(rows, stream=sys.stdout):
    if not rows:
        return
    print("levels 0 to 4 as one body-tied leaf per pair, the chosen leaves above:", file=stream)
    print("leaf                    drawing   leaf um2  tree um2   y fF  peak ron  worst settle_ns     worst leak_lsb",
          file=stream)
    for row in rows:
        settle_corner = max(row["settle_ns"], key=lambda corner: row["settle_ns"][corner])
        leak_corner = max(row["leak_lsb"], key=lambda corner: abs(row["leak_lsb"][corner]))
        for drawing, leaf in row["leaf_um2"].items():
            name = estimate.spec_label(row["spec"])
            print(f"{name:22s}  {drawing:8s}  {leaf:8.1f}"
                  f"  {row['tree_um2'][drawing]:8.0f}  {row['y_farad'] * 1e15:5.1f}  {row['peak_ron_ohm']:8.0f}"
                  f"  {row['settle_ns'][settle_corner]:7.0f} {settle_corner:8s}  {row['leak_lsb'][leak_corner]:+8.4f} {leak_corner}",
                  file=stream)


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else list(arguments)
    parser = argparse.ArgumentParser(prog="python3 -m ladder_study.choose",
                                     description="Least-area leaf and count per tree level under the study's bounds.")
    parser.add_argument("--tables", default=str(estimate.TABLES), help="folder of gate tables")
    parser.add_argument("--out", help=f"choice JSON to write (default {CHOICE}, or {ATTEMPT.format('NAME')})")
    parser.add_argument("--corner", action="append", choices=estimate.CORNER_NAMES,
                        help="corner to bound (repeat; default every study corner)")
    parser.add_argument("--attempt", choices=list(ATTEMPTS),
                        help="named leak bound and kinds per level, instead of --leak-bound and --kinds")
    parser.add_argument("--leak-bound", type=leak_bound_option,
                        help=f"LSB at {' and '.join(LEAK_CORNERS)}, or 'none' (default {LEAK_TARGET_LSB})")
    parser.add_argument("--kinds", action="append", type=kinds_option, metavar="LEVELS=KINDS",
                        help="kinds allowed on a level or range, for example 0-4=iso (repeat)")
    parser.add_argument("--restarts", type=restarts_option,
                        help="descents that lower the missed figures, from trees spread through the sweep"
                             f" (default {DEFAULT_RESTARTS})")
    options = parser.parse_args(arguments)
    if options.attempt and (options.leak_bound is not None or options.kinds or options.restarts):
        parser.error("--attempt names its own leak bound, kinds and restarts")
    corners = [name for name in estimate.CORNER_NAMES if name in (options.corner or estimate.CORNER_NAMES)]
    command = estimate.command_line("ladder_study.choose", arguments)

    if options.attempt:
        leak_bound = ATTEMPTS[options.attempt]["leak_bound"]
        kind_ranges = [ATTEMPTS[options.attempt]["kinds"]]
        restarts = ATTEMPTS[options.attempt]["restarts"]
        first = ATTEMPTS[options.attempt].get("first", ())
        unit_length = ATTEMPTS[options.attempt].get("unit_length")
        target = ATTEMPTS[options.attempt].get("target_ns", TARGET_NS)
        out = Path(options.out or ATTEMPT.format(options.attempt))
    else:
        leak_bound = {None: LEAK_TARGET_LSB, "none": None}.get(options.leak_bound, options.leak_bound)
        kind_ranges = options.kinds or []
        restarts = options.restarts or DEFAULT_RESTARTS
        first = COLD_CORNERS
        unit_length = None
        target = TARGET_NS
        out = Path(options.out or CHOICE)

    try:
        kinds = merge_kinds(kind_ranges)
        candidates = Candidates(options.tables, corners, kinds, unit_length)
        for key in candidates.incomplete:
            print(f"choose: leaf {estimate.spec_label(estimate.spec_dict(key))} lacks tables at some corners, left out",
                  file=sys.stderr)
        tree, missed = search(candidates, log=lambda text: print(f"choose: {text}", file=sys.stderr),
                              leak_bound=leak_bound, restarts=restarts, first=first, target=target)
        tied = tied_comparison(candidates, tree)
        result = summary(options.tables, tree, missed, command, corners, tied, leak_bound, options.attempt, kinds,
                         restarts, unit_length, first, target)
        result["left_out"] = [estimate.spec_label(estimate.spec_dict(key)) for key in candidates.incomplete]
    except (ChoiceError, estimate.TableError, area.AreaError, ValueError) as error:
        print(f"choose: {error}", file=sys.stderr)
        return 2

    print_summary(result)
    print_tied(result["tied_lower_levels"])
    if result["not_run"]:
        print(f"not run: {' '.join(result['not_run'])}")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(result, indent=1) + "\n")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
