# Small GDS cases for layout/kit_rules.py, written to the folder given as the argument

import os
import sys

try:
    import pya as db
except ImportError:
    import klayout.db as db

os.environ["PDK"] = "ihp-sg13g2"

LAYERS = {
    "activ": (1, 0), "cont": (6, 0), "nsd_block": (7, 21), "psd": (14, 0), "ind": (27, 0),
    "nwell": (31, 0), "metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0),
    "metal5": (67, 0), "topmetal2": (134, 0),
}
NARROW = {"metal1": 0.2, "metal2": 0.2, "metal3": 0.2, "topmetal2": 2.0}


class Case:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("lna_feedback")

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.top.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def write(self, path):
        self.layout.write(path)


# Base: one contacted tie, N+ 4 um from it, a narrow shape on each upper metal

def draw_base(case, tie_metal=True, nplus=True):
    case.box("activ", 0, 0, 2, 2)
    case.box("psd", -0.1, -0.1, 2.1, 2.1)
    case.box("cont", 0.92, 0.92, 1.08, 1.08)
    if tie_metal:
        case.box("metal1", 0.6, 0.6, 1.4, 1.4)
    else:
        case.box("metal1", -10, 0, -9.8, 1)
    if nplus:
        case.box("activ", 4, 0.5, 6, 1.5)
    for k, layer in enumerate(["metal2", "metal3", "metal4", "metal5"]):
        case.box(layer, -12, 2 * k, -11.8, 2 * k + 1)
    case.box("topmetal2", -20, 0, -18, 2)


# A wide line and a narrow one above it, facing over the given run

def draw_pair(case, layer, x, y, width, run, space, upper=None):
    case.box(layer, x, y, x + run + 2, y + width)
    bottom = y + width + space
    case.box(layer, x + 1, bottom, x + 1 + run, bottom + (upper or NARROW[layer]))


# name: (layer, width, run, space), drawn at x = 30 um on the base
PAIRS = {
    "m1_space_in": ("metal1", 0.5, 5, 0.22), "m1_space_out": ("metal1", 0.5, 5, 0.215),
    "m1_width_in": ("metal1", 0.3, 5, 0.2), "m1_width_out": ("metal1", 0.305, 5, 0.2),
    "m1_run_in": ("metal1", 0.5, 1.0, 0.2), "m1_run_out": ("metal1", 0.5, 1.005, 0.2),
    "m3_space_in": ("metal3", 0.5, 5, 0.24), "m3_space_out": ("metal3", 0.5, 5, 0.235),
    "m3_width_in": ("metal3", 0.39, 5, 0.22), "m3_width_out": ("metal3", 0.395, 5, 0.22),
    "m2_tier_in": ("metal2", 10.5, 20, 0.6), "m2_tier_out": ("metal2", 10.5, 20, 0.595),
    "m2_tier_run_in": ("metal2", 10.5, 10.0, 0.5), "m2_tier_run_out": ("metal2", 10.5, 10.005, 0.5),
    "m2_tier_width_in": ("metal2", 10.0, 20, 0.5), "m2_tier_width_out": ("metal2", 10.005, 20, 0.5),
    "tm2_space_in": ("topmetal2", 6, 60, 5.0), "tm2_space_out": ("topmetal2", 6, 60, 4.995),
    "tm2_run_in": ("topmetal2", 6, 50.0, 4), "tm2_run_out": ("topmetal2", 6, 50.005, 4),
    "tm2_width_in": ("topmetal2", 5.0, 60, 4), "tm2_width_out": ("topmetal2", 5.005, 60, 4),
}


def build(name):
    case = Case()
    if name == "empty":
        return case
    if name == "no_layers":
        case.box("activ", 0, 0, 2, 2)
        case.box("psd", 0, 0, 2, 2)
        return case
    draw_base(case, tie_metal=name != "tie_without_metal", nplus=name != "no_nplus")

    if name in PAIRS:
        layer, width, run, space = PAIRS[name]
        draw_pair(case, layer, 30, 0, width, run, space)
    elif name == "clean":
        draw_pair(case, "metal1", 30, 0, 0.5, 5, 0.25)
        draw_pair(case, "metal3", 30, 0, 0.5, 5, 0.3)
        draw_pair(case, "metal2", 30, 0, 12, 20, 0.7)
        draw_pair(case, "topmetal2", 30, 20, 6, 60, 6)
    elif name == "lu_19_9":
        case.box("activ", 8, 0.5, 21.9, 1.5)
    elif name == "lu_20_1":
        case.box("activ", 8, 0.5, 22.1, 1.5)
    elif name == "lu_far_left":
        case.box("activ", -26, 0.5, -25, 1.5)
        case.box("activ", 23, 0.5, 24, 1.5)
    elif name == "lu_far_right":
        case.box("activ", -22, 0.5, -21, 1.5)
        case.box("activ", 27, 0.5, 28, 1.5)
    elif name == "n_in_nwell":
        case.box("nwell", 40, -5, 60, 15)
        case.box("activ", 45, 0, 55, 10)
    elif name == "n_under_nsd_block":
        case.box("activ", 40, 0, 41, 1)
        case.box("nsd_block", 39.9, -0.1, 41.1, 1.1)
    elif name == "m1_worst_left":
        draw_pair(case, "metal1", 30, 0, 0.5, 5, 0.19)
        draw_pair(case, "metal1", 40, 0, 0.5, 5, 0.2)
    elif name == "m1_worst_right":
        draw_pair(case, "metal1", 30, 0, 0.5, 5, 0.2)
        draw_pair(case, "metal1", 40, 0, 0.5, 5, 0.19)
    elif name == "m1_both_wide":
        draw_pair(case, "metal1", 30, 0, 0.5, 5, 0.23, upper=0.5)
    elif name == "m2_both_wide":
        draw_pair(case, "metal2", 30, 0, 0.5, 5, 0.235, upper=0.5)
    elif name == "tm2_in_ind":
        draw_pair(case, "topmetal2", 30, 0, 6, 60, 4.995)
        case.box("ind", 29, -1, 93, 7)
    elif name not in ("base", "tie_without_metal", "no_nplus"):
        raise SystemExit(f"make_cases.py: no case {name}")
    return case


NAMES = [
    "base", "clean", "tie_without_metal", "lu_19_9", "lu_20_1", "lu_far_left", "lu_far_right",
    "n_in_nwell", "n_under_nsd_block", "no_nplus", "m1_worst_left", "m1_worst_right",
    "m1_both_wide", "m2_both_wide", "tm2_in_ind", "empty", "no_layers", *PAIRS,
]

if __name__ == "__main__":
    if len(sys.argv) != 2 or not os.path.isdir(sys.argv[1]):
        raise SystemExit("usage: make_cases.py FOLDER")
    for name in NAMES:
        build(name).write(os.path.join(sys.argv[1], f"{name}.gds"))
    print(f"make_cases.py: wrote {len(NAMES)} cases to {sys.argv[1]}")
