#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NEEDED = ("diff", "tap", "poly", "nwell", "pimplant", "m1")
JOINED = ("contact", "local_contact", "local", "m1", "via1", "m2")
WIDEST_GAP = 2.0  # um, a wider opening reads as no loop at all
LISTED = 50  # findings printed before the rest are counted


# A check that could not run, exit 2.
class Problem(Exception):
    pass


# A layout that fails the check, exit 1.
class Failure(Exception):
    pass


# KIT LAYERS
# The gds lines of kits/KIT.tcl, read as plain text: gds NAME LAYER PURPOSE.
def kit_layers(kit, folder=os.path.join(ROOT, "kits")):
    path = os.path.join(folder, kit + ".tcl")
    if not re.fullmatch(r"[A-Za-z0-9_]+", kit) or not os.path.isfile(path):
        kits = sorted(name[:-4] for name in os.listdir(folder) if name.endswith(".tcl"))
        raise Problem(f"unknown kit '{kit}'; the kits are {', '.join(kits)}")
    shown = os.path.relpath(path, ROOT)
    layers = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split(";#")[0].split()
            if not words or words[0] != "gds":
                continue
            if (len(words) != 4 or not re.fullmatch(r"[a-z][a-z0-9_]*", words[1])
                    or not all(re.fullmatch(r"[0-9]+", word) for word in words[2:])):
                raise Problem(f"{shown} line {number}: a gds line takes a name and two whole numbers, "
                              f"not '{line.strip()}'")
            if words[1] in layers:
                raise Problem(f"{shown} line {number}: GDS layer {words[1]} is given twice")
            layers[words[1]] = (int(words[2]), int(words[3]))
    missing = [name for name in NEEDED if name not in layers]
    if missing:
        raise Problem(f"{shown} has no gds line for {', '.join(missing)}")
    return layers


# LAYOUT
# The cell is read flat, every layer of the whole hierarchy. Texts are labels, not drawn shapes, and are left out.
def read_layout(db, path, top):
    if not os.path.isfile(path):
        raise Problem(f"no GDS file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Problem(f"can't read {path} as GDS: {error}")
    if top:
        cell = layout.cell(top)
        if cell is None:
            raise Problem(f"{path} has no cell {top}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise Problem(f"{path} has {len(tops)} top cells ({names}); give one with --top")
        cell = tops[0]
    shapes = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        walk = cell.begin_shapes_rec(index)
        walk.shape_flags = db.Shapes.SPolygons | db.Shapes.SBoxes | db.Shapes.SPaths
        region = db.Region(walk).merged()
        if not region.is_empty():
            shapes[(info.layer, info.datatype)] = region
    return layout.dbu, cell.name, shapes


def um(value, dbu, power=1):
    digits = power * max(0, round(-math.log10(dbu)))
    text = f"{value * dbu ** power:.{digits}f}"
    if "." in text:
        text = text.rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def box_text(box, dbu):
    return " ".join(um(value, dbu) for value in (box.left, box.bottom, box.right, box.top))


def holes_of(db, polygon):
    return [db.Polygon(list(polygon.each_point_hole(index))) for index in range(polygon.holes())]


# Openings of a region that would close a loop: a closing bridges every gap up to twice its size, and the bridges
# that border a hole the closing made are the gaps.
def gaps(db, region, dbu):
    limit = round(WIDEST_GAP / 2 / dbu)
    size = max(1, round(0.005 / dbu))
    while size <= limit:
        closed = region.sized(size).sized(-size).merged()
        holes = db.Region()
        for polygon in closed.each():
            for hole in holes_of(db, polygon):
                holes.insert(hole)
        if not holes.is_empty():
            found = (closed - region).merged().interacting(holes)
            if not found.is_empty():
                return list(found.each())
        size = limit if size < limit < 2 * size else 2 * size
    return []


# THE RING
# The p tap is tap under the p implant and outside the n-well. The ring is a connected piece of p tap that
# overlaps metal 1 and forms a loop, with metal 1 over it forming a loop around the same hole. Exactly one such
# piece, with exactly one hole, must be in the cell.
def find_ring(db, drawn, dbu):
    tap, nwell, m1 = drawn["tap"], drawn["nwell"], drawn["m1"]
    ptap = ((tap & drawn["pimplant"]) - nwell).merged()
    loops = [polygon for polygon in ptap.overlapping(m1).each() if polygon.holes()]

    if not loops:
        for polygon in tap.each():
            if not polygon.holes():
                continue
            piece = db.Region(polygon)
            where = box_text(polygon.bbox(), dbu)
            if (piece & ptap).is_empty():
                kind = "lies in n-well" if not (piece & nwell).is_empty() else "lacks the p implant"
                print(f"not a p ring: the tap loop at {where} um {kind}")
                continue
            if (piece & m1).is_empty():
                print(f"not strapped: the p tap loop at {where} um has no metal 1 over it")
            for part in (piece - ptap).merged().each():
                kind = "tap in n-well" if not (db.Region(part) & nwell).is_empty() else "tap without the p implant"
                print(f"open: the p tap loop is open at {box_text(part.bbox(), dbu)} um ({kind})")
        for gap in gaps(db, ptap, dbu):
            if (db.Region(gap) & tap).is_empty():
                print(f"open: the p tap loop is open at {box_text(gap.bbox(), dbu)} um (no tap)")
        raise Failure("no closed loop of p tap strapped in metal 1")

    if len(loops) > 1:
        for polygon in loops:
            print(f"ring: a p tap loop at {box_text(polygon.bbox(), dbu)} um")
        raise Failure(f"{len(loops)} loops of p tap strapped in metal 1, one is wanted")

    ring = loops[0]
    holes = holes_of(db, ring)
    if len(holes) > 1:
        for hole in holes:
            print(f"hole: the ring has a hole at {box_text(hole.bbox(), dbu)} um")
        raise Failure(f"the ring at {box_text(ring.bbox(), dbu)} um has {len(holes)} holes, one is wanted")
    hole = db.Region(holes[0])

    strap = (m1 & db.Region(ring)).merged()
    if not any((hole - db.Region(inner)).is_empty() for polygon in strap.each() for inner in holes_of(db, polygon)):
        for gap in gaps(db, strap, dbu):
            print(f"open: the metal 1 over the ring is open at {box_text(gap.bbox(), dbu)} um")
        raise Failure(f"the metal 1 over the ring at {box_text(ring.bbox(), dbu)} um is not a closed loop")
    return ring, hole


# WHAT THE HOLE HOLDS
# Every shape but the ring lies in the hole. A shape on a contact or metal layer that overlaps the ring's tap is
# taken as joined to the ring and may lie anywhere in the hole plus the ring. The p implant that overlaps the ring
# is the ring's own and is not checked, because it reaches past the tap by the kit's enclosure.
def outside(db, layers, shapes, drawn, ring, hole, dbu):
    names = {}
    for name, key in layers.items():
        names.setdefault(key, []).append(name)

    def label(key):
        known = [name for name in names.get(key, []) if name != "tap" or layers["diff"] != key]
        return f"{known[0]} ({key[0]}/{key[1]})" if known else f"layer {key[0]}/{key[1]}"

    ring_region = db.Region(ring)
    filled = db.Region(db.Polygon(list(ring.each_point_hull())))
    found = []

    def beyond(what, region, allowed):
        for polygon in (region - allowed).merged().each():
            found.append(f"outside: {what} at {box_text(polygon.bbox(), dbu)} um")

    beyond("device (poly over diffusion)", drawn["poly"] & drawn["diff"], hole)
    checked = set()
    for name in ("diff", "tap", "poly", "nwell"):
        key = layers[name]
        if key in shapes and key not in checked:
            beyond(label(key), shapes[key] - ring_region if name in ("diff", "tap") else shapes[key], hole)
        checked.add(key)
    key = layers["pimplant"]
    if key in shapes and key not in checked:
        beyond(label(key), shapes[key].not_overlapping(ring_region), hole)
    checked.add(key)

    for key in sorted(shapes):
        if key in checked:
            continue
        known = names.get(key, [])
        # Magic writes a box under each label on the label and pin purposes, and it is no drawn shape.
        if any(name.endswith(("_label", "_pin")) for name in known):
            continue
        if any(name in JOINED for name in known):
            beyond(label(key), shapes[key].overlapping(ring_region), filled)
            beyond(label(key), shapes[key].not_overlapping(ring_region), hole)
        else:
            beyond(label(key), shapes[key], hole)

    for line in found[:LISTED]:
        print(line)
    if len(found) > LISTED:
        print(f"outside: {len(found) - LISTED} more")
    return len(found)


def main():
    parser = argparse.ArgumentParser(prog="ring_check.py",
                                     description="Checks that a p tap ring strapped in metal 1 encloses the whole cell.")
    parser.add_argument("kit")
    parser.add_argument("gds", nargs="?")
    parser.add_argument("--top", help="the cell to check, by default the only top cell")
    options = parser.parse_args()
    path = options.gds or os.path.join(ROOT, "build", options.kit, "aqr_pixel.gds")

    try:
        try:
            import klayout.db as db
        except ImportError as error:
            raise Problem(f"the klayout Python module is missing ({error})")
        layers = kit_layers(options.kit)
        dbu, cell, shapes = read_layout(db, path, options.top)
        drawn = {name: shapes.get(key, db.Region()) for name, key in layers.items()}
        ring, hole = find_ring(db, drawn, dbu)
        count = outside(db, layers, shapes, drawn, ring, hole, dbu)
    except Problem as problem:
        print(f"ring_check: {problem}", file=sys.stderr)
        return 2
    except Failure as failure:
        print(f"ring check failed in {cell}: {failure}")
        return 1

    box = box_text(hole.bbox(), dbu)
    if count:
        print(f"ring check failed in {cell}: {count} shape{'s' if count > 1 else ''} outside the hole {box} um")
        return 1
    print(f"ring closed in {cell}: hole {box} um, area {um(hole.area(), dbu, 2)} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
