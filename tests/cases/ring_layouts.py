#!/usr/bin/env python3
import os
import re
import sys

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "tools"))
from ring_check import kit_layers

DBU = 0.001
IMPLANT = 0.125  # implant past the tap, as Magic draws it on sky130
INSET = 0.05  # metal 1 inside the tap edges

# The closed ring of most cases, x0 y0 x1 y1 and width in um.
OUTER = (0.0, 0.0, 10.0, 8.0)
WIDTH = 0.5


def kit_rules(kit):
    rules = {}
    with open(os.path.join(ROOT, "kits", kit + ".tcl")) as handle:
        for line in handle:
            found = re.match(r"\s*rule\s+(\S+)\s+(\S+)", line)
            if found:
                rules[found.group(1)] = float(found.group(2))
    return rules


def box(x0, y0, x1, y1):
    return db.Region(db.DBox(x0, y0, x1, y1).to_itype(DBU))


def frame(x0, y0, x1, y1, width, grow=0.0):
    return box(x0 - grow, y0 - grow, x1 + grow, y1 + grow) - box(x0 + width + grow, y0 + width + grow,
                                                                 x1 - width - grow, y1 - width - grow)


class Drawing:
    def __init__(self, kit):
        self.layers = kit_layers(kit)
        rules = kit_rules(kit)
        self.size = rules["contact.size"]
        self.pitch = rules["contact.size"] + rules["contact.space"]
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell("ring_case")

    def index(self, name):
        layer, purpose = self.layers[name]
        return self.layout.layer(layer, purpose)

    def put(self, name, region, cell=None):
        if name in self.layers:
            (cell or self.top).shapes(self.index(name)).insert(region)

    # A tap ring with its implant, a row of contacts along each side, and metal 1 (and local interconnect where
    # the kit has it) over the contacts. cut removes a box from every layer of the ring, metal_cut from its metal 1,
    # and metal=False leaves out the contacts and metal.
    def ring(self, outer=OUTER, width=WIDTH, implant="pimplant", cut=None, metal_cut=None, metal=True, cell=None):
        x0, y0, x1, y1 = outer
        tap = frame(x0, y0, x1, y1, width)
        doped = frame(x0, y0, x1, y1, width, IMPLANT)
        strap = frame(x0 + INSET, y0 + INSET, x1 - INSET, y1 - INSET, width - 2 * INSET)
        contacts = db.Region()
        middle = (width - self.size) / 2
        for side in range(4):
            length = (x1 - x0) if side < 2 else (y1 - y0)
            count = int((length - 2 * width) / self.pitch)
            for step in range(count):
                along = width + step * self.pitch + (length - 2 * width - (count - 1) * self.pitch - self.size) / 2
                if side == 0:
                    spot = (x0 + along, y0 + middle)
                elif side == 1:
                    spot = (x0 + along, y1 - width + middle)
                elif side == 2:
                    spot = (x0 + middle, y0 + along)
                else:
                    spot = (x1 - width + middle, y0 + along)
                contacts.insert(db.DBox(spot[0], spot[1], spot[0] + self.size, spot[1] + self.size).to_itype(DBU))
        if cut:
            gone = box(*cut)
            tap, doped, strap = tap - gone, doped - gone, strap - gone
            contacts = contacts.not_interacting(gone)
        if metal_cut:
            strap = strap - box(*metal_cut)
            contacts = contacts.not_interacting(box(*metal_cut))
        self.put("tap", tap, cell)
        self.put(implant, doped, cell)
        if metal:
            self.put("contact", contacts, cell)
            self.put("local", strap, cell)
            self.put("local_contact", contacts, cell)
            self.put("m1", strap, cell)

    # An NMOS: diffusion 1 um long and 1 um wide under a poly gate, in its n implant.
    def device(self, x, y, cell=None):
        self.put("diff", box(x, y, x + 1.0, y + 1.0), cell)
        self.put("nimplant", box(x - IMPLANT, y - IMPLANT, x + 1.0 + IMPLANT, y + 1.0 + IMPLANT), cell)
        self.put("poly", box(x + 0.4, y - 0.2, x + 0.6, y + 1.2), cell)

    def pair(self):
        self.device(2.0, 2.0)
        self.device(6.0, 2.0)

    def write(self, path):
        self.layout.write(path)


def cases(kit, folder, hand):
    def draw(name, *steps):
        drawing = Drawing(kit)
        for step in steps:
            step(drawing)
        drawing.write(os.path.join(folder, name + ".gds"))

    x0, y0, x1, y1 = OUTER
    pitch = Drawing(kit).pitch
    closed = lambda drawing: drawing.ring()
    pair = lambda drawing: drawing.pair()

    draw("closed", closed, pair)
    draw("gap", lambda d: d.ring(cut=(4.5, y1 - WIDTH - IMPLANT, 4.5 + pitch, y1 + IMPLANT)), pair)
    draw("corner", lambda d: d.ring(cut=(x0 - IMPLANT, y1 - WIDTH - pitch, x0 + WIDTH, y1 - WIDTH)), pair)
    draw("metal_open", lambda d: d.ring(metal_cut=(x1 - WIDTH, 4.0, x1, 4.0 + pitch)), pair)
    draw("device_outside", closed, pair, lambda d: d.device(12.0, 2.0))
    draw("nwell_crossing", closed, pair, lambda d: d.put("nwell", box(8.0, 3.0, 11.0, 5.0)))
    draw("nwell_inside", closed, pair, lambda d: d.put("nwell", box(1.5, 4.0, 8.5, 7.0)))
    draw("ntap", lambda d: d.ring(implant="nimplant"), pair)
    draw("ring_in_nwell", closed, pair, lambda d: d.put("nwell", box(x0 - 1.0, y0 - 1.0, x1 + 1.0, y1 + 1.0)))
    draw("two_rings", closed, pair, lambda d: d.ring(outer=(x0 - 2.0, y0 - 2.0, x1 + 2.0, y1 + 2.0)))
    draw("no_ring", pair)
    draw("bare", lambda d: d.ring(metal=False), pair)
    draw("crossbar", closed, pair, lambda d: (d.put("tap", box(4.5, 0.5, 5.0, 7.5)),
                                              d.put("pimplant", box(4.375, 0.5, 5.125, 7.5))))
    draw("joined_wire", closed, pair, lambda d: d.put("m1", box(2.3, INSET, 2.6, 2.5)))
    draw("wire_across", closed, pair, lambda d: d.put("m1", box(2.3, -1.0, 2.6, 2.5)))
    draw("m2_across", closed, pair, lambda d: d.put("m2", box(2.3, -1.0, 2.6, 2.5)))
    draw("grid_step", closed, pair, lambda d: d.put("poly", box(4.0, y0 + WIDTH - 0.005, 4.2, 1.5)))
    draw("hole_edge", closed, pair, lambda d: d.put("poly", box(4.0, y0 + WIDTH, 4.2, 1.5)))
    draw("labels", closed, pair, labels)
    draw("nested", nested(False))
    draw("nested_outside", nested(True))
    if hand:
        draw("hand", lambda d: d.ring(outer=hand[:4], width=hand[4]))


# Label boxes and texts outside the ring, which the check leaves out.
def labels(drawing):
    drawing.put("m1_label", box(11.0, 1.0, 12.0, 2.0))
    for name in ("m1_label", "m1"):
        drawing.top.shapes(drawing.index(name)).insert(db.DText("VSS", db.DTrans(db.DVector(11.5, 1.5))))


# The ring and the devices in cells of their own, placed in the top cell.
def nested(outside):
    def step(drawing):
        layout = drawing.layout
        ring = layout.create_cell("guard")
        device = layout.create_cell("nmos")
        drawing.ring(cell=ring)
        drawing.device(0.0, 0.0, cell=device)
        drawing.top.insert(db.DCellInstArray(ring.cell_index(), db.DTrans(db.DVector(1.0, 1.0))))
        for x in (3.0, 14.0 if outside else 7.0):
            drawing.top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DTrans.R90, db.DVector(x, 3.0))))
    return step


if __name__ == "__main__":
    if len(sys.argv) not in (3, 8):
        sys.exit("usage: ring_layouts.py KIT FOLDER [X0 Y0 X1 Y1 WIDTH]")
    os.makedirs(sys.argv[2], exist_ok=True)
    cases(sys.argv[1], sys.argv[2], [float(value) for value in sys.argv[3:]])
