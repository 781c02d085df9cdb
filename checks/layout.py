# Shared reading of the own layout checks

import json
import os
import re
import sys
import tkinter

import klayout.db as db

# Take the GDS layers from the kit's layer map, as Magic's GDS output
# style writes them
LAYERS = {
    "activ": (1, 0),
    "gatpoly": (5, 0),
    "cont": (6, 0),
    "nsd": (7, 0),
    "psd": (14, 0),
    "nwell": (31, 0),
    "metal1": (8, 0),
    "via1": (19, 0),
    "metal2": (10, 0),
    "via2": (29, 0),
    "metal3": (30, 0),
    "via3": (49, 0),
    "metal4": (50, 0),
}

# Read net labels from the texts on purpose 25 of each metal. Magic
# writes only the pin boxes, without text, on purpose 2.
TEXTS = {
    "metal1": (8, 25),
    "metal2": (10, 25),
    "metal3": (30, 25),
    "metal4": (50, 25),
}

KIT = "ihp-sg13g2"


class CheckError(Exception):
    pass


def um(value):
    return "%.3f" % (value / 1000.0)


def box_um(box):
    return "(%s %s %s %s)" % (um(box.left), um(box.bottom), um(box.right), um(box.top))


# Source a Tcl file and return its interpreter and the variable's value
def read_statement(source, variable):
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", variable):
        raise CheckError("'%s' is not a plain Tcl variable name" % variable)
    if not os.path.isfile(source):
        raise CheckError("no file %s" % source)
    tcl = tkinter.Tcl()
    try:
        tcl.call("source", source)
    except tkinter.TclError as error:
        raise CheckError("%s does not source: %s" % (source, error))
    try:
        value = tcl.eval("set ::%s" % variable)
    except tkinter.TclError:
        raise CheckError("%s sets no variable %s" % (source, variable))
    return tcl, value


# Split a Tcl list
def split(tcl, value, what):
    try:
        return [str(item) for item in tcl.splitlist(value)]
    except tkinter.TclError as error:
        raise CheckError("%s is not a Tcl list: %s" % (what, error))


# Split a Tcl dictionary into key and value pairs, in order, keys unique
def pairs(tcl, value, what):
    items = split(tcl, value, what)
    if len(items) % 2:
        raise CheckError("%s has %d elements, not key and value pairs" % (what, len(items)))
    keys = items[0::2]
    for key in keys:
        if keys.count(key) > 1:
            raise CheckError("%s names %s twice" % (what, key))
    return list(zip(keys, items[1::2]))


# Read Cont width and Cont space in nm from the kit's DRC rule values
def contact_pitch(pdk_root):
    path = os.path.join(pdk_root, KIT, "libs.tech", "klayout", "tech", "drc", "rule_decks", "sg13g2_tech_default.json")
    try:
        with open(path) as channel:
            rules = json.load(channel)["drc_rules"]
        width = float(rules["Cnt_a"])
        space = float(rules["Cnt_b"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CheckError("cannot read Cnt.a and Cnt.b from the kit's DRC rule values %s: %s" % (path, error))
    if width <= 0 or space <= 0:
        raise CheckError("the kit's DRC rule values give Cnt.a %g and Cnt.b %g um" % (width, space))
    return int(round(width * 1000)), int(round(space * 1000))


# Read one cell from FOLDER/CELL.gds and give its layers as flat regions
class Cell:

    def __init__(self, folder, name):
        self.name = name
        self.path = os.path.join(folder, name + ".gds")
        if not os.path.isfile(self.path):
            raise CheckError("no GDS %s" % self.path)
        self.layout = db.Layout()
        try:
            self.layout.read(self.path)
        except RuntimeError as error:
            raise CheckError("cannot read %s: %s" % (self.path, error))
        if abs(self.layout.dbu - 0.001) > 1e-9:
            raise CheckError("%s has a database unit of %g um, not 0.001" % (self.path, self.layout.dbu))
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise CheckError("%s holds %d top cells, not one" % (self.path, len(tops)))
        self.top = tops[0]
        if self.top.name != name:
            raise CheckError("%s holds cell %s, not %s" % (self.path, self.top.name, name))

    def index(self, layer):
        number, purpose = layer
        return self.layout.find_layer(number, purpose)

    def region(self, name):
        index = self.index(LAYERS[name])
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()


def check_cells(check, names, stated, judge, variable, source, found=""):
    """Judge each named cell, print its line and the count, return the exit status"""
    checked = 0
    failed = 0
    for name in names:
        checked += 1
        try:
            if name not in stated:
                raise CheckError("cell is not stated in %s of %s" % (variable, source))
            faults, figures = judge(name, stated[name])
        except CheckError as error:
            faults, figures = [str(error)], None
        except Exception as error:
            faults, figures = ["check stopped: %s: %s" % (type(error).__name__, error)], None
        if faults:
            failed += 1
            print("FAIL %s: %s" % (name, "; ".join(faults) + ("" if figures is None else "; " + found + figures)))
        else:
            print("PASS %s: %s" % (name, figures))
        sys.stdout.flush()
    if checked == 0:
        print("FAIL statement: %s in %s names no cell" % (variable, source))
        failed += 1
    print("%s: %d cells checked, %d failed" % (check, checked, failed))
    return 1 if failed else 0
