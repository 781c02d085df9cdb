# Synthetic cells of the layout checks

import os
import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)

CONT_SIZE = 160
ENCLOSURE = 70
RING_WIDTH = CONT_SIZE + 2 * ENCLOSURE
PITCH = 340


class Writer:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.name = name
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.Box(x0, y0, x1, y1))

    def region(self, layer, region):
        self.cell.shapes(self.layout.layer(*layer)).insert(region)

    def text(self, layer, string, x, y):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.Text(string, x, y))

    def write(self, folder):
        self.layout.write(os.path.join(folder, self.name + ".gds"))


# Place contacts along the centre line of a ring, one on every corner.
# A side without a list of edge-to-edge gaps gets the regular pitch; a
# list runs from the side's first corner to the next.
def ring_contacts(width, height, gaps_by_side):
    positions = []
    start = 0
    for side, length in enumerate([width, height, width, height]):
        gaps = gaps_by_side.get(side)
        if gaps is None:
            count = length // PITCH
            if count * PITCH != length:
                raise ValueError("side of %d nm is not a whole number of pitches" % length)
            gaps = [PITCH - CONT_SIZE] * count
        if sum(gaps) + len(gaps) * CONT_SIZE != length:
            raise ValueError("gaps %s do not fill a side of %d nm" % (gaps, length))
        centre = start
        for gap in gaps:
            positions.append(centre)
            centre += CONT_SIZE + gap
        start += length
    return positions


def locate(s, width, height):
    if s < width:
        return s, 0
    if s < width + height:
        return width, s - width
    if s < 2 * width + height:
        return width - (s - width - height), height
    return 0, height - (s - 2 * width - height)


# Draw a tap ring around an origin at (x, y) with its centre line width by
# height; open cuts a side, metal_open cuts only the Metal1
def ring(writer, kind, x, y, width, height, gaps=None, open_side=None, metal_open_side=None, corner=True):
    outer = db.Box(x - RING_WIDTH // 2, y - RING_WIDTH // 2, x + width + RING_WIDTH // 2, y + height + RING_WIDTH // 2)
    inner = db.Box(x + RING_WIDTH // 2, y + RING_WIDTH // 2, x + width - RING_WIDTH // 2, y + height - RING_WIDTH // 2)
    frame = db.Region(outer) - db.Region(inner)
    metal = frame.dup()

    # Cut one side by a contact pitch at its middle
    def cut(side):
        middle_x = x + width // 2
        middle_y = y + height // 2
        if side == 0:
            return db.Region(db.Box(middle_x - PITCH // 2, outer.bottom, middle_x + PITCH // 2, inner.bottom))
        if side == 1:
            return db.Region(db.Box(inner.right, middle_y - PITCH // 2, outer.right, middle_y + PITCH // 2))
        raise ValueError(side)

    if open_side is not None:
        frame -= cut(open_side)
        metal -= cut(open_side)
    if metal_open_side is not None:
        metal -= cut(metal_open_side)
    writer.region(ACTIV, frame)
    writer.region(METAL1, metal)
    if kind == "sub":
        writer.region(PSD, frame.sized(30))
    else:
        writer.box(NWELL, outer.left - 310, outer.bottom - 310, outer.right + 310, outer.top + 310)

    # Keep only contacts inside the tap and its Metal1
    keep = frame & metal
    for s in ring_contacts(width, height, gaps or {}):
        if s == 0 and not corner:
            continue
        cx, cy = locate(s, width, height)
        square = db.Region(db.Box(x + cx - CONT_SIZE // 2, y + cy - CONT_SIZE // 2, x + cx + CONT_SIZE // 2, y + cy + CONT_SIZE // 2))
        if (square - keep).is_empty():
            writer.region(CONT, square)
    writer.text(METAL1_TEXT, "VSS" if kind == "sub" else "VDD", x, y)


# Draw one MOS unit: an Activ island with its gate fingers, source and
# drain contacted on Metal1, every net labelled. Diffusions alternate
# between the left and the right net; gates names each finger's gate net.
def unit(writer, kind, x, y, gate, left, right, fingers=1, gates=None):
    gates = gates or [gate] * fingers
    width = 500 + fingers * 700
    writer.box(ACTIV, x, y, x + width, y + 2000)
    for finger in range(fingers):
        g = x + 500 + finger * 700
        writer.box(GATPOLY, g, y - 180, g + 200, y + 2500)
        writer.box(GATPOLY, g - 80, y + 2260, g + 280, y + 2620)
        writer.box(CONT, g + 20, y + 2360, g + 180, y + 2520)
        writer.box(METAL1, g - 80, y + 2290, g + 280, y + 2590)
        writer.text(METAL1_TEXT, gates[finger], g + 100, y + 2440)
    for piece in range(fingers + 1):
        d = x + piece * 700
        net = left if piece % 2 == 0 else right
        writer.box(CONT, d + 170, y + 920, d + 330, y + 1080)
        writer.box(METAL1, d + 100, y + 850, d + 400, y + 1150)
        writer.text(METAL1_TEXT, net, d + 250, y + 1000)
    if kind == "pmos":
        writer.box(PSD, x - 300, y - 300, x + width + 300, y + 2300)
        writer.box(NWELL, x - 310, y - 310, x + width + 310, y + 2310)


# Device nets of the synthetic pair and mirror
PAIR = {"A": ("GA", "S", "DA"), "B": ("GB", "S", "DB")}
MIRROR = {"A": ("G", "VSS", "G"), "B": ("G", "VSS", "DB")}


# Draw rows of units from the top, each unit's nets from its device, with
# source and drain swapped on every other unit
def centroid(name, rows, devices, folder, overrides=None, fingers=1, gates=None):
    writer = Writer(name)
    overrides = overrides or {}
    for number, row in enumerate(rows):
        y = -number * 4000
        for position, device in enumerate(row):
            if device is None:
                continue
            if device == "D":
                nets = ("VSS", "VSS", "VSS")
            else:
                nets = devices[device]
            nets = overrides.get((number, position), nets)
            gate, source, drain = nets
            if position % 2:
                source, drain = drain, source
            unit(writer, "nmos", position * (1300 + fingers * 700), y, gate, source, drain, fingers,
                 gates.get((number, position)) if gates else None)
    writer.write(folder)


def device(writer, kind, x, y):
    unit(writer, kind, x, y, "G", "S", "D")


def rings(folder):
    # Clean ring and the contact stretch past, at and inside the limit
    w = Writer("ring_clean")
    device(w, "nmos", 0, 0)
    ring(w, "sub", -1020, -1020, 3400, 4760)
    w.write(folder)
    for name, gap in (("stretch_over", 345), ("stretch_at", 340), ("stretch_under", 335)):
        w = Writer(name)
        device(w, "nmos", 0, 0)
        ring(w, "sub", -1020, -1020, 3400, 4760, gaps={0: [200, 200, 200, gap] + [200] * 4 + [560 - gap]})
        w.write(folder)

    # Longest of two stretches, in both orders along the ring
    for name, gaps in (("worst_first", [520] + [200] * 6 + [400]), ("worst_second", [400] + [200] * 6 + [520])):
        w = Writer(name)
        device(w, "nmos", 0, 0)
        ring(w, "sub", -1020, -1020, 3400, 4760, gaps={0: gaps})
        w.write(folder)

    # Contact left out at the lower left corner
    w = Writer("corner_missing")
    device(w, "nmos", 0, 0)
    ring(w, "sub", -1020, -1020, 3400, 4760, corner=False)
    w.write(folder)

    # Tap, contacts and Metal1 open by one contact pitch, and Metal1 alone
    w = Writer("ring_open")
    device(w, "nmos", 0, 0)
    ring(w, "sub", -1020, -1020, 3400, 4760, open_side=1)
    w.write(folder)
    w = Writer("metal_open")
    device(w, "nmos", 0, 0)
    ring(w, "sub", -1020, -1020, 3400, 4760, metal_open_side=0)
    w.write(folder)

    # Two rings side by side, the bad one second and first
    for name, bad in (("second_bad", 1), ("first_bad", 0)):
        w = Writer(name)
        for index, kind in enumerate(("sub", "well")):
            x = index * 6000
            device(w, "pmos" if kind == "well" else "nmos", x, 0)
            gaps = {0: [180] * 4 + [520] + [180] * 4} if index == bad else None
            ring(w, kind, x - 1020, -1020, 3400, 4760, gaps=gaps)
        w.write(folder)

    # A ring with a bump on its outer edge
    w = Writer("ring_notched")
    device(w, "nmos", 0, 0)
    ring(w, "sub", -1020, -1020, 3400, 4760)
    w.box(ACTIV, 2530, 1000, 2830, 1500)
    w.box(PSD, 2500, 970, 2860, 1530)
    w.write(folder)

    # A device without its ring, and a file that holds another cell
    w = Writer("no_ring")
    device(w, "nmos", 0, 0)
    w.write(folder)
    w = Writer("other_name")
    device(w, "nmos", 0, 0)
    ring(w, "sub", -1020, -1020, 3400, 4760)
    w.layout.write(os.path.join(folder, "renamed.gds"))
    with open(os.path.join(folder, "broken.gds"), "w") as channel:
        channel.write("not a GDS stream\n")


def centroids(folder):
    pair = [["D", "A", "B", "B", "A", "D"], ["D", "B", "A", "A", "B", "D"]]
    centroid("pair_clean", pair, PAIR, folder)

    # Exchanged neighbours in the first and in the second row
    centroid("pair_exchanged", [["D", "B", "A", "B", "A", "D"], pair[1]], PAIR, folder)
    centroid("pair_exchanged_row2", [pair[0], ["D", "A", "B", "A", "B", "D"]], PAIR, folder)

    # Dummy left out at the right and at the left end of the first row
    centroid("pair_dummy_right", [pair[0][:-1], pair[1]], PAIR, folder)
    centroid("pair_dummy_left", [[None] + pair[0][1:], pair[1]], PAIR, folder)

    # One device with a unit too many, each way
    centroid("pair_more_a", [["D", "A", "A", "B", "A", "D"], pair[1]], PAIR, folder)
    centroid("pair_more_b", [["D", "B", "B", "B", "A", "D"], pair[1]], PAIR, folder)

    # A unit on a net of no device, and a dummy with a live gate
    centroid("pair_stranger", pair, PAIR, folder, {(1, 3): ("GX", "S", "DA")})
    centroid("pair_live_dummy", pair, PAIR, folder, {(0, 5): ("GA", "VSS", "VSS")})

    # A row one unit long
    centroid("pair_long_row", [pair[0], pair[1] + ["D"]], PAIR, folder)

    # Units of two fingers, clean and with one finger on a foreign gate
    centroid("pair_fingers", pair, PAIR, folder, fingers=2)
    centroid("pair_finger_stranger", pair, PAIR, folder, fingers=2, gates={(0, 1): ["GA", "GB"]})

    # Diode-connected mirror
    mirror = [["D", "B", "B", "A", "B", "B", "D"], ["D", "B", "B", "A", "B", "B", "D"]]
    centroid("mirror_clean", mirror, MIRROR, folder)
    centroid("mirror_exchanged", [["D", "B", "A", "B", "B", "B", "D"], mirror[1]], MIRROR, folder)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_cases.py FOLDER")
    os.makedirs(sys.argv[1], exist_ok=True)
    rings(sys.argv[1])
    centroids(sys.argv[1])
    print("make_cases: wrote %d cells in %s" % (len(os.listdir(sys.argv[1])), sys.argv[1]))
