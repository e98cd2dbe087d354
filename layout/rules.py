# Layout rules for lna_feedback: the substrate guard ring and the sink mirror row
#
#   python layout/rules.py build/layout/lna_feedback.gds
#   klayout -zz -rd gds=build/layout/lna_feedback.gds -r layout/rules.py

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
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
THICK_GATE_OX = (44, 0)
POLY_RES = (128, 0)
TRANS = (26, 0)
EM_WIND = (33, 0)
HEAT_TRANS = (51, 0)
N_BURIED = (32, 0)
NPN_LAYERS = [TRANS, EM_WIND, HEAT_TRANS, N_BURIED]
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)]

ROW_SIZE = 23
CONTACT_REACH = 2.0
GAP_SEARCH = [0.5, 1.0, 2.0, 5.0, 10.0, 20.0, 50.0]


class RuleError(Exception):
    pass


def um(value):
    return value * DBU


def place(box):
    if box.width() == 0 and box.height() == 0:
        return f"({um(box.left):.3f}, {um(box.bottom):.3f}) um"
    return f"({um(box.left):.3f}, {um(box.bottom):.3f}; {um(box.right):.3f}, {um(box.top):.3f}) um"


def point(x, y):
    return f"({um(x):.3f}, {um(y):.3f}) um"


def inner_point(polygon):
    for part in polygon.decompose_trapezoids():
        centre = part.bbox().center()
        if polygon.inside(centre):
            return centre
    raise RuleError(f"no interior point found in the shape at {place(polygon.bbox())}")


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
    layout.flatten(top.cell_index(), -1, True)
    return layout, top


def region(layout, top, layer):
    return db.Region(top.begin_shapes_rec(layout.layer(*layer)))


# Guard ring

def substrate_taps(layout, top):
    taps = (region(layout, top, ACTIV) & region(layout, top, PSD)) - region(layout, top, NWELL)
    return taps.merged()


def find_ring(taps):
    if taps.is_empty():
        raise RuleError("guard-ring: no p+ substrate tap (Activ with pSD outside NWell) in the layout")
    return max(taps.each(), key=lambda polygon: polygon.bbox().area())


def locate_gap(ring):
    for reach in GAP_SEARCH:
        size = int(round(reach / DBU))
        closed = db.Region(ring).sized(size).sized(-size)
        if any(polygon.holes() for polygon in closed.each()):
            gap = (closed - db.Region(ring)).merged()
            if not gap.is_empty():
                return gap.bbox()
    return None


def check_ring(layout, top):
    ring = find_ring(substrate_taps(layout, top))
    if ring.holes() == 0:
        gap = locate_gap(ring)
        where = place(gap) if gap else f"somewhere on the tap at {place(ring.bbox())}"
        raise RuleError(f"guard-ring: the substrate ring is open, gap at {where}")
    if ring.holes() > 1:
        raise RuleError(f"guard-ring: the substrate ring at {place(ring.bbox())} "
                        f"has {ring.holes()} openings inside, expected one loop")

    # Devices strictly inside the inner edge
    inside = db.Region(db.Polygon(list(ring.each_point_hole(0)))).sized(-1)
    ring_region = db.Region(ring)
    devices = region(layout, top, ACTIV) - ring_region
    devices += region(layout, top, GATPOLY)
    for layer in NPN_LAYERS:
        devices += region(layout, top, layer)
    stray = (devices - inside).merged()
    if not stray.is_empty():
        boxes = sorted((polygon.bbox() for polygon in stray.each()), key=lambda box: (box.left, box.bottom))
        listed = ", ".join(place(box) for box in boxes[:5])
        more = f" and {len(boxes) - 5} more" if len(boxes) > 5 else ""
        raise RuleError(f"guard-ring: device shapes not strictly inside the ring at {listed}{more}")

    # Contacts along the ring, under Metal1
    contacts = region(layout, top, CONT) & ring_region
    if contacts.is_empty():
        raise RuleError(f"guard-ring: the ring at {place(ring.bbox())} has no contacts")
    bare = contacts - region(layout, top, METALS[0])
    if not bare.is_empty():
        raise RuleError(f"guard-ring: ring contact without Metal1 at {place(bare.bbox())}")
    reach = int(round(CONTACT_REACH / DBU))
    far = (ring_region - contacts.sized(reach)).merged()
    if not far.is_empty():
        raise RuleError(f"guard-ring: no contact within {CONTACT_REACH} um of the ring "
                        f"at {place(far[0].bbox())}")

    box = ring.bbox()
    hole = inside.bbox()
    print(f"guard-ring: closed loop, outer {um(box.width()):.3f} x {um(box.height()):.3f} um "
          f"at {place(box)}, inner {um(hole.width() + 2):.3f} x {um(hole.height() + 2):.3f} um, "
          f"{contacts.count()} contacts under Metal1, every Activ, GatPoly and npn shape inside")


# Sink mirror row

def connectivity(layout, top):
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    # Take the npn areas and resistor bodies out of the conductors, so that
    # diffusion and poly do not join the terminals of those devices.
    npn = extractor.make_layer(layout.layer(*TRANS), "npn")
    res = extractor.make_layer(layout.layer(*POLY_RES), "res")
    activ = extractor.make_layer(layout.layer(*ACTIV), "activ")
    poly = extractor.make_layer(layout.layer(*GATPOLY), "poly_drawn")
    gate = poly - res
    extractor.register(gate, "poly")
    diffusion = activ - poly - npn
    extractor.register(diffusion, "diffusion")
    cont = extractor.make_layer(layout.layer(*CONT), "cont")
    metals = [extractor.make_layer(layout.layer(*layer), f"metal{k}") for k, layer in enumerate(METALS)]
    vias = [extractor.make_layer(layout.layer(*layer), f"via{k}") for k, layer in enumerate(VIAS)]

    for layer in [gate, diffusion, cont] + metals + vias:
        extractor.connect(layer)
    extractor.connect(gate, cont)
    extractor.connect(diffusion, cont)
    extractor.connect(cont, metals[0])
    for k, via in enumerate(vias):
        extractor.connect(metals[k], via)
        extractor.connect(via, metals[k + 1])
    extractor.extract_netlist()
    return extractor, gate, diffusion


def net_at(extractor, layer, spot, what):
    net = extractor.probe_net(layer, spot.to_dtype(DBU))
    if net is None:
        raise RuleError(f"sink-row: no net found for {what} at {point(spot.x, spot.y)}")
    return net.cluster_id


def row_devices(layout, top):
    activ = region(layout, top, ACTIV).merged()
    channels = (region(layout, top, GATPOLY) & activ) - region(layout, top, THICK_GATE_OX)
    channels = channels - region(layout, top, PSD) - region(layout, top, NWELL)
    devices = []
    for polygon in activ.interacting(channels).each():
        gates = channels & db.Region(polygon)
        devices.append({"activ": polygon, "box": polygon.bbox(), "gates": list(gates.each())})
    devices.sort(key=lambda device: (device["box"].center().x, device["box"].center().y))
    return devices


def classify(device, extractor, gate, diffusion, ground):
    gate_nets = {net_at(extractor, gate, inner_point(channel), "a gate") for channel in device["gates"]}
    strips = db.Region(device["activ"]) - db.Region(device["gates"])
    terminal_nets = {net_at(extractor, diffusion, inner_point(strip), "a source or drain")
                     for strip in strips.each()}
    device["gate_net"] = None
    device["drain_net"] = None
    if len(gate_nets) != 1:
        device["role"] = "split gate"
        return
    gate_net = gate_nets.pop()
    others = terminal_nets - {ground}
    device["gate_net"] = gate_net
    if gate_net == ground and not others:
        device["role"] = "dummy"
    elif gate_net != ground and ground in terminal_nets and others == {gate_net}:
        device["role"] = "reference"
    elif gate_net != ground and ground in terminal_nets and len(others) == 1:
        device["role"] = "output"
        device["drain_net"] = others.pop()
    else:
        device["role"] = "unknown"


def check_row(layout, top, ring):
    devices = row_devices(layout, top)
    if len(devices) != ROW_SIZE:
        spread = db.Box()
        for device in devices:
            spread += device["box"]
        where = place(spread) if devices else "nowhere"
        raise RuleError(f"sink-row: found {len(devices)} thin-oxide NMOS, expected {ROW_SIZE}, at {where}")

    # Equal devices
    model = devices[ROW_SIZE // 2]
    for device in devices:
        box = device["box"]
        if (box.width(), box.height(), len(device["gates"])) != \
                (model["box"].width(), model["box"].height(), len(model["gates"])):
            raise RuleError(f"sink-row: device at {place(box)} differs from the middle device "
                            f"at {place(model['box'])} in Activ size or finger count")

    # One row, equal pitch
    centres = [device["box"].center() for device in devices]
    row_y = centres[0].y
    for centre in centres:
        if centre.y != row_y:
            raise RuleError(f"sink-row: device at {point(centre.x, centre.y)} is off the row "
                            f"at y = {um(row_y):.3f} um")
    pitch = centres[1].x - centres[0].x
    for left, right in zip(centres[1:], centres[2:]):
        if right.x - left.x != pitch:
            raise RuleError(f"sink-row: unequal pitch, {um(pitch):.3f} um from x = {um(centres[0].x):.3f} "
                            f"to {um(centres[1].x):.3f} um and {um(right.x - left.x):.3f} um "
                            f"from x = {um(left.x):.3f} to {um(right.x):.3f} um at y = {um(left.y):.3f} um")

    # Roles from the nets: a dummy has gate, source and drain on the ring's
    # net; the reference is diode-connected, its drain on its own gate.
    extractor, gate, diffusion = connectivity(layout, top)
    ground = net_at(extractor, diffusion, inner_point(ring), "the guard ring")
    for device in devices:
        classify(device, extractor, gate, diffusion, ground)

    middle = ROW_SIZE // 2
    ends = [("left", devices[0]), ("right", devices[-1])]
    for side, device in ends:
        if device["role"] != "dummy":
            centre = device["box"].center()
            raise RuleError(f"sink-row: the {side} end at {point(centre.x, centre.y)} is not a dummy "
                            f"(it is {'an' if device['role'][0] in 'aeiou' else 'a'} {device['role']})")
    references = [device for device in devices if device["role"] == "reference"]
    centre = devices[middle]["box"].center()
    if not references:
        raise RuleError(f"sink-row: no diode-connected reference in the row, "
                        f"the middle device is at {point(centre.x, centre.y)}")
    if len(references) > 1 or references[0] is not devices[middle]:
        found = ", ".join(point(device["box"].center().x, device["box"].center().y) for device in references)
        raise RuleError(f"sink-row: reference at {found}, expected only the middle device "
                        f"at {point(centre.x, centre.y)}")
    reference = devices[middle]
    drains = set()
    for device in devices[1:-1]:
        if device is reference:
            continue
        spot = device["box"].center()
        if device["role"] != "output" or device["gate_net"] != reference["gate_net"]:
            raise RuleError(f"sink-row: device at {point(spot.x, spot.y)} is not an output "
                            f"of the mirror ({device['role']}, gate "
                            f"{'on' if device['gate_net'] == reference['gate_net'] else 'off'} the reference's gate)")
        drains.add(device["drain_net"])
    if len(drains) != 1:
        raise RuleError(f"sink-row: the outputs drive {len(drains)} nets, expected one")

    # Common centroid
    axis = centre.x
    for k in range(middle):
        left = devices[k]["box"].center()
        right = devices[ROW_SIZE - 1 - k]["box"].center()
        if left.x + right.x != 2 * axis or devices[k]["role"] != devices[ROW_SIZE - 1 - k]["role"]:
            raise RuleError(f"sink-row: {point(left.x, left.y)} and {point(right.x, right.y)} "
                            f"are not mirror images about x = {um(axis):.3f} um")

    outputs = ROW_SIZE - 3
    print(f"sink-row: {ROW_SIZE} thin-oxide NMOS at y = {um(row_y):.3f} um, pitch {um(pitch):.3f} um, "
          f"x {um(centres[0].x):.3f} to {um(centres[-1].x):.3f} um; dummies at both ends, "
          f"reference at x = {um(axis):.3f} um with {outputs // 2} outputs on each side")


def main(path):
    global DBU
    layout, top = read_layout(path)
    DBU = layout.dbu
    failures = []
    try:
        check_ring(layout, top)
    except RuleError as error:
        failures.append(str(error))

    # The row still runs on an open ring, whose largest piece carries the
    # ground net, so that one run reports both rules.
    try:
        check_row(layout, top, find_ring(substrate_taps(layout, top)))
    except RuleError as error:
        failures.append(str(error))

    if failures:
        raise RuleError("\n".join(failures))
    print(f"rules.py: {path} passes guard-ring and sink-row")


DBU = 0.001
if __name__ == "__main__":
    # Under klayout -r the GDS comes from -rd gds=..., and argv is KLayout's own.
    target = globals().get("gds")
    if target is None and len(sys.argv) == 2 and not sys.argv[1].startswith("-"):
        target = sys.argv[1]
    try:
        main(target)
    except RuleError as error:
        for line in str(error).splitlines():
            print(f"rules.py: FAIL {line}", file=sys.stderr)
        sys.exit(1)
