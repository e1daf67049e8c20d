# ------------------------------------------------------------------
# kit_rules.py    Latch-up and wide-metal spacing on a drawn GDS
# ------------------------------------------------------------------
#
# usage: python3 tools/kit_rules.py GDS [TOPCELL]

import math
import os
import sys

import klayout.db as db

# ------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------

LAYERS = {
    "Activ":     (1, 0),
    "pSD":       (14, 0),
    "NWell":     (31, 0),
    "nBuLay":    (32, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

# latch-up: every part of N+ Activ outside a well within this of a tie
TIE_REACH_UM = 20.0

# name, layer, line wider than, parallel run over, least space (um)
SPACING_RULES = [
    ("M1.e",   "Metal1",    0.30,  1.0,  0.22),
    ("M1.f",   "Metal1",    10.0,  10.0, 0.60),
    ("M2.e",   "Metal2",    0.39,  1.0,  0.24),
    ("M2.f",   "Metal2",    10.0,  10.0, 0.60),
    ("M3.e",   "Metal3",    0.39,  1.0,  0.24),
    ("M3.f",   "Metal3",    10.0,  10.0, 0.60),
    ("M4.e",   "Metal4",    0.39,  1.0,  0.24),
    ("M4.f",   "Metal4",    10.0,  10.0, 0.60),
    ("M5.e",   "Metal5",    0.39,  1.0,  0.24),
    ("M5.f",   "Metal5",    10.0,  10.0, 0.60),
    ("TM2.bR", "TopMetal2", 5.0,   50.0, 5.0),
]


def fail(message):
    print(f"kit_rules: {message}", file=sys.stderr)
    sys.exit(2)


# ------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------

def load(path, top_name):
    if not os.path.isfile(path):
        fail(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"{path}: unreadable ({str(error).splitlines()[0]})")

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            fail(f"{path}: no cell {top_name}")
    else:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            fail(f"{path}: {len(tops)} top cells, name one")
        top = layout.cell(tops[0])
    if top.bbox().empty():
        fail(f"{path}: cell {top.name} is empty")
    return layout, top


def region(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


# ------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------

# The tie reach is an octagon inscribed in the 20 um circle, so a point
# of N+ Activ is passed only where it is within 20 um of a tie.
def latch_up(layout, top):
    dbu = layout.dbu
    active = region(layout, top, "Activ")
    plus = region(layout, top, "pSD")
    wells = region(layout, top, "NWell") + region(layout, top, "nBuLay")
    n_plus = (active - plus) - wells
    ties = (active & plus) - wells

    reach = TIE_REACH_UM * math.cos(math.pi / 8)
    covered = ties.sized(round(reach / dbu), round(reach / dbu), 2)
    beyond = n_plus - covered
    checked = (n_plus.count(), n_plus.area() * dbu * dbu, ties.count())
    return checked, [(polygon.bbox(), polygon.area() * dbu * dbu) for polygon in beyond.each()]


# Spaces between any two lines are found first, and a space counts
# where at least one of its two edges lies on a wide line.
def spacing(layout, top, layer, wide_um, run_um, space_um):
    dbu = layout.dbu
    metal = region(layout, top, layer)
    half = round(wide_um / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    pairs = metal.space_check(
        round(space_um / dbu), False, db.Region.Euclidian, None,
        round(run_um / dbu) + 1, None)
    distances = []
    lines = wide.count()
    for pair in pairs.each():
        if any(not db.Edges([edge]).interacting(wide).is_empty() for edge in (pair.first, pair.second)):
            distances.append(pair.distance() * dbu)
    return lines, distances


# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------

def main(arguments):
    if len(arguments) not in (1, 2):
        fail("usage: python3 tools/kit_rules.py GDS [TOPCELL]")
    layout, top = load(arguments[0], arguments[1] if len(arguments) == 2 else None)
    violations = 0

    (shapes, area_um2, ties), areas = latch_up(layout, top)
    print(f"LU.b: {shapes} N+ Activ shapes outside a well ({area_um2:.3f} um2), {ties} substrate ties")
    for box, area in areas:
        print(f"LU.b: N+ Activ at {box} lies beyond {TIE_REACH_UM:g} um of a tie ({area:.3f} um2)")
    print(f"lu_b_violations = {len(areas)}")
    violations += len(areas)

    for name, layer, wide_um, run_um, space_um in SPACING_RULES:
        lines, distances = spacing(layout, top, layer, wide_um, run_um, space_um)
        print(f"{name}: {lines} {layer} shapes wider than {wide_um:g} um")
        for distance in distances:
            print(f"{name}: {layer} space {distance:.3f} um beside a line wider than "
                  f"{wide_um:g} um, less than {space_um:g} um")
        key = name.lower().replace(".", "_")
        print(f"{key}_violations = {len(distances)}")
        violations += len(distances)

    print(f"kit_rules: {top.name}: {violations} violations")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
