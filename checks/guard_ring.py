# Guard-ring check

import argparse
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from layout import Cell, CheckError, box_um, check_cells, contact_pitch, pairs, read_statement, split, um

KINDS = ("sub", "well")


# Read the stated ring kinds of every cell
def statement(source, variable):
    tcl, value = read_statement(source, variable)
    stated = []
    for cell, kinds in pairs(tcl, value, "%s in %s" % (variable, source)):
        kinds = split(tcl, kinds, "%s of %s" % (variable, cell))
        if not kinds:
            raise CheckError("%s states no ring for %s" % (variable, cell))
        for kind in kinds:
            if kind not in KINDS:
                raise CheckError("%s states a ring of kind '%s' for %s, not sub or well" % (variable, kind, cell))
        stated.append((cell, kinds))
    return stated


# Find whether a region holds a loop around the point
def loops_around(region, point):
    for polygon in region.each():
        for hole in range(polygon.holes()):
            if db.Polygon(list(polygon.each_point_hole(hole))).inside(point):
                return True
    return False


# Close the smallest opening that keeps the region from looping around
# the point: double the sizing until it loops, then bisect. The result is
# half the opening, or None when no sizing below the limit closes it.
def closing(region, point, limit):
    if loops_around(region, point):
        return 0
    high = 1
    while not loops_around(region.sized(high).sized(-high), point):
        high *= 2
        if high > limit:
            return None
    low = high // 2
    while high - low > 1:
        middle = (low + high) // 2
        if loops_around(region.sized(middle).sized(-middle), point):
            high = middle
        else:
            low = middle
    return high


# Walk the centre line of a rectangular frame and return the stretches
# between contacts as (length, point) in nm, longest first
def stretches(hull, hole, contacts):
    left = (hull.left + hole.left) / 2.0
    right = (hole.right + hull.right) / 2.0
    bottom = (hull.bottom + hole.bottom) / 2.0
    top = (hole.top + hull.top) / 2.0
    width = right - left
    height = top - bottom
    length = 2 * (width + height)

    # Map each contact onto the sides that it overlaps
    covered = []
    for c in contacts:
        if c.bottom < hole.bottom and c.top > hull.bottom:
            a, b = max(c.left, left), min(c.right, right)
            if a < b:
                covered.append((a - left, b - left))
        if c.left < hull.right and c.right > hole.right:
            a, b = max(c.bottom, bottom), min(c.top, top)
            if a < b:
                covered.append((width + a - bottom, width + b - bottom))
        if c.bottom < hull.top and c.top > hole.top:
            a, b = max(c.left, left), min(c.right, right)
            if a < b:
                covered.append((width + height + right - b, width + height + right - a))
        if c.left < hole.left and c.right > hull.left:
            a, b = max(c.bottom, bottom), min(c.top, top)
            if a < b:
                covered.append((2 * width + height + top - b, 2 * width + height + top - a))

    # Locate a distance along the centre line
    def locate(s):
        s %= length
        if s < width:
            return (left + s, bottom)
        if s < width + height:
            return (right, bottom + s - width)
        if s < 2 * width + height:
            return (right - (s - width - height), top)
        return (left, top - (s - 2 * width - height))

    if not covered:
        return [(length, locate(0))]
    covered.sort()
    merged = [list(covered[0])]
    for a, b in covered[1:]:
        if a <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], b)
        else:
            merged.append([a, b])
    gaps = []
    for i, (a, b) in enumerate(merged):
        following = merged[(i + 1) % len(merged)][0] + (length if i == len(merged) - 1 else 0)
        if following > b:
            gaps.append((following - b, locate((b + following) / 2.0)))
    gaps.sort(key=lambda gap: -gap[0])
    return gaps


class Ring:
    def __init__(self, kind, region):
        self.kind = kind
        self.region = region
        self.box = region.bbox()
        self.faults = []
        self.stretch = None
        self.contacts = 0


# Find the rings of one kind: every tap island with a hole, and every
# island whose bounding box holds a gate, which is an open ring
def find_rings(kind, tap, gates):
    rings = []
    for polygon in tap.each():
        island = db.Region(polygon)
        if polygon.holes() > 0 or not gates.inside(db.Region(polygon.bbox())).is_empty():
            rings.append(Ring(kind, island))
    return rings


# Judge one ring: tap and Metal1 closed, contacts along the whole loop
def judge(ring, gates, metal1, cont, pitch):
    box = ring.box
    limit = min(box.width(), box.height())
    inside = gates.inside(db.Region(box))
    if not inside.is_empty():
        point = inside.bbox().center()
    else:
        point = box.center()

    # Close the tap if it is open, so that its frame can be walked
    half = closing(ring.region, point, limit)
    if half is None:
        ring.faults.append("tap does not loop around %s" % box_um(inside.bbox() if not inside.is_empty() else box))
        return
    frame = ring.region
    if half > 0:
        ring.faults.append("tap open by %s um" % um(2 * half))
        frame = ring.region.sized(half).sized(-half)
    polygons = list(frame.each())
    if len(polygons) != 1 or polygons[0].holes() != 1:
        ring.faults.append("tap is not a frame with one hole")
        return
    polygon = polygons[0]
    hull = polygon.bbox()
    hole = db.Polygon(list(polygon.each_point_hole(0)))
    if polygon.num_points_hull() != 4 or hole.num_points() != 4:
        ring.faults.append("tap is not a rectangular frame (%d hull and %d hole points)"
                           % (polygon.num_points_hull(), hole.num_points()))
        return
    hole = hole.bbox()

    # Check the Metal1 loop over the tap
    over = metal1 & frame
    if over.is_empty():
        ring.faults.append("no Metal1 on the tap")
    else:
        half = closing(over, hole.center(), limit)
        if half is None:
            ring.faults.append("Metal1 does not loop around the ring")
        elif half > 0:
            ring.faults.append("Metal1 open by %s um" % um(2 * half))

    # Measure the stretches between contacts that join tap and Metal1
    contacts = [p.bbox() for p in cont.inside(ring.region & metal1).each()]
    gaps = stretches(hull, hole, contacts)
    ring.contacts = len(contacts)
    if gaps:
        length, (x, y) = gaps[0]
        ring.stretch = length
        if length > pitch:
            ring.faults.append("uncontacted stretch of %s um at (%s %s) over the limit %s um"
                               % (um(length), um(x), um(y), um(pitch)))
    else:
        ring.stretch = 0


def check_cell(folder, name, kinds, pitch):
    cell = Cell(folder, name)
    activ = cell.region("activ")
    gatpoly = cell.region("gatpoly")
    psd = cell.region("psd")
    nwell = cell.region("nwell")
    metal1 = cell.region("metal1")
    cont = cell.region("cont")
    gates = gatpoly & activ

    # Derive the taps as the kit's LVS deck does
    taps = {
        "sub": ((activ & psd) - nwell - gatpoly).merged(),
        "well": ((activ & nwell) - psd - gatpoly).merged(),
    }

    faults = []
    rings = []
    for kind in KINDS:
        found = find_rings(kind, taps[kind], gates)
        found.sort(key=lambda ring: (ring.box.left, ring.box.bottom))
        stated = kinds.count(kind)
        if len(found) != stated:
            faults.append("found %d %s rings, stated %d" % (len(found), kind, stated))
        rings.extend(found)
    for ring in rings:
        judge(ring, gates, metal1, cont, pitch)
        if ring.faults:
            faults.append("%s ring %s: %s" % (ring.kind, box_um(ring.box), ", ".join(ring.faults)))

    counts = ", ".join("%d %s" % (sum(1 for r in rings if r.kind == kind), kind) for kind in KINDS)
    figures = "rings %s" % counts
    longest = max((ring.stretch for ring in rings if ring.stretch is not None), default=None)
    if longest is not None:
        figures += ", longest uncontacted stretch %s um (limit %s um)" % (um(longest), um(pitch))
    return faults, figures


def main():
    parser = argparse.ArgumentParser(description="Check the guard rings of sample cells against their statement")
    parser.add_argument("--gds", required=True, help="folder of CELL.gds files")
    parser.add_argument("--source", required=True, help="Tcl file that states the rings")
    parser.add_argument("--variable", required=True, help="Tcl variable of the statement, cell and ring kinds")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    parser.add_argument("cells", nargs="*", help="cells to check, default every stated cell")
    options = parser.parse_args()

    try:
        width, space = contact_pitch(options.pdk_root)
    except CheckError as error:
        print("FAIL kit: %s" % error)
        print("guard_ring: 0 cells checked, 1 failed")
        return 1
    try:
        stated = statement(options.source, options.variable)
    except CheckError as error:
        print("FAIL statement: %s" % error)
        print("guard_ring: 0 cells checked, 1 failed")
        return 1

    # Check every stated cell, or the ones named
    names = options.cells or [cell for cell, _ in stated]

    def judge(name, kinds):
        return check_cell(options.gds, name, kinds, width + space)

    return check_cells("guard_ring", names, dict(stated), judge, options.variable, options.source)

if __name__ == "__main__":
    sys.exit(main())
