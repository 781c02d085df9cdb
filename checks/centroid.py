# Common-centroid order check

import argparse
import difflib
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from layout import LAYERS, TEXTS, Cell, CheckError, box_um, check_cells, pairs, read_statement, split

DUMMY = "D"
TERMINALS = ("drain", "gate", "source")


class Sample:
    def __init__(self, name):
        self.name = name
        self.rows = []
        self.devices = {}
        self.bulk = None


# Read the stated rows, devices and bulk net of every cell
def statement(source, variable):
    tcl, value = read_statement(source, variable)
    return [(cell, text, tcl) for cell, text in pairs(tcl, value, "%s in %s" % (variable, source))]


def sample(tcl, cell, text, variable):
    what = "%s of %s" % (variable, cell)
    entry = dict(pairs(tcl, text, what))
    result = Sample(cell)
    for key in ("rows", "devices", "bulk"):
        if key not in entry:
            raise CheckError("%s has no %s" % (what, key))

    bulk = split(tcl, entry["bulk"], "bulk of %s" % what)
    if len(bulk) != 1:
        raise CheckError("bulk of %s is '%s', not one net" % (what, entry["bulk"]))
    result.bulk = bulk[0]

    for device, terminals in pairs(tcl, entry["devices"], "devices of %s" % what):
        if device == DUMMY:
            raise CheckError("devices of %s name a device %s, which is the dummy" % (what, DUMMY))
        nets = dict(pairs(tcl, terminals, "device %s of %s" % (device, what)))
        if sorted(nets) != sorted(TERMINALS):
            raise CheckError("device %s of %s states %s, not drain, gate and source"
                             % (device, what, " ".join(sorted(nets)) or "nothing"))
        for terminal, net in nets.items():
            if len(split(tcl, net, "net of %s" % device)) != 1:
                raise CheckError("%s of device %s of %s is '%s', not one net" % (terminal, device, what, net))
        result.devices[device] = nets
    if not result.devices:
        raise CheckError("%s states no device" % what)

    rows = split(tcl, entry["rows"], "rows of %s" % what)
    if not rows:
        raise CheckError("%s states no row" % what)
    for number, row in enumerate(rows, 1):
        units = split(tcl, row, "row %d of %s" % (number, what))
        if not units:
            raise CheckError("row %d of %s is empty" % (number, what))
        for unit in units:
            if unit != DUMMY and unit not in result.devices:
                raise CheckError("row %d of %s holds %s, which is no device" % (number, what, unit))
        result.rows.append(units)
    return result


class Unit:
    def __init__(self, box):
        self.box = box
        self.gates = []
        self.diffusions = []
        self.name = None


# Connect the kit's stack from diffusion and poly to Metal4, with the
# texts of each metal naming its nets
def extract(cell):
    layout = cell.layout

    # Create the missing layers empty before the extraction starts, since
    # a layer added to the layout later breaks the extraction
    indices = {}
    for name in ("activ", "gatpoly", "cont", "metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4"):
        indices[name] = cell.index(LAYERS[name])
        if indices[name] is None:
            indices[name] = layout.layer(*LAYERS[name])
    for metal, layer in TEXTS.items():
        indices[metal + "_text"] = cell.index(layer)
        if indices[metal + "_text"] is None:
            indices[metal + "_text"] = layout.layer(*layer)

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell.top, []))
    layers = {}
    for name, index in indices.items():
        if name.endswith("_text"):
            layers[name] = l2n.make_text_layer(index, name)
        else:
            layers[name] = l2n.make_polygon_layer(index, name)
    diffusion = layers["activ"] - layers["gatpoly"]
    l2n.register(diffusion, "diffusion")
    stack = [diffusion, layers["cont"], layers["metal1"], layers["via1"], layers["metal2"],
             layers["via2"], layers["metal3"], layers["via3"], layers["metal4"]]
    for layer in stack + [layers["gatpoly"]]:
        l2n.connect(layer)
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower, upper)
    l2n.connect(layers["gatpoly"], layers["cont"])
    for metal in TEXTS:
        l2n.connect(layers[metal], layers[metal + "_text"])
    l2n.extract_netlist()
    layers["diffusion"] = diffusion
    return l2n, layers


def net_name(l2n, layer, polygon):
    point = polygon.decompose_convex()[0].bbox().center()
    net = l2n.probe_net(layer, point)
    if net is None:
        return "?"
    return net.name or net.expanded_name()


# Find the units: every Activ island that holds a gate, with the net of
# each gate finger and each diffusion piece
def find_units(cell):
    activ = cell.region("activ")
    gatpoly = cell.region("gatpoly")
    gates = activ & gatpoly
    # Keep every layer alive while the netlist is probed: KLayout drops a
    # layer of the extraction once its last region object is gone
    l2n, layers = extract(cell)
    pieces = activ - gatpoly
    units = []
    for island in activ.each():
        region = db.Region(island)
        fingers = gates & region
        if fingers.is_empty():
            continue
        unit = Unit(island.bbox())
        unit.gates = [net_name(l2n, layers["gatpoly"], finger) for finger in fingers.each()]
        unit.diffusions = [net_name(l2n, layers["diffusion"], piece) for piece in (pieces & region).each()]
        units.append(unit)
    return units


# Name a unit by the device whose nets it has, D when every terminal is
# on the bulk net, or by its nets when it matches nothing
def name_unit(unit, sample):
    nets = set(unit.gates) | set(unit.diffusions)
    if nets == {sample.bulk}:
        return DUMMY
    matches = []
    for device, terminals in sample.devices.items():
        if set(unit.gates) == {terminals["gate"]} and set(unit.diffusions) == {terminals["drain"], terminals["source"]}:
            matches.append(device)
    if len(matches) == 1:
        return matches[0]
    if len(matches) > 1:
        raise CheckError("a unit matches devices %s alike" % " and ".join(matches))
    return None


# Sort units into rows from the top, a unit joining the row whose span
# in y it overlaps, then each row from left to right
def sort_rows(units):
    rows = []
    for unit in sorted(units, key=lambda u: -(u.box.bottom + u.box.top)):
        if rows and unit.box.top > rows[-1][1]:
            rows[-1][0].append(unit)
            rows[-1][1] = min(rows[-1][1], unit.box.bottom)
        else:
            rows.append([[unit], unit.box.bottom])
    return [sorted(row, key=lambda u: u.box.left + u.box.right) for row, _ in rows]


def describe(unit):
    return "gate %s, source and drain %s" % (" ".join(sorted(set(unit.gates))), " ".join(sorted(set(unit.diffusions))))


# Compare one found row with its statement, by position when the lengths
# agree and by alignment otherwise
def compare_row(number, found, stated):
    faults = []
    names = [unit.name or "?" for unit in found]
    if len(found) != len(stated):
        faults.append("row %d has %d units, stated %d (%s, stated %s)"
                      % (number, len(found), len(stated), " ".join(names), " ".join(stated)))
        matcher = difflib.SequenceMatcher(a=stated, b=names, autojunk=False)
        for operation, a0, a1, b0, b1 in matcher.get_opcodes():
            if operation in ("delete", "replace") and a1 - a0 > b1 - b0:
                for position in range(a0 + (b1 - b0), a1):
                    faults.append("row %d position %d: %s missing" % (number, position + 1, stated[position]))
            if operation in ("insert", "replace") and b1 - b0 > a1 - a0:
                for position in range(b0 + (a1 - a0), b1):
                    faults.append("row %d position %d: extra %s" % (number, position + 1, names[position]))
            if operation == "replace":
                for offset in range(min(a1 - a0, b1 - b0)):
                    faults.append("row %d position %d: %s, stated %s"
                                  % (number, b0 + offset + 1, names[b0 + offset], stated[a0 + offset]))
        return faults
    wrong = [i for i in range(len(stated)) if names[i] != stated[i]]
    if len(wrong) == 2 and names[wrong[0]] == stated[wrong[1]] and names[wrong[1]] == stated[wrong[0]]:
        faults.append("row %d positions %d and %d exchanged (%s %s, stated %s %s)"
                      % (number, wrong[0] + 1, wrong[1] + 1, names[wrong[0]], names[wrong[1]],
                         stated[wrong[0]], stated[wrong[1]]))
    else:
        for i in wrong:
            faults.append("row %d position %d: %s, stated %s" % (number, i + 1, names[i], stated[i]))
    return faults


def check_cell(folder, sample):
    cell = Cell(folder, sample.name)
    units = find_units(cell)
    if not units:
        raise CheckError("no MOS unit found")
    faults = []
    for unit in units:
        unit.name = name_unit(unit, sample)
    rows = sort_rows(units)

    # Name every unit that matches no device
    for number, row in enumerate(rows, 1):
        for position, unit in enumerate(row, 1):
            if unit.name is None:
                faults.append("row %d position %d %s matches no device (%s)"
                              % (number, position, box_um(unit.box), describe(unit)))

    # Count the units of each device
    for device in [DUMMY] + sorted(sample.devices):
        stated = sum(row.count(device) for row in sample.rows)
        found = sum(1 for unit in units if unit.name == device)
        if found != stated:
            faults.append("%s has %d units, stated %d" % (device, found, stated))

    # Compare the rows
    if len(rows) != len(sample.rows):
        faults.append("%d rows, stated %d" % (len(rows), len(sample.rows)))
    for number in range(1, max(len(rows), len(sample.rows)) + 1):
        found = rows[number - 1] if number <= len(rows) else []
        stated = sample.rows[number - 1] if number <= len(sample.rows) else []
        faults.extend(compare_row(number, found, stated))

    order = " / ".join(" ".join(unit.name or "?" for unit in row) for row in rows)
    return faults, "%d units in %d rows: %s" % (len(units), len(rows), order)


def main():
    parser = argparse.ArgumentParser(description="Check the unit order of common-centroid cells against their statement")
    parser.add_argument("--gds", required=True, help="folder of CELL.gds files")
    parser.add_argument("--source", required=True, help="Tcl file that states the cells")
    parser.add_argument("--variable", required=True, help="Tcl variable of the statement, cell and its rows and devices")
    parser.add_argument("cells", nargs="*", help="cells to check, default every stated cell")
    options = parser.parse_args()

    try:
        stated = statement(options.source, options.variable)
    except CheckError as error:
        print("FAIL statement: %s" % error)
        print("centroid: 0 cells checked, 1 failed")
        return 1

    # Check every stated cell, or the ones named
    entries = {cell: (text, tcl) for cell, text, tcl in stated}
    names = options.cells or [cell for cell, _, _ in stated]

    def judge(name, entry):
        text, tcl = entry
        return check_cell(options.gds, sample(tcl, name, text, options.variable))

    return check_cells("centroid", names, entries, judge, options.variable, options.source, found="found ")

if __name__ == "__main__":
    sys.exit(main())
