# Two of the kit's rules, LU.b and wide-line spacing, measured by our own code
#
#   python layout/kit_rules.py build/layout/lna_feedback.gds

import math
import os
import sys

try:
    import pya as db
except ImportError:
    import klayout.db as db

os.environ["PDK"] = "ihp-sg13g2"
os.environ.setdefault("PDK_ROOT", "/opt/pdk")

# Kit layers
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
METALS = {
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal2": (134, 0),
}
NEEDED = {"Activ": ACTIV, "pSD": PSD, "Cont": CONT, **METALS}

TIE_REACH = 20.0
DISK_SIDES = 256

# rule, layer, line wider than, run above, least space (um), as in the kit's
# rule_decks/sg13g2_tech_default.json
WIDE_RULES = [("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for number in range(2, 6):
    WIDE_RULES += [(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
                   (f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6)]
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

# The least space is searched up to this multiple of the rule's value.
SEARCH = 5


class RuleError(Exception):
    pass


def dbu(value):
    return int(round(value / DBU))


def um(value):
    return f"{value * DBU:.3f}"


def point(spot):
    return f"({um(spot.x)}, {um(spot.y)}) um"


def place(box):
    return f"({um(box.left)}, {um(box.bottom)}; {um(box.right)}, {um(box.top)}) um"


def figure(value):
    return f"{value:g}"


# Reading

def read_layout(path):
    if not path:
        raise RuleError("no GDS given")
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise RuleError(f"{path}: unreadable GDS: {str(error).splitlines()[0]}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: expected one top cell, found {len(tops)}")
    top = tops[0]
    if top.bbox().empty():
        raise RuleError(f"{path}: top cell {top.name} is empty")
    missing = [f"{name} {layer[0]}/{layer[1]}" for name, layer in NEEDED.items()
               if region(layout, top, layer).is_empty()]
    if missing:
        raise RuleError(f"{path}: no shapes on {', '.join(missing)}")
    return layout, top


def region(layout, top, layer):
    return db.Region(top.begin_shapes_rec(layout.layer(*layer)))


# LU.b

def disk(radius):
    corners = [db.Point(round(radius * math.cos(2 * math.pi * k / DISK_SIDES)),
                        round(radius * math.sin(2 * math.pi * k / DISK_SIDES)))
               for k in range(DISK_SIDES)]
    return db.Polygon(corners)


def uncovered(nplus, ties, radius):
    return nplus - ties.minkowski_sum(disk(radius))


def check_tie_reach(layout, top, path):
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)

    # N+ is Activ without pSD or nSD:block, outside NWell: nact_fet in the kit's deck,
    # which LU.b checks. That keeps the npn13G2 collector strips in, as the kit does.
    nplus = (activ - psd - region(layout, top, NSD_BLOCK) - nwell).merged()
    if nplus.is_empty():
        raise RuleError(f"LU.b: no N+ Activ outside NWell in {path}, nothing to measure")
    # A tap counts as a tie only with a contact under Metal1. The kit's ptap needs
    # none, so its LU.b also counts the bare substrate ring of an npn13G2 PCell.
    taps = ((activ & psd) - nwell).merged()
    contacts = region(layout, top, CONT) & region(layout, top, METALS["Metal1"]) & taps
    ties = taps.interacting(contacts)
    if ties.is_empty():
        raise RuleError("LU.b: no substrate tie (Activ with pSD outside NWell, "
                        "with a contact under Metal1) in the layout")

    # Least radius that covers every N+ point, to 1 nm. The kit's deck flags an
    # N+ shape only when no part of it reaches its 20 um octagon; this measures
    # every point, as the rule reads. The disk is a polygon inscribed in the
    # circle, so the figure errs long by 0.01 % at most.
    box = nplus.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height()))
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    left = uncovered(nplus, ties, low)
    farthest = min(left.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    corners = {spot for polygon in nplus.each() for spot in polygon.each_point_hull()}
    spots = [spot for spot in farthest.each_point_hull() if spot in corners]
    spot = min(spots, key=lambda spot: (spot.x, spot.y)) if spots else farthest.bbox().center()
    if high > dbu(TIE_REACH):
        beyond = nplus.interacting(uncovered(nplus, ties, dbu(TIE_REACH)))
        raise RuleError(f"LU.b: N+ at {point(spot)} lies {um(high)} um from the nearest substrate tie, "
                        f"limit {figure(TIE_REACH)} um ({beyond.count()} N+ area(s) beyond it)")
    print(f"LU.b: every N+ point within {um(high)} um of a substrate tie, farthest at {point(spot)} "
          f"(limit {figure(TIE_REACH)} um, over {nplus.count()} N+ area(s) and {ties.count()} contacted tie(s))")


# Wide-line spacing

def check_wide_space(layout, top, rule):
    name, layer, width, run, space = rule
    metal = region(layout, top, METALS[layer]).merged()
    half = dbu(width / 2)
    wide = metal.sized(-half).sized(half)

    # The kit's TM2.bR leaves out wide TopMetal2 inside inductors, so do we.
    if layer == "TopMetal2":
        wide -= region(layout, top, IND)
    what = f"beside a line wider than {figure(width)} um over a run above {figure(run)} um"
    if wide.is_empty():
        print(f"{name} {layer}: no line wider than {figure(width)} um")
        return

    # Shielding stays off: with it, a wide line's own edges hide the space to a
    # second wide line, and the kit's sep misses that case. Projection metrics
    # keep each pair to the parallel run, so the place is the run itself.
    pairs = metal.separation_check(wide, dbu(space * SEARCH), False, db.Metrics.Projection,
                                   None, dbu(run) + 1, None, False)
    if pairs.is_empty():
        print(f"{name} {layer}: no space under {figure(space * SEARCH)} um {what}")
        return
    least = min(pairs.each(), key=lambda pair: (pair.distance(), pair.bbox().left, pair.bbox().bottom))
    # A gap between two wide lines shows up once from each side.
    narrow = {pair.bbox() for pair in pairs.each() if pair.distance() < dbu(space)}
    if narrow:
        raise RuleError(f"{name} {layer}: space {um(least.distance())} um at {place(least.bbox())} {what}, "
                        f"limit {figure(space)} um ({len(narrow)} place(s) under it)")
    print(f"{name} {layer}: least space {um(least.distance())} um at {place(least.bbox())} {what} "
          f"(limit {figure(space)} um)")


def main(path):
    global DBU
    layout, top = read_layout(path)
    DBU = layout.dbu
    failures = []
    checks = [lambda: check_tie_reach(layout, top, path)]
    checks += [lambda rule=rule: check_wide_space(layout, top, rule) for rule in WIDE_RULES]
    for check in checks:
        try:
            check()
        except RuleError as error:
            failures.append(str(error))
    if failures:
        raise RuleError("\n".join(failures))
    print(f"kit_rules.py: {path} passes LU.b and the wide-line spacing rules")


DBU = 0.001
if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) == 2 else None)
    except RuleError as error:
        for line in str(error).splitlines():
            print(f"kit_rules.py: FAIL {line}", file=sys.stderr)
        sys.exit(1)
