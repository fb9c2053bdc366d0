import pya

layout = pya.Layout()
layout.read(input)
top = layout.cell(cell)
dbu = layout.dbu


def polygons(cell, layer):
    index = layout.layer(*layer)
    return list(pya.Region(cell.shapes(index)).each())


# one line for each EXTBlock polygon, in its cell's own um, named by the
# size of the PolyRes body that the cell holds
lines = []
for index in [top.cell_index()] + list(top.called_cells()):
    each = layout.cell(index)
    bodies = [body.bbox() for body in polygons(each, (128, 0))]
    name = " ".join(f"{body.width() * dbu:.3f}x{body.height() * dbu:.3f}" for body in bodies) or each.name
    covers = polygons(each, (111, 0))
    for cover in covers:
        points = " ".join(f"{point.x * dbu:.3f},{point.y * dbu:.3f}" for point in cover.each_point_hull())
        lines.append(f"{name}: {points}")
    if bodies and not covers:
        lines.append(f"{name}: none")
for line in sorted(lines):
    print(line)
