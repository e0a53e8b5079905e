import os
import sys

import klayout.db as db

POLY, LICON, LI1, MCON, MET1, VIA, MET2 = (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
DIFF, NSDM = (65, 20), (93, 44)
L, W, PITCH = 0.15, 1.00, 0.60  # um


def nm(value):
    return int(round(value * 1000))


class Row:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def rect(self, spec, x1, y1, x2, y2):
        index = self.layout.layer(*spec)
        self.cell.shapes(index).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

    def square(self, spec, x, y, half):
        self.rect(spec, x - half, y - half, x + half, y + half)

    def label(self, name, spec, x, y):
        number, _ = spec
        self.cell.shapes(self.layout.layer(number, 5)).insert(db.Text(name, nm(x), nm(y)))
        self.square((number, 16), x, y, 0.1)


# A row of fingers along x (INP above the diffusion, INN mirrored below it, dummies unconnected).
# roles: one slot a pitch wide per letter, A for INP, B for INN, D for a dummy, | for a break in the
# diffusion, F for a dummy over field moved FIELD um outwards; shift: x offset (um) of the fingers of a
# role; extra: um added to the INN strap; notch: slot of a finger drawn at half width; short: a met1 bar
# joining the two straps.
def draw(row, roles, shift=None, extra=0.0, notch=None, labels=True, short=False, field=0.075):
    shift = shift or {}
    left = -0.40
    right = (len(roles) - 1) * PITCH + L + 0.40
    diffusion = db.Region()
    start = 0
    for k in range(len(roles) + 1):
        if k == len(roles) or roles[k] in "|F":
            if k > start:
                diffusion.insert(db.Box(nm(start * PITCH - 0.40), 0, nm((k - 1) * PITCH + L + 0.40), nm(W)))
            start = k + 1
    if notch is not None:
        x = notch * PITCH + shift.get(roles[notch], 0.0)
        diffusion -= db.Region(db.Box(nm(x), nm(W / 2), nm(x + L), nm(W)))
    row.cell.shapes(row.layout.layer(*DIFF)).insert(diffusion)
    row.rect(NSDM, left - 0.125, -0.125, right + 0.125, W + 0.125)

    pair = [k for k, role in enumerate(roles) if role in "AB"]
    strap = (pair[0] * PITCH + L / 2 - 0.20, pair[-1] * PITCH + L / 2 + 0.20)
    for k, role in enumerate(roles):
        x = k * PITCH + shift.get(role, 0.0)
        centre = x + L / 2
        if role == "|":
            continue
        if role == "F":
            x += field if 2 * k > len(roles) else -field
        if role in "DF":
            row.rect(POLY, x, -0.13, x + L, W + 0.13)
            continue
        side = 1 if role == "A" else -1
        base = W if side > 0 else 0.0
        pad = base + side * 0.485
        row.rect(POLY, x, base - side * (W + 0.13), x + L, base + side * 0.35)
        row.rect(POLY, centre - 0.135, base + side * 0.35, centre + 0.135, base + side * 0.62)
        row.square(LICON, centre, pad, 0.085)
        row.rect(LI1, centre - 0.125, base + side * 0.36, centre + 0.125, base + side * 0.61)
        row.square(MCON, centre, pad, 0.085)

    # straps, vias and met2 pins
    middle = (strap[0] + strap[1]) / 2
    for role, name in (("A", "INP"), ("B", "INN")):
        side = 1 if role == "A" else -1
        base = W if side > 0 else 0.0
        stretch = extra if role == "B" else 0.0
        row.rect(MET1, strap[0], base + side * 0.345, strap[1] + stretch, base + side * 0.625)
        row.square(VIA, middle, base + side * 0.485, 0.075)
        row.rect(MET2, middle - 0.15, base + side * 0.33, middle + 0.15, base + side * 1.20)
        if labels:
            row.label(name, MET2, middle, base + side * 1.00)
    if short:
        row.rect(MET1, strap[0] - 0.30, -0.625, strap[0] + 0.10, W + 0.625)

    # a VSS rail with no gate on it
    row.rect(MET1, left, -2.00, right, -1.72)
    if labels:
        row.label("VSS", MET1, middle, -1.86)


# Islands of contacted diffusion columns along x, each column labelled on li1 with its net; ISLANDS holds
# the nets of each island's columns, with a gate between neighbours. Island ends reach 0.14 um past their
# columns, so an end region is as large as a shared one. loose: a labelled li1 bar on no diffusion.
def drains(folder, name, islands, loose=None):
    layout = db.Layout()
    layout.dbu = 0.001
    row = Row(layout, layout.create_cell("ag_sense_amp"))
    pitch = 0.28 + L
    x = 0.0
    for island in islands:
        nets = island.split()
        end = x + 0.28 + (len(nets) - 1) * pitch
        row.rect(DIFF, x, 0, end, W)
        for k, net in enumerate(nets):
            column = x + 0.14 + k * pitch
            row.square(LICON, column, W / 2, 0.085)
            row.rect(LI1, column - 0.085, 0.10, column + 0.085, W - 0.10)
            row.label(net, LI1, column, W / 2)
            if k:
                row.rect(POLY, column - 0.14 - L, -0.13, column - 0.14, W + 0.13)
        x = end + 0.50
    row.rect(NSDM, -0.125, -0.125, x - 0.375, W + 0.125)
    if loose:
        row.rect(LI1, x, 0.10, x + 0.17, W - 0.10)
        row.label(loose, LI1, x + 0.085, W / 2)
    layout.write(os.path.join(folder, name + ".gds"))


def write(folder, name, roles="DABBAD", rotate=False, **options):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ag_sense_amp")
    if rotate:
        inner = layout.create_cell("ag_sense_row")
        draw(Row(layout, inner), list(roles), **options)
        top.insert(db.CellInstArray(inner.cell_index(), db.Trans(db.Trans.R90, db.Vector(5000, 2000))))
    else:
        draw(Row(layout, top), list(roles), **options)
    path = os.path.join(folder, name + ".gds")
    layout.write(path)
    return path


def main():
    folder = sys.argv[1]
    clean = write(folder, "clean")
    write(folder, "rotated", rotate=True)
    write(folder, "centroid_at", shift={"B": 0.005})
    write(folder, "centroid_over", shift={"B": 0.006})
    write(folder, "dummy_left", roles="ABBAD")
    write(folder, "dummy_right", roles="DABBA")
    write(folder, "broken", roles="DA|BB|AD")
    write(folder, "dummy_far", roles="D|ABBA|D")
    write(folder, "a3b2", roles="DABBAAD")
    write(folder, "b3a2", roles="DABBABD")
    write(folder, "route", extra=1.0)
    write(folder, "half_width", notch=1)
    write(folder, "nolabels", labels=False)
    write(folder, "shorted", short=True)
    write(folder, "field", roles="FABBAF")
    write(folder, "field_at", roles="FABBAF", field=0.080)
    write(folder, "field_over", roles="FABBAF", field=0.081)
    write(folder, "field_left", roles="FABBAD")
    write(folder, "field_right", roles="DABBAF")

    drains(folder, "nodes", ["X1 T X2", "X2 T X1"], loose="X3")
    drains(folder, "nodes_x1_more", ["X1 T X2", "X2 T X1 T X1"])
    drains(folder, "nodes_x2_more", ["X1 T X2 T X2", "X2 T X1"])
    drains(folder, "nodes_shared", ["X1 T X2 X2 T X1"])

    with open(clean, "rb") as source:
        data = source.read()
    with open(os.path.join(folder, "truncated.gds"), "wb") as sink:
        sink.write(data[: len(data) // 2])
    with open(os.path.join(folder, "garbled.gds"), "wb") as sink:
        sink.write(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)


if __name__ == "__main__":
    main()
