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

# TOLERANCES
# A row drawn symmetric before the 5 nm snap can land each finger centre half a step off, in opposite
# directions for the two sides, so centroids and dummy pitch are allowed one full step. Finger sizes
# get no tolerance because every finger of a pair comes from the same drawing procedure.
GRID = 0.005  # um
# A mirrored route gives equal figures. A strap drawn over one side's fingers only comes out at least
# a finger pitch shorter, which is several percent of any gate route in the cell.
ROUTE_SHARE = 0.01  # of the longer route, on every layer

CHECKS = ("count", "shape", "centroid", "dummies", "route")
DEFAULT_PAIRS = [["INP", "INN"], ["OUTP", "OUTN"]]


class Unrunnable(Exception):
    pass


class Finger:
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

    def along(self, axis):
        return self.x if axis == "x" else self.y

    def cross_span(self, axis):
        if axis == "x":
            return self.box.bottom, self.box.top
        return self.box.left, self.box.right

    def size(self):
        return (self.axis, round(self.length, 6), round(self.width, 6), self.rectangle)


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


def check_dummies(pair, sides, others, dbu):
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

    good = True
    words = [f"row pitch {um(pitch)} um"]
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
        fits = (abs(spacing - pitch) <= GRID + 1e-9 and dummy.axis == axis
                and abs(dummy.length - end.length) < 1e-6)
        good = good and fits
        turned = "" if dummy.axis == axis else f", length along {dummy.axis}"
        words.append(f"{name}: dummy at {um(spacing)} um from the {owner[id(end)]} finger, "
                     f"L {um(dummy.length)} um{turned}")
    return good, "; ".join(words) + f" (tolerance {um(GRID)} um)"


def check_route(pair, routes):
    a, b = routes
    total_a, total_b = sum(a.values()), sum(b.values())
    tolerance = ROUTE_SHARE * max(total_a, total_b)
    worst = max(abs(a[layer] - b[layer]) for layer in ROUTE_WIDTH)
    layers = ", ".join(f"{layer} {a[layer]:.2f}/{b[layer]:.2f}" for layer in ROUTE_WIDTH)
    return worst <= tolerance + 1e-9, (f"{pair[0]} {um(total_a)} um, {pair[1]} {um(total_b)} um ({layers}), "
                                        f"worst layer differs by {um(worst)} um (tolerance {um(tolerance)} um)")


def check_pair(cell, pair):
    if pair[0] == pair[1]:
        raise Unrunnable(f"{pair[0]} is named twice")
    nets = [cell.trace(name) for name in pair]
    if any(not (nets[0][layer] & nets[1][layer]).is_empty() for layer in CONDUCTORS):
        raise Unrunnable(f"{pair[0]} and {pair[1]} are one net")
    regions = [cell.gates.interacting(net["poly"]) for net in nets]
    for name, region in zip(pair, regions):
        if region.is_empty():
            raise Unrunnable(f"net {name} has no {cell.device} gate")
    sides = [cell.fingers(region) for region in regions]
    others = cell.fingers(cell.gates.not_interacting(nets[0]["poly"] + nets[1]["poly"]))
    return {
        "count": check_count(pair, sides),
        "shape": check_shape(pair, sides),
        "centroid": check_centroid(pair, sides, cell.dbu),
        "dummies": check_dummies(pair, sides, others, cell.dbu),
        "route": check_route(pair, [cell.route(net) for net in nets]),
    }


def main():
    parser = argparse.ArgumentParser(prog="sa_symmetry.py",
                                     description="common-centroid and dummy check of a pair of gate nets")
    parser.add_argument("gds")
    parser.add_argument("--cell", default="ag_sense_amp")
    parser.add_argument("--pair", nargs=2, action="append", metavar=("A", "B"))
    parser.add_argument("--device", choices=sorted(IMPLANT), default="nfet")
    args = parser.parse_args()

    try:
        cell = Cell(args.gds, args.cell, args.device)
    except Unrunnable as error:
        print(f"FAIL read: {error}")
        return 1

    failed = False
    for pair in args.pair or DEFAULT_PAIRS:
        label = "/".join(pair)
        try:
            results = check_pair(cell, pair)
        except Unrunnable as error:
            results = {check: (False, f"cannot run: {error}") for check in CHECKS}
        for check in CHECKS:
            good, text = results[check]
            failed = failed or not good
            print(f"{'PASS' if good else 'FAIL'} {check} {label}: {text}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
