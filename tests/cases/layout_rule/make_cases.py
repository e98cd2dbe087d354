# Small GDS cases for layout/rules.py, written to the folder given as the argument

import os
import sys

try:
    import pya as db
except ImportError:
    import klayout.db as db

os.environ["PDK"] = "ihp-sg13g2"

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "thick": (44, 0), "trans": (26, 0), "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0),
}
PITCH = 2.4
MIDDLE = 11
RING = (-40.0, -15.0, 40.0, 15.0)
RING_WIDTH = 1.0


class Case:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("lna_feedback")

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.top.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def write(self, path):
        self.layout.write(path)


# Guard ring: p+ tap with a row of contacts under Metal1

def ring_sides(gap=None):
    x1, y1, x2, y2 = RING
    w = RING_WIDTH
    sides = [(x1, y1, x2, y1 + w), (x1, y2 - w, x2, y2), (x2 - w, y1, x2, y2)]
    if gap:
        sides += [(x1, y1, x1 + w, gap[0]), (x1, gap[1], x1 + w, y2)]
    else:
        sides.append((x1, y1, x1 + w, y2))
    return sides


def contact_spots(side, skip=None):
    x1, y1, x2, y2 = side
    spots = []
    if x2 - x1 > y2 - y1:
        y = (y1 + y2) / 2
        x = x1 + 0.5
        while x < x2 - 0.4:
            spots.append((x, y))
            x = round(x + 0.5, 3)
    else:
        x = (x1 + x2) / 2
        y = y1 + 0.5
        while y < y2 - 0.4:
            spots.append((x, y))
            y = round(y + 0.5, 3)
    if skip:
        spots = [(x, y) for x, y in spots if not skip[0] <= x <= skip[1]]
        spots += [(skip[0], y), (skip[1], y)]
    return spots


def draw_ring(case, gap=None, metal_sides=4, skip=None):
    for k, side in enumerate(ring_sides(gap)):
        case.box("activ", *side)
        case.box("psd", side[0] - 0.03, side[1] - 0.03, side[2] + 0.03, side[3] + 0.03)
        for x, y in contact_spots(side, skip if k == 1 else None):
            case.square("cont", x, y, 0.08)
        if k < metal_sides:
            case.box("metal1", *side)


# Sink row: each device one gate with a poly pad above, source left, drain right

def draw_device(case, x, y, role, side, half_width=0.6):
    case.box("activ", x - half_width, y - 1.0, x + half_width, y + 1.0)
    case.box("gatpoly", x - 0.15, y - 1.2, x + 0.15, y + 2.8)
    case.box("gatpoly", x - 0.3, y + 2.2, x + 0.3, y + 2.8)
    case.square("cont", x, y + 2.5, 0.08)
    case.box("metal1", x - 0.3, y + 2.2, x + 0.3, y + 2.8)
    for dx in (-0.4, 0.4):
        case.square("cont", x + dx, y, 0.08)

    # Source to the ground bus
    case.box("metal1", x - 0.5, y - 3.2, x - 0.3, y + 0.1)

    if role == "dummy":
        case.box("metal1", x + 0.3, y - 3.2, x + 0.5, y + 0.1)
        outward = x - 1.3 * side
        case.square("via1", x, y + 2.5, 0.095)
        case.box("metal2", x, y + 2.3, outward, y + 2.7)
        case.box("metal2", outward - 0.2, y - 3.4, outward + 0.2, y + 2.7)
        case.square("via1", outward, y - 3.2, 0.095)
    elif role == "reference":
        case.box("metal1", x + 0.3, y - 0.1, x + 0.5, y + 2.7)
    else:
        case.box("metal1", x + 0.3, y - 0.1, x + 0.5, y + 0.1)
        case.square("via1", x + 0.4, y, 0.095)
        case.box("metal2", x + 0.3, y - 0.1, x + 0.5, y + 4.2)


def draw_row(case, roles, xs=None, ys=None, widths=None):
    count = len(roles)
    if xs is None:
        xs = [(k - MIDDLE) * PITCH for k in range(count)]
    if ys is None:
        ys = [0.0] * count
    for k, role in enumerate(roles):
        side = 1 if xs[k] < 0 else -1
        draw_device(case, xs[k], ys[k], role, side, widths[k] if widths else 0.6)
    wired = [xs[k] for k, role in enumerate(roles) if role != "dummy"]
    outputs = [xs[k] for k, role in enumerate(roles) if role == "output"]

    # Buses: ground strapped to the ring, gates and drains across the row
    case.box("metal1", min(xs) - 1.7, -3.4, max(xs) + 1.7, -3.0)
    case.box("metal1", -0.2, RING[1] + 0.5, 0.2, -3.0)
    case.box("metal1", min(wired) - 0.3, 2.3, max(wired) + 0.3, 2.7)
    if outputs:
        case.box("metal2", min(outputs) + 0.3, 3.8, max(outputs) + 0.5, 4.2)


def mirror_roles():
    return ["dummy"] + ["output"] * 10 + ["reference"] + ["output"] * 10 + ["dummy"]


def swapped(roles, first, second):
    roles = list(roles)
    roles[first], roles[second] = roles[second], roles[first]
    return roles


def thick_device(case, x, y):
    case.box("activ", x - 0.5, y - 1.0, x + 0.5, y + 1.0)
    case.box("gatpoly", x - 0.2, y - 1.2, x + 0.2, y + 1.2)
    case.box("thick", x - 0.8, y - 1.3, x + 0.8, y + 1.3)


# Cases

def build(name):
    case = Case()
    roles = mirror_roles()
    xs = None
    ys = None
    widths = None
    ring = {}
    extra = None

    if name == "ring_gap":
        ring["gap"] = (2.0, 5.0)
    elif name == "device_outside":
        extra = lambda: thick_device(case, 45.0, 0.0)
    elif name == "npn_outside":
        extra = lambda: case.box("trans", -3.0, 15.5, 3.0, 18.0)
    elif name == "device_at_edge":
        extra = lambda: thick_device(case, -38.5, 8.0)
    elif name == "device_near_edge":
        extra = lambda: thick_device(case, -38.495, 8.0)
    elif name == "contacts_4um_apart":
        ring["skip"] = (10.0, 14.16)
    elif name == "contacts_over_4um_apart":
        ring["skip"] = (10.0, 14.17)
    elif name == "ring_without_metal":
        ring["metal_sides"] = 3
    elif name == "no_dummy_left":
        roles = roles[1:]
        xs = [(k - MIDDLE) * PITCH for k in range(1, 23)]
    elif name == "no_dummy_right":
        roles = roles[:-1]
    elif name == "dummy_left_wired":
        roles[0] = "output"
    elif name == "dummy_right_wired":
        roles[-1] = "output"
    elif name == "reference_left":
        roles = swapped(roles, MIDDLE, MIDDLE - 1)
    elif name == "reference_right":
        roles = swapped(roles, MIDDLE, MIDDLE + 1)
    elif name == "no_reference":
        roles[MIDDLE] = "output"
    elif name == "pitch_left":
        xs = [(k - MIDDLE) * PITCH - (0.005 if k == 0 else 0.0) for k in range(23)]
    elif name == "pitch_right":
        xs = [(k - MIDDLE) * PITCH + (0.005 if k == 22 else 0.0) for k in range(23)]
    elif name == "wide_output":
        widths = [0.605 if k == 3 else 0.6 for k in range(23)]
    elif name == "off_row":
        ys = [0.005 if k == 5 else 0.0 for k in range(23)]
    elif name == "empty":
        return case
    elif name != "clean":
        raise SystemExit(f"make_cases.py: no case {name}")

    draw_ring(case, **ring)
    draw_row(case, roles, xs, ys, widths)
    if extra:
        extra()
    return case


NAMES = [
    "clean", "ring_gap", "device_outside", "npn_outside", "device_at_edge", "device_near_edge",
    "contacts_4um_apart", "contacts_over_4um_apart", "ring_without_metal",
    "no_dummy_left", "no_dummy_right", "dummy_left_wired", "dummy_right_wired",
    "reference_left", "reference_right", "no_reference", "pitch_left", "pitch_right", "off_row", "wide_output", "empty",
]

if __name__ == "__main__":
    if len(sys.argv) != 2 or not os.path.isdir(sys.argv[1]):
        raise SystemExit("usage: make_cases.py FOLDER")
    for name in NAMES:
        build(name).write(os.path.join(sys.argv[1], f"{name}.gds"))
    print(f"make_cases.py: wrote {len(NAMES)} cases to {sys.argv[1]}")
