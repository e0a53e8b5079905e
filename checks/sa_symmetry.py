import argparse
import sys

import klayout.db as db

# SKY130 LAYERS
CONDUCTORS = {"poly": (66, 20), "li1": (67, 20), "met1": (68, 20), "met2": (69, 20)}
CUTS = (((66, 44), "poly", "li1"), ((67, 44), "li1", "met1"), ((68, 44), "met1", "met2"))
LABEL_PURPOSES = (5, 16, 20)  # label, pin, text on the drawing layer
DIFF = (65, 20)
IMPLANT = {"nfet": (93, 44), "pfet": (94, 20)}
ROUTE_WIDTH = {"poly": 0.15, "li1": 0.17, "met1": 0.14, "met2": 0.14}  # um, minimum width

LICON = (66, 44)
IMPLANTS = {"nfet": (93, 44), "pfet": (94, 20)}

# TOLERANCES
# A row drawn symmetric before the 5 nm snap can land each finger centre half a step off, in opposite
# directions for the two sides, so centroids and dummy pitch are allowed one full step. Finger sizes
# get no tolerance because every finger of a pair comes from the same drawing procedure.
GRID = 0.005  # um
# A mirrored route gives equal figures. A strap drawn over one side's fingers only comes out at least
# a finger pitch shorter, which is several percent of any gate route in the cell.
ROUTE_SHARE = 0.01  # of the longer route, on every layer
# A dummy over field stands clear of the row's end diffusion by the poly-to-diffusion spacing (poly.4), so
# it can sit this much further out than one pitch.
FIELD_SPACE = 0.075  # um
# Drain nets get no tolerance: Magic reports each diffusion region as drawn, and equal drawing is the aim.

CHECKS = ("count", "shape", "centroid", "dummies", "route")
NODE_CHECKS = ("diffusion",)
DEFAULT_PAIRS = [["INP", "INN"], ["OUTP", "OUTN"]]
DEFAULT_NODES = [["X1", "X2"], ["OUTP", "OUTN"]]


class Unrunnable(Exception):
    pass


# a box with its centroid, in database units
class Placed:
    def along(self, axis):
        return self.x if axis == "x" else self.y

    def cross_span(self, axis):
        if axis == "x":
            return self.box.bottom, self.box.top
        return self.box.left, self.box.right


class Finger(Placed):
    def __init__(self, polygon, source_drain, dbu):
        self.box = polygon.bbox()
        self.rectangle = polygon.is_box()
        self.area, self.x, self.y = centroid(polygon)
        left, bottom, right, top = self.box.left, self.box.bottom, self.box.right, self.box.top
        sides = {
            "x": [db.Box(left - 1, bottom, left, top), db.Box(right, bottom, right + 1, top)],
            "y": [db.Box(left, bottom - 1, right, bottom), db.Box(left, top, right, top + 1)],
        }
        touches = {axis: any(not (source_drain & db.Region(strip)).is_empty() for strip in strips)
                   for axis, strips in sides.items()}

        # length axis: the one along which source and drain sit either side of the gate
        self.axis = None
        if touches["x"] != touches["y"]:
            self.axis = "x" if touches["x"] else "y"
        along = self.box.width() if self.axis != "y" else self.box.height()
        across = self.box.height() if self.axis != "y" else self.box.width()
        self.length = along * dbu
        self.width = across * dbu


    def size(self):
        return (self.axis, round(self.length, 6), round(self.width, 6), self.rectangle)


class Dummy(Placed):
    def __init__(self, polygon, dbu):
        self.box = polygon.bbox()
        self.rectangle = polygon.is_box()
        _, self.x, self.y = centroid(polygon)
        self.dbu = dbu


    def length(self, axis):
        return (self.box.width() if axis == "x" else self.box.height()) * self.dbu


def centroid(polygon):
    points = list(polygon.each_point_hull())
    twice = cx = cy = 0.0
    for p, q in zip(points, points[1:] + points[:1]):
        cross = p.x * q.y - q.x * p.y
        twice += cross
        cx += (p.x + q.x) * cross
        cy += (p.y + q.y) * cross
    return twice / 2.0, cx / (3.0 * twice), cy / (3.0 * twice)


class Cell:
    def __init__(self, path, name, device):
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            raise Unrunnable(f"cannot read {path}: {error}")
        self.cell = self.layout.cell(name)
        if self.cell is None:
            raise Unrunnable(f"no cell {name} in {path}")
        self.dbu = self.layout.dbu
        self.device = device

        self.conductor = {layer: self.region(spec) for layer, spec in CONDUCTORS.items()}
        self.cut = {spec: self.region(spec) for spec, _, _ in CUTS}
        self.diff = self.region(DIFF)
        typed = self.diff & self.region(IMPLANT[device])
        self.gates = (self.conductor["poly"] & typed).merged()
        self.source_drain = typed - self.conductor["poly"]
        self.all_gates = (self.conductor["poly"] & self.diff).merged()
        self.all_source_drain = (self.diff - self.conductor["poly"]).merged()
        self.implants = {kind: self.region(spec) for kind, spec in IMPLANTS.items()}
        self.licon = self.region(LICON)

    def region(self, spec):
        index = self.layout.find_layer(*spec)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def labels(self, name):
        found = []
        for layer, (number, _) in CONDUCTORS.items():
            for purpose in LABEL_PURPOSES:
                index = self.layout.find_layer(number, purpose)
                if index is None:
                    continue
                shapes = self.cell.begin_shapes_rec(index)
                while not shapes.at_end():
                    shape = shapes.shape()
                    if shape.is_text() and shape.text.string == name:
                        text = shape.text.transformed(shapes.trans())
                        found.append((layer, f"{number}/{purpose}", text.x, text.y))
                    shapes.next()
        return found

    def trace(self, name):
        labels = self.labels(name)
        if not labels:
            raise Unrunnable(f"no label {name} on {'/'.join(CONDUCTORS)}")
        net = {layer: db.Region() for layer in CONDUCTORS}
        for layer, spec, x, y in labels:
            under = self.conductor[layer].interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)))
            if under.is_empty():
                raise Unrunnable(f"label {name} on {spec} at ({x * self.dbu:.3f}, {y * self.dbu:.3f}) "
                                 f"is on no {layer}")
            net[layer] += under

        # flood fill through the cuts until no conductor is added
        count = -1
        while count != sum(region.count() for region in net.values()):
            count = sum(region.count() for region in net.values())
            for spec, lower, upper in CUTS:
                vias = self.cut[spec].interacting(net[lower]) + self.cut[spec].interacting(net[upper])
                for layer in (lower, upper):
                    net[layer] = self.conductor[layer].interacting(net[layer] + vias)
        return net

    def fingers(self, region):
        return [Finger(polygon, self.source_drain, self.dbu) for polygon in region.each()]

    # poly other than the pair's cut to the row's band across, as dummies on diffusion or over field
    def dummies(self, nets, axis, low, high):
        bbox = self.cell.bbox()
        band = db.Box(bbox.left, low, bbox.right, high) if axis == "x" else db.Box(low, bbox.bottom, high, bbox.top)
        pieces = (self.conductor["poly"] - nets[0]["poly"] - nets[1]["poly"]) & db.Region(band)
        return [Dummy(polygon, self.dbu) for polygon in pieces.merged().each()]

    # the diffusion regions of a net, by device type, and the gates that have it on both sides
    def diffusion(self, name, net):
        contacts = self.licon.interacting(net["li1"]) & self.diff
        regions = self.all_source_drain.interacting(contacts)
        if regions.is_empty():
            raise Unrunnable(f"net {name} has no diffusion")
        sizes = {}
        for kind, implant in self.implants.items():
            typed = regions.interacting(implant)
            sizes[kind] = (typed.area() * self.dbu ** 2, typed.perimeter() * self.dbu)
        shorted = sum(1 for gate in self.all_gates.interacting(regions).each()
                      if regions.interacting(db.Region(gate)).count() > 1)
        return sizes, shorted

    def route(self, net):
        lengths = {}
        for layer, width in ROUTE_WIDTH.items():
            # poly over diffusion is gate, not route
            wire = net[layer] - self.diff if layer == "poly" else net[layer]
            lengths[layer] = wire.area() * self.dbu ** 2 / width
        return lengths


# CHECKS
def um(value):
    return f"{value:.3f}"


def check_count(pair, sides):
    counts = [len(fingers) for fingers in sides]
    return counts[0] == counts[1], f"{pair[0]} {counts[0]}, {pair[1]} {counts[1]} fingers"


def describe(fingers):
    sizes = sorted({finger.size() for finger in fingers}, key=str)
    words = []
    for axis, length, width, rectangle in sizes:
        shape = "" if rectangle else ", not a rectangle"
        along = f"length along {axis}" if axis else "no single length axis"
        words.append(f"L {um(length)} W {um(width)} um, {along}{shape}")
    return "; ".join(words)


def check_shape(pair, sides):
    everything = sides[0] + sides[1]
    sizes = {finger.size() for finger in everything}
    axis, _, _, rectangle = next(iter(sizes))
    good = len(sizes) == 1 and axis is not None and rectangle
    if len(sizes) == 1:
        return good, f"every finger {describe(everything)}"
    return good, f"{pair[0]} {describe(sides[0])} | {pair[1]} {describe(sides[1])}"


def check_centroid(pair, sides, dbu):
    points = []
    for fingers in sides:
        area = sum(finger.area for finger in fingers)
        points.append((sum(finger.area * finger.x for finger in fingers) * dbu / area,
                       sum(finger.area * finger.y for finger in fingers) * dbu / area))
    (ax, ay), (bx, by) = points
    dx, dy = abs(ax - bx), abs(ay - by)
    good = dx <= GRID + 1e-9 and dy <= GRID + 1e-9
    return good, (f"{pair[0]} ({um(ax)}, {um(ay)}) {pair[1]} ({um(bx)}, {um(by)}) um, "
                  f"offset dx {um(dx)} dy {um(dy)} um (tolerance {um(GRID)} um)")


def check_dummies(pair, sides, cell, nets):
    dbu = cell.dbu
    row = sides[0] + sides[1]
    axes = {finger.axis for finger in row}
    if len(axes) != 1 or None in axes:
        return False, "cannot run: the fingers have no common length axis"
    axis = axes.pop()
    low = max(finger.cross_span(axis)[0] for finger in row)
    high = min(finger.cross_span(axis)[1] for finger in row)
    if low >= high:
        return False, "cannot run: the fingers are not in one row"
    owner = {id(finger): name for name, fingers in zip(pair, sides) for finger in fingers}
    row.sort(key=lambda finger: finger.along(axis))
    names = ("left", "right") if axis == "x" else ("bottom", "top")

    # The row's pitch is its smallest centre spacing. A latch pair has no node that an A and a B
    # finger could share, so its row can be broken between them and the wider spacings say nothing.
    pitch = min(later.along(axis) - earlier.along(axis) for earlier, later in zip(row, row[1:])) * dbu

    # A dummy is the nearest other poly beyond each end finger, on diffusion or over field. It must cross
    # the whole row, have the fingers' L, and stand one pitch out, or up to FIELD_SPACE further over field,
    # at the same spacing at both ends.
    others = cell.dummies(nets, axis, low, high)
    good = True
    words = [f"row pitch {um(pitch)} um"]
    spacings = []
    for end, outward, name in ((row[0], -1, names[0]), (row[-1], 1, names[1])):
        start, stop = end.cross_span(axis)
        beyond = [other for other in others
                  if outward * (other.along(axis) - end.along(axis)) > 0
                  and other.cross_span(axis)[0] < stop and other.cross_span(axis)[1] > start]
        if not beyond:
            good = False
            words.append(f"{name}: no dummy beside the {owner[id(end)]} finger")
            continue
        dummy = min(beyond, key=lambda other: abs(other.along(axis) - end.along(axis)))
        spacing = abs(dummy.along(axis) - end.along(axis)) * dbu
        spacings.append(spacing)
        crosses = dummy.rectangle and dummy.cross_span(axis) == (low, high)
        fits = (pitch - GRID - 1e-9 <= spacing <= pitch + FIELD_SPACE + GRID + 1e-9 and crosses
                and abs(dummy.length(axis) - end.length) < 1e-6)
        good = good and fits
        short = "" if crosses else ", not across the row"
        words.append(f"{name}: dummy at {um(spacing)} um from the {owner[id(end)]} finger, "
                     f"L {um(dummy.length(axis))} um{short}")
    if len(spacings) == 2 and abs(spacings[0] - spacings[1]) > GRID + 1e-9:
        good = False
        words.append("the two ends differ")
    return good, "; ".join(words) + (f" (one pitch to {um(FIELD_SPACE)} um past it, tolerance {um(GRID)} um)")


def check_route(pair, routes):
    a, b = routes
    total_a, total_b = sum(a.values()), sum(b.values())
    tolerance = ROUTE_SHARE * max(total_a, total_b)
    worst = max(abs(a[layer] - b[layer]) for layer in ROUTE_WIDTH)
    layers = ", ".join(f"{layer} {a[layer]:.2f}/{b[layer]:.2f}" for layer in ROUTE_WIDTH)
    return worst <= tolerance + 1e-9, (f"{pair[0]} {um(total_a)} um, {pair[1]} {um(total_b)} um ({layers}), "
                                        f"worst layer differs by {um(worst)} um (tolerance {um(tolerance)} um)")


def check_pair(cell, pair):
    nets = trace_pair(cell, pair)
    regions = [cell.gates.interacting(net["poly"]) for net in nets]
    for name, region in zip(pair, regions):
        if region.is_empty():
            raise Unrunnable(f"net {name} has no {cell.device} gate")
    sides = [cell.fingers(region) for region in regions]
    return {
        "count": check_count(pair, sides),
        "shape": check_shape(pair, sides),
        "centroid": check_centroid(pair, sides, cell.dbu),
        "dummies": check_dummies(pair, sides, cell, nets),
        "route": check_route(pair, [cell.route(net) for net in nets]),
    }


def trace_pair(cell, pair):
    if pair[0] == pair[1]:
        raise Unrunnable(f"{pair[0]} is named twice")
    nets = [cell.trace(name) for name in pair]
    if any(not (nets[0][layer] & nets[1][layer]).is_empty() for layer in CONDUCTORS):
        raise Unrunnable(f"{pair[0]} and {pair[1]} are one net")
    return nets


# Drawn diffusion area and perimeter of two drain nets, for each device type, equal to the grid unit; and no
# gate with one of the nets on both sides, because Magic gives such a finger no source area.
def check_nodes(cell, pair):
    nets = trace_pair(cell, pair)
    (sizes_a, shorted_a), (sizes_b, shorted_b) = [cell.diffusion(name, net) for name, net in zip(pair, nets)]
    good = True
    words = []
    for kind in IMPLANTS:
        (area_a, perimeter_a), (area_b, perimeter_b) = sizes_a[kind], sizes_b[kind]
        if area_a == area_b == 0:
            continue
        same = (round(area_a / cell.dbu ** 2) == round(area_b / cell.dbu ** 2)
                and round(perimeter_a / cell.dbu) == round(perimeter_b / cell.dbu))
        good = good and same
        words.append(f"{kind} {pair[0]} {area_a:.4f} um2 {perimeter_a:.3f} um, "
                     f"{pair[1]} {area_b:.4f} um2 {perimeter_b:.3f} um")
    for name, shorted in zip(pair, (shorted_a, shorted_b)):
        if shorted:
            good = False
            words.append(f"{shorted} gate(s) with {name} on both sides")
    return {"diffusion": (good, "; ".join(words))}


def main():
    parser = argparse.ArgumentParser(prog="sa_symmetry.py",
                                     description="common-centroid and dummy check of a pair of gate nets")
    parser.add_argument("gds")
    parser.add_argument("--cell", default="ag_sense_amp")
    parser.add_argument("--pair", nargs=2, action="append", metavar=("A", "B"))
    parser.add_argument("--nodes", nargs=2, action="append", metavar=("A", "B"),
                        help="drain nets whose drawn diffusion must be equal")
    parser.add_argument("--device", choices=sorted(IMPLANT), default="nfet")
    args = parser.parse_args()
    pairs, nodes = args.pair, args.nodes
    if not pairs and not nodes:
        pairs, nodes = DEFAULT_PAIRS, DEFAULT_NODES

    try:
        cell = Cell(args.gds, args.cell, args.device)
    except Unrunnable as error:
        print(f"FAIL read: {error}")
        return 1

    failed = False
    for pair, run, checks in [(pair, check_pair, CHECKS) for pair in pairs or []] + \
            [(pair, check_nodes, NODE_CHECKS) for pair in nodes or []]:
        label = "/".join(pair)
        try:
            results = run(cell, pair)
        except Unrunnable as error:
            results = {check: (False, f"cannot run: {error}") for check in checks}
        for check in checks:
            good, text = results[check]
            failed = failed or not good
            print(f"{'PASS' if good else 'FAIL'} {check} {label}: {text}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
