import os
import re
import sys

import pya

POLYRES = (128, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)

# The kit's rppd PCell (sg13g2_pycell_lib/ihp/rppd_code.py) draws EXTBlock
# where it draws SalBlock over the body, Sal_c to either side and flush with
# the ends, and where it draws pSD over each contact head, Rppd_b all round.
BODY_MARGIN = 0.20
HEAD_MARGIN = 0.18

# gaps under the minimum EXTBlock space (EXTB.b) between the stripes of a
# bent or parallel rppd are filled, as Magic's own EXTBLOCK rule does
MINIMUM_SPACE = 0.31

# Magic draws rhigh with the same layers as rppd (no nSD), so only the name
# of the generator's cell tells them apart
RESISTOR_CELL = re.compile(r"^(rppd|rhigh|rsil)([_$].*)?$")


def fail(reason):
    print(f"extblock: {reason}", file=sys.stderr)
    sys.exit(1)


# Copy the shapes into a flat region. A region made straight from the
# iterator counts each polygon once for every placement of its cell.
def region(cell, layer):
    flat = pya.Region()
    flat.insert(cell.begin_shapes_rec(cell.layout().layer(*layer)))
    return flat


def where(cell, polygon):
    centre = polygon.bbox().center()
    dbu = cell.layout().dbu
    return f"{cell.name} at {centre.x * dbu:.3f}, {centre.y * dbu:.3f} um"


def read_layout(path, name):
    if not os.path.isfile(path):
        fail(f"input not found: {path}")
    with open(path, "rb") as stream:
        if stream.read(4) != b"\x00\x06\x00\x02":
            fail(f"{path} is not a GDS stream")
    layout = pya.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"{path} is not a readable GDS stream: {error}")
    top = layout.cell(name)
    if top is None:
        fail(f"cell {name} not found in {path}")
    return layout, top


# placements of every cell under the top cell, arrays counted in full
def placements(layout, top):
    counts = {top.cell_index(): 1}
    for index in layout.each_cell_top_down():
        if index not in counts:
            continue
        for instance in layout.cell(index).each_inst():
            child = instance.cell_index
            counts[child] = counts.get(child, 0) + counts[index] * instance.cell_inst.size()
    return counts


def rppd_bodies(cell):
    bodies = region(cell, POLYRES).merged()
    if bodies.is_empty():
        fail(f"rppd cell {cell.name} has no PolyRes ({POLYRES[0]}/{POLYRES[1]}) body")
    for layer, label in ((PSD, "pSD"), (SALBLOCK, "SalBlock")):
        for polygon in bodies.not_inside(region(cell, layer)).each():
            fail(f"rppd body in {where(cell, polygon)} is not inside {label} ({layer[0]}/{layer[1]})")
    return bodies


def extblock_of(cell, bodies):
    dbu = cell.layout().dbu
    body_margin = round(BODY_MARGIN / dbu)
    head_margin = round(HEAD_MARGIN / dbu)
    closing = round(MINIMUM_SPACE / dbu / 2)
    heads = region(cell, GATPOLY).interacting(bodies)

    # edges oriented clockwise, so extended outwards past the heads' side
    ends = bodies.edges() & heads.edges()
    beyond_ends = ends.extended(body_margin, body_margin, body_margin, 0, False)
    cover = bodies.sized(body_margin) - beyond_ends + heads.sized(head_margin)
    return cover.sized(closing).sized(-closing) - region(cell, EXTBLOCK)


def main():
    for name in ("input", "output", "cell"):
        if not globals().get(name):
            fail("usage: klayout -b -r extblock.py -rd input=IN.gds -rd output=OUT.gds -rd cell=TOP")
    layout, top = read_layout(input, cell)
    counts = placements(layout, top)

    total = 0
    for index, count in counts.items():
        resistor = layout.cell(index)
        kind = RESISTOR_CELL.match(resistor.name)
        if kind and kind.group(1) == "rppd":
            bodies = rppd_bodies(resistor)
            resistor.shapes(layout.layer(*EXTBLOCK)).insert(extblock_of(resistor, bodies))
            total += bodies.count() * count
        elif not kind:
            stray = pya.Region(resistor.shapes(layout.layer(*POLYRES))).merged()
            for polygon in stray.each():
                fail(f"PolyRes in {where(resistor, polygon)} is in no rppd, rhigh or rsil cell, "
                     "so its kind is unknown")

    if total == 0:
        fail(f"no rppd in {cell}")
    try:
        layout.write(output)
    except RuntimeError as error:
        fail(f"cannot write {output}: {error}")
    print(f"extblock: {total} rppd bodies in {cell}")


main()
